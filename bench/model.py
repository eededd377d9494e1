#!/usr/bin/env python3
"""KREST model bench"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band  # noqa: E402
import check_bbpd  # noqa: E402
import check_dtc  # noqa: E402
import check_mmd  # noqa: E402
import check_pump  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import rnm  # noqa: E402

CELLS = ["ring_vco", "vco_bias", "bias", "track", "pulse", "mmd23", "dtc", "pfd", "cp", "lpf",
         "bbpd", "outbuf", "spine_drv"]
F_REF = 250e6
# The plan's four frequencies as words (N, F)
PLAN = {4.0e9: (16, 0), 5.0e9: (20, 0), 6.0625e9: (24, 16384), 7.0e9: (28, 0)}
F_TYPICAL = 6.0625e9
# Spur words: 24 + {1/1024, 1/256, 1/64, 1/16, 1/4, 19661/65536}, 23 + {255/256, 63/64}
SPUR_WORDS = [(24, 64), (24, 256), (24, 1024), (24, 4096), (24, 16384), (24, 19661),
              (23, 65280), (23, 64512)]
SHAPE_BANDS = (0, 5, 10, 15)        # bands measured over the whole vctrl range
SHAPE_POINTS = (0.0, 1 / 7, 2 / 7, 0.5, 5 / 7, 6 / 7, 1.0)   # share of vdd
KV_STEP = 0.02                       # V, Kv/f at the lock point from ±KV_STEP
DTC_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 511, 96, 192, 288, 384, 448, 255, 257]
MMD_CYCLES = 4                       # divider cycles measured (delay and high time)
PUMP_MEAN_PRE = 24                   # settling cycles before the mean current's runs
BBPD_SKEWS = 4                       # the last skews of check_bbpd's list
FLOP_OFFSET = 5e-12                  # DR-3's flop offset
SPUR_LOCK_US = 20.0                  # spur runs: time allowed for lock and cal_done
RAMP_RATE = 0.01                     # K/us, DR-17: -40 to 125 C in 16.5 ms
RAMP_US = 200.0                      # the same ramp's length in the model's run
WINDOW_INNER = 0.25                  # DR-17: vctrl inside 0.25 ... vdd - 0.25 while locked
SSC_WORDS = {5.0e9: (20, 0), 6.0625e9: (24, 16384), 7.0e9: (28, 0)}
SSC_CODE = 2                         # 0.5 % down-spread
SSC_PERIOD = 8000                    # reference cycles a period
SSC_OFF_US = 34.0                    # after lock and cal_done: the unspread stretch, then on
SSC_ON_US = 72.0                     # on for 2.25 periods, then off: the ramp ends its period
SSC_TAIL_US = 30.0                   # after the off write: the ramp's return, then held
SSC_GATE = 64                        # cycles: the frequency counter's gate
SSC_LAGS = range(0, 5)               # the logic's word-to-phase latency, cycles, searched


def log(text):
    print(f"model: [{sim.cpu_s():.0f} CPU-s] {text}", file=sys.stderr, flush=True)


# ---- supply decks

SUPPLY_FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def supply_deck(ctx, name, params):
    """Run bench/NAME.sp at CTX's corner with its .param lines PARAMS set; its figures."""
    text = sim.fill(name, **params).replace(".include spice/", f".include {ROOT / 'spice'}/")
    log_text = ctx.run(f"model_{name}", sim.with_includes(text, ctx.includes()))
    return {k: float(v) for k, v in SUPPLY_FIGURE.findall(log_text)}


def supply_transfers(ctx):
    """The supply line at the calibrated code: the ring's step and the bias's .ac at the reset
    code and a second code (no tone), the line through them, both paths."""
    log("supply: the ring's 10 mV step and the bias's .ac at the reset code and a second code "
        "(bench/supply.sp, no tone)")
    ring = supply_deck(ctx, "supply", {"ttone": "1", "tstop": "80n", "twocodes": "1"})
    log("supply: the reference and divider paths (bench/supply_paths.sp)")
    paths = supply_deck(ctx, "supply_paths", {})
    for key, fig in (("kvdd_rel", ring), ("sc_nearest", ring), ("ref_ps_per_mv", paths),
                     ("div_ps_per_mv", paths)):
        if key not in fig:
            raise meas.MeasError(f"supply decks: no {key} printed")
    line = budget.split_line(ring, ctx.dir)
    supply = budget.Supply(line=line, d_ref=paths["ref_ps_per_mv"] * 1e-9,
                           d_div=paths["div_ps_per_mv"] * 1e-9)
    # the deck's own nearest code and its pushing there, on the same line
    if supply.code != ring["sc_nearest"] or abs(line.p_hf(supply.code) - ring["kvdd_rel"]) > 1e-5:
        raise meas.MeasError(f"supply line: code {supply.code}, {line.p_hf(supply.code):+.5f} /V "
                             f"against the deck's {ring['sc_nearest']:g}, {ring['kvdd_rel']:+.5f}")
    log(f"supply: Kvdd/f {line.p1:+.3f} /V at code {line.c1:g}, {line.p2:+.3f} at {line.c2:g}, "
        f"zero at {line.zero_code:.2f}; at code {supply.code} {line.p_hf(supply.code):+.3f} /V "
        f"above the split's pole ({line.fp_hz(supply.code) / 1e3:.2f} kHz), P0 {line.p0:+.3f} /V "
        f"below it, G {line.gain:.2f} /V; split m_lf {line.at1.m_lf:.4f}, m_hf "
        f"{line.at1.m_hf:.4f} at {line.c1:g}, {line.at2.m_hf:.4f} at {line.c2:g}; reference path "
        f"{paths['ref_ps_per_mv']:+.3f} ps/mV, divider path {paths['div_ps_per_mv']:+.3f} ps/mV")
    return supply


def tone_curve(supply, loop, f_out):
    """The jitter (ps rms) per mV rms of a supply sinusoid, 10 kHz to 100 MHz: (f, ps)."""
    tones = np.logspace(4, 8, 41)
    return tones, supply.tone_jitter(loop, f_out, tones) * 1e-3 * 1e12


# ---- block measurements

def ring_table(ctx, vbr):
    """f (Hz) of every band on the model's vctrl grid (15 points, 0 ... vdd).

    Every band runs at mid-window; bands SHAPE_BANDS also at SHAPE_POINTS. A band's shape
    f(v)/f(mid) is interpolated between the measured bands along 1/f(mid), which is linear in
    the bank's capacitance."""
    vdd = ctx.vdd
    mid = vdd / 2
    f_mid = band.sweep(ctx, vbr, mid, tag="model")
    volts = np.array(SHAPE_POINTS) * vdd
    shapes = {}
    for v in volts:
        if abs(v - mid) < 1e-9:
            continue
        guess = f_mid[list(SHAPE_BANDS)] * (1 + 0.9 * (v - mid))
        got = band.ring_points(ctx, vbr, float(v), list(SHAPE_BANDS), list(guess), tag="model")
        for b, f in zip(SHAPE_BANDS, got):
            shapes.setdefault(b, {})[float(v)] = f
    for b in SHAPE_BANDS:
        shapes[b][mid] = f_mid[b]
    grid = np.linspace(0, vdd, 15)
    measured = np.array(sorted(shapes[SHAPE_BANDS[0]]))
    shape = np.array([[shapes[b][v] / f_mid[b] for v in measured] for b in SHAPE_BANDS])
    inv = 1 / f_mid[list(SHAPE_BANDS)]
    table = []
    for b in range(band.BANDS):
        s = np.array([np.interp(1 / f_mid[b], inv, shape[:, k]) for k in range(measured.size)])
        # monotone cubic through the measured points
        table.append(f_mid[b] * PchipInterpolator(measured, s)(grid))
    return grid, np.array(table), f_mid, shapes


