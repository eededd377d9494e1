#!/usr/bin/env python3
"""Logic bench: the real logic closed around the real-number models at nominal parameters."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402
import supply_cal  # noqa: E402

F_TOLERANCE_PPM = 20      # mean frequency over the last microsecond against the word
G_TOLERANCE = 0.03        # calibrated g against the DTC's true codes per period
WINDOW_V = 0.20           # vctrl's control window is WINDOW_V ... vdd - WINDOW_V
SHORT_LSB_S = 0.3e-12     # DTC step of the short-range case: 153 ps against 165 ps
WARM_C = 125.0            # the die's temperature after warming, DR-22 cases
SSC_DEPTH_PCT = (0.45, 0.55)  # ssc_depth row at 0.5 %: peak-to-peak of the word over the nominal
SSC_PERIOD = 8000         # reference cycles a period (31.25 kHz)
SSC_ON, SSC_REFUSED = 1 << 6, 1 << 7   # status bits


def boundary_word(p):
    """The word midway (geometric) between bands 5 and 6 at vdd/2, near 6 GHz (DR-6)."""
    mid = [np.interp(p["vdd_v"] / 2, p["vco_vctrl_v"], p["vco_f_hz"][b]) for b in (5, 6)]
    f_word = math.sqrt(mid[0] * mid[1]) / p["f_ref_hz"]
    n = int(f_word)
    return n, round((f_word - n) * 65536)


def warm_share(p, temp_c):
    """Track share that holds the ring's frequency when the die goes from nominal to TEMP_C."""
    drift = 1 + p["vco_temp_coef"] * (temp_c - p["temp_nom_c"])
    return (1 / drift - 1) / p["vco_main_share"]


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.failures = 0
        self.figures = {}

    def check(self, case, what, ok):
        print(f"logic: {case}: {what}: {'pass' if ok else 'FAIL'}", file=sys.stderr, flush=True)
        if not ok:
            self.failures += 1

    def run(self, name, case, params, n, f, **options):
        print(f"logic: {name}: {case}, N = {n}, F = {f}", file=sys.stderr, flush=True)
        res = rnm.run(case, params, n, f, folder=self.folder / name, **options)
        for line in res["asserts"][:5]:
            print(f"logic: {name}: {line}", file=sys.stderr)
        print(f"logic: {name}: {res['failures']:.0f} assertions failed", file=sys.stderr)
        self.failures += int(res["failures"])
        return res

    def locked(self, name, res, p, g_check=True, f_check=True):
        """Lock and cal_done come and stay, at the right frequency, without cal_fail; under
        SSC the frequency is checked against the word in use (ssc_ramp)."""
        self.check(name, f"lock and cal_done at {res['lock_time_us']:.2f} us",
                   math.isfinite(res["lock_time_us"]))
        if f_check:
            self.check(name, f"frequency {res['f_err_ppm']:.3g} ppm off",
                       abs(res["f_err_ppm"]) <= F_TOLERANCE_PPM)
        self.check(name, "no cal_fail", res["cal_fail"] == 0)
        vdd = p["vdd_v"]
        self.check(name, f"vctrl {res['vctrl_v']:.3f} V inside the window",
                   WINDOW_V <= res["vctrl_v"] <= vdd - WINDOW_V)
        if g_check:
            ratio = res["g_word"] / res["g_true_word"]
            self.check(name, f"g {res['g_word'] / 128:.2f} codes, {ratio:.4f} of true",
                       abs(ratio - 1) <= G_TOLERANCE)


def ssc_status(res):
    """Status bits ssc_on and ssc_refused per cycle (the write cycles, unread, carry the
    previous read)."""
    st = res["cycles"]["status"].astype(np.int64)
    read = st != 0xFFFF
    idx = np.maximum.accumulate(np.where(read, np.arange(st.size), 0))
    st = st[idx]
    return (st & SSC_ON) > 0, (st & SSC_REFUSED) > 0


