"""The supply bench's readers and the budget's supply line on cases of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import supply_post  # noqa: E402

F_OUT = 6.0625e9


def ring_edges(f0, k, f_tone, t_tone, t_stop, v_peak=0.01):
    """Rising edges of a ring at F0·(1 + K·v(t)), v a sinusoid of V_PEAK from T_TONE."""
    t = np.linspace(0, t_stop, 2_000_001)
    v = np.where(t > t_tone, v_peak * np.sin(2 * math.pi * f_tone * (t - t_tone)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(f0 * (1 + k * v[1:]) * np.diff(t))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, t)


def test_tone_gain_recovers_the_ring_gain_in_phase():
    print("tone gain: a ring at 6 GHz, -1.45 /V and +0.2 /V under a 100 MHz tone")
    for k in (-1.45, 0.2):
        edges = ring_edges(6e9, k, 100e6, 80e-9, 180e-9)
        in_phase, quadrature = supply_post.tone_gain(edges, 90e-9, 180e-9, 80e-9, 100e6)
        assert in_phase == pytest.approx(k, abs=0.01)
        assert abs(quadrature) < 0.01


def test_deck_param_reads_engineering_suffixes():
    deck = ".param ttone=80n\n.param ftone=1e8\n.param tstop=180n\n"
    assert supply_post.deck_param(deck, "ttone") == pytest.approx(80e-9)
    assert supply_post.deck_param(deck, "ftone") == pytest.approx(1e8)
    with pytest.raises(SystemExit):
        supply_post.deck_param(deck, "tstep")


def loop():
    return budget.Loop(icp=150e-6, r=500.0, c1=400e-12, c2=20e-12, kvf=1.0)


def test_supply_jitter_scales_with_the_ring_gain():
    lp = loop()
    one = budget.Supply(k_step=-1.0, k0=-1 / 0.7, d_ref=0.0, d_div=0.0).jitter(lp, F_OUT)
    half = budget.Supply(k_step=-0.5, k0=-1 / 0.7, d_ref=0.0, d_div=0.0).jitter(lp, F_OUT)
    assert half == pytest.approx(one / 2, rel=1e-6)


def test_supply_paths_alone_follow_the_closed_loop():
    # the paths' time error d·v through |T|², integrated here on a fine grid
    lp = loop()
    d = 0.3e-9
    got = budget.Supply(k_step=0.0, k0=0.0, d_ref=d, d_div=0.0).jitter(lp, F_OUT)
    f = np.logspace(4, 8, 20001)
    s_v = 1e-6 / (budget.F_HIGH - budget.F_LOW)
    t2 = np.abs(lp.closed_loop(f)) ** 2
    expected = d * math.sqrt(np.trapezoid(t2 * s_v, f))
    assert got == pytest.approx(expected, rel=0.02)


def test_supply_split_fades_to_the_swing_term_below_its_corner():
    f_ac = np.logspace(3, 9, 61)
    m_ac = f_ac / np.sqrt(f_ac ** 2 + 1e8)         # a first-order corner at 10 kHz
    s = budget.Supply(k_step=0.05, k0=-1.43, d_ref=0.0, d_div=0.0, f_ac=f_ac, m_ac=m_ac)
    assert float(s.k(1e3)) == pytest.approx(-1.43 + 1.48 * 0.0995, abs=1e-3)
    assert float(s.k(1e8)) == pytest.approx(0.05, abs=1e-4)