def temperature_coefficient(ctx, band_code, vctrl, f_nom):
    """Share of f a kelvin at fixed vctrl and band, the bias's own drift included: a line
    through -40 C, the corner's temperature and 125 C."""
    temps, fs = [ctx.temp], [f_nom]
    for t in (-40.0, 125.0):
        if abs(t - ctx.temp) < 1:
            continue
        vbr = band.ring_reference(ctx, tag="model_temp", temp=t)
        fs.append(band.ring_point(ctx, vbr, band_code, vctrl, f_nom, tag="model_temp", temp=t))
        temps.append(t)
    slope = np.polyfit(temps, fs, 1)[0]
    return slope / f_nom, dict(zip(temps, fs))


PASSIVES = {}                        # by run folder


def passives(ctx):
    """The passives the model reads (bench/model_passives.sp), at the corner's rfac and cfac:
    {name: value}."""
    key = str(ctx.dir)
    if key not in PASSIVES:
        log_text = ctx.run_deck("model_passives", "model_passives")
        got = {k: float(v) for k, v in SUPPLY_FIGURE.findall(log_text)}
        missing = {"lpf_r", "lpf_c1", "lpf_c2", "bias_r", "bias_cn", "bias_cns", "bias_cseg",
                   "track_c"} - set(got)
        if missing:
            raise sim.SimError(f"model_passives: no {', '.join(sorted(missing))} printed")
        PASSIVES[key] = got
    return PASSIVES[key]


def loop_filter(ctx):
    """R, C1, C2 of the lpf cell, times the corner's rfac and cfac."""
    p = passives(ctx)
    return p["lpf_r"], p["lpf_c1"], p["lpf_c2"]


def pump(ctx, vctrl):
    """Up and down currents at VCTRL, the PFD's reset width, the leakage at trim code 32 and
    the trim's full scale (check_pump's decks)."""
    q = {}
    widths = None
    for dt in (-20e-12, 0.0, 20e-12):
        q[dt], wid, _ = check_pump.charge(ctx, dt, vctrl)
        if dt == 0.0:
            widths = wid
    i_up = (q[20e-12] - q[0.0]) / 20e-12
    i_dn = (q[0.0] - q[-20e-12]) / 20e-12
    leak = check_pump.trim_current(ctx, 32, vctrl)
    i0, i63 = (check_pump.trim_current(ctx, c, vctrl) for c in (0, 63))
    return {"i_up": i_up, "i_dn": i_dn, "reset": min(widths), "leak": leak,
            "trim_span": 0.5 * (i63 - i0) / i_up, "offset_s": -q[0.0] / (0.5 * (i_up + i_dn))}


def pump_at_start(ctx, vctrl):
    """pump() without the trim's span, for --loop."""
    q0, widths = check_pump.settled_charge(ctx, vctrl)
    q_up = check_pump.charge(ctx, 20e-12, vctrl)[0]
    q_dn = check_pump.charge(ctx, -20e-12, vctrl)[0]
    i_up, i_dn = (q_up - q0) / 20e-12, (q0 - q_dn) / 20e-12
    return {"i_up": i_up, "i_dn": i_dn, "reset": min(widths),
            "leak": check_pump.trim_current(ctx, 32, vctrl)}


def pump_mean(ctx, vctrl):
    """The pump's mean current (A) at VCTRL, from the charge at dt = ±20 ps, both runs from a
    PUMP_MEAN_PRE-cycle settling run."""
    q = [check_pump.charge(ctx, dt, vctrl, pre=PUMP_MEAN_PRE)[0] for dt in (-20e-12, 20e-12)]
    return (q[1] - q[0]) / 40e-12


def pump_noise(ctx, vctrl):
    """The pump's output current noise (A²/Hz) with both switches on and both off, from
    a noise analysis (bench/pump_noise.sp, the operating point of check_pump's bias unit)."""
    out = {}
    vb = check_pump.vbn(ctx)
    for state, on in (("on", 1), ("off", 0)):
        ctx.run_deck(f"pump_noise_{state}", "pump_noise", vc=check_pump.exact(vctrl), on=on,
                     iunit=check_pump.exact(check_pump.I_UNIT), vbn=check_pump.exact(vb))
        w = ctx.read(f"pump_noise_{state}")
        f = w["frequency"]
        out[state] = (f, w["onoise_spectrum"] ** 2)
    return out


def divider(ctx):
    """check_mmd's case at 6.0625 GHz over MMD_CYCLES output cycles (its own check counts 20):
    delay, div's high time, power."""
    keep = check_mmd.N_CHECK
    check_mmd.N_CHECK = MMD_CYCLES
    try:
        return check_mmd.check(ctx, F_TYPICAL, "model_mmd")
    finally:
        check_mmd.N_CHECK = keep


def dtc_table(ctx):
    """512 delays (s), reference edge to dref edge, from DTC_CODES in one transient: each bit's
    weight and a cubic bow in the code, fitted to the measured codes. Also the fit's largest
    error (s) and the pulse and DTC's power (W) over the run."""
    d = check_dtc.delays(ctx, DTC_CODES, name="model_dtc")
    w = ctx.read("model_dtc")
    t = w["time"]
    ref = meas.edges(t, w["v(in)"], ctx.vdd / 2)
    power = check_dtc.power(ctx, w, t, ref[1], ref[-1])
    codes = np.array(DTC_CODES)

    def design(c):
        bits = ((c[:, None] >> np.arange(9)) & 1).astype(float)
        x = c / 511
        return np.column_stack([np.ones(c.size), bits, x ** 2, x ** 3])

    coef, *_ = np.linalg.lstsq(design(codes), d, rcond=None)
    table = design(np.arange(512)) @ coef
    fit_err = float(np.max(np.abs(design(codes) @ coef - d)))
    return table, fit_err, power


def bbpd_offset(ctx):
    """The flop's offset bound (s) and its decision time as check_bbpd's skew list gives them,
    from its last BBPD_SKEWS skews: each of those follows the same decision as in the whole
    list, the bound is the smallest skew decided right, and the longest decision comes at the
    smallest skew. The tail alternates in sign, so it cannot tell a right decision from a
    toggle; the block check's same-sign runs before it can."""
    errors, bound, tq, _ = check_bbpd.decisions(ctx, check_bbpd.SKEWS[-BBPD_SKEWS:],
                                                name="model_bb")
    if errors:
        raise meas.MeasError(f"bbpd: {errors} wrong decisions down to "
                             f"{abs(check_bbpd.SKEWS[-1]) * 1e12:g} ps")
    # to the block check's printed digits, which the model's runs are sensitive to
    return bound, float(f"{max(tq) * 1e12:.4g}") * 1e-12


