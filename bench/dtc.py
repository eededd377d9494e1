#!/usr/bin/env python3
"""DTC under mismatch"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_dtc  # noqa: E402
import isf  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

CELLS = ["pulse", "dtc"]
DECK = "dtc_mismatch"          # bench/dtc_mismatch.sp
T_REF = check_dtc.T_REF
T_FIRST = check_dtc.T_FIRST
T_EDGE = check_dtc.T_EDGE      # code bits' edges, ~20 ps as the logic's drivers give
T_LAUNCH = check_dtc.T_LAUNCH  # bits move 15 ps after the falling reference edge (clock-to-q)
NBITS = 9
# Codes measured a seed: each bit alone, the carries into bits 7 and 8, both ends and a spread
# of mid-range codes. ngspice needs steps of 2 ps here, so all 512 would take over 2 CPU-h a
# corner; the 512-entry table is each bit's weight and a bow fitted to these.
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 511, 127, 255, 383, 191, 447, 96, 224, 320, 480]
# Mismatch: one threshold offset a device, 15 mV for one fin at the minimum length
SIGMA_MIN_V = 15e-3
L_MIN = 20e-9
SEEDS = tuple(range(1, 17))    # fixed; 0 is the nominal copy
# The deck's reference driver (kit cells, written to kit_cells.sp for it)
KIT_CELLS = ["INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
# The deck's vectors of threshold shifts: a prefix a cell
PREFIX = {"pulse": "p", "dtc": "d"}
# The bit file: each edge sampled every 1 ps over +-40 ps, where its tanh is flat
BIT_SAMPLE = 1e-12
BIT_SPAN = 40e-12
# The near-integer spur words sit near 6.0 GHz: their codes span one period there
F_NEAR_INTEGER = 6.0e9
MAX_STEP = 2e-12               # a rejected time point stops ngspice with the kit's devices
# Integration of the bench's run: (largest step, Gear of order 2 in place of trapezoidal,
# charge tolerance in C; ngspice's default is 1e-14)
SETTINGS = (MAX_STEP, 0, 1e-14)
# --steps: the bench's settings (first), a 1 ps reference, longer steps, and the truncation-error
# control switched on (the kit's charges sit far below ngspice's default chgtol of 1e-14 C)
STEP_TRIALS = [SETTINGS, (1e-12, 0, 1e-14), (5e-12, 0, 1e-14), (10e-12, 0, 1e-14),
               (20e-12, 0, 1e-18), (20e-12, 1, 1e-19), (50e-12, 1, 1e-19), (100e-12, 1, 1e-19)]
# --window: each code's time in the sweep; the high phase and the launch 15 ps after it are
# kept, the low phase cut, at the bench's step and at 1 ps
WINDOW_TRIALS = [(2e-12, 4e-9), (2e-12, 3.5e-9), (2e-12, 3e-9), (1e-12, 4e-9), (1e-12, 3.5e-9)]


def sigma_v(nfin, length):
    return SIGMA_MIN_V / np.sqrt(nfin * length / L_MIN)


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    m = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    if m is None:
        raise ValueError(f"can't read the number {text!r}")
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def shifts(lines, name, seed):
    """{device: threshold shift (V)} of subcircuit NAME's transistors (its element LINES, as
    isf reads them), in their order, drawn from SEED; seed 0 is the nominal copy (no
    shifts); rounded to 7 digits."""
    rng = np.random.default_rng([seed, sum(name.encode())])
    out = {}
    for line in lines:
        if line[:1].upper() != "N":
            continue
        dev = line.split()[0].lower()
        if not seed:
            out[dev] = 0.0
            continue
        nfin = re.search(r"\bnfin=(\d+)", line)
        length = re.search(r"\bl=(\S+)", line)
        if nfin is None or length is None:
            raise sim.SimError(f"{name}: no nfin or l on '{line}'")
        dv = rng.normal(0.0, sigma_v(int(nfin.group(1)), _value(length.group(1))))
        out[dev] = float(f"{dv:.6e}")
    return out


def deck_devices(text):
    """The transistors whose thresholds the deck shifts: a list a cell, in its loops' order."""
    return [m.split() for m in re.findall(r"^\s*foreach dev (.+)$", text, re.M)]