def ssc_ramp(bench, name, res, p, n, f, since_s):
    """The ramp after SINCE_S: its depth from the word in use (peak-to-peak over the nominal
    word), its period from R's returns to 0, the trim off its rails, the frequency against the
    word in use; returns the depth in %."""
    c = res["cycles"]
    on, _ = ssc_status(res)
    after = (c["t"] >= since_s) & on
    # R's returns to 0: the rows of the ramp and the one that ends it
    active = (c["t"] >= since_s) & (on | np.r_[False, on[:-1]])
    bench.check(name, "SSC running", np.any(after))
    if not np.any(after):
        return math.nan
    nominal = n * 2**24 + f * 2**8
    depth = float(np.ptp(c["word"][after])) / nominal * 100
    bench.check(name, f"depth {depth:.4f} % within {SSC_DEPTH_PCT[0]} ... {SSC_DEPTH_PCT[1]} %",
                SSC_DEPTH_PCT[0] <= depth <= SSC_DEPTH_PCT[1])
    zeros = np.nonzero(active & (c["ramp"] == 0))[0]
    periods = np.diff(zeros)
    bench.check(name, f"periods {sorted(set(periods.tolist()))} reference cycles",
                periods.size >= 1 and np.all(periods == SSC_PERIOD))
    bench.check(name, f"trim {c['trim'][after].min():.0f} ... {c['trim'][after].max():.0f} "
                "off its rails", 0 < c["trim"][after].min() and c["trim"][after].max() < 63)
    last = c["t"] >= c["t"][-1] - 1e-6
    f_word = np.mean(c["word"][last]) / 2**24 * p["f_ref_hz"]
    err = (res["f_meas_hz"] / f_word - 1) * 1e6
    bench.check(name, f"frequency {err:.3g} ppm off the word in use", abs(err) <= F_TOLERANCE_PPM)
    return depth


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "standalone" / "logic"))
    bench = Bench(folder)
    p = rnm.nominal()

    # cold starts at the four planned frequencies; the integer words calibrate at the
    # quarter word and scale g (DR-26)
    for name, n, f in (("cold_4g0", 16, 0), ("cold_5g0", 20, 0), ("cold_6g0625", 24, 16384),
                       ("cold_7g0", 28, 0)):
        res = bench.run(name, "cold", p, n, f)
        bench.locked(name, res, p)
        bench.figures[f"lock_us_{name[5:]}"] = res["lock_time_us"]

    # target on a band boundary (DR-6)
    n, f = boundary_word(p)
    res = bench.run("band_boundary", "cold", p, n, f)
    bench.locked("band_boundary", res, p)
    bench.check("band_boundary", f"band {res['band']:.0f} brackets the target",
                res["band"] in (5, 6))

    # a new word, and a loss of lock, after the die warmed and the track moved (DR-22)
    share = warm_share(p, WARM_C)
    res = bench.run("new_word_warm", "relock", p, 24, 16384, n2=22, f2=32768,
                    temp_end_c=WARM_C, share=share)
    bench.check("new_word_warm", f"relock at {res['relock_us']:.2f} us after the word",
                math.isfinite(res["relock_us"]))
    bench.locked("new_word_warm", res, p)
    bench.figures["relock_us"] = res["relock_us"]

    res = bench.run("loss_warm", "loss", p, 24, 16384, disturb_v=0.05,
                    temp_end_c=WARM_C, share=share)
    bench.check("loss_warm", "lock fell after the disturbance", res["lock_fell"] == 1)
    bench.check("loss_warm", f"relock at {res['relock_us']:.2f} us after the disturbance",
                math.isfinite(res["relock_us"]))
    bench.locked("loss_warm", res, p)

    # near-integer words from a cold g 20 % high (second review, case 1)
    for name, n, f in (("near_int_24p1_1024", 24, 64), ("near_int_23p255_256", 23, 65280)):
        g_cold = round(1.2 * rnm.g_true_word(p, n, f))
        res = bench.run(name, "cold", p, n, f, g_word=g_cold, t_stop_us=40)
        bench.locked(name, res, p)

    # SSC, the refused words (DR-27): 0.5 % at 16.0625 takes N to 15.98; then code 3
    name = "ssc_refused_16g0625"
    res = bench.run(name, "ssc", p, 16, 4096, ssc=2, ssc_us=1.0, ssc2=3, ssc2_us=2.0,
                    t_stop_us=16)
    on, refused = ssc_status(res)
    c = res["cycles"]
    for tag, t_from, t_to in (("0.5 %", res.get("t_ssc_s", np.inf), res.get("t_ssc2_s", 0)),
                              ("code 3", res.get("t_ssc2_s", np.inf), c["t"][-1])):
        span = (c["t"] >= t_from + 0.1e-6) & (c["t"] <= t_to)
        bench.check(name, f"{tag}: ssc_refused set", np.any(span) and np.all(refused[span]))
    bench.check(name, "SSC never on, R at 0", not np.any(on) and not np.any(c["ramp"]))
    bench.check(name, "lock and cal_done held", res["ssc_lock_held"] == 1)
    bench.locked(name, res, p)

    # SSC, a new word under it (DR-27): on at 24.25, then 16.0625 (refused), then 28.0625
    name = "ssc_new_word"
    res = bench.run(name, "ssc", p, 24, 16384, ssc=2, ssc_us=1.0, n2=16, f2=4096, word2_us=8.0,
                    n3=28, f3=4096, word3_us=2.0, t_stop_us=75)
    on, refused = ssc_status(res)
    c = res["cycles"]
    t_w2, t_w3 = res.get("t_word2_s", np.inf), res.get("t_word3_s", np.inf)
    bench.check(name, "SSC on at 24.25 before the new word",
                np.any(on & (c["t"] < t_w2)) and not np.any(refused & (c["t"] < t_w2)))
    for key in ("word2", "word3"):
        value = res.get(f"relock_{key}_us", math.nan)
        bench.check(name, f"relock at {value:.2f} us after {key}", math.isfinite(value))
    relock2 = t_w2 + res.get("relock_word2_us", math.inf) * 1e-6
    span = (c["t"] >= relock2) & (c["t"] < t_w3)
    bench.check(name, "16.0625 relocked: SSC off, ssc_refused set",
                np.any(span) and not np.any(on[span]) and np.all(refused[span]))
    relock3 = t_w3 + res.get("relock_word3_us", math.inf) * 1e-6
    bench.check(name, "28.0625: ssc_refused clear",
                np.any(c["t"] >= relock3) and not np.any(refused[c["t"] >= relock3]))
    bench.check(name, "lock and cal_done held outside the relocks", res["ssc_lock_held"] == 1)
    bench.locked(name, res, p, f_check=False)
    depth = ssc_ramp(bench, name, res, p, 28, 4096, relock3)
    bench.figures["ssc_depth_28g0625_pct"] = depth
    bench.figures["ssc_relock_16g0625_us"] = res.get("relock_word2_us", math.nan)
    bench.figures["ssc_relock_28g0625_us"] = res.get("relock_word3_us", math.nan)

    # SSC at an integer word (DR-26): calibrated at the quarter word, g scaled, then the ramp
    name = "ssc_7g0"
    res = bench.run(name, "ssc", p, 28, 0, ssc=2, ssc_us=1.0, t_stop_us=46)
    c = res["cycles"]
    on, _ = ssc_status(res)
    quarter = 28 * 2**24 + 16384 * 2**8
    bench.check(name, "calibrated at the quarter word 28.25",
                np.any((c["word"] == quarter) & (c["t"] < res.get("t_ssc_s", 0))))
    before = c["g"][c["t"] < res.get("t_ssc_s", 0)]
    g_start = before[-1] if before.size else math.nan
    ratio = g_start / res["g_true_word"]
    bench.check(name, f"g {g_start / 128:.2f} codes before SSC, {ratio:.4f} of true",
                abs(ratio - 1) <= G_TOLERANCE)
    bench.check(name, "lock and cal_done held", res["ssc_lock_held"] == 1)
    bench.locked(name, res, p, f_check=False)
    bench.figures["ssc_depth_7g0_pct"] = ssc_ramp(bench, name, res, p, 28, 0, 0.0)
    bench.figures["ssc_g_ratio_7g0"] = ratio

    # SSC written during calibration: it starts at lock; disabled, it finishes its period
    name = "ssc_during_cal"
    res = bench.run(name, "ssc", p, 20, 0, ssc=2, ssc_when="calibrate", ssc2=0, ssc2_us=20.0,
                    t_stop_us=48)
    c = res["cycles"]
    on, _ = ssc_status(res)
    both = (c["lock"] > 0) & (c["cal_done"] > 0)
    t_lock = c["t"][np.argmax(both)] if np.any(both) else math.inf
    t_on = c["t"][np.argmax(on)] if np.any(on) else math.inf
    bench.check(name, f"written at {res.get('t_ssc_s', math.inf) * 1e6:.2f} us, before lock at "
                f"{t_lock * 1e6:.2f} us", res.get("t_ssc_s", math.inf) < t_lock)
    late = (t_on - t_lock) * 1e9
    bench.check(name, f"ramp from {late:.0f} ns after lock and cal_done", 0 <= late <= 200)
    bench.check(name, "lock and cal_done held, SSC enabled and disabled",
                res["ssc_lock_held"] == 1)
    bench.locked(name, res, p)
    bench.figures["ssc_depth_5g0_pct"] = ssc_ramp(bench, name, res, p, 20, 0, 0.0)
    t_off = res.get("t_ssc2_s", math.inf)
    # the first row off after the ramp, R at 0
    stop = np.nonzero(on)[0]
    stop = stop[-1] + 1 if stop.size else 0
    ran = stop - np.argmax(on)
    bench.check(name, f"disabled {(t_off - t_on) * 1e6:.2f} us into the ramp: stopped at R = 0 "
                f"after {ran} cycles",
                ran % SSC_PERIOD == 0 and ran > 0 and c["t"][stop] > t_off
                and not np.any(c["ramp"][stop:]) and not np.any(on[stop:]))

    # the supply calibration around the reference-rate phase model at the nominal pushing
    push = supply_cal.NOMINAL
    near = push.nearest
    image = supply_cal.compile_model(folder / "supply_cal")
    n_run = supply_cal.cycles(supply_cal.RUN_S)
    for name, start, n, supply in (
            ("supply_tone_100k", supply_cal.CODES - 1, n_run, {"tone_v": 1e-3, "tone_hz": 1e5}),
            ("supply_white", 0, n_run, {"white": supply_cal.WHITE_V}),
            ("supply_quiet", near, n_run, {}),
            ("supply_step_+30mv", near, supply_cal.cycles(supply_cal.STEP_RUN_S),
             {"step_v": 0.03, "step_s": supply_cal.STEP_AT_S}),
            ("supply_step_-30mv", near, supply_cal.cycles(supply_cal.STEP_RUN_S),
             {"step_v": -0.03, "step_s": supply_cal.STEP_AT_S})):
        print(f"logic: {name}: from code {start}", file=sys.stderr, flush=True)
        times, codes = supply_cal.run(image, folder / "supply_cal", push, name, start, n,
                                      **supply)
        if start == near:
            moved = int(np.max(np.abs(codes - start)))
            bench.check(name, f"codes {codes.min()} ... {codes.max()} from {start}", moved <= 1)
        else:
            end = supply_cal.code_at(times, codes, supply_cal.RUN_S)
            bench.check(name, f"code {end} at 1 ms, zero of the pushing at {push.zero:.2f}",
                        abs(end - near) <= 1)

    # DTC range short of one period: calibration must report failure
    short = dict(p)
    short["dtc_delay_s"] = [p["dtc_delay_s"][0] + k * SHORT_LSB_S for k in range(rnm.DTC_CODES)]
    res = bench.run("dtc_short", "cold", short, 24, 16384)
    flagged = int(res["cal_fail"] == 1)
    print(f"logic: dtc_short: cal_fail {'rose' if flagged else 'never rose'}", file=sys.stderr)

    print(f"failures = {bench.failures}")
    print(f"short_range_flagged = {flagged}")
    for key, value in bench.figures.items():
        if math.isfinite(value):
            print(f"{key} = {value:.4g}")
    print(f"cpu_s = {rnm.cpu_s():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (rnm.RnmError, supply_cal.CalError) as exc:
        sys.exit(f"logic: {exc}")