def measure(ctx):
    """Every block at CTX's corner, as the model's parameters (rnm names), and the figures the
    budget needs besides."""
    p = rnm.nominal()
    extra = {}
    vdd = ctx.vdd
    p["vdd_v"] = vdd
    p["f_ref_hz"] = F_REF
    p["temp_nom_c"] = ctx.temp

    log("ring: reference and tuning table (vtr parked)")
    vbr = band.ring_reference(ctx, tag="model")
    grid, table, f_mid, _ = ring_table(ctx, vbr)
    p["vco_vctrl_v"] = list(grid)
    p["vco_f_hz"] = [list(r) for r in table]
    near = int(np.argmin(np.abs(f_mid - F_TYPICAL)))
    p["vco_temp_coef"], temps = temperature_coefficient(ctx, near, vdd / 2, f_mid[near])
    extra.update(vbr=vbr, f_mid=list(f_mid), near=near, temp_points=temps)
    log(f"ring: mid-window {f_mid[0] / 1e9:.3f} ... {f_mid[-1] / 1e9:.3f} GHz; "
        f"drift {p['vco_temp_coef'] * 1e6:.0f} ppm/K in band {near}")

    log("main current, track and the ring's share")
    vtr, i_ref = main_current(ctx, vbr)
    i_park = float(np.interp(vdd / 2, vtr, i_ref))
    vc, vtr_lo, vtr_hi, rate = track_rate(ctx)
    share = i_ref / i_park - 1
    dshare = float(np.interp(vdd / 2, vtr, np.gradient(share, vtr)))
    p["track_min"] = float(np.interp(vtr_lo, vtr, share))
    p["track_max"] = float(np.interp(vtr_hi, vtr, share))
    p["track_gain_per_vs"] = dshare * rate
    dv = 0.05
    f_lo, f_hi = band.ring_points(ctx, vbr, vdd / 2, [near, near],
                                  [f_mid[near] * 0.95, f_mid[near] * 1.05], tag="model_share",
                                  vtr=[vdd / 2 - dv, vdd / 2 + dv])
    s_lo = float(np.interp(vdd / 2 - dv, vtr, share))
    s_hi = float(np.interp(vdd / 2 + dv, vtr, share))
    p["vco_main_share"] = math.log(f_hi / f_lo) / math.log((1 + s_hi) / (1 + s_lo))
    p["bias_tau_slow_s"] = vco_bias_filter_tau(ctx)
    extra.update(i_vbc=i_park, track_center_v=vc)
    log(f"main: vbc {i_park * 1e6:.1f} uA; track {p['track_min']:+.2f} ... "
        f"{p['track_max']:+.2f}, {p['track_gain_per_vs']:.0f} /(V s); "
        f"d ln f/d ln I {p['vco_main_share']:.3f}")

    log("loop filter (bench/model_passives.sp)")
    r, c1, c2 = loop_filter(ctx)
    p["lpf_r_ohm"], p["lpf_c1_f"], p["lpf_c2_f"] = r, c1, c2

    # check_pump's decks feed the pump 25 uA; the loop feeds it vbc's current
    log("pump and PFD at 0.25, vdd/2 and vdd - 0.25 V")
    scale = i_park / check_pump_unit()
    mid = pump(ctx, vdd / 2)
    for key in ("i_up", "i_dn", "leak"):
        mid[key] *= scale
    p["cp_i_up_a"], p["cp_i_dn_a"] = mid["i_up"], mid["i_dn"]
    p["cp_leak_a"] = mid["leak"]
    p["cp_trim_span"] = mid["trim_span"]
    p["pfd_reset_delay_s"] = mid["reset"]
    extra["pump"] = mid
    extra["icp"] = {0.25: pump_mean(ctx, 0.25) * scale,
                    vdd / 2: 0.5 * (mid["i_up"] + mid["i_dn"]),
                    vdd - 0.25: pump_mean(ctx, vdd - 0.25) * scale}
    log(f"pump: up {mid['i_up'] * 1e6:.1f} uA, down {mid['i_dn'] * 1e6:.1f} uA, "
        f"leak {mid['leak'] * 1e9:.2f} nA, reset {mid['reset'] * 1e12:.1f} ps")

    log("divider at 6.0625 GHz")
    mmd = divider(ctx)
    if mmd["bad"]:
        raise meas.MeasError(f"mmd: {mmd['bad']} wrongly divided cycles")
    p["mmd_delay_s"] = mmd["delay"]
    p["mmd_high_cycles"] = mmd["high"]
    extra["mmd_power_w"] = mmd["power"]

    log("DTC table")
    table_s, fit_err, power = dtc_table(ctx)
    p["dtc_delay_s"] = list(table_s)
    extra.update(dtc_fit_err_s=fit_err, dtc_power_w=power)

    log("bang-bang flop")
    p["bbpd_offset_s"], p["bbpd_delay_s"] = bbpd_offset(ctx)
    extra["bbpd_offset_bound_s"] = p["bbpd_offset_s"]
    return p, extra


def check_pump_unit():
    """The bias current (A) that check_pump's decks feed the pump's unit."""
    return check_pump.I_UNIT


def fit(ctx):
    """The model's parameters measured at CTX's corner, written as params_fit.svh in its run
    folder: (params, path). The loop bench calls this for its own start."""
    p, extra = measure(ctx)
    path = Path(ctx.dir) / "params_fit.svh"
    rnm.write_params(p, path, f"KREST model parameters measured at {ctx.corner}, "
                     f"{ctx.temp:g} C, vdd {ctx.vdd} V (bench/model.py)")
    p["_extra"] = extra
    return p, path


def dtc_near(ctx, g):
    """512 delays (s) for the step run: the codes a 6.0625 GHz word uses with G codes a VCO
    period (quarters of g) measured in one transient, straight lines between them, and the
    line through the last two out to code 511."""
    near = {0, 511}
    for k in range(5):
        near |= {min(511, int(math.floor(k * g / 4))), min(511, int(math.ceil(k * g / 4)))}
    codes = sorted(near)
    d = check_dtc.delays(ctx, codes, name="model_dtc_near")
    return np.interp(np.arange(512), codes, d), dict(zip(codes, d))


