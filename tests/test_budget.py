"""The loop equations and the noise budget on cases of known answer."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

F_OUT = 6.0625e9


def second_order(icp=150e-6, r=500.0, c1=400e-12, kvf=1.0):
    """A type-II loop with C2 negligible: G = K·(1 + s/ωz)/s², K = Icp·Kv/f·f_ref/C1."""
    loop = budget.Loop(icp=icp, r=r, c1=c1, c2=c1 * 1e-9, kvf=kvf)
    k = icp * kvf * budget.F_REF / c1
    wz = 1 / (r * c1)
    return loop, k, wz


def test_second_order_crossover_margin_and_bandwidth_by_hand():
    loop, k, wz = second_order()
    # |G| = 1: ω⁴ − (K²/ωz²)·ω² − K² = 0
    a = k ** 2 / wz ** 2
    wc = math.sqrt((a + math.sqrt(a * a + 4 * k ** 2)) / 2)
    assert loop.crossover() == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(math.degrees(math.atan(wc / wz)), abs=1e-4)
    # −3 dB of the classic loop: ωn = √K, ζ = ωn/(2ωz), ω3 = ωn·√(1 + 2ζ² + √((1 + 2ζ²)² + 1))
    wn = math.sqrt(k)
    zeta = wn / (2 * wz)
    x = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(x + math.sqrt(x * x + 1))
    assert loop.bandwidth() == pytest.approx(w3 / (2 * math.pi), rel=1e-5)


def test_third_order_loop_at_its_best_margin():
    # crossover at √(ωz·ωp) gives the largest margin, atan((b − 1)/(2√b)), b = 1 + C1/C2
    r, c1, c2, kvf = 503.0, 422e-12, 422e-12 / 16, 1.0
    cs = c1 * c2 / (c1 + c2)
    wz, wp = 1 / (r * c1), 1 / (r * cs)
    b = 1 + c1 / c2
    wc = math.sqrt(wz * wp)
    icp = wc ** 2 * (c1 + c2) / (kvf * budget.F_REF * math.sqrt(b))
    loop = budget.Loop(icp=icp, r=r, c1=c1, c2=c2, kvf=kvf)
    assert loop.crossover() == pytest.approx(wc / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin() == pytest.approx(
        math.degrees(math.atan((b - 1) / (2 * math.sqrt(b)))), abs=1e-4)
    # the margin read from G's own phase agrees with the closed form used
    g = loop.open_loop([wc / (2 * math.pi)])[0]
    assert 180 + math.degrees(np.angle(g)) == pytest.approx(loop.phase_margin(), abs=1e-6)


def test_delay_costs_its_phase_at_crossover():
    loop, _, _ = second_order()
    late = budget.Loop(icp=loop.icp, r=loop.r, c1=loop.c1, c2=loop.c2, kvf=loop.kvf,
                       delay=2e-9)
    fc = loop.crossover()
    assert late.crossover() == pytest.approx(fc, rel=1e-9)
    assert loop.phase_margin() - late.phase_margin() == pytest.approx(
        360 * fc * 2e-9, rel=1e-6)


def test_bandwidth_follows_icp():
    # twice the pump current: the crossover and bandwidth of a well-damped loop roughly double
    lo, _, _ = second_order(icp=100e-6)
    hi, _, _ = second_order(icp=200e-6)
    assert 1.6 < hi.bandwidth() / lo.bandwidth() < 2.1
    assert hi.phase_margin() > lo.phase_margin()


def test_the_review_loop():
    # the second review's re-centred loop: BW 4.3 MHz, PM 62 degrees
    loop = budget.Loop(icp=150e-6, r=503, c1=422e-12, c2=26e-12, kvf=1.0)
    assert loop.bandwidth() / 1e6 == pytest.approx(4.3, abs=0.1)
    assert loop.phase_margin() == pytest.approx(62, abs=1)


def test_flat_reference_noise_through_the_loop_noise_bandwidth():
    # ∫|T|² df of the classic loop is ωn/2·(ζ + 1/(4ζ)) Hz; a flat S_t gives σ² = S_t·B_L
    loop, k, wz = second_order()
    wn = math.sqrt(k)
    zeta = wn / (2 * wz)
    b_l = wn / 2 * (zeta + 1 / (4 * zeta))
    b = budget.Budget(loop, F_OUT, f=np.logspace(0, 10, 20001))
    s_t = 1e-30
    b.reference_time("flat", s_t)
    var = np.trapezoid(b.profiles["flat"], b.f) / (2 * math.pi * F_OUT) ** 2
    assert var == pytest.approx(s_t * b_l, rel=2e-3)


def test_flat_ring_noise_with_a_slow_loop_integrates_whole():
    # a loop far below 10 kHz leaves the ring's noise untouched over 10 kHz ... 100 MHz
    loop = budget.Loop(icp=1e-9, r=500, c1=400e-12, c2=25e-12, kvf=1.0)
    b = budget.Budget(loop, F_OUT)
    s0 = 1e-14
    b.ring_phase("flat", s0)
    want = math.sqrt(s0 * (budget.F_HIGH - budget.F_LOW)) / (2 * math.pi * F_OUT)
    assert b.jitter_by_source()["flat"] == pytest.approx(want, rel=1e-3)


def test_flat_current_noise_becomes_one_over_f_squared():
    # S_rel flat through f·k: S_phi = (f·k)²·S_rel/f², whose integral is (f·k)²·S_rel·(1/a − 1/b)
    loop = budget.Loop(icp=1e-9, r=500, c1=400e-12, c2=25e-12, kvf=1.0)
    b = budget.Budget(loop, F_OUT)
    s_rel, hz = 1e-16, 0.9 * F_OUT
    b.ring_current("bias", s_rel, hz)
    var = hz ** 2 * s_rel * (1 / budget.F_LOW - 1 / budget.F_HIGH)
    want = math.sqrt(var) / (2 * math.pi * F_OUT)
    assert b.jitter_by_source()["bias"] == pytest.approx(want, rel=1e-3)


def test_a_single_tone_through_T():
    loop = budget.Loop(icp=150e-6, r=503, c1=422e-12, c2=26e-12, kvf=1.0)
    b = budget.Budget(loop, F_OUT)
    k, m, a = 4096, 64, 1e-12                      # a tone at m·f_ref/k = 3.9 MHz
    e = a * np.sin(2 * np.pi * m * np.arange(k) / k)
    b.sequence("tone", e)
    t = abs(loop.closed_loop([m * budget.F_REF / k])[0])
    assert b.jitter_by_source()["tone"] == pytest.approx(a / math.sqrt(2) * t, rel=1e-9)


def test_resistor_line_against_the_closed_form():
    # DR-8's J_R² ≈ 1.8·4kT·(Kv/f)/(2π·Icp·f_ref) holds within 30 % for a 62-degree loop
    loop = budget.Loop(icp=150e-6, r=503, c1=422e-12, c2=26e-12, kvf=1.0)
    b = budget.Budget(loop, F_OUT, f=np.logspace(2, 9, 4001))
    b.filter_resistor(27.0)
    var = np.trapezoid(b.profiles["r"], b.f)
    j = math.sqrt(var) / (2 * math.pi * F_OUT)
    assert j == pytest.approx(budget.resistor_jitter_estimate(150e-6, 1.0, 27.0), rel=0.3)
    # and it does not depend on R when Icp·R is held
    wide = budget.Loop(icp=75e-6, r=1006, c1=211e-12, c2=13e-12, kvf=1.0)
    b2 = budget.Budget(wide, F_OUT, f=b.f)
    b2.filter_resistor(27.0)
    j2 = math.sqrt(np.trapezoid(b2.profiles["r"], b.f)) / (2 * math.pi * F_OUT)
    assert j2 / j == pytest.approx(math.sqrt(2), rel=0.02)


def test_dtc_quantisation_of_an_ideal_table():
    # an ideal 1 ps table, g = 164.5 codes: the rounding error is at most half an LSB and the
    # nonlinearity zero
    lsb = 1e-12
    delays = 50e-12 + lsb * np.arange(512)
    r = budget.residues(24, 16384, 16)
    quant, inl = budget.dtc_errors(delays, 164.5, F_OUT, r)
    assert np.max(np.abs(quant)) <= lsb / 2 + 1e-18
    assert np.max(np.abs(quant)) == pytest.approx(lsb / 2, rel=1e-6)   # (1 − r)·164.5
    np.testing.assert_allclose(inl, 0, atol=1e-21)
    assert list(r[:4]) == [0.25, 0.5, 0.75, 0.0]


def test_garbled_inputs_fail():
    with pytest.raises(budget.BudgetError):
        budget.Loop(icp=-150e-6, r=503, c1=422e-12, c2=26e-12, kvf=1.0)
    with pytest.raises(budget.BudgetError):
        budget.Loop(icp=150e-6, r=float("nan"), c1=422e-12, c2=26e-12, kvf=1.0)
    loop = budget.Loop(icp=150e-6, r=503, c1=422e-12, c2=26e-12, kvf=1.0)
    b = budget.Budget(loop, F_OUT)
    with pytest.raises(budget.BudgetError):
        b.sequence("bad", [1e-12, float("nan"), 0.0])
    with pytest.raises(budget.BudgetError):
        b.ring_phase("bad", -1e-12)


def synthetic_params():
    delays = list(200e-12 + 1e-12 * np.arange(512))
    return {
        "icp": 150e-6, "r": 503, "c1": 422e-12, "c2": 26e-12, "kvf": 1.0, "delay": 2e-9,
        "f_out": F_OUT, "temp": 25.0, "n_word": 24, "f_word": 16384,
        "ring": {"white": 1e3, "flicker": 3e7},
        "bias": {"f": [1e3, 1e9], "s_rel": [1e-15, 1e-17], "hz_per_rel": F_OUT},
        "pump": {"s_i": [1e-24] * budget.GRID.size},
        "dtc": {"delays": delays, "g": 1 / F_OUT / 1e-12, "sigma_s": 0.2e-12},
        "divider": {"sigma_s": 0.1e-12},
        "lms": {"g_codes": [165.0, 165.0 + 1 / 128] * 64},
        "offset": {"trim_codes": [31, 32] * 64, "span": 0.003},
    }


def test_budget_by_source_adds_in_quadrature():
    b = budget.build(synthetic_params())
    jit = b.jitter_by_source()
    assert set(jit) == {"ring", "bias", "r", "pump", "dtc", "divider", "lms", "offset", "total"}
    parts = [v for k, v in jit.items() if k != "total"]
    assert jit["total"] == pytest.approx(math.sqrt(sum(v * v for v in parts)), rel=1e-12)
    # the ring's white term alone, with the loop's |E|² below 1 everywhere, stays under its
    # free-running integral
    free = math.sqrt(2 * 1e3 * (1 / budget.F_LOW - 1 / budget.F_HIGH)) / (2 * math.pi * F_OUT)
    assert 0 < jit["ring"] < 1.5 * free


def test_a_budget_file_without_a_source_fails():
    p = synthetic_params()
    del p["bias"]
    with pytest.raises(KeyError):
        budget.build(p)
    p = synthetic_params()
    p["ring"]["white"] = float("nan")
    with pytest.raises(budget.BudgetError):
        budget.build(p)