def write_shifts(ctx, seeds):
    """Write dtc_shifts.raw (ngspice's ASCII raw format, which the deck loads): one vector a
    device, PREFIX + name, one point a copy in SEEDS (0 nominal). Returns {seed: shifts (V)}."""
    cells = isf.subckts(ctx.netlist)
    vectors, drawn = {}, {s: [] for s in seeds}
    listed = deck_devices(sim.fill(DECK))
    for cell, devs in zip(CELLS, listed):
        if cell not in cells:
            raise sim.SimError(f"{ctx.netlist}: no subcircuit {cell}")
        per_seed = {s: shifts(cells[cell][1], cell, s) for s in seeds}
        if sorted(per_seed[seeds[0]]) != sorted(devs):
            raise sim.SimError(f"bench/{DECK}.sp shifts {' '.join(devs)} in {cell}, whose "
                               f"transistors are {' '.join(per_seed[seeds[0]])}")
        for dev in per_seed[seeds[0]]:
            vectors[PREFIX[cell] + "_" + dev] = [per_seed[s][dev] for s in seeds]
        for s in seeds:
            drawn[s] += list(per_seed[s].values())
    if len(listed) != len(CELLS):
        raise sim.SimError(f"bench/{DECK}.sp: {len(listed)} device loops for {len(CELLS)} cells")
    head = ["Title: dtc threshold shifts", "Date: -", "Plotname: shifts", "Flags: real",
            f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(seeds)}", "Variables:",
            "\t0\tseed\tnotype"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(vectors, start=1)]
    rows = ["Values:"]
    for k, s in enumerate(seeds):
        rows.append(f" {k}\t{s:.6e}")
        rows += [f"\t{v[k]:.6e}" for v in vectors.values()]
    (ctx.dir / "dtc_shifts.raw").write_text("\n".join(head + rows) + "\n")
    return {s: np.array(v) for s, v in drawn.items()}


def bit_levels(codes, period=T_REF):
    """Rows of dtc_bits.txt: time, then each bit as a share of vdd. Cycle k's code is launched
    on the falling reference edge of cycle k-1, T_LAUNCH after its midpoint, with a tanh edge of
    ~T_EDGE, sampled every BIT_SAMPLE over +-BIT_SPAN; levels hold between, and the last row
    stands after the last cycle (past its end a filesource gives 0)."""
    codes = np.asarray(codes, dtype=int)
    bits = (codes[:, None] >> np.arange(NBITS)) & 1
    t = [0.0]
    v = [bits[0].astype(float)]
    offsets = np.arange(-BIT_SPAN, BIT_SPAN + BIT_SAMPLE / 2, BIT_SAMPLE)
    for k in range(1, codes.size):
        old, new = bits[k - 1], bits[k]
        if np.all(old == new):
            continue
        t_launch = T_FIRST + (k - 1) * period + T_REF / 2 + T_LAUNCH
        for dt in offsets:
            t.append(t_launch + dt)
            v.append(old + (new - old) * (1 + np.tanh(dt / (T_EDGE / 4))) / 2)
    t.append(T_FIRST + codes.size * period)
    v.append(bits[-1].astype(float))
    return np.array(t), np.array(v)