def fit_step(ctx, start):
    """The parameters rnm's step case reads, measured about the loop bench's START (from
    loop.start_state): the start band's tuning, the pump at the start vctrl, the filter and
    the DTC near g. Everything else (other bands, drift, track, bbpd, trim span, divider)
    stays nominal: the step run holds the band, the track, g and the temperature."""
    p = rnm.nominal()
    vdd = ctx.vdd
    p["vdd_v"] = vdd
    p["f_ref_hz"] = F_REF
    p["temp_nom_c"] = ctx.temp
    vctrl = start["vctrl"]

    # start band: the loaded transistor ring's frequency at the start vctrl, as the settling
    # run's ring has it, with the measured Kv/f; a straight line, so the table's interpolation
    # is exact
    grid = np.linspace(0, vdd, len(p["vco_vctrl_v"]))
    p["vco_vctrl_v"] = list(grid)
    row = start["f_loaded"] * np.maximum(1 + start["kvf"] * (grid - vctrl), 0.05)
    p["vco_f_hz"][start["band"]] = list(row)
    log(f"ring: band {start['band']}, {start['f_loaded'] / 1e9:.6f} GHz at {vctrl:.4f} V, "
        f"Kv/f {start['kvf']:.3f} /V")

    log("loop filter (bench/model_passives.sp)")
    p["lpf_r_ohm"], p["lpf_c1_f"], p["lpf_c2_f"] = loop_filter(ctx)

    # check_pump's decks feed the pump 25 uA; the loop feeds it vbc's current
    log(f"pump and PFD at {vctrl:.3f} V")
    vtr, i_ref = main_current(ctx, start["vbr"])
    scale = float(np.interp(vdd / 2, vtr, i_ref)) / check_pump_unit()
    cp = pump_at_start(ctx, vctrl)
    p["cp_i_up_a"], p["cp_i_dn_a"] = cp["i_up"] * scale, cp["i_dn"] * scale
    p["cp_leak_a"] = cp["leak"] * scale
    p["pfd_reset_delay_s"] = cp["reset"]
    log(f"pump: up {p['cp_i_up_a'] * 1e6:.1f} uA, down {p['cp_i_dn_a'] * 1e6:.1f} uA, "
        f"leak {p['cp_leak_a'] * 1e9:.2f} nA, reset {cp['reset'] * 1e12:.1f} ps")

    # The divider's delay stays nominal: the step run places div's first edge itself, and
    # the delay's share of the loop's phase (25 ps against 75 ps measured) is 0.03 degree
    # at 3 MHz. check_mmd's run would cost a minute.

    log(f"DTC near g = {start['g']:.2f}")
    table, measured = dtc_near(ctx, start["g"])
    p["dtc_delay_s"] = list(table)
    log("DTC: " + ", ".join(f"{c} {d * 1e12:.2f}" for c, d in measured.items()) + " (code ps)")

    path = Path(ctx.dir) / "params_fit.svh"
    rnm.write_params(p, path, f"KREST model parameters for the step run at {ctx.corner}, "
                     f"{ctx.temp:g} C, vdd {ctx.vdd} V (bench/model.py --loop)")
    return p


def run_step(params, state, folder, step_s=100e-12):
    """The model's response to dref's first edge STEP_S late, from STATE (band, vctrl_v, vz_v,
    g_word, trim) at 6.0625 GHz: rnm's step case."""
    n, f = PLAN[F_TYPICAL]
    return rnm.run("step", params, n=n, f=f, folder=folder, state=state, step_s=step_s)


def main_current(ctx, vbr):
    """The pump's reference current (vco_bias's vbc diode, a quarter of the main current) over
    vtr from 0 to vdd, vctrl at mid-window: (vtr, I) from one DC sweep (bench/model_main.sp)."""
    ctx.run_deck("model_main", "model_main", vbr=f"{vbr:.6f}")
    w = sim.read_wrdata(ctx.dir / "model_main.txt")
    names = list(w)
    return w[names[0]], np.abs(w[names[1]])


def track_rate(ctx):
    """The track's integrator: its centre vc, the levels vtr runs to, and its rate d(vtr)/dt
    per volt of vctrl - vc (band.track_state's Gm over the track's capacitor on vtr)."""
    vc, vtr_lo, vtr_hi, gm = band.track_state(ctx, tag="model")
    return vc, vtr_lo, vtr_hi, abs(gm) / passives(ctx)["track_c"]


def fine_pole(ctx, vbr, band_code, vctrl):
    """The fine path's -3 dB frequency (Hz) from vctrl to the fine starvers' gates, the ring
    attached (small signal, vtr parked): bench/model_fine.sp."""
    ctx.run_deck("model_fine", "model_fine", vbr=f"{vbr:.6f}", vctrl=f"{vctrl:.6f}",
                 band=band_code)
    w = sim.read_wrdata(ctx.dir / "model_fine.txt")
    f = w["frequency"]
    poles = []
    for name in ("vm(fvn)", "vm(fvp)"):
        mag = w[name] / w[name][0]
        below = np.nonzero(mag < 1 / math.sqrt(2))[0]
        if below.size == 0:
            raise meas.MeasError(f"fine path: {name} stays above -3 dB up to {f[-1]:.3g} Hz")
        k = int(below[0])
        poles.append(float(np.exp(np.interp(-math.log(math.sqrt(2)),
                                             np.log(mag[k - 1:k + 1])[::-1],
                                             np.log(f[k - 1:k + 1])[::-1]))))
    return min(poles)


def vco_bias_filter_tau(ctx):
    """The main filter's time constant (s): the R into ivn times the C on ivn, the split's
    segments included."""
    p = passives(ctx)
    return p["bias_r"] * (p["bias_cn"] + p["bias_cns"] + p["bias_cseg"])


# ---- the model's runs

def word(f_hz):
    """(N, F) of the nearest word to F_HZ."""
    x = f_hz / F_REF
    n = int(math.floor(x))
    frac = int(round((x - n) * 65536))
    if frac == 65536:
        n, frac = n + 1, 0
    return n, frac


FAILURES = {}                        # the model's failed assertions, by run


def model_run(case, params, folder, **options):
    """rnm.run, with the run's failed assertions kept for the model_failures figure."""
    res = rnm.run(case, params, folder=folder, **options)
    FAILURES[str(folder)] = int(res["failures"])
    if res["failures"]:
        log(f"{folder}: {res['failures']:.0f} assertions failed, first: {res['asserts'][:2]}")
    return res


def cold(params, f_hz, folder):
    n, f = PLAN.get(f_hz, None) or word(f_hz)
    return model_run("cold", params, folder, n=n, f=f)


def kv_at(ctx, vbr, band_code, vctrl, f_guess):
    """Kv/f (1/V) at VCTRL in BAND_CODE, vtr parked, from two ring runs ±KV_STEP about it."""
    lo, hi = band.ring_points(ctx, vbr, [vctrl - KV_STEP, vctrl + KV_STEP],
                              [band_code, band_code], [f_guess, f_guess], tag="model_kv")
    return (hi - lo) / (2 * KV_STEP) / math.sqrt(hi * lo)


def loop_at(params, extra, vctrl, kvf, fine_hz):
    """The linear loop at a lock point: the pump's mean current interpolated at VCTRL."""
    vs = sorted(extra["icp"])
    icp = float(np.interp(vctrl, vs, [extra["icp"][v] for v in vs]))
    return budget.Loop(icp=icp, r=params["lpf_r_ohm"], c1=params["lpf_c1_f"],
                       c2=params["lpf_c2_f"], kvf=kvf, f_ref=F_REF,
                       delay=params["mmd_delay_s"] + 0.5 / F_REF, fine_pole_hz=fine_hz)


def spur(params, n, f, folder):
    """Worst spur (dBc, Hz) of the word's output excess phase after cal_done, and the run."""
    f_out = (n + f / 65536) * F_REF
    # 1/1024 puts the spur at 244 kHz: 8192 cycles resolve it (D's finder wants 6 bins)
    frac = min(f, 65536 - f) / 65536
    cycles = 8192 if frac and frac < 1 / 512 else 2048
    res = model_run("spur", params, folder, n=n, f=f,
                    t_stop_us=SPUR_LOCK_US + cycles / F_REF * 1e6)
    excess = np.asarray(res["excess_phase_s"])
    if excess.size < cycles:
        raise meas.MeasError(f"spur run {n} + {f}/65536: {excess.size} cycles after cal_done, "
                             f"{cycles} wanted (lock {res['lock_time_us']} us)")
    phase = 2 * math.pi * f_out * excess[-cycles:]
    dbc, f_spur = meas.worst_spur(phase, F_REF)
    return dbc, f_spur, res


