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


def test_mismatch_copy_renames_and_draws_per_device(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt dtc in out vdd vss\n"
                       "Nmp0 a in vdd vdd pmos_rvt nfin=8 l=20n ; comment\n"
                       "Nmn0 a in vss vss nmos_rvt\n+ nfin=1 l=40n\n"
                       "R1 a out {1e3*rfac}\n.ends dtc\n")
    ports, lines = isf.subckts(netlist)["dtc"]
    copy, dv = dtc.with_mismatch(ports, lines, "dtc", 3)
    again, dv2 = dtc.with_mismatch(ports, lines, "dtc", 3)
    other, dv3 = dtc.with_mismatch(ports, lines, "dtc", 4)
    nominal, none = dtc.with_mismatch(ports, lines, "dtc", 0)
    assert copy.startswith(".subckt dtc_s3 in out vdd vss\n") and copy == again
    assert copy.count("delvtrand=") == 2 and "comment" not in copy
    assert "R1 a out {1e3*rfac}\n" in copy and copy.endswith(".ends dtc_s3\n")
    assert dv.size == 2 and np.all(dv == dv2) and not np.any(dv == dv3)
    assert "delvtrand" not in nominal and none.size == 0


def test_mismatch_copy_needs_fins_and_length():
    with pytest.raises(sim.SimError):
        dtc.with_mismatch(["a"], ["N1 a b c d nmos_rvt l=20n"], "dtc", 1)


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
