"""The DTC bench's measurement code on tables whose answers are known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import dtc  # noqa: E402
import isf  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

CODES = np.arange(512)


def test_sigma_follows_fins_and_length():
    assert dtc.sigma_v(1, 20e-9) == pytest.approx(15e-3)
    assert dtc.sigma_v(4, 20e-9) == pytest.approx(7.5e-3)
    assert dtc.sigma_v(2, 40e-9) == pytest.approx(7.5e-3)


def test_shifts_draw_per_device_in_order(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt dtc in out vdd vss\n"
                       "Nmp0 a in vdd vdd pmos_rvt nfin=8 l=20n ; comment\n"
                       "Nmn0 a in vss vss nmos_rvt\n+ nfin=1 l=40n\n"
                       "R1 a out {1e3*rfac}\n.ends dtc\n")
    _ports, lines = isf.subckts(netlist)["dtc"]
    dv = dtc.shifts(lines, "dtc", 3)
    assert list(dv) == ["nmp0", "nmn0"]
    assert dv == dtc.shifts(lines, "dtc", 3)
    assert not set(dv.values()) & set(dtc.shifts(lines, "dtc", 4).values())
    assert dtc.shifts(lines, "dtc", 0) == {"nmp0": 0.0, "nmn0": 0.0}
    # numpy's draws, a sigma a device, rounded to 7 digits
    rng = np.random.default_rng([3, sum(b"dtc")])
    want = [rng.normal(0, dtc.sigma_v(8, 20e-9)), rng.normal(0, dtc.sigma_v(1, 40e-9))]
    assert list(dv.values()) == [float(f"{x:.6e}") for x in want]


def test_shifts_need_fins_and_length():
    with pytest.raises(sim.SimError):
        dtc.shifts(["N1 a b c d nmos_rvt l=20n"], "dtc", 1)


def test_deck_shifts_every_transistor_of_the_cells():
    cells = isf.subckts(Path(dtc.__file__).resolve().parent.parent / "spice" / "dtc.sp")
    cells.update(isf.subckts(Path(dtc.__file__).resolve().parent.parent / "spice" / "pulse.sp"))
    listed = dtc.deck_devices(sim.fill(dtc.DECK))
    assert len(listed) == len(dtc.CELLS)
    for cell, devs in zip(dtc.CELLS, listed):
        assert devs == list(dtc.shifts(cells[cell][1], cell, 0))


def test_bit_levels_launch_each_code_after_the_falling_edge():
    codes = [5, 5, 6, 6, 1]
    t, v = dtc.bit_levels(codes)
    assert np.all(np.diff(t) > 0) and v.shape == (t.size, dtc.NBITS)
    assert t[-1] > dtc.T_FIRST + len(codes) * dtc.T_REF - 0.2e-9

    def level(time):
        return np.array([np.interp(time, t, v[:, b]) for b in range(dtc.NBITS)])

    for k, code in enumerate(codes):
        # at cycle k's rising reference edge, and 40 ps before the next launch
        want = (code >> np.arange(dtc.NBITS)) & 1
        t_ref = dtc.T_FIRST + k * dtc.T_REF
        np.testing.assert_allclose(level(t_ref), want, atol=1e-6)
        np.testing.assert_allclose(level(t_ref + dtc.T_REF / 2 + dtc.T_LAUNCH - 40e-12), want,
                                   atol=1e-6)
    # the 5 -> 6 edge: bits 0 and 1 cross half way at the launch time
    launch = dtc.T_FIRST + 1 * dtc.T_REF + dtc.T_REF / 2 + dtc.T_LAUNCH
    np.testing.assert_allclose(level(launch)[:3], [0.5, 0.5, 1.0], atol=1e-9)


def test_shift_file_holds_a_vector_a_device(tmp_path):
    class Ctx:
        dir = tmp_path
        netlist = tmp_path / "cells.spice"
    root = Path(dtc.__file__).resolve().parent.parent / "spice"
    Ctx.netlist.write_text((root / "pulse.sp").read_text() + (root / "dtc.sp").read_text())
    drawn = dtc.write_shifts(Ctx, (0, 2))
    text = (tmp_path / "dtc_shifts.raw").read_text().splitlines()
    assert "No. Points: 2" in text and "No. Variables: 27" in text
    assert "\t1\tp_nmpa\tvoltage" in text and "\t26\td_nmn3\tvoltage" in text
    assert np.all(drawn[0] == 0) and drawn[2].size == 26 and np.all(drawn[2] != 0)


def test_inl_of_a_known_bow():
    d = 1e-12 * CODES + 0.5e-12 * np.sin(np.pi * CODES / 511)
    err, lsb = dtc.inl(d)
    line = np.polyval(np.polyfit(CODES, d, 1), CODES)
    assert err == pytest.approx(np.max(np.abs(d - line)))
    assert 0.25e-12 < err < 0.5e-12
    assert lsb == pytest.approx(1e-12, rel=1e-3)


def test_fundamental_of_a_known_sine():
    lsb, f_vco = 1e-12, 6e9
    g = int(round(1 / (f_vco * lsb)))
    d = lsb * CODES + 0.3e-12 * np.sin(2 * np.pi * CODES / g) + 0.1e-12 * np.sin(
        4 * np.pi * CODES / g)
    fund, span = dtc.fundamental(d, lsb, f_vco)
    assert span == g
    assert fund == pytest.approx(0.3e-12, rel=0.02)


def test_fundamental_needs_a_period_inside_the_table():
    with pytest.raises(meas.MeasError):
        dtc.fundamental(1e-12 * CODES, 1e-12, 1.0e9)


def test_table_is_exact_for_weights_and_bow():
    weights = 2.0 ** np.arange(9) * 1e-12 * (1 + 0.01 * np.arange(9))
    x = CODES / 511
    truth = 200e-12 + ((CODES[:, None] >> np.arange(9)) & 1) @ weights + 0.4e-12 * x ** 2 \
        - 0.2e-12 * x ** 5
    full, err = dtc.table(truth[dtc.CODES])
    np.testing.assert_allclose(full, truth, atol=1e-16)
    assert err < 1e-16


def test_table_refuses_garbled_delays():
    d = np.linspace(200e-12, 700e-12, len(dtc.CODES))
    d[3] = np.nan
    with pytest.raises(meas.MeasError):
        dtc.table(d)
    with pytest.raises(meas.MeasError):
        dtc.table(d[:-1])


def test_delays_need_one_edge_a_cycle():
    t = np.linspace(0, dtc.T_FIRST + 3 * dtc.T_REF, 30001)
    ref = dtc.T_FIRST + np.arange(3) * dtc.T_REF
    v = np.zeros_like(t)
    for r, d in zip(ref, (300e-12, 310e-12, 320e-12)):
        v[(t >= r + d) & (t < r + d + 1e-9)] = 0.7
    out = dtc.delays(t, v, 0.7, 2)
    np.testing.assert_allclose(out, [310e-12, 320e-12], atol=1e-12)
    with pytest.raises(meas.MeasError):
        dtc.delays(t, v, 0.7, 3)


def test_worst_picks_in_either_order():
    rows = [{"seed": 1, "range": 300e-12, "inl": 0.4e-12, "fund": 0.05e-12, "fit": 0.02e-12},
            {"seed": 2, "range": 280e-12, "inl": 0.6e-12, "fund": 0.03e-12, "fit": 0.05e-12}]
    for order in (rows, rows[::-1]):
        short, most, most_fund, fit = dtc.worst(order)
        assert (short["seed"], most["seed"], most_fund["seed"]) == (2, 2, 1)
        assert fit == 0.05e-12
    with pytest.raises(meas.MeasError):
        dtc.worst([])