def dr_cases(params, extra, folder):
    """The design reviews' model cases: DR-3, DR-17, DR-22, DR-23."""
    out = {}
    vdd = params["vdd_v"]

    # DR-3: the corner's pump mismatch and leakage, and the flop 5 ps off
    p3 = dict(params)
    p3["bbpd_offset_s"] = params["bbpd_offset_s"] + FLOP_OFFSET
    r3 = model_run("dr3", p3, folder / "dr3", n=24, f=16384)
    out["dr3_trim_settled"] = r3["trim_settled"]
    out["dr3_lock_held"] = r3["lock_held"]
    out["dr3_trim"] = r3["trim"]

    # DR-17: locked at -40 C, the die ramps to 125 C at RAMP_RATE. The run is compressed in
    # time: the ramp takes RAMP_US, and the track's rate and the main filter's time constant
    # are scaled by the same factor, so vctrl lags the drift as it would at RAMP_RATE.
    scale = 165.0 / RAMP_RATE / RAMP_US
    p17 = dict(params)
    p17["track_gain_per_vs"] = params["track_gain_per_vs"] * scale
    p17["bias_tau_slow_s"] = params["bias_tau_slow_s"] / scale
    r17 = model_run("temp_ramp", p17, folder / "temp_ramp", n=24, f=16384,
                    temp_c=-40.0, temp_end_c=125.0, ramp_us=RAMP_US, t_stop_us=RAMP_US + 40)
    out["dr17_lock_held"] = r17["lock_held"]
    out["dr17_vctrl_min_v"] = r17["vctrl_min_v"]
    out["dr17_vctrl_max_v"] = r17["vctrl_max_v"]
    out["dr17_margin_mv"] = 1e3 * min(r17["vctrl_min_v"] - WINDOW_INNER,
                                      vdd - WINDOW_INNER - r17["vctrl_max_v"])

    # DR-22: the die warmed from 25 to 125 C with the track following, then a new word
    warm = -params["vco_temp_coef"] * 100 / params["vco_main_share"]
    share = float(np.clip(warm, params["track_min"], params["track_max"]))
    r22 = model_run("relock", params, folder / "relock", n=24, f=16384,
                    n2=23, f2=64512, share=share, temp_end_c=params["temp_nom_c"] + 100)
    out["relock_us"] = r22["relock_us"]

    # DR-23: the track's release after cal_done
    r23 = model_run("release", params, folder / "release", n=24, f=16384)
    out["release_peak_ps"] = r23["peak_pfd_err_ps"]
    return out


def ssc_run(params, n, f, folder):
    """The model locked at (N, F), an unspread stretch, SSC at 0.5 % enabled for 2.25 periods
    and disabled: depth, rate, spectral reduction, lock held, jitter about the ideal profile
    and the trim's least distance from its rails (codes)."""
    res = model_run("ssc", params, folder, n=n, f=f, ssc=SSC_CODE, ssc_when="lock",
                    ssc_us=SSC_OFF_US, ssc2=0, ssc2_us=SSC_ON_US,
                    t_stop_us=SPUR_LOCK_US + SSC_OFF_US + SSC_ON_US + SSC_TAIL_US)
    c = res["cycles"]
    f_out = rnm.word_hz(params, n, f)
    ramp = c["ramp"]
    moving = np.nonzero(ramp > 0)[0]
    if moving.size == 0:
        raise meas.MeasError(f"{folder}: the SSC ramp never moved (lock {res['lock_time_us']} us)")
    on = moving[0] - 1
    if on < SSC_PERIOD or on + 2 * SSC_PERIOD > ramp.size:
        raise meas.MeasError(f"{folder}: the ramp starts at cycle {on} of {ramp.size}: no whole "
                             "unspread period before it or two spread periods after it")
    phase_on = c["phase"][on:on + 2 * SSC_PERIOD]
    phase_off = c["phase"][on - SSC_PERIOD:on]
    freq = meas.ssc_frequency(phase_on, F_REF, SSC_GATE)

    # the ideal profile: the phase the word in use adds, cycle by cycle, at the latency that
    # fits best (the logic's pipeline), its constant phase free
    word = c["word"] / 2 ** 24
    best = None
    for lag in SSC_LAGS:
        ideal = np.cumsum(word[on - lag:on - lag + 2 * SSC_PERIOD])
        err = (phase_on - ideal) / f_out
        rms = meas.band_rms(err, F_REF, 1e4, 1e8)
        if best is None or rms < best[0]:
            best = (rms, lag)
    trim = c["trim"][on:]
    offsets, off = meas.band_spectrum(phase_off, F_REF, f_out, 1e6)
    on_at = np.interp(offsets, *meas.band_spectrum(phase_on, F_REF, f_out, 1e6))
    np.savetxt(Path(folder) / "ssc_spectrum.txt",
               np.column_stack([offsets, 10 * np.log10(np.maximum(off, 1e-30)),
                                10 * np.log10(np.maximum(on_at, 1e-30))]),
               fmt="%.6g", header=f"Output spectrum in 1 MHz about {f_out:.6g} Hz, share of the "
                                  "carrier's power (dB): offset_hz ssc_off_db ssc_on_db (model)")
    return {
        "depth_pct": meas.ssc_depth(freq, f_out),
        "rate_khz": meas.ssc_rate(freq, F_REF / SSC_GATE) / 1e3,
        "reduction_db": meas.ssc_reduction(phase_off, phase_on, F_REF, f_out),
        "lock_held": int(res["ssc_lock_held"] == 1),   # from the first lock to the end
        "jitter_ps": best[0] * 1e12, "lag": best[1],
        "trim_margin": int(min(trim.min(), 63 - trim.max())),
        "returned": int(ramp[-1] == 0), "res": res,
    }


def gate_jitter(ring, temp_c, p_block, f_block, delay):
    """rms jitter (s) of a block's edge: the thermal bound sqrt(2kT/E)·delay for the energy E it
    switches per operation, times the ring's own excess over that bound (the ring's period
    jitter from its white phase noise against sqrt(2kT/E_ring)/f0)."""
    kt = budget.K_B * (temp_c + 273.15)
    sigma_ring = math.sqrt(ring.white / ring.f0 ** 3)
    excess = sigma_ring / (math.sqrt(2 * kt / (ring.power_w / ring.f0)) / ring.f0)
    return excess * math.sqrt(2 * kt / (p_block / f_block)) * delay


