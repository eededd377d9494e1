"""Bang-bang phase detector block check."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim   # noqa: E402

T_REF = 4e-9
# Alternating skews, then small ones after a large one of their own sign (a flop that kept a
# memory of its last decision fails those), then the alternating tail that bench/model.py
# reads: its first skew follows a 0, as it does when that tail runs alone.
SKEWS = [2e-12, -2e-12, 1e-12, -1e-12, 0.5e-12, -0.5e-12,
         -2e-12, -0.2e-12, -0.2e-12, 2e-12, 0.2e-12, 0.2e-12,
         -2e-12, -0.05e-12, -0.05e-12, 2e-12, 0.05e-12, 0.05e-12,
         -2e-12, 0.2e-12, -0.2e-12, 0.05e-12, -0.05e-12]


def decisions(ctx, skews, name="bb"):
    """One transient of bench/bbpd.sp, a reference cycle a skew (d before ck by SKEWS[k], at
    most as many as the deck's list): the wrong decisions, the smallest skew decided right
    before the first wrong one, the decision times and the power (see read_decisions)."""
    ctx.run_deck(name, "bbpd", cycles=len(skews),
                 **{f"s{k + 1}": repr(float(s)) for k, s in enumerate(skews)})
    return read_decisions(ctx.read("bbpd", len(skews) * T_REF), skews, ctx.vdd)


def read_decisions(w, skews, vdd):
    """The decisions in bench/bbpd.sp's table W (time, v(q), i(Vdd)): ck rises 1 ns into each
    reference cycle, d SKEWS[k] before it. A decision is q 0.9 ns after ck, high for d first;
    its time runs from the later of the two edges to q's last crossing in that cycle."""
    tck = [1e-9 + k * T_REF for k in range(len(skews))]
    td = [t - s for t, s in zip(tck, skews)]
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, q = t[keep], w["v(q)"][keep]
    e = np.sort(np.concatenate([meas.edges(t, q, vdd / 2, True), meas.edges(t, q, vdd / 2, False)]))
    errors, tq, ok_down_to = 0, [], None
    for k, s in enumerate(skews):
        later = max(tck[k], td[k])
        want = s > 0
        got = np.interp(tck[k] + 0.9e-9, t, q) > vdd / 2
        before = np.interp(tck[k] - 0.1e-9, t, q) > vdd / 2
        print(f"bbpd: skew {s * 1e12:+.2f} ps: q {int(got)} after {int(before)}"
              f"{'' if got == want else ', wrong'}", file=sys.stderr)
        if got != want:
            errors += 1
        elif errors == 0:
            ok_down_to = min(abs(s), ok_down_to if ok_down_to is not None else abs(s))
        ek = e[(e > tck[k] - 0.1e-9) & (e < tck[k] + 0.9e-9)]
        if ek.size:
            tq.append(ek[-1] - later)
    p = -np.trapezoid(w["i(Vdd)"][keep], t) / t[-1] * vdd
    return errors, ok_down_to, tq, p


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--skews", help="skews in ps, d before ck, comma-separated, at most "
                                    f"{len(SKEWS)} (default: the check's list)")
    args = ap.parse_args()
    skews = [float(x) * 1e-12 for x in args.skews.split(",")] if args.skews else SKEWS
    ctx = sim.context("check_bbpd", ["bbpd"])
    errors, ok_down_to, tq, p = decisions(ctx, skews)
    print(f"bbpd_errors = {errors}")
    print(f"bbpd_min_skew_ps = {(ok_down_to if ok_down_to is not None else float('nan')) * 1e12:.3g}")
    print(f"bbpd_tq_max_ps = {max(tq) * 1e12:.4g}")
    print(f"bbpd_power_uw = {p * 1e6:.4g}")
    print(f"cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
