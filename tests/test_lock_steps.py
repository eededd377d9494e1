"""The cold lock's time by the sequencer's step (model.step_times, DR-35)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

T_REF = 1 / model.F_REF


def run(states, release_cycle=2, written=()):
    """A cold run's cycle table: STATES one a reference cycle, the status register all ones in
    the WRITTEN cycles; lock_time_us up to the first locked cycle."""
    status = np.array([s << 8 for s in states], dtype=float)
    status[list(written)] = 0xFFFF
    t = np.arange(len(states)) * T_REF
    t0 = release_cycle * T_REF
    locked = states.index(8)
    return {"cycles": {"t": t, "status": status}, "t_release_s": t0,
            "lock_time_us": (t[locked] - t0) * 1e6}


def test_each_step_counts_its_cycles():
    states = [0, 0] + [1] * 250 + [2] * 746 + [3] * 256 + [4] * 256 + [5] * 400 + [6] * 55 \
        + [7] * 256 + [8] * 10
    got = model.step_times(run(states))
    assert got == {"wait": pytest.approx(1.0), "search": pytest.approx(2.984),
                   "acquire": pytest.approx(1.024), "offset": pytest.approx(1.024),
                   "lms": pytest.approx(711 * 0.004)}


def test_written_cycles_and_cycles_after_lock_are_left_out():
    states = [0, 0] + [1] * 10 + [2] * 10 + [8] * 5 + [2] * 5
    got = model.step_times(run(states, written=(3, 4)))
    assert got["wait"] == pytest.approx(8 * 0.004)
    assert got["search"] == pytest.approx(10 * 0.004)
    assert got["acquire"] == got["offset"] == got["lms"] == 0.0
