#!/usr/bin/env python3
"""DTC under mismatch"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_dtc  # noqa: E402
import isf  # noqa: E402
import loop  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

CELLS = ["pulse", "dtc"]
T_REF = check_dtc.T_REF
T_FIRST = check_dtc.T_FIRST
NBITS = 9
# Codes measured a seed: each bit alone, the carries into bits 7 and 8, both ends and a spread
# of mid-range codes. ngspice needs steps of 2 ps here, so all 512 would take over 2 CPU-h a
# corner; the 512-entry table is each bit's weight and a bow fitted to these.
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 511, 127, 255, 383, 191, 447, 96, 224, 320, 480]
# Mismatch: one threshold offset a device, 15 mV for one fin at the minimum length
SIGMA_MIN_V = 15e-3
L_MIN = 20e-9
SEEDS = tuple(range(1, 17))    # fixed; 0 is the nominal copy
# dref's load: the gates of the PFD's ref input and the BBPD's ck input, fins as in those cells
LOAD_GATES = [("pmos_rvt", 2), ("nmos_rvt", 4), ("pmos_rvt", 2), ("nmos_rvt", 2),
              ("nmos_rvt", 2)]
# The near-integer spur words sit near 6.0 GHz: their codes span one period there
F_NEAR_INTEGER = 6.0e9
MAX_STEP = 2e-12               # a rejected time point stops ngspice with the kit's devices
OPTIONS = "method=trap rshunt=1e9"
# --steps: the bench's deck (first), a 1 ps reference, longer steps, and the truncation-error
# control switched on (the kit's charges sit far below ngspice's default chgtol of 1e-14 C)
STEP_TRIALS = [(2e-12, OPTIONS), (1e-12, OPTIONS), (5e-12, OPTIONS), (10e-12, OPTIONS),
               (20e-12, OPTIONS + " chgtol=1e-18"),
               (20e-12, "method=gear maxord=2 rshunt=1e9 chgtol=1e-19"),
               (50e-12, "method=gear maxord=2 rshunt=1e9 chgtol=1e-19"),
               (100e-12, "method=gear maxord=2 rshunt=1e9 chgtol=1e-19")]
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


def with_mismatch(ports, lines, name, seed):
    """Copy of subcircuit NAME (its PORTS and element LINES, as isf.subckts reads them) renamed
    NAME_sSEED, each device given its own delvtrand drawn from SEED; seed 0 is the nominal copy.
    Returns the copy's text and the offsets in volts."""
    rng = np.random.default_rng([seed, sum(name.encode())])
    out, offsets = [f".subckt {name}_s{seed} {' '.join(ports)}"], []
    for line in lines:
        if seed and line[:1].upper() == "N":
            nfin = re.search(r"\bnfin=(\d+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if nfin is None or length is None:
                raise sim.SimError(f"{name}: no nfin or l on '{line}'")
            dv = rng.normal(0.0, sigma_v(int(nfin.group(1)), _value(length.group(1))))
            offsets.append(dv)
            line += f" delvtrand={dv:.6e}"
        out.append(line)
    out.append(f".ends {name}_s{seed}")
    return "\n".join(out) + "\n", np.array(offsets)


def deck(ctx, seeds, ports, copies, codes, name, step=MAX_STEP, options=OPTIONS, period=T_REF):
    """One transient through CODES: the reference, the code bits and, for each seed, a
    reference driver, pulse and DTC, loaded as in the loop and all with that seed's mismatch."""
    vdd = ctx.vdd
    run = [codes[0]] + list(codes)                # a warm-up cycle first
    tstop = T_FIRST + len(run) * period - 0.2e-9
    first, second = loop.REF_DRIVER
    edge = 20e-12
    out = ["* KREST dtc under mismatch", ctx.includes().rstrip(), ".include kit_cells.sp",
           f".include {copies}", f"Vdd vdd 0 {vdd}",
           f"Vref refs 0 pulse(0 {vdd} {T_FIRST - edge / 2:.9g} {edge:.3g} {edge:.3g} "
           f"{T_REF / 2 - edge:.9g} {period:.9g})"]
    out += [check_dtc.bit_source(run, b, vdd, period) for b in range(NBITS)]
    for s in seeds:
        n = {"vss": "0", "vdd": "vdd"}
        bits = " ".join(f"d{b}_{s}" for b in range(NBITS))
        out += [f"* seed {s}",
                loop.cell_line(f"xra_{s}", first, ports, {**n, "a": "refs", "y": f"refb_{s}"}),
                loop.cell_line(f"xrb_{s}", second, ports,
                               {**n, "a": f"refb_{s}", "y": f"ref_{s}"}),
                f"xp_{s} ref_{s} refp_{s} vdd 0 pulse_s{s}",
                f"xd_{s} refp_{s} {bits} dref_{s} vdd 0 dtc_s{s}"]
        out += [f"Nl{k}_{s} {rail} dref_{s} {rail} {rail} {model} nfin={fins} l=20n"
                for k, (model, fins) in enumerate(LOAD_GATES)
                for rail in ["vdd" if model.startswith("p") else "0"]]
        out += [f"Rd{b}_{s} s{b} d{b}_{s} {{1e3*rfac}}" for b in range(NBITS)]
        nets = ([f"refb_{s}", f"ref_{s}", f"refp_{s}", f"dref_{s}"]
                + [f"d{b}_{s}" for b in range(NBITS)])
        out += [f"Cw_{net} {net} 0 {{0.15e-15*wires}}" for net in nets]
    vectors = " ".join(f"v(dref_{s})" for s in seeds)
    # rshunt: the load gates' inner nodes have no DC path at the operating point
    out += [f".options {options}",
            ".control", f"save {vectors}", f"tran 1p {tstop:.9g} 0 {step:.3g}",
            "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {vectors}",
            "rusage all", "quit", ".endc", ".end"]
    return "\n".join(out) + "\n", tstop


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


def copies(ctx, seeds):
    """Write copies.sp, one pulse and DTC a seed (0 nominal), and the reference driver's kit
    cells; returns the cells' ports."""
    cells = isf.subckts(ctx.netlist)
    texts = []
    for cell in CELLS:
        if cell not in cells:
            raise sim.SimError(f"{ctx.netlist}: no subcircuit {cell}")
        texts += [with_mismatch(*cells[cell], cell, s)[0] for s in seeds]
    (ctx.dir / "copies.sp").write_text("\n".join(texts))
    return loop.kit_cells(ctx.dir, list(loop.REF_DRIVER))


def sweep(ctx, seed):
    """make dtc-sweep: all 512 codes in one transient for the nominal copy and SEED; each
    table fitted to CODES alone is checked against the 492 codes left out of the fit."""
    seeds = (0, seed)
    codes = list(range(2 ** NBITS))
    print(f"dtc sweep: 512 codes, nominal and seed {seed}", flush=True)
    ports = copies(ctx, seeds)
    text, tstop = deck(ctx, seeds, ports, ctx.dir / "copies.sp", codes, "dtc_sweep")
    ctx.run("dtc_sweep", text)
    w = ctx.read("dtc_sweep", tstop)
    for s in seeds:
        d = delays(w["time"], w[f"v(dref_{s})"], ctx.vdd, len(codes))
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


def _trial(ctx, seeds, ports, codes, name, step, options, period=T_REF):
    """One deck of --steps or --window: each seed's delays and ngspice's counts."""
    text, tstop = deck(ctx, seeds, ports, ctx.dir / "copies.sp", codes, name, step, options,
                       period)
    log = ctx.run(name, text)
    w = ctx.read(name, tstop)
    d = [delays(w["time"], w[f"v(dref_{s})"], ctx.vdd, len(codes), period) for s in seeds]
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
    ports = copies(ctx, seeds)
    base = None
    for k, (step, options) in enumerate(STEP_TRIALS):
        head = f"trial {k}: step {step * 1e12:g} ps, {options}:"
        try:
            d, count = _trial(ctx, seeds, ports, codes, f"dtc_steps_{first}_{k}", step, options)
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
    ports = copies(ctx, seeds)
    base = {}
    for k, (step, period) in enumerate(WINDOW_TRIALS):
        t0 = sim.cpu_s()
        d, count = _trial(ctx, seeds, ports, codes, f"dtc_window_{first}_{k}", step, OPTIONS,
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
    ports = copies(ctx, seeds)

    text, tstop = deck(ctx, seeds, ports, ctx.dir / "copies.sp", CODES, "dtc_mismatch")
    ctx.run("dtc_mismatch", text)
    w = ctx.read("dtc_mismatch", tstop)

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
