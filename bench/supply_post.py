"""Supply bench: the ring's answer to the 100 MHz tone."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402
import meas  # noqa: E402
import supply_cal  # noqa: E402

STEP_V = 0.01          # the deck's supply step and tone amplitude
SKIP_S = 10e-9         # the tone's start left out of its fit
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def deck_param(deck, name):
    """A numeric .param of the run's deck, with an engineering suffix."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([a-z]*)", deck, re.MULTILINE)
    if not found:
        raise SystemExit(f"supply post: no .param {name} in run.sp")
    scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6}[found.group(2)]
    return float(found.group(1)) * scale


def tone_gain(t_ck, t_start, t_stop, t_tone, f_tone):
    """In-phase and quadrature relative frequency per volt at the tone F_TONE, from ck's
    periods between T_START and T_STOP."""
    mid = (t_ck[1:] + t_ck[:-1]) / 2
    freq = 1 / np.diff(t_ck)
    keep = (mid > t_start) & (mid < t_stop)
    phase = 2 * np.pi * f_tone * (mid[keep] - t_tone)
    basis = np.column_stack([np.ones(phase.size), np.sin(phase), np.cos(phase)])
    coef, *_ = np.linalg.lstsq(basis, freq[keep], rcond=None)
    return coef[1] / coef[0] / STEP_V, coef[2] / coef[0] / STEP_V


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = (FOLDER / (argv[0] if argv else "run.sp")).read_text()
    t_tone = deck_param(deck, "ttone")
    t_stop = deck_param(deck, "tstop")
    f_tone = deck_param(deck, "ftone")

    # read the transient
    print("supply post: reading supply_tran.txt", file=sys.stderr)
    data = np.loadtxt(FOLDER / "supply_tran.txt", skiprows=1)
    time, ck, supply = data[:, 0], data[:, 1], data[:, 2]

    # ck edges at the supply's own midpoint
    t_ck = meas.edges(time, ck - supply / 2, 0.0)
    if t_ck.size < 100 or t_ck[-1] < t_stop - 1e-9:
        raise meas.MeasError(f"{t_ck.size} ck edges, the last at {t_ck[-1]:.4g} s")
    in_phase, quadrature = tone_gain(t_ck, t_tone + SKIP_S, t_stop, t_tone, f_tone)

    tag = f"{f_tone / 1e6:g}m"
    print(f"kvdd_tone_{tag} = {in_phase:.4f}")
    print(f"kvdd_tone_{tag}_quad = {quadrature:.4f}")
    return f_tone, in_phase, quadrature


def print_split():
    """P0, fp and the zero code of the supply line through the run's two codes."""
    line = budget.split_line(budget.run_figures(FOLDER / "run.log"), FOLDER)
    print(f"kvdd_p0 = {line.p0:.4f}")
    print(f"split_fp_hz = {line.fp_hz(line.code_cal):.4g}")
    print(f"split_sc_zero = {line.zero_code:.4f}")
    return line


def print_calibration(line):
    """The supply calibration's rows: the real logic around the reference-rate model of the
    pushing just measured (model/supply_cal.py)."""
    push = supply_cal.Pushing(p0=line.p0, a=line.a, b=line.b, fp_hz=line.fp_hz(line.code_cal))
    def log(text):
        print(f"supply post: calibration: {text}", file=sys.stderr, flush=True)

    figs, paths = supply_cal.figures(push, FOLDER / "cal", log=log)
    supply_cal.write_paths(FOLDER / "cal_paths.txt", push, paths)
    for key, value in figs.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
    print_calibration(print_split())