def noise_inputs(ctx, params, extra, lock, ring, bias_noise, lms_g, trim, f_out, n, f):
    """The budget's parameter dict (see budget.build) at the lock point LOCK."""
    loop = lock["loop"]
    pn = pump_noise(ctx, lock["vctrl"])
    f_on, s_on = pn["on"]
    _, s_off = pn["off"]
    # Both switches conduct for the reset width each cycle. Noise slower than the reference
    # reaches vctrl as charge i·t_on a cycle (duty²); the white floor folds from beyond f_ref
    # (duty). The off state (trim DAC, leakage) runs all the time.
    duty = params["pfd_reset_delay_s"] * F_REF
    scale = extra["i_vbc"] / check_pump_unit()
    on = np.maximum(s_on - s_off, 0)
    s_pump = scale * (s_off + duty ** 2 * on + duty * on[-1])
    s_pump = np.exp(np.interp(np.log(budget.GRID), np.log(f_on), np.log(s_pump)))
    delays = np.asarray(params["dtc_delay_s"])
    lsb = float(np.polyfit(np.arange(delays.size), delays, 1)[0])
    g = 1 / f_out / lsb
    d_mid = float(np.interp(g / 2, np.arange(delays.size), delays))
    return {
        "run": f"{ctx.corner}",
        "icp": loop.icp, "r": loop.r, "c1": loop.c1, "c2": loop.c2, "kvf": loop.kvf,
        "f_ref": F_REF, "delay": loop.delay, "fine_pole_hz": loop.fine_pole_hz,
        "f_out": f_out, "temp": ctx.temp, "n_word": n, "f_word": f,
        "ring": {"white": ring.white, "flicker": ring.flicker},
        "bias": bias_noise,
        "pump": {"s_i": list(s_pump)},
        "dtc": {"delays": list(delays), "g": g,
                "sigma_s": gate_jitter(ring, ctx.temp, extra["dtc_power_w"], F_REF, d_mid)},
        "divider": {"sigma_s": gate_jitter(ring, ctx.temp, extra["mmd_power_w"], f_out,
                                           params["mmd_delay_s"])},
        "lms": {"g_codes": list(lms_g)},
        "offset": {"trim_codes": list(trim), "span": params["cp_trim_span"]},
    }


def bias_chain_noise(ctx, vctrl, kvf):
    """The bias line: band.starver_noise's relative noise of a stage's starver current (bias,
    vco_bias with its filter R, track) at VCTRL, and the ring's frequency per unit of it,
    f·Kv/f ÷ d ln I/d vctrl (Hz per unit)."""
    noise = band.starver_noise(ctx, vctrl=vctrl, tag="model_noise")
    k = kvf / noise["dlnI_dv"]
    return np.asarray(noise["f"]), np.asarray(noise["s"]) ** 2, k, noise


# the sequencer's steps (rtl/seq.sv, status register bits 11:8) as the cold lock passes them
STEPS = (("wait", (1,)), ("search", (2,)), ("acquire", (3,)), ("offset", (4,)),
         ("lms", (5, 6, 7)))


def step_times(res):
    """{step: time (us)} that a cold run spent in each of the sequencer's STEPS between its
    release and lock_time_us; the status register reads all ones in a write's cycle."""
    c = res["cycles"]
    t0 = res["t_release_s"]
    end = t0 + res["lock_time_us"] * 1e-6
    status = c["status"].astype(int)
    state = (status >> 8) & 0xF
    span = (c["t"] >= t0) & (c["t"] < end) & (status != 0xFFFF)
    return {name: float(np.sum(span & np.isin(state, codes))) / F_REF * 1e6
            for name, codes in STEPS}


def lock_point(ctx, params, extra, vbr, f_hz, folder):
    """The model's cold start at F_HZ and the linear loop at the lock point it reaches."""
    res = cold(params, f_hz, folder)
    band_code, vctrl = int(res["band"]), float(res["vctrl_v"])
    kvf = kv_at(ctx, vbr, band_code, vctrl, f_hz)
    fine = fine_pole(ctx, vbr, band_code, vctrl)
    loop = loop_at(params, extra, vctrl, kvf, fine)
    return {"res": res, "band": band_code, "vctrl": vctrl, "kvf": kvf, "fine": fine,
            "loop": loop, "lock_us": res["lock_time_us"], "bw": loop.bandwidth(),
            "pm": loop.phase_margin(), "fc": loop.crossover()}


def jitter(ctx, params, extra, lock, spur_run, f_out, n, f):
    """The noise budget at the lock point: {source: rms jitter (s)}, and its inputs."""
    import isf
    log("ring ISF and device noise (isf.ring_noise)")
    ring = isf.ring_noise(ctx, f_out)
    log(f"ring: L(1 MHz) {float(ring.pn(1e6)):.1f} dBc/Hz, 1/f3 corner "
        f"{ring.f1f3_hz / 1e3:.0f} kHz, {ring.power_w * 1e3:.2f} mW (ISF estimate)")
    f_b, s_b, k, noise = bias_chain_noise(ctx, lock["vctrl"], lock["kvf"])
    top = sorted(noise["by_device"].items(), key=lambda kv: -float(np.max(kv[1])))[:4]
    log(f"bias chain: d ln f/d ln I {k:.3f}; largest: "
        + ", ".join(f"{name} {float(np.interp(1e6, f_b, np.asarray(v))):.2e}/rtHz at 1 MHz"
                    for name, v in top))
    c = spur_run["cycles"]
    after = c["t"] >= spur_run["t_release_s"] + spur_run["lock_time_us"] * 1e-6
    lms_g = c["g"][after] / 128
    p = noise_inputs(ctx, params, extra, lock, ring,
                     {"f": list(f_b), "s_rel": list(s_b), "hz_per_rel": k * f_out}, lms_g,
                     c["trim"][after], f_out, n, f)
    b = budget.build(p)
    return b.jitter_by_source(), p, ring


def print_figure(name, value, label):
    print(f"{name} = {value:.6g}")
    log(f"{name} = {value:.6g} ({label})")


