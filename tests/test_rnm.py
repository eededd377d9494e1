"""The real-number model's runner: parameters, a phase step of known size, broken inputs."""

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import rnm  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")


def locked_vctrl(p, band, f_hz):
    """vctrl at which BAND runs at F_HZ, from the tuning table."""
    return float(np.interp(f_hz, p["vco_f_hz"][band], p["vco_vctrl_v"]))


def test_params_round_trip(tmp_path):
    p = rnm.nominal()
    rnm.write_params(p, tmp_path / "p.svh")
    q = rnm.read_params(tmp_path / "p.svh")
    assert set(q) == set(p)
    for name in p:
        np.testing.assert_allclose(q[name], p[name], rtol=1e-9)


def test_step_of_known_size_is_pulled_back(tmp_path):
    p = rnm.nominal()
    f = rnm.word_hz(p, 24, 16384)
    v = locked_vctrl(p, 6, f)
    state = dict(band=6, vctrl_v=v, vz_v=v, g_word=rnm.g_true_word(p, 24, 16384), trim=32)
    res = rnm.run("step", p, 24, 16384, folder=tmp_path, state=state, step_s=100e-12,
                  t_stop_us=1.2)
    err = res["pfd_err_s"]
    assert res["failures"] == 0
    assert err[0] == pytest.approx(100e-12, abs=0.05e-12)
    # the loop pulls the late reference back: the error falls from the first cycle on
    assert err[1] < err[0] and err[3] < err[1]
    assert np.max(np.abs(err[-20:])) < 2e-12


def linear_step(p, kvf, step_s, t_end, dt=0.25e-9):
    """PFD time error after a reference step, continuous-time linear loop (RK4)."""
    icp, r, c1, c2 = p["cp_i_up_a"], p["lpf_r_ohm"], p["lpf_c1_f"], p["lpf_c2_f"]
    t_ref = 1 / p["f_ref_hz"]

    def slope(x):
        v, vz, e = x
        i = -icp * e / t_ref          # a late reference means div first: the pump pulls down
        return np.array([(i - (v - vz) / r) / c2, (v - vz) / r / c1, kvf * v])

    x = np.array([0.0, 0.0, step_s])
    times = np.arange(0.0, t_end, dt)
    out = np.empty(times.size)
    for k in range(times.size):
        out[k] = x[2]
        k1 = slope(x)
        k2 = slope(x + dt / 2 * k1)
        k3 = slope(x + dt / 2 * k2)
        k4 = slope(x + dt * k3)
        x = x + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return times, out


def test_step_matches_linear_loop(tmp_path):
    p = rnm.nominal()
    f = rnm.word_hz(p, 24, 16384)
    v = locked_vctrl(p, 6, f)
    state = dict(band=6, vctrl_v=v, vz_v=v, g_word=rnm.g_true_word(p, 24, 16384), trim=32)
    res = rnm.run("step", p, 24, 16384, folder=tmp_path, state=state, t_stop_us=1.0)
    t = res["t_s"] - res["t_s"][0]

    # Kv/f of the table's segment at the lock point
    volts, freqs = np.array(p["vco_vctrl_v"]), np.array(p["vco_f_hz"][6])
    i = np.searchsorted(volts, v) - 1
    kvf = (freqs[i + 1] - freqs[i]) / (volts[i + 1] - volts[i]) / f

    # the sampled loop crosses at 3 MHz of 250 MHz: within 5 % of the continuous one
    times, linear = linear_step(p, kvf, 100e-12, 1.0e-6)
    diff = res["pfd_err_s"] - np.interp(t, times, linear)
    assert np.max(np.abs(diff)) < 5e-12


def test_opposite_step_gives_opposite_error(tmp_path):
    p = rnm.nominal()
    v = locked_vctrl(p, 6, rnm.word_hz(p, 24, 16384))
    state = dict(band=6, vctrl_v=v, vz_v=v, g_word=rnm.g_true_word(p, 24, 16384), trim=32)
    res = rnm.run("step", p, 24, 16384, folder=tmp_path, state=state, step_s=-40e-12,
                  t_stop_us=0.2)
    assert res["pfd_err_s"][0] == pytest.approx(-40e-12, abs=0.05e-12)
    assert res["pfd_err_s"][1] > res["pfd_err_s"][0]


def test_step_settles_at_the_pumps_static_offset(tmp_path):
    p = rnm.nominal()
    p.update(cp_i_up_a=150e-6, cp_i_dn_a=152e-6, cp_leak_a=60e-9, pfd_reset_delay_s=50e-12)
    p["cp_trim_span"] = 0.0           # the offset loop's trim moves no current
    offset = rnm.static_offset_s(p)
    assert offset == pytest.approx((50e-12 * -2e-6 + 60e-9 * 4e-9) / 152e-6)
    v = locked_vctrl(p, 6, rnm.word_hz(p, 24, 16384))
    state = dict(band=6, vctrl_v=v, vz_v=v, g_word=rnm.g_true_word(p, 24, 16384), trim=32)
    res = rnm.run("step", p, 24, 16384, folder=tmp_path, state=state, t_stop_us=2.5)
    t, err = res["t_s"], res["pfd_err_s"]
    assert np.mean(err[t >= t[-1] - 0.5e-6]) == pytest.approx(offset, abs=0.05e-12)


@pytest.mark.parametrize("damage", ["missing", "short_table", "nan"])
def test_broken_params_fail(tmp_path, damage):
    p = rnm.nominal()
    if damage == "missing":
        del p["lpf_r_ohm"]
    elif damage == "short_table":
        p["dtc_delay_s"] = p["dtc_delay_s"][:500]
    else:
        p["cp_i_up_a"] = math.nan
    with pytest.raises(rnm.RnmError):
        rnm.run("cold", p, folder=tmp_path, t_stop_us=0.1)


def test_garbled_params_file_fails(tmp_path):
    path = tmp_path / "p.svh"
    rnm.write_params(rnm.nominal(), path)
    path.write_text(path.read_text().replace("localparam real vdd_v", "localparam real vdd"))
    with pytest.raises(rnm.RnmError):
        rnm.read_params(path)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(rnm.RnmError):
        rnm.run("no_such_case", rnm.nominal(), folder=tmp_path)