def run(ctx, tag, seeds, codes, step=MAX_STEP, gear=0, chgtol=1e-14, period=T_REF):
    """One transient of the deck through CODES (a warm-up cycle at the first one before them)
    for the copies SEEDS (the nominal first, then 16 seeds or one); returns the waveforms."""
    if seeds[0] != 0 or len(seeds) - 1 not in (1, 16):
        raise ValueError(f"copies {seeds}: the nominal and 16 seeds, or the nominal and one")
    codes = [codes[0]] + list(codes)
    tstop = T_FIRST + len(codes) * period - 0.2e-9
    t, v = bit_levels(codes, period)
    ctx.write_data("dtc_bits.txt", [t] + list(v.T))
    write_shifts(ctx, seeds)
    ctx.kit_cells(KIT_CELLS)
    log = ctx.run_deck(tag, DECK, seeds=len(seeds) - 1, period=period, t_first=T_FIRST,
                       t_high=T_REF / 2, tstop=tstop, step=step, gear=gear, chgtol=chgtol)
    (ctx.dir / "dtc_dref.txt").replace(ctx.dir / f"{tag}.txt")
    return ctx.read(tag, tstop), log


def delays(t, v, vdd, count, period=T_REF):
    """Delay (s) of each of COUNT codes from its reference edge, from one copy's dref."""
    rise = meas.edges(t, v, vdd / 2, rising=True)
    ref = T_FIRST + np.arange(count + 1) * period
    if rise.size != ref.size:
        raise meas.MeasError(f"{rise.size} rising dref edges in {ref.size} cycles")
    out = rise - ref
    if np.any(out <= 0) or np.any(out >= T_REF / 2):
        raise meas.MeasError("a dref edge outside the first half of its cycle")
    return out[1:]


def design(codes):
    """Columns of the table's fit: a constant, each bit and a bow in the code (powers 2 to 5)."""
    codes = np.asarray(codes)
    bits = ((codes[:, None] >> np.arange(NBITS)) & 1).astype(float)
    x = codes / (2 ** NBITS - 1)
    return np.column_stack([np.ones(codes.size), bits] + [x ** k for k in range(2, 6)])


def table(d):
    """The 512-entry delay table fitted to the delays D at CODES, and the fit's largest error."""
    d = np.asarray(d, dtype=float)
    if d.shape != (len(CODES),) or not np.all(np.isfinite(d)):
        raise meas.MeasError(f"{d.size} delays for {len(CODES)} codes, or one not finite")
    coef, *_ = np.linalg.lstsq(design(CODES), d, rcond=None)
    err = float(np.max(np.abs(design(CODES) @ coef - d)))
    return design(np.arange(2 ** NBITS)) @ coef, err


def inl(d):
    """Largest distance (s) from the best-fit line over all codes, and the line's slope."""
    codes = np.arange(d.size)
    p = np.polyfit(codes, d, 1)
    return float(np.max(np.abs(d - np.polyval(p, codes)))), float(p[0])


def fundamental(d, lsb, f_vco):
    """INL fundamental (s) over the codes one VCO period spans: a near-integer word sweeps
    them once a spur period, the loop takes out the line, and the first harmonic is left."""
    g = int(round(1 / (f_vco * lsb)))
    if not 8 <= g <= d.size:
        raise meas.MeasError(f"{g} codes a period at {f_vco / 1e9:g} GHz")
    codes = np.arange(g)
    e = d[:g] - np.polyval(np.polyfit(codes, d[:g], 1), codes)
    return float(2 * abs(np.sum(e * np.exp(-2j * np.pi * codes / g))) / g), g


def worst(rows):
    """The seeds with the shortest range, the largest INL and the largest fundamental, and the
    largest fit error, from ROWS of {seed, range, inl, fund, fit}."""
    if not rows:
        raise meas.MeasError("no seed measured")
    return (min(rows, key=lambda r: r["range"]), max(rows, key=lambda r: r["inl"]),
            max(rows, key=lambda r: r["fund"]), max(r["fit"] for r in rows))


