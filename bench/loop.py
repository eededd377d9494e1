#!/usr/bin/env python3
"""KREST transistor loop bench."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band  # noqa: E402
from cosim import build as cosim  # noqa: E402
import check_dtc  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ring_vco", "vco_bias", "bias", "track", "pulse", "mmd23", "dtc", "pfd", "cp", "lpf",
         "bbpd", "outbuf", "spine_drv", "supply_sense"]
F_REF = 250e6
T_REF = 1 / F_REF
N_WORD, F_WORD = 24, 16384
F_OUT = (N_WORD + F_WORD / 65536) * F_REF     # 6.0625 GHz
TRIM_ZERO = 32                                # offset binary: no trim current
STEP = 100e-12                                # dref's first edge after div's first edge
CYCLES = 200                                  # reference cycles from dref's first edge
CYCLES_DTC_OFF = 150
T_WIN = 0.3e-6                                # phase error and power: the run's last 0.3 µs
AVERAGE = 4                                   # cycles: the fractional pattern's period
SETTLE_BAND = 5e-12                           # settle_ns: 4-cycle error within this of its end
T_PROBE = 12e-9                               # probe slice: the reference's first edge
CFG_EDGES = 16                                # set-up burst: reset release, then seven writes
CFG_PERIOD = 40e-12                           # the burst's edges, from 20 ps on
CFG_MAX = 57                                  # the burst's pulses in bench/loop_burst.sp
MAX_STEP = 3.3e-12                            # 50 steps a VCO cycle at 6 GHz
T_LOADED = 8e-9                               # loaded-ring run: its last divider cycle measured,
T_LOADED_SETTLE = 3e-9                        #   from 3 ns on at the latest
KV_STEP = 0.02                                # V, for Kv/f at the start point
F_TOLERANCE = 5e-5                            # loaded ring within this of F_OUT at the start
# Integration by corner. At ff -40 C trap stops with "timestep too small" at some div edges
# (see the datasheet); gear runs there. The deck states its method and the bench prints it.
METHOD = {"ff": "gear"}
# The specification's two-run form: the whole loop takes over 30 CPU-min at every corner in CI
TWO_RUN = {"tt", "ss", "ff"}
CYCLES_CHECK = 10
STEP_CHECK = 20e-12
# The checks' time grid (DR-49): every step 1 ps, the truncation bound off. With the truncation
# error setting the step, a difference of two runs read the step control's scatter (0.3 codes
# of the SSC check at ff): each run took its own steps at the ring's and the divider's edges.
CHECK_STEP = 1e-12
# The SSC check's scatter: its runs again with the reference half a step later
CHECK_SHIFT = CHECK_STEP / 2
# The spread-spectrum check: the late run again with SSC at 0.5 % running and the lock flag
# preset. Its burst lets the ramp's step multiply finish and the ramp run 24 edges before the
# reference, and holds the accumulator's phase of the late run (57 - 10 = 16 - 9 mod 4). The
# burst, 11 edges of resume and ten cycles stay under the 64 bb counts of a trim step.
SSC_CODE = 2
SSC_BURST = 57
# The register script's edges (tests/test_ssc_check.py holds them to the logic): with seven
# words the accumulator runs from edge 9; with eight (SSC written) from edge 10, and the ramp's
# first step comes at edge 33, 24 edges after the SSC strobe.
LATE_ACC_FIRST = 9
SSC_ACC_FIRST = 10
SSC_RAMP_FROM = 33
SETTLE_MAX_STEP = 4e-12                        # no 6 GHz node; 8 ps moves the error by 0.4 ps
# trap at ff stops ("timestep too small") at some edges of the settling deck at 4, 3.5 and 3 ps,
# where signoff voids the run; at 2.5 ps it runs (the failure notes)
SETTLE_MAX_STEP_AT = {"ff": 2.5e-12}

# The decks in bench/: the whole transistor loop, the settling run (behavioural ring and
# divider) and the ring loaded as in the loop. Each writes its table as DECK.txt, kept in the
# run folder as the run's TAG.txt; the first two load the logic's image IMAGE[DECK].vvp.
DECK_TX, DECK_SETTLE, DECK_RING = "loop_tx", "loop_settle", "loop_ring"
IMAGE = {DECK_TX: "logic_tx", DECK_SETTLE: "logic_settle"}
# DECK_TX's tables: the loop's vectors; with ck and p (the divider's counts); with ref_in, d
# and trim (the SSC check's codes)
WAVES_LOOP, WAVES_COUNTS, WAVES_CODES = 0, 1, 2


def build_logic(folder, deck, band_code, g_word, **more):
    """Compile the logic with its resume state, written on the set-up burst, into DECK's
    image; the settling run's adds its divider; MORE: the wrapper's SSC and LOCK."""
    top = "krest_settle" if deck == DECK_SETTLE else "krest_cosim"
    vvp = cosim.logic_image(folder, IMAGE[deck], top, N_WORD=N_WORD, F_WORD=F_WORD,
                            BAND=band_code | 16, G_WORD=g_word, TRIM=TRIM_ZERO, GEAR=7,
                            CTRL=cosim.CTRL_RESUME, WAIT=0, **more)
    return vvp.name


def run_params(ctx, start, deck, burst=CFG_EDGES, waves=WAVES_LOOP, grid=False):
    """DECK's .params but the reference's start and the stop time: the start state, vctrl (C1
    at it), the ring reference and the parked track to 10 µV; the settling run's ring, its
    loaded frequency at the start vctrl (to 1 µV) and Kv/f; the set-up burst's edges, the
    maximum step, and the whole loop's integration, table (WAVES) and time grid (GRID: the
    checks' fixed step)."""
    params = {"vctrl0": f"{start['vctrl']:.5f}", "vbr0": f"{start['vbr']:.5f}",
              "vtr0": f"{start['vtr']:.5f}", "burst": burst}
    if deck == DECK_SETTLE:
        params.update(f0=f"{start['f_loaded']:.9e}", v0=f"{start['vctrl']:.6f}",
                      kvf=f"{start['kvf']:.6f}",
                      maxstep=SETTLE_MAX_STEP_AT.get(ctx.corner, SETTLE_MAX_STEP))
    else:
        params.update(maxstep=CHECK_STEP if grid else MAX_STEP, gear=int(method(ctx) == "gear"),
                      grid=int(grid), waves=waves)
    return params


