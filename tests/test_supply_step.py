"""The supply calibration step's reader on rings of known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import meas  # noqa: E402
import supply_step_post  # noqa: E402


def ring_edges(f_before, f_after, t_code, t_stop):
    """Rising edges of a ring at F_BEFORE that jumps to F_AFTER at T_CODE."""
    t = np.linspace(0, t_stop, 400_001)
    f = np.where(t > t_code, f_after, f_before)
    phase = np.concatenate([[0.0], np.cumsum(f[1:] * np.diff(t))])
    return np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_a_steady_ring_moves_by_nothing():
    print("supply step: a ring at 6 GHz throughout")
    f_before, worst, mean = supply_step_post.step_moves(ring_edges(6e9, 6e9, 30e-9, 80e-9),
                                                        30e-9, 80e-9)
    assert f_before == pytest.approx(6e9, rel=1e-6)
    assert worst < 1e-5 and abs(mean) < 1e-5


def test_a_kick_of_half_a_percent_is_read():
    print("supply step: a ring kicked from 6.0 to 6.03 GHz at the step")
    f_before, worst, mean = supply_step_post.step_moves(ring_edges(6e9, 6.03e9, 30e-9, 80e-9),
                                                        30e-9, 80e-9)
    assert worst == pytest.approx(0.005, rel=0.01)
    assert mean == pytest.approx(0.005, rel=0.02)


def test_a_run_too_short_is_refused():
    print("supply step: a run with too few periods after the step")
    with pytest.raises(meas.MeasError):
        supply_step_post.step_moves(ring_edges(6e9, 6e9, 30e-9, 31e-9), 30e-9, 31e-9)


def test_deck_param_reads_engineering_suffixes():
    deck = ".param tcode=30n\n.param tstop=80n\n.param vdd=0.665\n"
    assert supply_step_post.deck_param(deck, "tcode") == pytest.approx(30e-9)
    assert supply_step_post.deck_param(deck, "vdd") == pytest.approx(0.665)
