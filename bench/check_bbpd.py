"""Bang-bang phase detector block check."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim   # noqa: E402

T_REF = 4e-9
TR = 15e-12
SKEWS = [2e-12, -2e-12, 1e-12, -1e-12, 0.5e-12, -0.5e-12, 0.2e-12, -0.2e-12, 0.05e-12, -0.05e-12]


def pwl(times, vdd):
    pts = ["0 0"]
    for t0 in times:
        pts += [f"{t0 - TR / 2:.6e} 0", f"{t0 + TR / 2:.6e} {vdd}",
                f"{t0 + 1e-9 - TR / 2:.6e} {vdd}", f"{t0 + 1e-9 + TR / 2:.6e} 0"]
    return "PWL(" + " ".join(pts) + ")"


def main():
    ctx = sim.context("check_bbpd", ["bbpd"])
    vdd = ctx.vdd
    tck = [1e-9 + k * T_REF for k in range(len(SKEWS))]
    td = [t - s for t, s in zip(tck, SKEWS)]
    tstop = len(SKEWS) * T_REF
    deck = ctx.includes() + f"""* bbpd block check
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck ck 0 {pwl(tck, vdd)}
Vd d 0 {pwl(td, vdd)}
X1 d ck q vdd vss bbpd
Cq q 0 1f
.ic v(vdd)={vdd}
.options method=trap rshunt=1e12
.tran 0.1p {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata bb.txt v(q) i(Vdd)
quit
.endc
.end
"""
    ctx.run("bb", deck)
    w = ctx.read("bb", tstop)
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, q = t[keep], w["v(q)"][keep]
    e = np.sort(np.concatenate([meas.edges(t, q, vdd / 2, True), meas.edges(t, q, vdd / 2, False)]))
    errors, tq, ok_down_to = 0, [], None
    for k, s in enumerate(SKEWS):
        later = max(tck[k], td[k])
        want = s > 0
        got = np.interp(tck[k] + 0.9e-9, t, q) > vdd / 2
        if got != want:
            errors += 1
        elif errors == 0:
            ok_down_to = abs(s)
        ek = e[(e > tck[k] - 0.1e-9) & (e < tck[k] + 0.9e-9)]
        if ek.size:
            tq.append(ek[-1] - later)
    p = -np.trapezoid(w["i(Vdd)"][keep], t) / t[-1] * vdd
    print(f"bbpd_errors = {errors}")
    print(f"bbpd_min_skew_ps = {(ok_down_to if ok_down_to is not None else float('nan')) * 1e12:.3g}")
    print(f"bbpd_tq_max_ps = {max(tq) * 1e12:.4g}")
    print(f"bbpd_power_uw = {p * 1e6:.4g}")
    print(f"cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
