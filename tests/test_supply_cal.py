"""Supply calibration model: the runner, its cases and a short run of the real logic."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import supply_cal  # noqa: E402



def test_zero_and_nearest_code():
    push = supply_cal.Pushing(p0=-1.4, a=-0.6, b=0.06, fp_hz=9e3)
    assert push.zero == pytest.approx(10.0)
    assert push.nearest == 10
    assert supply_cal.Pushing(p0=-1.4, a=0.3, b=0.06, fp_hz=9e3).nearest == 0
    assert supply_cal.Pushing(p0=-1.4, a=-3.0, b=0.06, fp_hz=9e3).nearest == 31
    # halves round up, as the supply line's calibrated code does
    assert supply_cal.Pushing(p0=-1.4, a=-0.63, b=0.06, fp_hz=9e3).nearest == 11


def test_cases_cover_the_rows():
    cases = supply_cal.cases(supply_cal.NOMINAL)
    rows = [c[0] for c in cases]
    assert rows.count("code") == 2 * (1 + len(supply_cal.TONES_HZ))
    assert rows.count("rewake") == 2 and rows.count("steps") == 4 and rows.count("quiet") == 1
    near = supply_cal.NOMINAL.nearest
    starts = sorted(c[2] for c in cases if c[0] == "rewake")
    assert starts == [max(near - 10, 0), min(near + 10, 31)]


def test_code_at():
    times = np.array([0.0, 1e-6, 2e-6])
    codes = np.array([5, 6, 7])
    assert supply_cal.code_at(times, codes, 0.5e-6) == 5
    assert supply_cal.code_at(times, codes, 1e-6) == 6
    assert supply_cal.code_at(times, codes, 3e-6) == 7


def test_gains_are_finite_and_positive():
    assert 0 < supply_cal.loop_gain() < 1e-7
    assert 0 < supply_cal.white_gain() < 1


def test_white_noise_moves_the_code_up_from_zero(tmp_path):
    image = supply_cal.compile_model(tmp_path)
    times, codes = supply_cal.run(image, tmp_path, supply_cal.NOMINAL, "white", 0,
                                  supply_cal.cycles(120e-6), white=supply_cal.WHITE_V)
    assert codes[0] == 0
    assert codes[-1] >= 3
    assert np.all(np.diff(codes) >= 0)


def test_a_quiet_supply_holds_the_code(tmp_path):
    image = supply_cal.compile_model(tmp_path)
    times, codes = supply_cal.run(image, tmp_path, supply_cal.NOMINAL, "quiet", 12,
                                  supply_cal.cycles(60e-6))
    assert set(codes.tolist()) == {12}


def test_a_failed_run_raises(tmp_path):
    bad = tmp_path / "bad.vvp"
    bad.write_text("not an image\n")
    with pytest.raises(supply_cal.CalError):
        supply_cal.run(bad, tmp_path, supply_cal.NOMINAL, "bad", 0, 100)
