"""The benches' measurement code on synthetic signals whose answers are known."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import meas  # noqa: E402
import sim  # noqa: E402


def square(t, f, delay=0.0, vdd=0.7, edge=10e-12):
    """A trapezoidal square wave of frequency F whose rising mid-points sit at DELAY + k/F."""
    ph = ((t - delay) * f + edge * f / 2) % 1.0
    rise = np.clip(ph / (edge * f), 0, 1)
    fall = np.clip((ph - 0.5) / (edge * f), 0, 1)
    return vdd * np.where(ph < 0.5, rise, 1 - fall)


def test_edges_of_a_known_square():
    t = np.linspace(0, 10e-9, 20001)
    e = meas.edges(t, square(t, 1e9, delay=0.25e-9), 0.35)
    assert e.size == 10
    np.testing.assert_allclose(e, 0.25e-9 + np.arange(10) * 1e-9, atol=1e-15)


def test_falling_edges_and_frequency():
    t = np.linspace(0, 20e-9, 40001)
    v = square(t, 6.0625e9)
    fall = meas.edges(t, v, 0.35, rising=False)
    np.testing.assert_allclose(np.diff(fall), 1 / 6.0625e9, rtol=1e-6)
    assert meas.frequency(t, v, 0.35) == pytest.approx(6.0625e9, rel=1e-6)


def test_pd_error_sign_and_values():
    period = 4e-9
    ref = np.arange(20) * period + 1e-9
    err_true = 3e-12 * np.sin(np.arange(20))
    div = ref - err_true               # the divider early by err: positive error
    err = meas.pd_error(ref, div, period)
    np.testing.assert_allclose(err, err_true, atol=1e-18)
    assert meas.rms_about_mean(err + 7e-12) == pytest.approx(np.std(err_true), rel=1e-9)


def test_pd_error_refuses_an_unlocked_pair():
    ref = np.arange(10) * 4e-9
    div = np.arange(10) * 4.5e-9
    with pytest.raises(meas.MeasError, match="not locked"):
        meas.pd_error(ref, div, 4e-9)


# A locked fractional divider (DR-28)

def fractional_divider(n_word, f_word, intervals, f_ref=250e6, residue=12345, jitter=0.0):
    """Div edges of a divider locked at (N + F/65536)·f_ref: an accumulator adds F each cycle,
    the interval counts N + carry ring cycles, and each edge falls on a whole ring period."""
    f_out = (n_word + f_word / 65536) * f_ref
    cycles = [0]
    for _ in range(intervals):
        residue += f_word
        cycles.append(cycles[-1] + n_word + residue // 65536)
        residue %= 65536
    edges = 1e-9 + np.array(cycles) / f_out
    noise = np.random.default_rng(7).normal(0, jitter, edges.size)
    return edges + noise, f_out


@pytest.mark.parametrize("f_word, pattern", [(16384, 4), (4096, 16), (19660, 16384)])
def test_pattern_length_of_the_word(f_word, pattern):
    assert meas.pattern_length(f_word) == pattern


@pytest.mark.parametrize("f_word, intervals", [(16384, 74), (16384, 75), (4096, 70)])
def test_locked_frequency_over_whole_patterns(f_word, intervals):
    div, f_out = fractional_divider(24, f_word, intervals)
    ratio = 24 + f_word / 65536
    got = meas.locked_frequency(div, ratio, meas.pattern_length(f_word))
    assert got == pytest.approx(f_out, rel=1e-9)
    # the old reading, every edge of the window, is off by up to a ring cycle in its span
    partial = (div.size - 1) / (div[-1] - div[0]) * ratio
    assert abs(partial / f_out - 1) > 1e-4


def test_locked_frequency_with_edge_jitter():
    div, f_out = fractional_divider(24, 16384, 75, jitter=0.5e-12)
    got = meas.locked_frequency(div, 24.25, 4)
    assert got == pytest.approx(f_out, rel=5e-6)            # 2 x 0.5 ps in 288 ns


def test_locked_frequency_needs_a_whole_pattern():
    div, _ = fractional_divider(24, 4096, 10)
    with pytest.raises(meas.MeasError, match="fewer than one pattern"):
        meas.locked_frequency(div, 24.0625, 16)
    with pytest.raises(meas.MeasError, match="positive whole"):
        meas.locked_frequency(div, 24.0625, 2.5)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.pattern_length(65536)


def test_mean_power_of_a_known_current():
    t = np.linspace(0, 1e-6, 100001)
    i = 10e-3 + 4e-3 * np.sin(2 * np.pi * 10e6 * t)   # whole periods average to 10 mA
    assert meas.mean_power(t, i, 0.7, 0.2e-6, 0.7e-6) == pytest.approx(7e-3, rel=1e-6)


def test_mean_power_window_outside_the_wave():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.mean_power(t, np.ones(11), 0.7, 0.5e-6, 2e-6)


@pytest.mark.parametrize("t, v, what", [
    ([0.0], [0.1], "too short"),
    ([0.0, 1.0, 0.5], [0, 1, 0], "does not increase"),
    ([0.0, 1.0], ["0.1", "x"], "non-numeric"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 1.0], "NaN"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "shape"),
])
def test_garbled_waveforms_fail(t, v, what):
    with pytest.raises(meas.MeasError, match=what):
        meas.edges(t, v, 0.35)


def test_frequency_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(meas.MeasError, match="too few"):
        meas.frequency(t, np.zeros(100), 0.35)


def test_truncated_wrdata_table_fails(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("time v(a)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    assert sim.read_wrdata(f)["v(a)"][-1] == pytest.approx(0.2)
    with pytest.raises(sim.SimError, match="stopped at"):
        sim.read_wrdata(f, tstop=1e-9)


def test_non_numeric_wrdata_table_fails(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("time v(a)\n0 0\n1e-12 abc\n2e-12 0.2\n")
    with pytest.raises(sim.SimError, match="non-numeric"):
        sim.read_wrdata(f)


def test_ragged_and_missing_wrdata_tables_fail(tmp_path):
    f = tmp_path / "w.txt"
    f.write_text("time v(a)\n0 0\n1e-12\n2e-12 0.2\n")
    with pytest.raises(sim.SimError, match="ragged"):
        sim.read_wrdata(f)
    with pytest.raises(sim.SimError, match="no waveform"):
        sim.read_wrdata(tmp_path / "absent.txt")


# ISF extraction: a carrier whose phase steps at known kicks

F0 = 6.0625e9


def kicked_carrier(t, kicks, steps, tau=15e-12, slow=0.0, tau_slow=2.4 / F0):
    """0.35 ± 0.35 V sine at F0 whose phase rises by STEPS (rad) at KICKS, half at once and half
    settling with TAU, as a ring's phase does after a charge kick; a share SLOW of each step
    comes with TAU_SLOW instead."""
    phase = np.zeros_like(t)
    for tk, dphi in zip(kicks, steps):
        after = t >= tk
        age = t[after] - tk
        phase[after] += dphi * (1 - (0.5 - slow) * np.exp(-age / tau)
                                - slow * np.exp(-age / tau_slow))
    return 0.35 + 0.35 * np.sin(2 * np.pi * F0 * t + phase)


def isf_case(n=16, spacing=5, charge_ratio=0.01, slow=0.0):
    """A known ISF, Γ(x) = 0.1 + 0.6·sin(x), kicked once every SPACING cycles at N phases."""
    period = 1 / F0
    # half a step off the crossings: a jump of phase on an edge would move it acausally
    x = 2 * np.pi * (np.arange(n) + 0.5) / n
    gamma = 0.1 + 0.6 * np.sin(x)
    # the rising crossing of the unkicked sine is at t = 0 (+ whole periods)
    kicks = (spacing * (np.arange(n) + 1) + x / (2 * np.pi)) * period
    t = np.arange(0, (spacing * (n + 1) + 1) * period, 0.5e-12)
    ref = meas.edges(t, kicked_carrier(t, [], []), 0.35)
    hit = meas.edges(t, kicked_carrier(t, kicks, gamma * charge_ratio, slow=slow), 0.35)
    return x, gamma, kicks, ref, hit, t


def test_isf_of_a_known_phase_step():
    x, gamma, kicks, ref, hit, _ = isf_case()
    shifts = meas.phase_shifts(ref, hit, kicks, settle=2 / F0)
    np.testing.assert_allclose(shifts, 0.01 * gamma, atol=2e-5)
    g = meas.isf(shifts, charge=2e-15, q_max=200e-15)
    np.testing.assert_allclose(g, gamma, atol=2e-3)
    rms, dc = meas.isf_terms(g)
    assert dc == pytest.approx(0.1, abs=2e-3)
    assert rms == pytest.approx(np.sqrt(0.1 ** 2 + 0.6 ** 2 / 2), rel=5e-3)
    np.testing.assert_allclose(meas.kick_phases(kicks, ref), x, atol=1e-9)


def test_isf_with_a_slow_mode_fitted_out():
    # a third of each step settles over 2.4 periods, and the kicks come every 4 periods
    x, gamma, kicks, ref, hit, _ = isf_case(spacing=4, slow=1 / 3)
    decay = np.exp(-1 / 2.4)
    shifts, misfit = meas.phase_shifts(ref, hit, kicks, 1 / F0, decay=decay, residual=True)
    np.testing.assert_allclose(meas.isf(shifts, 2e-15, 200e-15), gamma, atol=3e-3)
    assert misfit < 1e-16
    # the plain mean of the same edges misses by far more
    plain = meas.isf(meas.phase_shifts(ref, hit, kicks, 1 / F0), 2e-15, 200e-15)
    assert np.max(np.abs(plain - gamma)) > 0.02
    # and the misfit is least at the true decay
    misfits = [meas.phase_shifts(ref, hit, kicks, 1 / F0, decay=d, residual=True)[1]
               for d in (decay - 0.1, decay, decay + 0.1)]
    assert np.argmin(misfits) == 1


def test_isf_sign_follows_the_charge():
    _, gamma, kicks, ref, hit, _ = isf_case()
    shifts = meas.phase_shifts(ref, hit, kicks, settle=2 / F0)
    # a negative kick of the same size: the same phase shifts read as the opposite Γ
    np.testing.assert_allclose(meas.isf(shifts, -2e-15, 200e-15), -gamma, atol=2e-3)
    signs = (-1.0) ** np.arange(gamma.size)
    np.testing.assert_allclose(meas.isf(shifts, 2e-15 * signs, 200e-15), gamma * signs,
                               atol=2e-3)
    # edges that come early are a phase advance: positive shifts where Γ > 0
    assert np.all(np.sign(shifts[np.abs(gamma) > 0.1]) == np.sign(gamma[np.abs(gamma) > 0.1]))


def test_isf_refuses_edges_of_the_other_direction():
    _, _, kicks, ref, _, t = isf_case()
    v = kicked_carrier(t, kicks, np.full(kicks.size, 0.005))
    falling = meas.edges(t, v, 0.35, rising=False)
    with pytest.raises(meas.MeasError, match="do not pair"):
        meas.phase_shifts(ref, falling, kicks, settle=2 / F0)


def test_isf_needs_settled_edges_between_kicks():
    _, _, kicks, ref, hit, _ = isf_case(n=8, spacing=2)
    with pytest.raises(meas.MeasError, match="settled edge|settling"):
        meas.phase_shifts(ref, hit, kicks, settle=3 / F0)


# Phase noise from an ISF and a noise current

def test_isf_noise_of_a_stationary_source():
    # Hajimiri-Lee: L = Γrms²·(i²/Δf)/(2·q_max²·Δω²), corner ω1/f·(Γdc/Γrms)²
    x = 2 * np.pi * np.arange(64) / 64
    gamma = 0.5 + np.sin(x)                          # Γdc 0.5, Γrms² 0.75
    q_max, white, corner = 800e-15, 1e-21, 2e5        # i²/Δf and the device's 1/f corner
    a_w, a_f = meas.isf_noise(gamma, np.full(64, white), np.full(64, white * corner), q_max)
    assert a_w == pytest.approx(0.75 * white / (2 * q_max ** 2 * (2 * np.pi) ** 2), rel=1e-12)
    assert a_f / a_w == pytest.approx(corner * 0.25 / 0.75, rel=1e-12)


def test_isf_noise_of_a_source_on_half_the_cycle():
    x = 2 * np.pi * np.arange(64) / 64
    gamma = np.where(x < np.pi, 1.0, -1.0)            # Γdc 0 over the whole cycle
    on = (x < np.pi).astype(float)                    # the device conducts in the first half
    a_w, a_f = meas.isf_noise(gamma, 1e-21 * on, 1e-16 * on, 1e-12)
    scale = 2 * 1e-24 * (2 * np.pi) ** 2
    assert a_w == pytest.approx(0.5e-21 / scale, rel=1e-12)
    # the flicker sees only the half where it flows, with Γ = +1: ⟨Γ·√K⟩ = √K/2
    assert a_f == pytest.approx(0.25e-16 / scale, rel=1e-12)
    # the same source with Γ reversed gives the same noise
    assert meas.isf_noise(-gamma, 1e-21 * on, 1e-16 * on, 1e-12) == pytest.approx((a_w, a_f))


# Integrated jitter on profiles whose integral is known

def test_jitter_of_a_flat_then_falling_profile():
    f = np.geomspace(1e3, 1e9, 61)                   # holds the 100 kHz corner exactly
    s = 1e-9 * np.minimum(1.0, (1e5 / f) ** 2)       # -90 dBc/Hz, then -20 dB/decade
    area = 1e-9 * (1e5 - 1e4) + 1e-9 * 1e10 * (1 / 1e5 - 1 / 1e8)
    want = np.sqrt(2 * area) / (2 * np.pi * F0)
    got = meas.integrated_jitter(f, 10 * np.log10(s), 1e4, 1e8, F0)
    assert got == pytest.approx(want, rel=1e-9)


def test_jitter_between_samples_and_on_a_one_over_f_slope():
    f = np.array([1e3, 1e5, 1e7])
    l_dbc = -60 - 10 * np.log10(f / 1e3)             # S = 1e-3/f
    want = np.sqrt(2 * 1e-3 * np.log(5e6 / 2e3)) / (2 * np.pi * 4e9)
    assert meas.integrated_jitter(f, l_dbc, 2e3, 5e6, 4e9) == pytest.approx(want, rel=1e-9)


def test_jitter_outside_the_profile_fails():
    f = np.geomspace(1e4, 1e8, 5)
    with pytest.raises(meas.MeasError, match="outside"):
        meas.integrated_jitter(f, -100 * np.ones(5), 1e3, 1e8, F0)
    with pytest.raises(meas.MeasError, match="below"):
        meas.integrated_jitter(f, -100 * np.ones(5), 1e7, 1e5, F0)


# Spur finder on unequal tones in both orders

def tones(n, f_ref, spurs, ramp=0.0):
    k = np.arange(n)
    x = 0.3 + ramp * k
    for amp, f in spurs:
        x = x + amp * np.sin(2 * np.pi * f * k / f_ref + 0.7)
    return x


@pytest.mark.parametrize("big, small", [(0.98e6, 98.7e6), (98.7e6, 0.98e6)])
def test_spur_finder_picks_the_larger_in_either_order(big, small):
    f_ref = 250e6
    x = tones(4096, f_ref, [(0.02, big), (0.005, small)], ramp=1e-3)
    dbc, f = meas.worst_spur(x, f_ref)
    assert dbc == pytest.approx(-40.0, abs=0.05)      # 20 log10(0.02 / 2)
    assert abs(f - big) <= f_ref / 4096


def test_spur_finder_reads_the_smaller_tone_above_f_min():
    f_ref = 250e6
    x = tones(4096, f_ref, [(0.02, 0.98e6), (0.005, 12.3e6)])
    dbc, f = meas.worst_spur(x, f_ref, f_min=5e6)
    assert dbc == pytest.approx(-52.04, abs=0.05)     # 20 log10(0.005 / 2)
    assert abs(f - 12.3e6) <= f_ref / 4096


# Spread spectrum: a word swept as a triangle, 4000 cycles down and 4000 up, down-spread

F_REF = 250e6


def swept_phase(word, depth, periods=2, half=4000):
    """Ring phase (cycles) at each reference edge for WORD swept down by DEPTH (a share) as a
    triangle, and the swept word per cycle."""
    tri = np.concatenate([np.arange(half), half - np.arange(half)]) / half
    w = word * (1 - depth * np.tile(tri, periods))
    return np.concatenate([[0.0], np.cumsum(w)])[:-1], w


def test_ssc_depth_and_rate_of_a_known_triangle():
    phase, _ = swept_phase(24.25, 0.005)
    f = meas.ssc_frequency(phase, F_REF, 64)
    depth = meas.ssc_depth(f, 24.25 * F_REF)
    # a 64-cycle gate rounds each turn by at most half a gate of the 4000-cycle half
    assert 0.5 * (1 - 2 * 32 / 4000) <= depth <= 0.5
    assert meas.ssc_rate(f, F_REF / 64) == pytest.approx(31250, rel=1e-6)


def test_ssc_rate_with_noise_counts_each_crossing_once():
    phase, _ = swept_phase(20.0, 0.005, periods=3)
    rng = np.random.default_rng(7)
    f = meas.ssc_frequency(phase + rng.normal(0, 2e-4, phase.size), F_REF, 16)
    assert meas.ssc_rate(f, F_REF / 16) == pytest.approx(31250, rel=2e-3)


def test_ssc_rate_needs_a_whole_period():
    phase, _ = swept_phase(20.0, 0.005, periods=1)
    with pytest.raises(meas.MeasError, match="falling crossings"):
        meas.ssc_rate(meas.ssc_frequency(phase, F_REF, 64), F_REF / 64)


def test_ssc_reduction_of_a_flat_spread():
    # 0.5 % of 6.0625 GHz spreads over 30.3 MHz: about 10·log10(30.3) dB in 1 MHz
    phase, _ = swept_phase(24.25, 0.005)
    steady = 24.25 * np.arange(phase.size)
    red = meas.ssc_reduction(steady, phase, F_REF, 24.25 * F_REF)
    assert 13.5 < red < 15.5
    assert meas.ssc_reduction(steady, steady, F_REF, 24.25 * F_REF) == pytest.approx(0, abs=1e-9)


def test_band_rms_keeps_the_band_only():
    k = np.arange(16000)
    inside = 1e-12 * np.sin(2 * np.pi * 1e6 * k / F_REF)
    outside = 3e-12 * np.sin(2 * np.pi * 110e6 * k / F_REF)
    assert meas.band_rms(inside + outside + 5e-12, F_REF, 1e4, 1e8) == pytest.approx(
        1e-12 / np.sqrt(2), rel=1e-9)


def test_band_rms_of_a_square_wave_error():
    # the loop's error following a triangle: a square wave of the modulation's period
    k = np.arange(16000)
    square = 3e-12 * np.where((k % 8000) < 4000, 1.0, -1.0)
    assert meas.band_rms(square, F_REF, 1e4, 1e8) == pytest.approx(3e-12, rel=0.01)


# Missing or garbled inputs

GOOD_EDGES = np.arange(40) * 1e-10


@pytest.mark.parametrize("call, what", [
    (lambda: meas.phase_shifts([], GOOD_EDGES, [1e-9], 1e-10), "too short"),
    (lambda: meas.phase_shifts(GOOD_EDGES, GOOD_EDGES[::-1], [1e-9], 1e-10), "does not increase"),
    (lambda: meas.phase_shifts(GOOD_EDGES, np.where(GOOD_EDGES > 2e-9, np.nan, GOOD_EDGES),
                               [1e-9], 1e-10), "NaN"),
    (lambda: meas.phase_shifts(GOOD_EDGES, GOOD_EDGES.reshape(2, 20), [1e-9], 1e-10), "shape"),
    (lambda: meas.kick_phases([5e-9], GOOD_EDGES), "outside"),
    (lambda: meas.isf([0.01, 0.02], 0.0, 1e-13), "non-zero"),
    (lambda: meas.isf([0.01, 0.02], [1e-15, 1e-15, 1e-15], 1e-13), "shape"),
    (lambda: meas.isf([0.01, "x"], 1e-15, 1e-13), "non-numeric"),
    (lambda: meas.isf_terms([0.1, 0.2]), "too short"),
    (lambda: meas.isf_noise(np.ones(8), np.ones(8), np.ones(7), 1e-13), "shape"),
    (lambda: meas.isf_noise(np.ones(8), -np.ones(8), np.ones(8), 1e-13), "negative"),
    (lambda: meas.isf_noise(np.ones(8), np.ones(8), np.ones(8), 0.0), "positive"),
    (lambda: meas.integrated_jitter([1e3, 1e4, 1e4], [-80, -90, -100], 1e3, 1e4, F0),
     "does not increase"),
    (lambda: meas.integrated_jitter([1e3, 1e4, 1e5], [-80, np.nan, -100], 1e3, 1e4, F0), "NaN"),
    (lambda: meas.integrated_jitter([1e3, 1e4, 1e5], [-80, -90], 1e3, 1e4, F0), "shape"),
    (lambda: meas.integrated_jitter([], [], 1e3, 1e4, F0), "too short"),
    (lambda: meas.worst_spur(np.zeros(10), 250e6), "too short"),
    (lambda: meas.worst_spur(np.zeros((64, 2)), 250e6), "shape"),
    (lambda: meas.worst_spur(np.r_[np.zeros(99), np.inf], 250e6), "NaN"),
    (lambda: meas.worst_spur(np.ones(100), -250e6), "positive"),
    (lambda: meas.ssc_frequency(np.arange(10.0), F_REF, 64), "too short"),
    (lambda: meas.ssc_rate(np.ones(100), F_REF), "flat"),
    (lambda: meas.band_peak_share(np.arange(100.0), F_REF, 6e9, 1e3), "bins"),
    (lambda: meas.band_rms(np.ones(100), F_REF, 1e4, 2e8), "below f_sample/2"),
    (lambda: meas.band_rms(np.r_[np.ones(99), np.nan], F_REF, 1e4, 1e8), "NaN"),
])
def test_garbled_inputs_fail(call, what):
    with pytest.raises(meas.MeasError, match=what):
        call()


# The isf bench's reading of the ring netlist

CASES = Path(__file__).resolve().parent / "cases"


def test_isf_finds_ring_nodes_inner_nodes_and_noise_devices():
    import isf
    cells = isf.subckts(CASES / "isf_ring.sp")
    assert cells["ring_vco"][0] == ["ivn", "ivp", "b0", "ck", "vdd", "vss"]
    ring, inner, noisy = isf.ring_nodes(cells)
    assert ring == ["n1", "n2", "n3"]
    assert inner == ["a0", "a1", "a2", "c0", "c1", "c2"]
    # starvers and switches; not the tap (drives ck) nor the bank switch (drives x10)
    assert sorted(d.name for d in noisy) == sorted(
        f"N{kind}{k}" for kind in ("ph", "pi", "ni", "nf") for k in range(3))
    footer = next(d for d in noisy if d.name == "Nnf0")
    assert (footer.d, footer.g, footer.s, footer.params) == ("c0", "ivn", "vss", "nfin=8 l=40n")


def test_isf_kicks_carry_their_charge_at_their_time():
    import isf
    rise = isf.RISE
    kicks = [("n1", 1e-9, 2e-15), ("n1", 2e-9, -2e-15), ("a0", 1.5e-9, 1e-15)]
    cols = isf.kick_table(kicks, 3e-9)
    assert len(cols) == 1 + len(isf.KICK_NODES)
    t = cols[0]
    q = dict(zip(isf.KICK_NODES, cols[1:]))
    assert t[0] == 0 and t[-1] == 3e-9 and np.all(np.diff(t) > 0)
    assert not np.any(q["n2"]) and not np.any(q["c2"])
    # each kick's charge, all of it within its 3 RISE, half of it by its centre
    at = lambda node, time: np.interp(time, t, q[node])  # noqa: E731
    assert at("n1", 1e-9) == 0
    assert at("n1", 1e-9 + 1.5 * rise) == pytest.approx(1e-15, rel=1e-9)
    assert at("n1", 1e-9 + 3 * rise) == pytest.approx(2e-15, rel=1e-9)
    assert at("n1", 2e-9 + 3 * rise) == pytest.approx(0, abs=1e-27)
    assert at("a0", 1.5e-9 + 3 * rise) == pytest.approx(1e-15, rel=1e-9)
    # the current (the charge's slope) is a trapezoid whose centre is the kick's
    sel = (t >= 1e-9) & (t <= 1e-9 + 3 * rise)
    mid = (t[sel][1:] + t[sel][:-1]) / 2
    i = np.diff(q["n1"][sel]) / np.diff(t[sel])
    assert np.sum(i * mid) / np.sum(i) == pytest.approx(1e-9 + 1.5 * rise, rel=1e-9)
    assert i.max() == pytest.approx(2e-15 / (2 * rise), rel=0.02)
    with pytest.raises(sim.SimError, match="no kick source"):
        isf.kick_table([("x9", 1e-9, 1e-15)], 3e-9)
    with pytest.raises(sim.SimError, match="overlap"):
        isf.kick_table([("n1", 1e-9, 1e-15), ("n1", 1e-9 + rise, 1e-15)], 3e-9)


def test_isf_noise_deck_holds_the_ring_noise_devices():
    import isf
    root = Path(__file__).resolve().parent.parent
    _, _, noisy = isf.ring_nodes(isf.subckts(root / "spice" / "ring_vco.sp"))
    assert len(noisy) == 18
    isf.check_noise_deck(noisy)
    resized = [isf.Device(**{**vars(d), "params": "nfin=8 l=40n"}) if d.name == "Nnf1" else d
               for d in noisy]
    with pytest.raises(sim.SimError, match="Nnf1"):
        isf.check_noise_deck(resized)
    # the case's smaller ring is not the one the deck holds
    _, _, other = isf.ring_nodes(isf.subckts(CASES / "isf_ring.sp"))
    with pytest.raises(sim.SimError, match="isf_noise deck"):
        isf.check_noise_deck(other)


def test_isf_reads_and_fits_noise_spectra(tmp_path):
    import isf
    f = 10.0 ** np.arange(3, 10)
    white, corner = 1e-22, 1e5
    path = tmp_path / "noise.txt"
    text = ""
    for name, scale in (("nph0", 1.0), ("nnf1", 4.0)):
        s = scale * white * (1 + corner / f)
        text += f" frequency  {name}\n" + "".join(f" {a:.10e} {np.sqrt(b):.10e}\n"
                                                  for a, b in zip(f, s))
    path.write_text(text)
    found = isf.read_noise(path)
    assert sorted(found) == ["nnf1", "nph0"]
    np.testing.assert_allclose(found["nnf1"][1], 4 * white * (1 + corner / f), rtol=1e-9)
    w, k = isf.fit_noise("Nnf1", [found["nnf1"]] * 3)
    np.testing.assert_allclose(w, 4 * white, rtol=1e-6)
    np.testing.assert_allclose(k, 4 * white * corner, rtol=1e-6)
    with pytest.raises(meas.MeasError, match="not white"):
        isf.fit_noise("Nx", [(f, white * (1 + (corner / f) ** 2))])
    path.write_text(text + " 1e3 2e-11 7\n")
    with pytest.raises(sim.SimError, match="unexpected line"):
        isf.read_noise(path)
    path.write_text(text + " frequency nnn0\n 1e3 nan?\n")
    with pytest.raises(sim.SimError, match="non-numeric"):
        isf.read_noise(path)


def test_fill_sets_named_params(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "BENCH", tmp_path)
    (tmp_path / "d.sp").write_text("* title\n.param tstop=1n\n.param vc=0.35\nR1 a 0 1k\n")
    text = sim.fill("d", tstop=2e-9)
    assert ".param tstop=2e-09\n" in text and ".param vc=0.35\n" in text
    assert sim.with_includes(text, ".include h\n").startswith("* title\n.include h\n.param")
    with pytest.raises(sim.SimError, match="0 times"):
        sim.fill("d", absent=1)