def model_bench(ctx):
    """The model bench at CTX's corner: fit, the model's runs, the noise budget."""
    params, _ = fit(ctx)
    extra = params.pop("_extra")
    vbr = extra["vbr"]
    runs = Path(ctx.dir) / "rnm"
    figs = []

    # lock time, bandwidth and margin at the four planned frequencies
    locks = {}
    for f_hz in PLAN:
        locks[f_hz] = lock_point(ctx, params, extra, vbr, f_hz, runs / f"cold_{f_hz / 1e9:g}")
        lk = locks[f_hz]
        log(f"{f_hz / 1e9:g} GHz: lock {lk['lock_us']:.2f} us in band {lk['band']} at "
            f"{lk['vctrl']:.3f} V, Kv/f {lk['kvf']:.3f} /V, Icp {lk['loop'].icp * 1e6:.1f} uA, "
            f"fine pole {lk['fine'] / 1e6:.0f} MHz: f_c {lk['fc'] / 1e6:.2f} MHz, "
            f"BW {lk['bw'] / 1e6:.2f} MHz, PM {lk['pm']:.1f} deg (model)")
    figs.append(("lock_us", max(lk["lock_us"] for lk in locks.values()), "model"))
    # DR-35: the cold lock's time by the sequencer's step
    for f_hz, lk in locks.items():
        steps = step_times(lk["res"])
        log(f"{f_hz / 1e9:g} GHz: cold lock {lk['lock_us']:.2f} us: "
            + ", ".join(f"{k} {v:.2f}" for k, v in steps.items()) + " us (model)")
        for name, value in steps.items():
            figs.append((f"step_{name}_us", value, f"model, {f_hz / 1e9:g} GHz"))
    for f_hz, lk in locks.items():
        figs.append(("bw_mhz", lk["bw"] / 1e6, f"model, {f_hz / 1e9:g} GHz"))
    for f_hz, lk in locks.items():
        figs.append(("pm_deg", lk["pm"], f"model, {f_hz / 1e9:g} GHz"))

    # spurs over the plan's words, from a cold g 20 % high, the track held
    worst, results = spur_words(ctx, params, runs)
    spur_typ = results[PLAN[F_TYPICAL]]
    figs.append(("spur_dbc", worst, "model"))

    # spread spectrum at 0.5 %: enabled and disabled while locked
    sscs = {f_hz: ssc_run(params, n, f, runs / f"ssc_{f_hz / 1e9:g}")
            for f_hz, (n, f) in SSC_WORDS.items()}
    for f_hz, r in sscs.items():
        log(f"SSC at {f_hz / 1e9:g} GHz: depth {r['depth_pct']:.3f} %, rate "
            f"{r['rate_khz']:.2f} kHz, reduction {r['reduction_db']:.1f} dB, jitter "
            f"{r['jitter_ps']:.2f} ps about the profile (latency {r['lag']} cycles), trim "
            f"{r['trim_margin']} codes from a rail, ramp back at 0: {r['returned']} (model)")
    for key, name in (("depth_pct", "ssc_depth_pct"), ("rate_khz", "ssc_rate_khz"),
                      ("reduction_db", "ssc_reduction_db"), ("lock_held", "ssc_lock_held"),
                      ("jitter_ps", "ssc_jitter_ps"), ("trim_margin", "ssc_trim_margin"),
                      ("returned", "ssc_returned")):
        for f_hz, r in sscs.items():
            figs.append((name, r[key], f"model, SSC 0.5 %, {f_hz / 1e9:g} GHz"))

    # the noise budget at 6.0625 GHz
    n, f = PLAN[F_TYPICAL]
    jit, inputs, ring = jitter(ctx, params, extra, locks[F_TYPICAL], spur_typ, F_TYPICAL, n, f)
    (Path(ctx.dir) / "budget.json").write_text(json.dumps(inputs))
    figs.append(("jitter_ps", jit.pop("total") * 1e12, "model, ISF estimate"))
    for name, value in jit.items():
        figs.append((f"jitter_{name}_ps", value * 1e12, "model, ISF estimate"))
    figs.append(("ring_pn1m_dbc", float(ring.pn(1e6)), "ISF estimate"))

    # the supply line: 1 mV rms of white noise on vdd, and a sinusoid's jitter per mV
    supply = supply_transfers(ctx)
    loop = locks[F_TYPICAL]["loop"]
    figs.append(("supply_jitter_ps", supply.jitter(loop, F_TYPICAL) * 1e12,
                 "model, supply decks, at the calibrated code"))
    figs.append(("sc_cal", supply.code, "supply deck, the nearest code to the pushing's zero"))
    figs.append(("kvdd_p0", supply.line.p0, "supply deck and .ac, below the split's pole"))
    figs.append(("ref_ps_per_mv", supply.d_ref * 1e9, "bench/supply_paths.sp, reference path"))
    figs.append(("div_ps_per_mv", supply.d_div * 1e9, "bench/supply_paths.sp, divider path"))
    tones, per_mv = tone_curve(supply, loop, F_TYPICAL)
    np.savetxt(Path(ctx.dir) / "supply_tones.txt", np.column_stack([tones, per_mv]),
               header="f_hz jitter_ps_per_mv_rms (model, supply decks)")

    # the design reviews' cases
    for name, value in dr_cases(params, extra, runs).items():
        figs.append((name, value, "model"))

    figs.append(("model_failures", sum(FAILURES.values()), "model"))
    for name, value, label in figs:
        print_figure(name, value, label)
    print(f"cpu_s = {sim.cpu_s():.1f}")


def spur_words(ctx, params, runs):
    """The worst spur (dBc) over the spur words, and each word's run; writes spur_words.txt."""
    worst, results = -math.inf, {}
    with open(Path(ctx.dir) / "spur_words.txt", "w") as fh:
        fh.write("# N F spur_dbc f_spur_hz lock_us g_word g_true_word\n")
        for n, f in SPUR_WORDS:
            dbc, f_spur, res = spur(params, n, f, runs / f"spur_{n}_{f}")
            fh.write(f"{n} {f} {dbc:.2f} {f_spur:.6g} {res['lock_time_us']:.3f} "
                     f"{res['g_word']:.0f} {res['g_true_word']:.0f}\n")
            log(f"spur {n} + {f}/65536: {dbc:.1f} dBc at {f_spur / 1e6:.3f} MHz, lock "
                f"{res['lock_time_us']:.2f} us, g {res['g_word']:.0f} against "
                f"{res['g_true_word']:.0f} (model)")
            worst = max(worst, dbc)
            results[(n, f)] = res
    return worst, results


def mismatch_spurs(ctx, table_file):
    """make dtc-spur: the spur words with the DTC table of one mismatch seed (the dtc bench's
    worst), its code-0 delay moved onto the fitted table's."""
    params, _ = fit(ctx)
    params.pop("_extra")
    seeded = np.loadtxt(table_file)
    if seeded.shape != (512,) or not np.all(np.isfinite(seeded)):
        raise meas.MeasError(f"{table_file}: not a 512-entry delay table")
    nominal = np.asarray(params["dtc_delay_s"])
    params["dtc_delay_s"] = list(seeded - seeded[0] + nominal[0])
    log(f"DTC table from {table_file}: range {(seeded[-1] - seeded[0]) * 1e12:.2f} ps against "
        f"{(nominal[-1] - nominal[0]) * 1e12:.2f} ps fitted at the corner")
    worst, _ = spur_words(ctx, params, Path(ctx.dir) / "rnm")
    print_figure("spur_dbc", worst, "model, the seed's DTC table")
    print(f"cpu_s = {sim.cpu_s():.1f}")


def integrator_run(ctx, f_hz, supply=False):
    """make model: the cold start at one frequency, its spur and jitter; with SUPPLY (make
    supply-jitter) the supply line there too."""
    params, _ = fit(ctx)
    extra = params.pop("_extra")
    n, f = PLAN.get(f_hz, None) or word(f_hz)
    f_out = (n + f / 65536) * F_REF
    runs = Path(ctx.dir) / "rnm"
    lk = lock_point(ctx, params, extra, extra["vbr"], f_out, runs / "cold")
    dbc, f_spur, res = spur(params, n, f, runs / "spur")
    jit, inputs, _ = jitter(ctx, params, extra, lk, res, f_out, n, f)
    (Path(ctx.dir) / "budget.json").write_text(json.dumps(inputs))
    print_figure("f_out_ghz", f_out / 1e9, f"word {n} + {f}/65536")
    print_figure("lock_us", lk["lock_us"], "model")
    print_figure("spur_dbc", dbc, f"model, at {f_spur / 1e6:.3f} MHz")
    print_figure("jitter_ps", jit["total"] * 1e12, "model, ISF estimate")
    print_figure("bw_mhz", lk["bw"] / 1e6, "model")
    print_figure("pm_deg", lk["pm"], "model")
    if supply:
        line = supply_transfers(ctx)
        tones, per_mv = tone_curve(line, lk["loop"], f_out)
        worst = int(np.argmax(per_mv))
        print_figure("sc_cal", line.code, "supply deck, the nearest code to the pushing's zero")
        print_figure("kvdd_rel", line.line.p_hf(line.code),
                     "supply deck, 10 mV step, at the calibrated code")
        print_figure("kvdd_p0", line.line.p0, "supply deck and .ac, below the split's pole")
        print_figure("ref_ps_per_mv", line.d_ref * 1e9, "bench/supply_paths.sp, reference path")
        print_figure("div_ps_per_mv", line.d_div * 1e9, "bench/supply_paths.sp, divider path")
        print_figure("supply_jitter_ps", line.jitter(lk["loop"], f_out) * 1e12,
                     "model, 1 mV rms white on vdd, 10 kHz to 100 MHz, at the calibrated code")
        print_figure("supply_tone_ps", per_mv[worst], "model, per mV rms of the worst tone")
        print_figure("supply_tone_mhz", tones[worst] / 1e6, "model, the worst tone")
    print(f"cpu_s = {sim.cpu_s():.1f}")