def method(ctx):
    return METHOD.get(ctx.corner, "trap")


# The kit's inverters that the decks instantiate (a copy in the run folder, kit_cells.sp)
KIT_CELLS = ["INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx3_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]


def whole_steps(t, step=MAX_STEP):
    """T rounded up to a whole number of maximum steps: a last step of a few attoseconds
    before the stop time aborts ngspice."""
    return float(f"{math.ceil(t / step) * step:.6e}")


def simulate(ctx, tag, deck, tstop, **params):
    """Run DECK as TAG to TSTOP with PARAMS; returns its table and the run's CPU seconds."""
    ctx.kit_cells(KIT_CELLS)
    table = ctx.dir / f"{deck}.txt"
    table.unlink(missing_ok=True)
    (ctx.dir / f"{tag}.txt").unlink(missing_ok=True)
    before = sim.cpu_s()
    ctx.run_deck(tag, deck, tstop=tstop, **params)
    cpu = sim.cpu_s() - before
    if table.exists():
        os.replace(table, ctx.dir / f"{tag}.txt")
    w = ctx.read(tag, tstop)
    keep = np.r_[np.diff(w["time"]) > 0, True]     # d_cosim may repeat a time point
    return {k: v[keep] for k, v in w.items()}, cpu


def edges(ctx, w):
    t = w["time"]
    return (meas.edges(t, w["v(dref)"], ctx.vdd / 2), meas.edges(t, w["v(div)"], ctx.vdd / 2))


def loaded_ring(ctx, vbr, band_code, vctrl):
    """(frequency, vtr) of the ring at VCTRL with ck loaded as in the loop: the MMD dividing by
    24, the output buffer and the spine driver; vbr held at the bias's settled level and the
    track parked (hold high), vtr from the operating point."""
    w, _ = simulate(ctx, "loaded_ring", DECK_RING, T_LOADED, maxstep=MAX_STEP,
                    vbr0=f"{vbr:.6f}", vctrl0=f"{vctrl:.6f}", band=int(band_code))
    e = meas.edges(w["time"], w["v(ck)"], ctx.vdd / 2)
    if e.size < N_WORD + 1 or e[-N_WORD - 1] < T_LOADED_SETTLE:
        raise meas.MeasError(f"loaded ring: {e.size} edges, too few for a whole divider cycle "
                             f"after {T_LOADED_SETTLE * 1e9:g} ns")
    # the last whole divider cycle: the MMD loads ck's edges in turn (0.8 ps apart, odd and even)
    return N_WORD / (e[-1] - e[-N_WORD - 1]), float(w["v(vtr)"][0])


def start_state(ctx):
    """The measured start at CTX's corner: band, vctrl (C1 and C2 at it), the ring reference,
    g and trim. vctrl is the band bench's tune() corrected, by Kv/f, until the ring loaded
    as in the loop runs at F_OUT."""
    band_code, v0, f_tuned = band.tune(ctx, F_OUT)
    vbr = band.ring_reference(ctx, tag="loop")
    f_up = band.ring_point(ctx, vbr, band_code, v0 + KV_STEP, f_tuned, tag="loop")
    kvf = (f_up - f_tuned) / KV_STEP / f_tuned
    g = check_dtc.codes_per_period(ctx, F_OUT)
    vctrl, f_loaded, vtr = v0, None, None
    for k in range(3):
        f_loaded, vtr = loaded_ring(ctx, vbr, band_code, vctrl)
        if abs(f_loaded / F_OUT - 1) < F_TOLERANCE or k == 2:
            break
        vctrl += (F_OUT - f_loaded) / (kvf * F_OUT)
    return {"band": int(band_code), "vctrl": float(vctrl), "vbr": float(vbr), "vtr": vtr,
            "kvf": float(kvf),
            "g": float(g), "g_word": int(round(g * 128)), "trim": TRIM_ZERO,
            "f_tuned": float(f_tuned), "vctrl_tuned": float(v0), "f_loaded": float(f_loaded)}


PROBES = {}                                     # probe slices made, by deck, logic and params


def first_edges(ctx, deck, params, tag, step=MAX_STEP, logic=()):
    """Probe slice of DECK with PARAMS: the reference held back to T_PROBE, so div's first
    edge comes unpulled. Returns (div's first edge, dref's delay after the reference source's
    edge, CPU seconds). A slice of the same deck, PARAMS and LOGIC (the logic image's
    registers) is run once."""
    tstop = whole_steps(T_PROBE + 2.5e-9, step)
    key = (str(ctx.dir), deck, logic, tstop, tuple(sorted((k, str(v)) for k, v in params.items())))
    if key in PROBES:
        div1, delay, made = PROBES[key]
        print(f"{tag}: probe slice as {made}'s", file=sys.stderr)
        return div1, delay, 0.0
    w, cpu = simulate(ctx, f"{tag}_probe", deck, tstop, tref=T_PROBE, **params)
    ref, div = edges(ctx, w)
    if ref.size != 1 or div.size < 1 or div[0] > T_PROBE:
        raise meas.MeasError(f"probe slice: {ref.size} dref edges, div edges {div[:2]}")
    PROBES[key] = (float(div[0]), float(ref[0] - T_PROBE), tag)
    return float(div[0]), float(ref[0] - T_PROBE), cpu


def closed_loop(ctx, start, cycles=CYCLES, dtc=True, tag="loop", settling=False,
                step=STEP, waves=WAVES_LOOP, burst=CFG_EDGES, grid=False, reference=None,
                **more):
    """Run the loop from START with dref's first edge STEP after div's first edge, for CYCLES
    reference cycles: the whole transistor loop, or with SETTLING the two-run form's settling
    run. Returns the PFD time error per reference cycle (its times t, errors e, in s; cycle 0
    is dref's first edge), the figures, the waveforms (WAVES: the whole loop's table) and the
    reference's start (its source's first edge and dref's delay after it), and writes
    TAG_pfd_error.txt. BURST: the set-up burst's edges; GRID: the checks' time grid; REFERENCE:
    the reference's start of an earlier run, in place of this run's probe slice; MORE: the
    wrapper's SSC and LOCK."""
    if burst > CFG_MAX:
        raise ValueError(f"a set-up burst of {burst} edges: loop_burst.sp holds {CFG_MAX}")
    deck = DECK_SETTLE if settling else DECK_TX
    g_word = start["g_word"] if dtc else 0
    build_logic(ctx.dir, deck, start["band"], g_word, **more)
    params = run_params(ctx, start, deck, burst, grid=grid)
    max_step = params["maxstep"]
    logic = (start["band"], g_word, tuple(sorted(more.items())))
    if reference is None:
        div1, ref_delay, probe_cpu = first_edges(ctx, deck, params, tag, max_step, logic)
        t_ref = div1 + step - ref_delay
        print(f"{tag}: div's first edge {div1 * 1e9:.4f} ns, dref delay {ref_delay * 1e12:.1f} "
              f"ps, reference from {t_ref * 1e9:.4f} ns", file=sys.stderr)
    else:
        (t_ref, ref_delay), probe_cpu = reference, 0.0
        print(f"{tag}: reference from {t_ref * 1e9:.6f} ns, as given", file=sys.stderr)
    if t_ref < burst * CFG_PERIOD + 0.2e-9:
        raise meas.MeasError(f"reference from {t_ref * 1e9:.3f} ns: it would start inside the "
                             "logic's set-up burst")
    tstop = whole_steps(t_ref + ref_delay + (cycles - 0.5) * T_REF, max_step)
    params = run_params(ctx, start, deck, burst, waves, grid)
    w, cpu = simulate(ctx, tag, deck, tstop, tref=f"{t_ref:.6e}", **params)
    ref, div = edges(ctx, w)
    err = meas.pd_error(ref, div, T_REF)
    t = w["time"]
    t1 = float(t[-1])
    t0 = t1 - min(T_WIN, (t1 - ref[0]) / 2)         # half the run in a shorter slice
    np.savetxt(ctx.dir / f"{tag}_pfd_error.txt", np.c_[ref, err * 1e12], fmt="%.6e %.4f",
               header=f"PFD time error per reference cycle, {ctx.corner}: dref rising time (s), "
                      "dref - div (ps)")
    last = err[ref >= t0]
    t4, e4 = average(ref, err)
    mean = float(np.mean(last))
    outside = np.nonzero(np.abs(e4 - mean) > SETTLE_BAND)[0]
    if outside.size and outside[-1] == e4.size - 1:
        settle = math.nan
    else:
        settle = t4[outside[-1] + 1] - ref[0] if outside.size else 0.0
    divw = div[div >= t0]
    window = int(np.searchsorted(ref, t0))
    steps = divider_steps(start, w, div) if settling else None
    return {
        "t": ref, "e": err, "first_error_ps": err[0] * 1e12,
        "settle_ns": settle * 1e9,
        "phase_err_ps": meas.rms_about_mean(last) * 1e12,
        "phase_err_mean_ps": mean * 1e12,
        "phase_err_pp_ps": float(np.ptp(last)) * 1e12,
        "power_mw": -meas.mean_power(t, w["i(vdd)"], ctx.vdd, t0, t1) * 1e3,
        "f_locked_ghz": meas.locked_frequency(divw, F_OUT / F_REF,
                                              meas.pattern_length(F_WORD)) / 1e9,
        "vctrl_locked_v": float(np.mean(w["v(vctrl)"][t >= t0])),
        "vctrl_slope_mv_us": vctrl_slope(t, w["v(vctrl)"], ref[window:]) * 1e-3,
        "window": window,
        "probe_cpu_s": probe_cpu, "run_cpu_s": cpu, "cycles": int(ref.size),
        "reference": (t_ref, ref_delay),
        "method": "trap" if settling else method(ctx), "wave": w, "settling": settling,
        "div_steps": steps, "max_step_ps": float(params["maxstep"]) * 1e12,
    }


def vctrl_slope(t, v, ref):
    """vctrl's slope (V/s) through its means over the reference cycles from the edges REF: a
    loop that follows a drift of the ring holds a PFD error of −Ctot·slope·T_ref/Icp. NaN
    (not printed) under three cycles, as in the transistor check's short runs."""
    cycles = np.searchsorted(t, ref)
    means = [np.mean(v[a:b]) for a, b in zip(cycles[:-1], cycles[1:])]
    if len(means) < 3:
        return math.nan
    return float(np.polyfit(ref[:-1], means, 1)[0])


def divider_steps(start, w, div):
    """The settling run's divider: the ring's phase (cycles) from each div edge to the next,
    which must be a whole 16 ... 31. Returns (whole steps, all steps)."""
    t = w["time"]
    phase = start["f_loaded"] * div + np.interp(div, t, w["v(phx)"])
    step = np.diff(phase)
    n = np.round(step)
    whole = (np.abs(step - n) < 0.02) & (n >= 16) & (n <= 31)
    return int(np.sum(whole)), int(step.size)


def transistor_check(ctx, start):
    """The two-run form's second run: CYCLES_CHECK reference cycles of the whole transistor
    loop on the checks' time grid, started in lock with dref STEP_CHECK late, and again
    STEP_CHECK early. Returns, over both, the divider's intervals that counted 16 + p (p latched
    on the interval's opening div edge) and all intervals; for each, the error's first value
    and the mean of its last three and vctrl's move (mV); the supply power of the late run's
    second half (mW); each run's PFD errors, the late run's divider intervals and its
    reference's start (for ssc_check).
    The two runs' difference is the loop's correction, free of what they share (the start's
    settling, the integration's frequency error)."""
    out = {"counted": 0, "intervals": 0, "cpu_s": 0.0}
    for name, step in (("late", STEP_CHECK), ("early", -STEP_CHECK)):
        res = closed_loop(ctx, start, CYCLES_CHECK, tag=f"check_{name}", step=step,
                          waves=WAVES_COUNTS, grid=True)
        rows = divider_counts(ctx, res["wave"], f"check_{name}_counts.txt")
        e = res["e"]
        if e.size < CYCLES_CHECK - 1 or len(rows) < CYCLES_CHECK - 2:
            raise meas.MeasError(f"transistor check, dref {name}: {e.size} PFD errors, "
                                 f"{len(rows)} div intervals")
        t, vc = res["wave"]["time"], res["wave"]["v(vctrl)"]
        first = (t >= res["t"][0] - T_REF) & (t < res["t"][0])
        end = t >= res["t"][-1] - T_REF
        out["counted"] += sum(1 for _, word, c in rows if c == 16 + word)
        out["intervals"] += len(rows)
        out[f"{name}_first_ps"] = e[0] * 1e12
        out[f"{name}_last_ps"] = float(np.mean(e[-3:])) * 1e12
        out[f"{name}_dvctrl_mv"] = (float(np.mean(vc[end])) - float(np.mean(vc[first]))) * 1e3
        out["cpu_s"] += res["probe_cpu_s"] + res["run_cpu_s"]
        out["method"] = res["method"]
        out[f"{name}_e"] = e
        if name == "late":
            out["power_mw"] = res["power_mw"]
            out["late_rows"] = rows
            out["late_reference"] = res["reference"]
    out["gap_first_ps"] = out["late_first_ps"] - out["early_first_ps"]
    out["gap_last_ps"] = out["late_last_ps"] - out["early_last_ps"]
    out["dvctrl_mv"] = out["late_dvctrl_mv"] - out["early_dvctrl_mv"]
    return out


def divider_counts(ctx, w, name):
    """Ring cycles counted between div edges against 16 + p, p read at the opening edge;
    written to NAME in the run folder. Returns (edge time, p, count) an interval."""
    vdd = ctx.vdd
    t = w["time"]
    ck = meas.edges(t, w["v(ck)"], vdd / 2)
    up = meas.edges(t, w["v(div)"], vdd / 2)
    rows = []
    for t0, t1 in zip(up[:-1], up[1:]):
        word = sum(int(np.interp(t0, t, w[f"v(p{i})"]) > vdd / 2) << i for i in range(4))
        rows.append((t0, word, int(np.sum((ck > t0) & (ck <= t1)))))
    with open(ctx.dir / name, "w") as fh:
        fh.write(f"# transistor check at {ctx.corner}: div edge (ns), p, expected, counted\n")
        for t0, word, count in rows:
            fh.write(f"{t0 * 1e9:.4f} {word} {16 + word} {count}"
                     f"{'' if count == 16 + word else '  WRONG'}\n")
    return rows


def ssc_check(ctx, start, chk):
    """The spread-spectrum check: the late run of transistor_check (CHK) again with SSC at
    0.5 % running from before the first reference cycle, so that the word steps every cycle,
    on the late run's grid and reference. Returns the divider's intervals that counted 16 + p;
    the p read at each div edge and the d at each reference edge against the accumulator's for
    the swept word (meas.swept_codes), and the cycles in which they differ from the unswept
    word's; the PFD error less the late run's against the codes' phase through the loop (ps and
    DTC codes), and how far that moves when both runs start the reference half a step later
    (the scatter); the trim's moves."""
    vdd, g_word = ctx.vdd, start["g_word"]
    d_nets = [f"v(d{i})" for i in range(9)]
    trim_nets = [f"v(trim{i})" for i in range(6)]
    late_reference = chk["late_reference"]
    res = closed_loop(ctx, start, CYCLES_CHECK, tag="check_ssc", waves=WAVES_CODES,
                      burst=SSC_BURST, grid=True, reference=late_reference, SSC=SSC_CODE, LOCK=1)
    w, e = res["wave"], res["e"]
    t = w["time"]
    rows = divider_counts(ctx, w, "check_ssc_counts.txt")
    if e.size < CYCLES_CHECK - 1 or len(rows) < CYCLES_CHECK - 2:
        raise meas.MeasError(f"SSC check: {e.size} PFD errors, {len(rows)} div intervals")

    # the accumulator's codes: swept, unswept, and the late run's
    edges_ssc = SSC_BURST + CYCLES_CHECK + 2
    edges_late = CFG_EDGES + CYCLES_CHECK + 2
    step = meas.ssc_step(N_WORD * 65536 + F_WORD, SSC_CODE)
    swept = meas.swept_codes(N_WORD, F_WORD, g_word, step, edges_ssc, SSC_ACC_FIRST,
                             SSC_RAMP_FROM)
    plain = meas.swept_codes(N_WORD, F_WORD, g_word, 0, edges_ssc, SSC_ACC_FIRST, edges_ssc)
    late = meas.swept_codes(N_WORD, F_WORD, g_word, 0, edges_late, LATE_ACC_FIRST, edges_late)

    # codes on the transistor nets: d at each reference edge, p at each div edge, each the
    # word launched on the last falling clock edge before it
    rises = meas.edges(t, w["v(ref_in)"], vdd / 2)
    falls = meas.edges(t, w["v(ref_in)"], vdd / 2, rising=False)

    def word(nets, times):
        return sum((np.interp(times, t, w[net]) > vdd / 2).astype(int) << k
                   for k, net in enumerate(nets))

    d_seen = word(d_nets, rises)
    d_at = SSC_BURST - 1 + np.searchsorted(falls, rises)
    divs = np.array([row[0] for row in rows])
    p_seen = np.array([row[1] for row in rows])
    p_at = SSC_BURST - 1 + np.searchsorted(falls, divs)
    if d_at.max() >= edges_ssc or p_at.max() >= edges_ssc:
        raise meas.MeasError("SSC check: more reference cycles than the reference computed")
    moved = set(d_at[d_seen != plain["d"][d_at]]) | set(p_at[p_seen != plain["p"][p_at]])
    trims = word(trim_nets, rises)

    # the late run's p against its codes: the launch timing's check on a run without SSC;
    # its div edge k comes in reference cycle k
    late_p = np.array([row[1] for row in chk["late_rows"]])
    late_bad = int(np.sum(late_p != late["p"][CFG_EDGES - 1 + np.arange(late_p.size)]))

    # PFD error: the SSC run less the late run, cycle 0 calibrated out by each run's probe,
    # against the phase the two runs' codes put between dref and div, through the loop's
    # response to a step (the late run less the early run)
    m = min(e.size, chk["late_e"].size, chk["early_e"].size)
    k = np.arange(m)
    t_vco = 1 / F_OUT
    added = t_vco * (meas.code_phase(swept["p"][SSC_BURST - 1 + k], swept["d"][SSC_BURST - 1 + k],
                                     N_WORD, F_WORD, g_word)
                     - meas.code_phase(late["p"][CFG_EDGES - 1 + k], late["d"][CFG_EDGES - 1 + k],
                                       N_WORD, F_WORD, g_word))
    profile = t_vco * meas.ramp_phase(swept["ramp"], SSC_BURST, m)
    gap = chk["late_e"][:m] - chk["early_e"][:m]
    expected = meas.through_loop(added, gap / gap[0])
    seen = less_late(e, chk["late_e"], m)
    code_ps = t_vco * 128 / g_word
    np.savetxt(ctx.dir / "check_ssc_profile.txt",
               np.c_[k, seen * 1e12, profile * 1e12, added * 1e12, expected * 1e12],
               fmt="%d %.4f %.4f %.4f %.4f",
               header=f"SSC check at {ctx.corner}: cycle, PFD error less the late run's (ps), "
                      "ideal profile T_vco sum R (ps), the codes' phase (ps), the same through "
                      "the loop (ps)")
    # Single cycles of the two runs differ by 1 to 3 ps beside the codes' phase: the divider's
    # edge comes about 0.7 ps later after a count of 25 than of 24, and the carry falls one
    # cycle later in the SSC run (its residue 1 - R where the late run's is 0), with a code
    # near 0 in place of one near g. Over the pattern's period each run holds each carry and
    # code once; what is left (0.3 to 0.6 ps at tt, ss and ff) is the DTC's step between the
    # neighbouring codes the two runs use and the loop's own pattern. The row ssc_check_follow
    # judges the means, in DTC codes.
    means = average(k, seen - expected)[1]
    follow = float(np.max(np.abs(means)))
    follow_cycle = float(np.max(np.abs(seen - expected)))

    # the scatter: the late and SSC runs again with the reference half a step later, so that
    # the grid falls elsewhere on every edge; the codes' phase and the loop are the same
    t_ref, ref_delay = late_reference
    shifted = (t_ref + CHECK_SHIFT, ref_delay)
    late_shifted = closed_loop(ctx, start, CYCLES_CHECK, tag="check_late_shifted", grid=True,
                               reference=shifted)
    ssc_shifted = closed_loop(ctx, start, CYCLES_CHECK, tag="check_ssc_shifted",
                              burst=SSC_BURST, grid=True, reference=shifted, SSC=SSC_CODE,
                              LOCK=1)
    if min(late_shifted["e"].size, ssc_shifted["e"].size) < m:
        raise meas.MeasError("SSC check: the shifted runs hold fewer cycles than the runs")
    means_shifted = average(k, less_late(ssc_shifted["e"], late_shifted["e"], m) - expected)[1]
    scatter = float(np.max(np.abs(means_shifted - means)))
    return {
        "step": step, "intervals": len(rows),
        "counted": sum(1 for _, p, c in rows if c == 16 + p),
        "p_cycles": int(p_seen.size), "p_mismatch": int(np.sum(p_seen != swept["p"][p_at])),
        "d_cycles": int(d_seen.size), "d_mismatch": int(np.sum(d_seen != swept["d"][d_at])),
        "swept_cycles": len(moved), "late_p_mismatch": late_bad,
        "ramp_first": int(swept["ramp"][SSC_BURST - 1]),
        "trim_moves": int(np.sum(np.diff(trims) != 0)),
        "first_ps": e[0] * 1e12, "last_ps": float(np.mean(e[-3:])) * 1e12,
        "profile_ps": float(profile[-1]) * 1e12, "codes_ps": float(added[-1]) * 1e12,
        "follow_ps": follow * 1e12, "follow_codes": follow / code_ps,
        "follow_cycle_ps": follow_cycle * 1e12,
        "follow_shifted_codes": float(np.max(np.abs(means_shifted))) / code_ps,
        "scatter_ps": scatter * 1e12, "scatter_codes": scatter / code_ps,
        "cpu_s": res["probe_cpu_s"] + res["run_cpu_s"], "method": res["method"],
        "scatter_cpu_s": late_shifted["run_cpu_s"] + ssc_shifted["run_cpu_s"],
    }


def less_late(e, late_e, m):
    """The PFD error E less the late run's LATE_E over M cycles, each from its cycle 0."""
    return (e[:m] - e[0]) - (late_e[:m] - late_e[0])


def print_ssc_check(ssc):
    """The SSC check's figures; returns what fails it: a wrong count, a code on the nets that
    is not the swept word's, no cycle that differs from the unswept word, the late run's p not
    its reference's (the check's own timing wrong) or the trim moving. How far the PFD error
    leaves the codes' phase is the row ssc_check_follow's."""
    for key in ("step", "intervals", "p_cycles", "p_mismatch", "d_cycles", "d_mismatch",
                "swept_cycles", "late_p_mismatch", "ramp_first", "trim_moves"):
        print(f"ssc_check_{key} = {ssc[key]}")
    print(f"ssc_check_bad_intervals = {ssc['intervals'] - ssc['counted']}")
    print(f"ssc_check_code_mismatch = {ssc['p_mismatch'] + ssc['d_mismatch']}")
    for key in ("first_ps", "last_ps", "profile_ps", "codes_ps", "follow_ps", "follow_codes",
                "follow_cycle_ps", "follow_shifted_codes", "scatter_ps", "scatter_codes"):
        print(f"ssc_check_{key} = {ssc[key]:.4g}")
    print(f"ssc_check_gear_integration = {int(ssc['method'] == 'gear')}")
    print(f"ssc_check_cpu_s = {ssc['cpu_s']:.1f}")
    print(f"ssc_check_scatter_cpu_s = {ssc['scatter_cpu_s']:.1f}")
    problems = []
    if ssc["counted"] != ssc["intervals"]:
        problems.append(f"SSC check: {ssc['intervals'] - ssc['counted']} of {ssc['intervals']} "
                        "divider intervals did not count 16 + p")
    if ssc["p_mismatch"] or ssc["d_mismatch"]:
        problems.append(f"SSC check: {ssc['p_mismatch']} p and {ssc['d_mismatch']} d on the "
                        "nets are not the swept word's")
    if ssc["swept_cycles"] == 0:
        problems.append("SSC check: no cycle's code differs from the unswept word's")
    if ssc["late_p_mismatch"]:
        problems.append(f"SSC check: {ssc['late_p_mismatch']} p of the late run are not its "
                        "reference's: the check's timing is wrong")
    if ssc["trim_moves"]:
        problems.append(f"SSC check: the pump trim moved {ssc['trim_moves']} times")
    return problems


def average(t, e, n=AVERAGE):
    """Sliding mean of E over N cycles, timed at each window's last cycle."""
    e = np.asarray(e, dtype=float)
    if e.size < n:
        raise meas.MeasError(f"{e.size} cycles: too few for a {n}-cycle mean")
    return np.asarray(t)[n - 1:], np.convolve(e, np.ones(n) / n, mode="valid")


def step_err_pct(e_tx, e_model):
    """max |tx − model| / max |model| of the 4-cycle mean PFD error, both per reference cycle
    from dref's first edge, compared over the cycles both hold."""
    n = min(len(e_tx), len(e_model))
    a = np.convolve(np.asarray(e_tx[:n], float), np.ones(AVERAGE) / AVERAGE, mode="valid")
    b = np.convolve(np.asarray(e_model[:n], float), np.ones(AVERAGE) / AVERAGE, mode="valid")
    if n < 2 * AVERAGE or not np.any(b):
        raise meas.MeasError(f"model comparison: {n} common cycles, model all zero: "
                             f"{not np.any(b)}")
    return float(np.max(np.abs(a - b)) / np.max(np.abs(b)) * 100)


def print_start(start):
    print(f"start_band = {start['band']}")
    print(f"start_vctrl_v = {start['vctrl']:.4f}")
    print(f"start_kvf = {start['kvf']:.3f}")
    print(f"dtc_codes_per_period = {start['g']:.2f}")
    print(f"start_f_loaded_ghz = {start['f_loaded'] / 1e9:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="KREST transistor loop bench")
    parser.add_argument("--dtc-off", action="store_true",
                        help="DR-1: the loop with the DTC code held at 0 against the DTC on")
    parser.add_argument("--ssc-check", action="store_true",
                        help="the transistor check and the SSC check alone, as the loop "
                             "bench runs them (no model, no settling run)")
    parser.add_argument("--cycles", type=int, default=CYCLES,
                        help="reference cycles of the run (a shorter slice while designing)")
    args = parser.parse_args(argv)
    if args.dtc_off and args.ssc_check:
        parser.error("--dtc-off and --ssc-check are separate runs")
    bench = "loop_dtc_off" if args.dtc_off else "loop_ssc" if args.ssc_check else "loop"
    ctx = sim.context(bench, CELLS)

    print(f"{ctx.corner}: measuring the start state", file=sys.stderr)
    start = start_state(ctx)
    print_start(start)

    if args.dtc_off:
        dtc_off(ctx, start, min(args.cycles, CYCLES_DTC_OFF))
        return
    if args.ssc_check:
        checks(ctx, start)
        return

    print(f"{ctx.corner}: loop run, {args.cycles} reference cycles, {method(ctx)} integration",
          file=sys.stderr)
    on = closed_loop(ctx, start, args.cycles, dtc=True, tag="loop")
    print_loop(on)
    print(f"cpu_s = {sim.cpu_s():.1f}")
    if math.isnan(on["settle_ns"]):
        sys.exit(f"the PFD error had not settled within {SETTLE_BAND * 1e12:g} ps of its "
                 f"final mean by the run's end")


def checks(ctx, start):
    """The transistor check and the SSC check from START, their figures printed; exits with
    what fails them."""
    print(f"{ctx.corner}: transistor check, {CYCLES_CHECK} reference cycles, dref "
          f"{STEP_CHECK * 1e12:g} ps late, then early", file=sys.stderr)
    chk = transistor_check(ctx, start)
    problems = print_check(chk)
    print(f"{ctx.corner}: SSC check, {SSC_BURST} set-up edges", file=sys.stderr)
    problems += print_ssc_check(ssc_check(ctx, start, chk))
    print(f"cpu_s = {sim.cpu_s():.1f}")
    if problems:
        sys.exit("; ".join(problems))


def dtc_off(ctx, start, cycles):
    """DR-1: the loop from the same start with the DTC on and with its code held at 0 (g
    written 0), CYCLES reference cycles each."""
    figures = {}
    for dtc, tag in ((True, "loop"), (False, "loop_dtc0")):
        print(f"{ctx.corner}: loop run, DTC {'on' if dtc else 'code held at 0'}, {cycles} "
              "reference cycles", file=sys.stderr)
        figures[tag] = closed_loop(ctx, start, cycles, dtc=dtc, tag=tag)
    on, off = figures["loop"], figures["loop_dtc0"]
    print(f"cycles = {cycles}")
    print(f"phase_err_ps = {on['phase_err_ps']:.5g}")
    print(f"phase_err_mean_ps = {on['phase_err_mean_ps']:.5g}")
    print(f"phase_err_dtc0_ps = {off['phase_err_ps']:.5g}")
    print(f"phase_err_dtc0_mean_ps = {off['phase_err_mean_ps']:.5g}")
    print(f"phase_err_dtc0_pp_ps = {off['phase_err_pp_ps']:.5g}")
    print(f"dtc0_over_dtc_on = {off['phase_err_ps'] / on['phase_err_ps']:.4g}")
    print(f"cpu_s = {sim.cpu_s():.1f}")


def print_loop(figures):
    """The loop run's figures; settle_ns only where the error settled within the run."""
    keys = ["first_error_ps", "settle_ns", "phase_err_ps", "phase_err_mean_ps",
            "phase_err_pp_ps", "f_locked_ghz", "vctrl_locked_v", "vctrl_slope_mv_us"]
    if not figures["settling"]:
        keys.append("power_mw")                     # the settling run has no ring
    for key in keys:
        if not math.isnan(figures[key]):
            digits = 7 if key == "f_locked_ghz" else 5      # to 1 kHz: a ppm shows
            print(f"{key} = {figures[key]:.{digits}g}")
    if figures["settling"]:
        print(f"settle_div_whole = {figures['div_steps'][0]}")
        print(f"settle_div_intervals = {figures['div_steps'][1]}")
        print(f"settle_max_step_ps = {figures['max_step_ps']:g}")
    print(f"loop_cpu_s = {figures['run_cpu_s']:.1f}")
    print(f"gear_integration = {int(figures['method'] == 'gear')}")


def settling_problems(figures):
    """What voids the settling run beyond its settling: a divider interval not whole."""
    whole, all_ = figures["div_steps"]
    if whole == all_:
        return []
    return [f"settling run: {all_ - whole} of {all_} divider intervals were not a whole "
            "16 ... 31 ring cycles"]


def print_check(chk):
    """The transistor check's figures; returns what fails it: a wrong count, or a correction
    of the wrong sign (the late run's gap to the early run not shrinking, or vctrl not
    falling against it)."""
    print("two_run = 1")
    print(f"check_intervals = {chk['intervals']}")
    print(f"check_counted = {chk['counted']}")
    for name in ("late", "early"):
        print(f"check_{name}_first_ps = {chk[name + '_first_ps']:.4g}")
        print(f"check_{name}_last_ps = {chk[name + '_last_ps']:.4g}")
    print(f"check_gap_first_ps = {chk['gap_first_ps']:.4g}")
    print(f"check_gap_last_ps = {chk['gap_last_ps']:.4g}")
    print(f"check_dvctrl_mv = {chk['dvctrl_mv']:.4g}")
    print(f"power_mw = {chk['power_mw']:.5g}")
    print(f"check_gear_integration = {int(chk['method'] == 'gear')}")
    print(f"check_cpu_s = {chk['cpu_s']:.1f}")
    problems = []
    if chk["counted"] != chk["intervals"]:
        problems.append(f"transistor check: {chk['intervals'] - chk['counted']} of "
                        f"{chk['intervals']} divider intervals did not count 16 + p")
    if not (abs(chk["gap_last_ps"]) < abs(chk["gap_first_ps"]) and chk["dvctrl_mv"] < 0):
        problems.append(f"transistor check: the correction has the wrong sign (late less "
                        f"early: error {chk['gap_first_ps']:.2f} -> {chk['gap_last_ps']:.2f} "
                        f"ps, vctrl {chk['dvctrl_mv']:+.3f} mV)")
    return problems


if __name__ == "__main__":
    main()
