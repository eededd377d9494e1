"""The band bench's Kv/f measurement on tuning curves whose slopes are known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import band  # noqa: E402


def test_kv_over_f_is_exact_on_a_parabola():
    # f(v) = 6 GHz * (1 + 0.8 (v - 0.35) - 0.5 (v - 0.35)^2): three points give its slope exactly
    f = lambda v: 6e9 * (1 + 0.8 * (v - 0.35) - 0.5 * (v - 0.35) ** 2)  # noqa: E731
    df = lambda v: 6e9 * (0.8 - 1.0 * (v - 0.35))  # noqa: E731
    lo, mid, hi = 0.20, 0.35, 0.50
    got = band.kv_over_f(f(lo), f(mid), f(hi), mid - lo)
    want = [df(v) / f(v) for v in (lo, mid, hi)]
    np.testing.assert_allclose(got, want, rtol=1e-12)


def test_kv_over_f_of_a_flat_exponential_tuning():
    # f = f0 * exp(k v): Kv/f = k everywhere; the three-point rule is close for small k*h
    k, lo, mid, hi = 0.7, 0.20, 0.35, 0.50
    f = [5e9 * np.exp(k * v) for v in (lo, mid, hi)]
    assert band.kv_over_f(*f, mid - lo) == pytest.approx([k, k, k], rel=0.01)


def test_bias_jitter_scales_with_the_noise_and_falls_with_bandwidth():
    # white relative current noise: jitter is linear in s and in k = Kv/f / (d ln I/d vctrl)
    f = np.logspace(3, 9, 121)
    noise = {"f": f, "s": np.full_like(f, 4e-9), "dlnI_dv": 0.8}
    base = band.bias_jitter(noise, 0.8, 3e6)
    assert band.bias_jitter({**noise, "s": 2 * noise["s"]}, 0.8, 3e6) == pytest.approx(2 * base)
    assert band.bias_jitter(noise, 1.6, 3e6) == pytest.approx(2 * base)
    assert band.bias_jitter(noise, 0.8, 6e6) < base


def test_bias_jitter_of_white_noise_matches_a_first_order_estimate():
    # above the zero the type-2 loop's error is close to first order: sigma_phi^2 ~ S f0^2 k^2
    # * pi / (2 fc) for white s; the 3-pole loop's peaking lands within a factor 1.5
    f = np.logspace(2, 10, 801)
    noise = {"f": f, "s": np.full_like(f, 5e-9), "dlnI_dv": 1.0}
    got = band.bias_jitter(noise, 1.0, 4e6, f_lo=1e2, f_hi=1e10, points=20000)
    f0 = band.F_TYPICAL
    estimate = np.sqrt((f0 * 5e-9) ** 2 * np.pi / (2 * 4e6)) / (2 * np.pi * f0)
    assert 1 / 1.5 < got / estimate < 1.5


@pytest.mark.parametrize("bad", ["nan", "short", "descending"])
def test_bias_jitter_refuses_a_garbled_spectrum(bad):
    f = np.logspace(3, 9, 61)
    s = np.full_like(f, 4e-9)
    if bad == "nan":
        s[10] = np.nan
    elif bad == "short":
        f = np.logspace(5, 9, 41)
        s = np.full_like(f, 4e-9)
    else:
        f = f[::-1]
    with pytest.raises(band.meas.MeasError):
        band.bias_jitter({"f": f, "s": s, "dlnI_dv": 0.8}, 0.8, 3e6)
