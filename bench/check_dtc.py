#!/usr/bin/env python3
"""DTC block readers: one clean edge a cycle, delay per code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402

T_REF = 4e-9        # 250 MHz reference
T_FIRST = 1e-9      # first rising edge of in
T_EDGE = 20e-12     # reference rise and fall time
T_LAUNCH = 15e-12   # d moves 15 ps after the falling reference edge's midpoint (clock-to-q)
NBITS = 9
RANGE_MIN_PS = 290  # design target at ff, where the range is smallest
SETTLE_MAX_NS = 1.8  # both transits over before the launch at 2 ns
EDGE_SPAN = 60e-12  # a bit's edge is sampled this far either side of its launch
EDGE_STEP = 0.5e-12  # and this finely (tanh of 5 ps: the straight lines err by < 0.05 %)
DECK = "dtc_delays"  # bench/dtc_delays.sp: the pulse and DTC through a list of codes


def launches(codes, bit, period=T_REF):
    """(launch time, old, new) of each change of one d bit: cycle k's code is launched on the
    falling edge of cycle k-1, T_LAUNCH after its midpoint."""
    out = []
    for k in range(1, len(codes)):
        old, new = (codes[k - 1] >> bit) & 1, (codes[k] >> bit) & 1
        if new != old:
            out.append((T_FIRST + (k - 1) * period + T_REF / 2 + T_LAUNCH, old, new))
    return out


def bit_level(t, codes, bit, vdd, period=T_REF):
    """One d bit's voltage at times T: vdd/2 times twice its first value plus, at each change,
    a tanh step of width T_EDGE/4 (a ~20 ps edge)."""
    t = np.asarray(t, dtype=float)
    v = np.full(t.shape, 2.0 * ((codes[0] >> bit) & 1))
    for t0, old, new in launches(codes, bit, period):
        v += (new - old) * (1 + np.tanh((t - t0) / (T_EDGE / 4)))
    return vdd / 2 * v


def bit_source(codes, bit, vdd, period=T_REF):
    """Samples (times, volts) of one d bit through CODES, for a deck's filesource: flat between
    the launches, every EDGE_STEP across each edge. The simulator sets no breakpoints on a
    filesource (with PWL or PULSE sources ngspice stopped at one or another of the hundreds of
    breakpoints with 'timestep too small', whatever the options)."""
    tstop = T_FIRST + len(codes) * period
    grid = [np.array([0.0, tstop])]
    half = int(round(EDGE_SPAN / EDGE_STEP))
    for t0, _old, _new in launches(codes, bit, period):
        grid.append(t0 + EDGE_STEP * np.arange(-half, half + 1))
    t = np.unique(np.concatenate(grid))
    return t, bit_level(t, codes, bit, vdd, period)


def bit_files(ctx, codes, period=T_REF, prefix="dtc_bit"):
    """Write each d bit's samples through CODES as PREFIXb.txt in the run folder (the names
    that bench/dtc_delays.sp reads); return the names."""
    names = []
    for b in range(NBITS):
        names.append(f"{prefix}{b}.txt")
        ctx.write_data(names[-1], bit_source(codes, b, ctx.vdd, period))
    return names


def _simulate(ctx, codes, name):
    """Run bench/dtc_delays.sp through CODES after a warm-up cycle at codes[0], as NAME;
    its waveform is NAME.txt. Returns time, waveform and the reference's rising edges."""
    codes = [int(c) for c in codes]
    if any(not 0 <= c < 2 ** NBITS for c in codes):
        raise ValueError(f"codes outside 0..{2 ** NBITS - 1}")
    run = [codes[0]] + codes                      # warm-up cycle first
    tstop = T_FIRST + len(run) * T_REF - 0.2e-9
    bit_files(ctx, run)
    ctx.run_deck(name, DECK, tstop=tstop)
    (ctx.dir / f"{DECK}.txt").replace(ctx.dir / f"{name}.txt")
    w = ctx.read(name, tstop)
    t = w["time"]
    ref = meas.edges(t, w["v(in)"], ctx.vdd / 2)
    if ref.size != len(run):
        raise meas.MeasError(f"{ref.size} reference edges for {len(run)} cycles")
    return t, w, ref


def per_cycle(vdd, t, w, ref):
    """Per reference cycle: rising out edges, falling out edges, max low-phase glitch."""
    out = w["v(out)"]
    rise = meas.edges(t, out, vdd / 2, rising=True)
    fall = meas.edges(t, out, vdd / 2, rising=False)
    rows = []
    for t0 in ref:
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


def cycle_delays(rows, ref, what="cycle"):
    """Delay (s) from in's rising edge to out's one rising edge in each cycle after the
    warm-up."""
    out = []
    for k, (r, _f, _g) in enumerate(rows[1:], start=1):
        if r.size != 1:
            raise meas.MeasError(f"{what} {k}: {r.size} rising out edges")
        out.append(r[0] - ref[k])
    return np.array(out)


def delays(ctx, codes, name="dtc_delays"):
    """Delay (s) from in's rising edge to out's rising edge for each code, in one transient."""
    t, w, ref = _simulate(ctx, codes, name)
    return cycle_delays(per_cycle(ctx.vdd, t, w, ref), ref)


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


def edge_figures(vdd, t, w, ref):
    """DR-4, bits moved at launch: (extra edges, late cycles, settle time (s) after rise).

    A cycle is late when the switched node is above vdd/10 in the 50 ps before the launch, or
    when out falls after SETTLE_MAX_NS or not at all."""
    rows = per_cycle(vdd, t, w, ref)
    x = w["v(xd.x)"]
    extra, late, settle = 0, 0, 0.0
    for k, (r, f, glitch) in enumerate(rows):
        extra += abs(r.size - 1) + max(f.size - 1, 0) + (glitch > vdd / 4)
        before = (t > ref[k] + T_REF / 2 - 50e-12) & (t < ref[k] + T_REF / 2)
        high = np.any(before) and x[before].max() > vdd / 10
        fall = f[-1] - ref[k] if f.size else np.inf
        late += bool(high or fall > SETTLE_MAX_NS * 1e-9)
        if f.size:
            settle = max(settle, fall)
    return extra, late, settle


def supply_power(vdd, w, t, t0, t1):
    """Mean power (W) of pulse + DTC from their two supplies over [t0, t1]."""
    i = -(w["i(vdp)"] + w["i(vdd)"])
    return meas.mean_power(t, i, vdd, t0, t1)


def power(ctx, w, t, t0, t1):
    """Mean power (W) of pulse + DTC from their two supplies over [t0, t1], at ctx's vdd."""
    return supply_power(ctx.vdd, w, t, t0, t1)
