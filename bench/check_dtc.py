#!/usr/bin/env python3
"""DTC block check: one clean edge a cycle, delay per code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim  # noqa: E402

T_REF = 4e-9        # 250 MHz reference
T_FIRST = 1e-9      # first rising edge of in
T_EDGE = 20e-12     # reference rise and fall time
T_LAUNCH = 15e-12   # d moves 15 ps after the falling reference edge's midpoint (clock-to-q)
NBITS = 9
RANGE_MIN_PS = 290  # design target at ff, where the range is smallest
SETTLE_MAX_NS = 1.8  # both transits over before the launch at 2 ns
MAX_STEP = "2p"


def bit_source(codes, bit, vdd, period=T_REF):
    """Smooth-step B-source of one d bit: cycle k's code is launched on the falling edge of
    cycle k-1, T_LAUNCH after its midpoint, with a ~20 ps edge. B-sources set no breakpoints:
    with PWL or PULSE sources ngspice stopped at one or another of the hundreds of breakpoints
    with 'timestep too small', whatever the options. The expression is a tree of time tests
    down to the bit's edge nearest in time, at least half a period from the next, where the
    others' tanh are exactly +-1: the same values as the sum of all the edges, but ngspice
    evaluates one branch, not all 512 terms a Newton iteration."""
    edges = []                                     # (launch time, old, new)
    for k in range(1, len(codes)):
        old, new = (codes[k - 1] >> bit) & 1, (codes[k] >> bit) & 1
        if new != old:
            edges.append((T_FIRST + (k - 1) * period + T_REF / 2 + T_LAUNCH, old, new))
    if not edges:
        return f"Bd{bit} s{bit} 0 V = {vdd / 2:.6g}*{((codes[0] >> bit) & 1) * 2}"

    def tree(lo, hi):
        if lo == hi:
            t, old, new = edges[lo]
            return [f"({2 * old} {new - old:+d}*(1+tanh((time-{t:.12g})/{T_EDGE / 4:.6g})))"]
        mid = (lo + hi) // 2
        cut = (edges[mid][0] + edges[mid + 1][0]) / 2
        return [f"(time<{cut:.12g} ?"] + tree(lo, mid) + [":"] + tree(mid + 1, hi) + [")"]

    lines = [""]
    for tok in tree(0, len(edges) - 1):
        if lines[-1] and len(lines[-1]) + len(tok) > 90:
            lines.append("")
        lines[-1] += (" " if lines[-1] else "") + tok
    return f"Bd{bit} s{bit} 0 V = {vdd / 2:.6g}*(\n+ " + "\n+ ".join(lines) + ")"


def _ref_source(vdd):
    """The ideal reference: a 50 % square of period T_REF rising at T_FIRST + k*T_REF, ~20 ps
    edges (tanh of a sine; no breakpoints)."""
    return (f"Bin in 0 V = {vdd / 2:.6g}*(1+tanh(70*sin(2*pi*{1 / T_REF:.6g}"
            f"*(time-{T_FIRST:.6g}))))")


def _deck(ctx, codes, name):
    """One transient: a warm-up cycle at codes[0], then one reference cycle a code."""
    tstop = T_FIRST + len(codes) * T_REF - 0.2e-9
    vdd = ctx.vdd
    # each bit through 1 kohm, the logic's output driver, onto its switch gate (up to ~8 fF)
    bits = "\n".join(f"{bit_source(codes, b, vdd)}\nRd{b} s{b} d{b} {{1e3*rfac}}"
                      for b in range(NBITS))
    dports = " ".join(f"d{b}" for b in range(NBITS))
    return (f"* KREST dtc check: {name}\n{ctx.includes()}"
            f"Vdp vddp 0 {vdd}\nVdd vddd 0 {vdd}\n"
            f"{_ref_source(vdd)}\n{bits}\n"
            f"Xp in pin vddp 0 pulse\nXd pin {dports} out vddd 0 dtc\n"
            f"Cload out 0 {{2e-15*cfac}}\n"
            f".options method=trap\n.tran 1p {tstop:.6g} 0 {MAX_STEP}\n"
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name}.txt v(in) v(pin) v(out) v(xd.x) i(vdp) i(vdd)\nquit\n.endc\n.end\n",
            tstop)


def _simulate(ctx, codes, name):
    codes = [int(c) for c in codes]
    if any(not 0 <= c < 2 ** NBITS for c in codes):
        raise ValueError(f"codes outside 0..{2 ** NBITS - 1}")
    run = [codes[0]] + codes                      # warm-up cycle first
    text, tstop = _deck(ctx, run, name)
    ctx.run(name, text)
    w = ctx.read(name, tstop)
    t = w["time"]
    ref = meas.edges(t, w["v(in)"], ctx.vdd / 2)
    if ref.size != len(run):
        raise meas.MeasError(f"{ref.size} reference edges for {len(run)} cycles")
    return t, w, ref


def _per_cycle(ctx, t, w, ref):
    """Per reference cycle: rising out edges, falling out edges, max low-phase glitch."""
    vdd = ctx.vdd
    out = w["v(out)"]
    rise = meas.edges(t, out, vdd / 2, rising=True)
    fall = meas.edges(t, out, vdd / 2, rising=False)
    rows = []
    for k, t0 in enumerate(ref):
        t1 = t0 + T_REF
        r = rise[(rise >= t0) & (rise < t1)]
        f = fall[(fall >= t0) & (fall < t1)]
        # the low phase: from the cycle's falling out edge to the next cycle's rising edge
        # (from where out has first come below vdd/10, so the fall itself is not a glitch)
        lo_start = f[-1] if f.size else t0
        low = np.nonzero((t > lo_start) & (out < vdd / 10))[0]
        lo_start = t[low[0]] if low.size else lo_start
        nxt = rise[rise > lo_start]
        lo_end = nxt[0] if nxt.size else t[-1]
        sel = (t > lo_start) & (t < lo_end - 30e-12)
        glitch = float(out[sel].max()) if np.any(sel) else 0.0
        rows.append((r, f, glitch))
    return rows


def delays(ctx, codes, name="dtc_delays"):
    """Delay (s) from in's rising edge to out's rising edge for each code, in one transient."""
    t, w, ref = _simulate(ctx, codes, name)
    rows = _per_cycle(ctx, t, w, ref)
    out = []
    for k, (r, _f, _g) in enumerate(rows[1:], start=1):
        if r.size != 1:
            raise meas.MeasError(f"cycle {k}: {r.size} rising out edges")
        out.append(r[0] - ref[k])
    return np.array(out)


def codes_per_period(ctx, f_vco, span=(0, 511), step=32):
    """g: DTC codes in one VCO period, from the best-fit line over a span of codes."""
    codes = list(range(span[0], span[1] + 1, step))
    if codes[-1] != span[1]:
        codes.append(span[1])
    d = delays(ctx, codes, name="dtc_gain")
    slope = np.polyfit(codes, d, 1)[0]
    return (1.0 / f_vco) / slope


def inl(codes, d):
    """Largest deviation (s) from the best-fit line of delay against code."""
    p = np.polyfit(codes, d, 1)
    return float(np.max(np.abs(d - np.polyval(p, codes)))), p[0]


def edge_case(ctx):
    """DR-4: bits moved at launch; returns (extra edges, late cycles, settle time (s) after rise).

    A cycle is late when the switched node is above vdd/10 in the 50 ps before the launch, or
    when out falls after SETTLE_MAX_NS or not at all."""
    codes = [0, 511] * 5 + [255, 256] * 5
    t, w, ref = _simulate(ctx, codes, "dtc_edges")
    rows = _per_cycle(ctx, t, w, ref)
    x = w["v(xd.x)"]
    extra, late, settle = 0, 0, 0.0
    for k, (r, f, glitch) in enumerate(rows):
        extra += abs(r.size - 1) + max(f.size - 1, 0) + (glitch > ctx.vdd / 4)
        before = (t > ref[k] + T_REF / 2 - 50e-12) & (t < ref[k] + T_REF / 2)
        high = np.any(before) and x[before].max() > ctx.vdd / 10
        fall = f[-1] - ref[k] if f.size else np.inf
        late += bool(high or fall > SETTLE_MAX_NS * 1e-9)
        if f.size:
            settle = max(settle, fall)
    return extra, late, settle


def power(ctx, w, t, t0, t1):
    """Mean power (W) of pulse + DTC from their two supplies over [t0, t1]."""
    i = -(w["i(vdp)"] + w["i(vdd)"])
    return meas.mean_power(t, i, ctx.vdd, t0, t1)


def main(argv):
    ctx = sim.context("check_dtc", ["pulse", "dtc"])
    fail = []
    # the edge counts are for the rows to judge, not for the exit status
    extra, late, settle = edge_case(ctx)
    ok = extra == 0 and late == 0
    codes = [0, 1, 2, 3, 4, 8, 16, 32, 64, 127, 128, 255, 256, 383, 384, 510, 511]
    t, w, ref = _simulate(ctx, codes, "dtc_char")
    rows = _per_cycle(ctx, t, w, ref)
    d = []
    for k, (r, _f, _g) in enumerate(rows[1:], start=1):
        if r.size != 1:
            raise meas.MeasError(f"characterisation cycle {k}: {r.size} rising out edges")
        d.append(r[0] - ref[k])
    d = np.array(d)
    by = dict(zip(codes, d))
    rng = by[511] - by[0]
    _err, lsb = inl(np.array(codes), d)
    dnl_mid = (by[256] - by[255]) / lsb - 1
    pw = power(ctx, w, t, ref[1], ref[-1])
    if rng * 1e12 < RANGE_MIN_PS:
        fail.append("range")
    print(f"dtc_edges_ok = {int(ok)}")
    print(f"dtc_extra_edges = {extra}")
    print(f"dtc_late_cycles = {late}")
    print(f"dtc_settle_ns = {settle * 1e9:.3f}")
    print(f"dtc_delay0_ps = {by[0] * 1e12:.2f}")
    print(f"dtc_range_ps = {rng * 1e12:.2f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"dtc_dnl_mid_lsb = {dnl_mid:.3f}")
    print(f"power_uw = {pw * 1e6:.1f}")
    if "--inl" in argv:
        allc = np.arange(2 ** NBITS)
        da = delays(ctx, allc, name="dtc_inl")
        e, _ = inl(allc, da)
        np.savetxt(ctx.dir / "dtc_inl_delays.txt", np.column_stack([allc, da]))
        print(f"dtc_inl_ps = {e * 1e12:.3f}")
    print(f"cpu_s = {sim.cpu_s():.1f}")
    if fail:
        print("check_dtc failed: " + ", ".join(fail), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