def sweep(ctx, seed):
    """make dtc-sweep: all 512 codes in one transient for the nominal copy and SEED; each
    table fitted to CODES alone is checked against the 492 codes left out of the fit."""
    seeds = (0, seed)
    codes = list(range(2 ** NBITS))
    print(f"dtc sweep: 512 codes, nominal and seed {seed}", flush=True)
    w, _log = run(ctx, "dtc_sweep", seeds, codes)
    for k, s in enumerate(seeds):
        d = delays(w["time"], w[f"v(dref_{k})"], ctx.vdd, len(codes))
        full, fit_err = table(d[CODES])
        err, lsb = inl(d)
        fund, g = fundamental(d, lsb, F_NEAR_INTEGER)
        fit_inl, _ = inl(full)
        fit_fund, _ = fundamental(full, lsb, F_NEAR_INTEGER)
        tag = "nominal" if s == 0 else f"seed{s}"
        np.savetxt(ctx.dir / f"dtc_sweep_{tag}.txt", d, header="delay (s) by code 0..511")
        print(f"{tag}_range_ps = {(d[-1] - d[0]) * 1e12:.3f}")
        print(f"{tag}_inl_ps = {err * 1e12:.4f}")
        print(f"{tag}_inl_fitted_ps = {fit_inl * 1e12:.4f}")
        print(f"{tag}_fund_ps = {fund * 1e12:.4f}")
        print(f"{tag}_fund_fitted_ps = {fit_fund * 1e12:.4f}")
        print(f"{tag}_fit_err_all_codes_ps = {np.max(np.abs(full - d)) * 1e12:.4f}")
    print(f"cpu_s = {sim.cpu_s():.1f}")
    return 0


def _trial(ctx, seeds, codes, name, step, gear, chgtol, period=T_REF):
    """One run of --steps or --window: each seed's delays and ngspice's counts."""
    w, log = run(ctx, name, seeds, codes, step, gear, chgtol, period)
    d = [delays(w["time"], w[f"v(dref_{k})"], ctx.vdd, len(codes), period)
         for k in range(len(seeds))]
    count = {key: re.search(rf"{key} = (\d+)", log).group(1)
             for key in ("Transient iterations", "Accepted timepoints", "Rejected timepoints")}
    return d, count


def _moved(d, base):
    """Largest code-to-code change of delays D against BASE, and the first code's, a seed."""
    return ([np.max(np.abs((x - x[0]) - (b - b[0]))) for x, b in zip(d, base)],
            [x[0] - b[0] for x, b in zip(d, base)])


def steps(ctx, seed, first, last):
    """--steps: codes FIRST..LAST-1 for the nominal copy and SEED under each of STEP_TRIALS;
    each trial's Newton iterations and points, and how far its delays move from the first's."""
    seeds = (0, seed)
    codes = list(range(first, last))
    base = None
    for k, (step, gear, chgtol) in enumerate(STEP_TRIALS):
        head = (f"trial {k}: step {step * 1e12:g} ps, "
                f"{'gear, order 2' if gear else 'trapezoidal'}, chgtol {chgtol:g} C:")
        try:
            d, count = _trial(ctx, seeds, codes, f"dtc_steps_{first}_{k}", step, gear, chgtol)
        except (sim.SimError, meas.MeasError) as err:
            print(f"{head} stopped ({str(err).split('; ')[-1]})", flush=True)
            continue
        base = d if base is None else base
        moved, shift = _moved(d, base)
        print(f"{head} {count['Transient iterations']} iterations, "
              f"{count['Accepted timepoints']} points, {count['Rejected timepoints']} rejected; "
              f"code-to-code delays moved by at most "
              f"{' and '.join(f'{m * 1e12:.3f}' for m in moved)} ps, the first code's by "
              f"{' and '.join(f'{x * 1e12:+.3f}' for x in shift)} ps (nominal, seed {seed})",
              flush=True)
    print(f"cpu_s = {sim.cpu_s():.1f}")
    return 0


