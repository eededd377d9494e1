"""Supply calibration step: the ring's frequency across the split's carry."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
from supply_post import deck_param  # noqa: E402

SETTLE_S = 10e-9       # the ring's start left out
WINDOW = 12            # periods a window after the step, about 2 ns
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def step_moves(t_ck, t_code, t_stop):
    """The largest move of WINDOW-period means after T_CODE and the mean move over the rest
    of the run, both against the mean before it, relative."""
    before = t_ck[(t_ck > SETTLE_S) & (t_ck < t_code)]
    after = t_ck[(t_ck > t_code) & (t_ck < t_stop)]
    if before.size < 2 * WINDOW or after.size < 2 * WINDOW:
        raise meas.MeasError(f"{before.size} edges before the step and {after.size} after")
    f_before = (before.size - 1) / (before[-1] - before[0])
    f_windows = WINDOW / (after[WINDOW:] - after[:-WINDOW])
    f_after = (after.size - 1) / (after[-1] - after[0])
    worst = float(np.max(np.abs(f_windows / f_before - 1)))
    return f_before, worst, f_after / f_before - 1


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = (FOLDER / (argv[0] if argv else "run.sp")).read_text()
    t_code = deck_param(deck, "tcode")
    t_stop = deck_param(deck, "tstop")
    vdd = deck_param(deck, "vdd")

    # ck edges at mid-supply
    print("supply_step post: reading supply_step.txt", file=sys.stderr)
    data = np.loadtxt(FOLDER / "supply_step.txt", skiprows=1)
    t_ck = meas.edges(data[:, 0], data[:, 1], vdd / 2)
    f_before, worst, mean = step_moves(t_ck, t_code, t_stop)

    print(f"f_ring_ghz = {f_before / 1e9:.4f}")
    print(f"step_pct = {100 * worst:.4f}")
    print(f"step_mean_pct = {100 * mean:.4f}")
    return f_before, worst, mean


if __name__ == "__main__":
    main()
