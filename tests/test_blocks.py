"""The pump's and flop's decks as the benches fill them, and the flop check's reader."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import check_bbpd  # noqa: E402
import check_pump  # noqa: E402
import model  # noqa: E402
import sim  # noqa: E402

VDD = 0.7
SUFFIX = {"": 1.0, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class Corner:
    corner = "deck_test"
    vdd = VDD


def param(text, name):
    found = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)([a-z]?)\s*$", text, re.M)
    assert found, f"no .param {name}"
    return float(found.group(1)) * SUFFIX[found.group(2)]


def test_pump_deck_takes_every_parameter_of_a_charge_run():
    check_pump.VBN[Corner.corner] = 0.4579
    state = {n: 0.1 + 0.01 * k for k, n in enumerate(check_pump.LOOP_NODES)}
    text = sim.fill("pump", **check_pump.deck(Corner(), -20e-12, 0.45, 33, state=state))
    assert param(text, "dt") == pytest.approx(-20e-12)
    assert param(text, "code") == 33
    assert param(text, "tstop") == pytest.approx((check_pump.N_SETTLE + check_pump.N_AVG) * 4e-9)
    for k, n in enumerate(check_pump.LOOP_NODES):
        assert param(text, f"ic_{n}") == pytest.approx(0.1 + 0.01 * k)
    # every node the table holds for the next run's start is written
    wrdata = next(ln for ln in text.splitlines() if ln.startswith("wrdata pump.txt"))
    assert all(f"v(x2.{n})" in wrdata for n in check_pump.LOOP_NODES)


def test_pump_decks_take_the_unit_current_and_vbn():
    for deck in ("pump_trim", "pump_noise"):
        text = sim.fill(deck, vc=0.35, iunit=check_pump.I_UNIT, vbn=0.4579)
        assert param(text, "iunit") == pytest.approx(25e-6)
    assert param(sim.fill("pump_vbn", iunit=check_pump.I_UNIT), "iunit") == pytest.approx(25e-6)
    assert model.check_pump_unit() == check_pump.I_UNIT


def test_bbpd_deck_holds_the_check_list_and_takes_a_shorter_one():
    text = (ROOT / "bench" / "bbpd.sp").read_text()
    assert param(text, "cycles") == len(check_bbpd.SKEWS)
    got = [param(text, f"s{k + 1}") for k in range(len(check_bbpd.SKEWS))]
    np.testing.assert_allclose(got, check_bbpd.SKEWS, rtol=1e-9)
    tail = check_bbpd.SKEWS[-4:]
    text = sim.fill("bbpd", cycles=4, **{f"s{k + 1}": s for k, s in enumerate(tail)})
    assert param(text, "cycles") == 4
    assert param(text, "s4") == pytest.approx(tail[3])


def test_passives_and_figures_read_from_a_print():
    log = "lpf_r = 7.10000000000000000e+02\nlpf_c1 = 2.69999999999999998e-10\nv(vbn) = 0.45\n"
    figs = dict(model.SUPPLY_FIGURE.findall(log))
    assert float(figs["lpf_r"]) == 710.0
    assert float(figs["lpf_c1"]) == 270e-12


def flop(skews, delays, wrong=()):
    """bench/bbpd.sp's table for a flop that decides each cycle DELAYS[k] after the later of its
    two edges, against the sign of the skew in the cycles WRONG; q's edges 2 ps."""
    times, levels, level = [0.0], [0.0], 0.0
    for k, (s, d) in enumerate(zip(skews, delays)):
        tck = 1e-9 + k * 4e-9
        at = max(tck, tck - s) + d
        new = VDD if (s > 0) != (k in wrong) else 0.0
        times += [at - 1e-12, at + 1e-12]
        levels += [level, new]
        level = new
    t = np.linspace(0, len(skews) * 4e-9, len(skews) * 40001)
    return {"time": t, "v(q)": np.interp(t, times, levels), "i(Vdd)": np.full_like(t, -1e-6)}


def test_read_decisions_counts_times_and_the_bound():
    skews = [2e-12, -2e-12, 0.2e-12, -0.2e-12]
    delays = [60e-12, 70e-12, 80e-12, 90e-12]
    errors, bound, tq, p = check_bbpd.read_decisions(flop(skews, delays), skews, VDD)
    assert errors == 0
    assert bound == pytest.approx(0.2e-12)
    np.testing.assert_allclose(tq, delays, atol=0.05e-12)
    assert p == pytest.approx(1e-6 * VDD)


def test_read_decisions_bound_stops_at_the_first_wrong_one():
    skews = [2e-12, -0.5e-12, 0.2e-12, -0.05e-12]
    errors, bound, _, _ = check_bbpd.read_decisions(flop(skews, [50e-12] * 4, wrong=(2,)),
                                                    skews, VDD)
    assert errors == 1
    assert bound == pytest.approx(0.5e-12)