def window(ctx, seed, first, last):
    """--window: codes FIRST..LAST-1 for the nominal copy and SEED under each of WINDOW_TRIALS;
    delays against the 4 ns period at the same step."""
    seeds = (0, seed)
    codes = list(range(first, last))
    base = {}
    for k, (step, period) in enumerate(WINDOW_TRIALS):
        t0 = sim.cpu_s()
        d, count = _trial(ctx, seeds, codes, f"dtc_window_{first}_{k}", step, *SETTINGS[1:],
                          period)
        base.setdefault(step, d)
        moved, shift = _moved(d, base[step])
        print(f"trial {k}: step {step * 1e12:g} ps, period {period * 1e9:g} ns: "
              f"{sim.cpu_s() - t0:.1f} CPU s, {count['Transient iterations']} iterations, "
              f"{count['Accepted timepoints']} points; against {T_REF * 1e9:g} ns at "
              f"{step * 1e12:g} ps the code-to-code delays moved by at most "
              f"{' and '.join(f'{m * 1e12:.3f}' for m in moved)} ps, the first code's by "
              f"{' and '.join(f'{x * 1e12:+.3f}' for x in shift)} ps (nominal, seed {seed})",
              flush=True)
    print(f"cpu_s = {sim.cpu_s():.1f}")
    return 0


def main(argv):
    ctx = sim.context("dtc", CELLS)
    if argv[:1] == ["--sweep"]:
        return sweep(ctx, int(argv[1]))
    if argv[:1] == ["--steps"]:
        return steps(ctx, *map(int, argv[1:4]))
    if argv[:1] == ["--window"]:
        return window(ctx, *map(int, argv[1:4]))
    seeds = (0,) + SEEDS
    print(f"dtc: {len(seeds)} copies (nominal and seeds {SEEDS[0]}..{SEEDS[-1]}), "
          f"{len(CODES)} codes, sigma {SIGMA_MIN_V * 1e3:g} mV/sqrt(nfin L/Lmin)", flush=True)
    w, _log = run(ctx, "dtc_mismatch", seeds, CODES)

    # each seed's table, range, INL and fundamental
    rows = []
    for s in seeds:
        d = delays(w["time"], w[f"v(dref_{s})"], ctx.vdd, len(CODES))
        full, fit_err = table(d)
        err, lsb = inl(full)
        fund, g = fundamental(full, lsb, F_NEAR_INTEGER)
        span = d[CODES.index(511)] - d[CODES.index(0)]
        rows.append({"seed": s, "range": span, "inl": err, "fund": fund, "lsb": lsb,
                     "fit": fit_err, "table": full})
        print(f"seed {s:2d}: range {span * 1e12:7.2f} ps, INL {err * 1e12:.3f} ps, "
              f"fundamental {fund * 1e12:.3f} ps over {g} codes, LSB {lsb * 1e12:.4f} ps, "
              f"fit {fit_err * 1e12:.3f} ps", flush=True)
    np.savetxt(ctx.dir / "dtc_tables.txt", np.column_stack([r["table"] for r in rows]),
               header="delay (s) by code 0..511, one column a seed: " +
               " ".join(str(s) for s in seeds))

    short, most, most_fund, fit = worst(rows)
    np.savetxt(ctx.dir / "dtc_worst_table.txt", most["table"],
               header=f"delay (s) by code 0..511, seed {most['seed']} (worst INL)")
    print(f"range_ps = {short['range'] * 1e12:.3f}")
    print(f"range_seed = {short['seed']}")
    print(f"inl_ps = {most['inl'] * 1e12:.4f}")
    print(f"inl_seed = {most['seed']}")
    print(f"inl_nominal_ps = {rows[0]['inl'] * 1e12:.4f}")
    print(f"inl_fund_ps = {most_fund['fund'] * 1e12:.4f}")
    print(f"inl_fund_seed = {most_fund['seed']}")
    print(f"lsb_ps = {rows[0]['lsb'] * 1e12:.4f}")
    print(f"fit_err_ps = {fit * 1e12:.4f}")
    print(f"cpu_s = {sim.cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
