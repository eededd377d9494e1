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

F_TOLERANCE_PPM = 20      # mean frequency over the last microsecond against the word
G_TOLERANCE = 0.03        # calibrated g against the DTC's true codes per period
WINDOW_V = 0.20           # vctrl's control window is WINDOW_V ... vdd - WINDOW_V
SHORT_LSB_S = 0.3e-12     # DTC step of the short-range case: 153 ps against 165 ps
WARM_C = 125.0            # the die's temperature after warming, DR-22 cases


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

    def locked(self, name, res, p, g_check=True):
        """Lock and cal_done come and stay, at the right frequency, without cal_fail."""
        self.check(name, f"lock and cal_done at {res['lock_time_us']:.2f} us",
                   math.isfinite(res["lock_time_us"]))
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "standalone" / "logic"))
    bench = Bench(folder)
    p = rnm.nominal()

    # cold starts at the four planned frequencies; g is held at the integer words (DR-10)
    for name, n, f in (("cold_4g0", 16, 0), ("cold_5g0", 20, 0), ("cold_6g0625", 24, 16384),
                       ("cold_7g0", 28, 0)):
        res = bench.run(name, "cold", p, n, f)
        bench.locked(name, res, p, g_check=(f != 0))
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
    except rnm.RnmError as exc:
        sys.exit(f"logic: {exc}")
