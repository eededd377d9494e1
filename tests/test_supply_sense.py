"""The supply sense bench's reader on synthetic outputs, and its shifts against the cell."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import supply_sense_post as post  # noqa: E402

VDD = 0.7
T_STEP = 22e-9
T_WIN = 2e-6
T_STOP = 2.026e-6
PERIOD = 4e-9


def clock(t):
    """The deck's clock: rising 1 ns + 4 ns k, 20 ps edges, high for 2 ns."""
    phase = np.mod(t - 1e-9, PERIOD)
    return VDD * np.clip(np.minimum(phase / 20e-12, (2.02e-9 - phase) / 20e-12), 0, 1)


def table(late=None):
    """Outputs that take the step's sign at the first edge after it; LATE = {copy: n} takes
    it n edges later. Supplies draw 20 and 30 uA, the clock nothing on average."""
    late = late or {}
    t = np.arange(0, T_STOP, 10e-12)
    edges = 1e-9 + PERIOD * np.arange(600)
    w = {"time": t, "v(ck)": clock(t)}
    for name in post.COPIES:
        first = edges[edges > T_STEP][late.get(name, 0)]
        high = (t >= first + 50e-12) if name.startswith("up") else (t < first + 50e-12)
        w[f"v({name})"] = VDD * high
    w["i(vup)"] = np.full(t.size, -20e-6)
    w["i(vdn)"] = np.full(t.size, -30e-6)
    w["i(vck)"] = np.zeros(t.size)
    return w


def test_every_cycle_right_reads_100():
    shares, cycles = post.right_shares(table(), VDD, T_STEP, T_WIN)
    assert cycles == 500
    assert all(s == 100.0 for s in shares.values())


def test_late_cycles_count_against_their_copy_only():
    shares, _ = post.right_shares(table({"dn3": 50, "up5": 1}), VDD, T_STEP, T_WIN)
    assert shares["dn3"] == pytest.approx(90.0)
    assert shares["up5"] == pytest.approx(99.8)
    assert shares["up1"] == 100.0


def test_outputs_of_the_wrong_sign_read_0():
    w = table()
    w["v(up1)"], w["v(dn1)"] = w["v(dn1)"], w["v(up1)"]
    shares, _ = post.right_shares(w, VDD, T_STEP, T_WIN)
    assert shares["up1"] == 0.0 and shares["dn1"] == 0.0


def test_a_run_that_ends_early_is_refused():
    w = {k: v[:150000] for k, v in table().items()}
    with pytest.raises(post.PostError):
        post.right_shares(w, VDD, T_STEP, T_WIN)


def test_step_response_recovers_gain_and_corner():
    t = np.linspace(0, T_STOP, 200001)
    tau = 40e-6
    v = 0.33 - np.where(t > T_STEP, 0.045 * np.exp(-(t - T_STEP) / tau), 0.0)
    gain, corner = post.step_response(t, v, T_STEP, T_WIN)
    assert gain == pytest.approx(45.0, rel=1e-3)
    assert corner == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)


def test_power_is_the_mean_of_one_copy():
    assert post.power_uw(table(), VDD, T_STEP, T_STEP + T_WIN) == pytest.approx(
        (20 + 30) * VDD / len(post.COPIES))


def test_cpu_reads_user_and_system_ticks(tmp_path):
    fields = ["S"] + ["0"] * 10 + ["250", "50"] + ["0"] * 30
    (tmp_path / "stat").write_text("4242 (ngspice) " + " ".join(fields) + "\n")
    assert post.cpu_s(tmp_path / "stat") == pytest.approx(300 / post.os.sysconf("SC_CLK_TCK"))


def test_deck_params_and_suffixes():
    deck = ".param tstep=22n\n.param twin=2u\n"
    assert post.deck_param(deck, "tstep") == pytest.approx(22e-9)
    assert post.deck_param(deck, "twin") == pytest.approx(2e-6)
    with pytest.raises(post.PostError):
        post.deck_param(deck, "tstop")


def test_deck_shifts_every_transistor_of_the_cell():
    deck = (ROOT / "bench" / "supply_sense.sp").read_text()
    cell = post.cell_devices(post.CELL.read_text())
    assert post.deck_devices(deck) == [name for name, _, _ in cell]
    post.check_shifts(deck, post.CELL.read_text())


def test_committed_shifts_are_the_seeds_draws():
    cell = post.cell_devices(post.CELL.read_text())
    assert post.SHIFTS.read_text() == post.shifts_text(cell)


def test_shift_sigma_follows_fins_and_length():
    devices = [("a", 4, 40e-9)] * 20000
    drawn = post.shifts(devices, seeds=(7,))[7]
    assert np.std(drawn) == pytest.approx(15e-3 / math.sqrt(8), rel=0.03)