def loop_bench(ctx):
    """The loop bench (bench/loop.py): the transistor loop's start, the model fitted
    about it and its step run, the transistor loop from the same start, and their comparison."""
    import loop
    from loop import transistor_check
    log("start state")
    start = loop.start_state(ctx)
    loop.print_start(start)
    params = fit_step(ctx, start)

    state = {"band": start["band"], "vctrl_v": start["vctrl"], "vz_v": start["vctrl"],
             "g_word": start["g_word"], "trim": start["trim"]}
    model = run_step(params, state, Path(ctx.dir) / "rnm" / "step", step_s=loop.STEP)
    e_model = np.asarray(model["pfd_err_s"])
    t_model = np.asarray(model["t_s"])
    log(f"model step: {e_model.size} cycles, first {e_model[0] * 1e12:.2f} ps, "
        f"{model['failures']:.0f} failed assertions")
    if model["failures"]:
        raise meas.MeasError(f"model step run: {model['asserts'][:2]}")

    two_run = ctx.corner in loop.TWO_RUN
    if two_run:
        log("two-run form, settling run: behavioural ring and divider among the transistor "
            "blocks")
        tx = loop.closed_loop(ctx, start, settling=True, tag="settle")
    else:
        log("transistor loop")
        tx = loop.closed_loop(ctx, start)
    loop.print_loop(tx)

    # DR-29: the model's static offset beside the transistors' mean error; the model's own
    # over the same cycles, the loop's transient and the trim's steps included
    last = slice(tx["window"], tx["t"].size)
    print(f"static_offset_model_ps = {rnm.static_offset_s(params) * 1e12:.4g}")
    print(f"phase_err_mean_model_ps = {float(np.mean(e_model[last])) * 1e12:.4g}")

    # both sequences from dref's first edge (cycle 0: +100 ps); the model's times on the
    # loop run's cycle 0, for the overlay
    np.savetxt(Path(ctx.dir) / "model_step_pfd_error.txt",
               np.c_[tx["t"][0] + (t_model - t_model[0]), e_model * 1e12], fmt="%.6e %.4f",
               header=f"Model's PFD time error per reference cycle, {ctx.corner}: dref rising "
                      "time (s, on the loop run's cycle 0), dref - div (ps)")
    log(f"cycle 0: loop run {tx['e'][0] * 1e12:.2f} ps, model {e_model[0] * 1e12:.2f} ps")
    print(f"step_err_pct = {loop.step_err_pct(tx['e'], e_model):.4g}")
    problems = []
    if math.isnan(tx["settle_ns"]):
        problems.append(f"the PFD error had not settled within {loop.SETTLE_BAND * 1e12:g} ps "
                        "of its final mean by the run's end")
    if two_run:
        problems += loop.settling_problems(tx)
        log(f"two-run form, transistor check: {loop.CYCLES_CHECK} reference cycles in lock, "
            f"dref {loop.STEP_CHECK * 1e12:g} ps late, then early")
        chk = transistor_check(ctx, start)
        problems += loop.print_check(chk)
        log(f"spread-spectrum check: the late run again with SSC at 0.5 % stepping the word "
            f"every cycle, {loop.SSC_BURST} set-up edges")
        problems += loop.print_ssc_check(loop.ssc_check(ctx, start, chk))
    print(f"cpu_s = {sim.cpu_s():.1f}")
    if problems:
        sys.exit("; ".join(problems))


def linear_bench(ctx):
    """The quick loop bench: bandwidth and phase margin at the four planned frequencies from
    the band bench's lock points (tune), without the model's runs. The divider's delay (about
    75 ps, 0.1 degree) is left out; the pump's sampling delay is in."""
    vdd = ctx.vdd
    vbr = band.ring_reference(ctx, tag="model")
    vtr, i_ref = main_current(ctx, vbr)
    scale = float(np.interp(vdd / 2, vtr, i_ref)) / check_pump_unit()
    r, c1, c2 = loop_filter(ctx)
    params = {"lpf_r_ohm": r, "lpf_c1_f": c1, "lpf_c2_f": c2, "mmd_delay_s": 0.0}
    extra = {"icp": {v: pump_mean(ctx, v) * scale for v in (0.25, vdd / 2, vdd - 0.25)}}
    figs = []
    for f_hz in PLAN:
        band_code, vctrl, f_meas = band.tune(ctx, f_hz)
        kvf = kv_at(ctx, vbr, band_code, vctrl, f_hz)
        loop = loop_at(params, extra, vctrl, kvf, fine_pole(ctx, vbr, band_code, vctrl))
        figs.append((f_hz, loop.bandwidth(), loop.phase_margin()))
        log(f"{f_hz / 1e9:g} GHz: band {band_code} at {vctrl:.3f} V, Kv/f {kvf:.3f} /V, Icp "
            f"{loop.icp * 1e6:.1f} uA: BW {figs[-1][1] / 1e6:.2f} MHz, PM {figs[-1][2]:.1f} deg "
            "(model)")
    for f_hz, bw, _ in figs:
        print_figure("bw_mhz", bw / 1e6, f"model, {f_hz / 1e9:g} GHz")
    for f_hz, _, pm in figs:
        print_figure("pm_deg", pm, f"model, {f_hz / 1e9:g} GHz")
    print(f"cpu_s = {sim.cpu_s():.1f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description="KREST model bench")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--loop", action="store_true", help="the loop bench (transistor loop)")
    mode.add_argument("--freq", type=float, metavar="GHZ",
                      help="cold start, spur and jitter at one frequency (make model)")
    mode.add_argument("--linear", action="store_true",
                      help="bandwidth and phase margin only, from the band bench's lock points")
    ap.add_argument("--supply", action="store_true",
                    help="with --freq: the supply line there too (make supply-jitter)")
    mode.add_argument("--dtc-table", metavar="FILE",
                      help="the spur words with this 512-entry DTC table (make dtc-spur)")
    args = ap.parse_args(argv)
    if args.supply and args.freq is None:
        ap.error("--supply goes with --freq")
    if args.linear:
        linear_bench(sim.context("loopgain", CELLS))
    elif args.loop:
        import loop
        loop_bench(sim.context("loop", loop.CELLS))
    elif args.dtc_table:
        mismatch_spurs(sim.context("dtc_spur", CELLS), args.dtc_table)
    elif args.freq is not None:
        integrator_run(sim.context("model_freq", CELLS), args.freq * 1e9, args.supply)
    else:
        model_bench(sim.context("model", CELLS))


if __name__ == "__main__":
    main()
