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


def fit(fp_hz=9e3, m_lf=-0.05, m_hf=0.12):
    return budget.SplitFit(fp_hz=fp_hz, m_lf=m_lf, m_hf=m_hf, rms=0.0)


def flat_line(k):
    """A split line whose pushing is K at both codes and below the pole: k(f, c) = K."""
    return budget.SplitLine(c1=14, c2=8, p1=k, p2=k, at1=fit(m_hf=0.12), at2=fit(m_hf=0.10))


def test_supply_jitter_scales_with_the_ring_gain():
    lp = loop()
    one = budget.Supply(line=flat_line(-1.0), d_ref=0.0, d_div=0.0, code=14).jitter(lp, F_OUT)
    half = budget.Supply(line=flat_line(-0.5), d_ref=0.0, d_div=0.0, code=14).jitter(lp, F_OUT)
    assert half == pytest.approx(one / 2, rel=1e-6)


def test_supply_paths_alone_follow_the_closed_loop():
    # the paths' time error d·v through |T|², integrated here on a fine grid
    lp = loop()
    d = 0.3e-9
    got = budget.Supply(line=flat_line(0.0), d_ref=d, d_div=0.0, code=14).jitter(lp, F_OUT)
    f = np.logspace(4, 8, 20001)
    s_v = 1e-6 / (budget.F_HIGH - budget.F_LOW)
    t2 = np.abs(lp.closed_loop(f)) ** 2
    expected = d * math.sqrt(np.trapezoid(t2 * s_v, f))
    assert got == pytest.approx(expected, rel=0.02)


def two_codes():
    """Pushing +0.25 /V at code 14 and -0.11 at code 8; m_hf 0.12 and 0.093 there, m_lf -0.05:
    G = 0.36/0.027 = 13.33 /V, P0 = 0.25 - 13.33·0.17 = -2.0167 /V, the zero at 9.8333."""
    return budget.SplitLine(c1=14, c2=8, p1=0.25, p2=-0.11, at1=fit(m_hf=0.12),
                            at2=fit(fp_hz=9e3, m_hf=0.093))


def test_split_line_by_hand():
    line = two_codes()
    assert line.b == pytest.approx(0.06)
    assert line.a == pytest.approx(0.25 - 0.06 * 14)
    assert line.gain == pytest.approx(0.36 / 0.027)
    assert line.p0 == pytest.approx(0.25 - 0.36 / 0.027 * 0.17)
    assert line.zero_code == pytest.approx(14 - 0.25 / 0.06)
    assert line.code_cal == 10
    assert line.p_hf(10) == pytest.approx(0.25 - 0.06 * 4)


def test_split_pushing_is_p0_below_the_pole_and_the_line_above():
    line = two_codes()
    k = line.k(np.array([1.0, 9e3, 1e9]), 10)
    assert k[0] == pytest.approx(line.p0, rel=1e-3)
    # at the pole: halfway in the complex plane
    assert k[1] == pytest.approx(line.p0 + (line.p_hf(10) - line.p0) * 0.5j / (0.5j + 0.5))
    assert k[2].real == pytest.approx(line.p_hf(10), abs=1e-5)


def test_split_leaves_a_quadrature_that_no_code_cancels():
    line = two_codes()
    zero = line.zero_code
    f = 100e3
    k = complex(line.k(f, zero))
    # at the zero: k = P0/(1 + j·f/fp), about -j·P0·fp/f
    assert k == pytest.approx(line.p0 / (1 + 1j * f / 9e3))
    assert abs(k.imag) == pytest.approx(abs(line.p0) * 9e3 / f, rel=0.02)


def test_calibrated_code_stays_within_the_range():
    low = budget.SplitLine(c1=14, c2=8, p1=-0.5, p2=-0.4, at1=fit(m_hf=0.12),
                           at2=fit(m_hf=0.093))
    high = budget.SplitLine(c1=14, c2=19, p1=-0.5, p2=-0.45, at1=fit(m_hf=0.12),
                            at2=fit(m_hf=0.14))
    assert low.zero_code < 0 and low.code_cal == 0
    assert high.zero_code > 31 and high.code_cal == 31


def test_a_split_that_does_not_move_is_refused():
    with pytest.raises(budget.BudgetError):
        budget.SplitLine(c1=14, c2=8, p1=0.25, p2=-0.11, at1=fit(m_hf=0.12),
                         at2=fit(m_hf=0.12))
    with pytest.raises(budget.BudgetError):
        budget.SplitLine(c1=14, c2=14, p1=0.25, p2=-0.11, at1=fit(m_hf=0.12),
                         at2=fit(m_hf=0.093))


def test_split_fit_recovers_the_pole_and_ignores_the_points_above_1_mhz():
    f = np.logspace(3, 9, 61)
    m = fit(fp_hz=8.5e3, m_lf=-0.04, m_hf=0.115).m(f)
    m[f > 1e6] *= 0.5                   # the ring's own roll-off, outside the fit
    got = budget.fit_split(f, m)
    assert got.fp_hz == pytest.approx(8.5e3, rel=1e-4)
    assert got.m_lf == pytest.approx(-0.04, abs=1e-6)
    assert got.m_hf == pytest.approx(0.115, abs=1e-6)
    assert got.rms < 1e-6


def test_split_fit_refuses_a_pole_outside_its_range():
    f = np.logspace(3, 9, 61)
    with pytest.raises(budget.BudgetError):
        budget.fit_split(f, fit(fp_hz=3e7).m(f))


def write_ac(path, fp_hz, m_lf, m_hf):
    """An .ac table as the supply deck writes it, both gates at the transfer given."""
    f = np.logspace(3, 9, 61)
    m = fit(fp_hz, m_lf, m_hf).m(f)
    names = ["frequency", "gate_n", "gate_p", "gate_fn", "gate_fp", "gate_n_re", "gate_n_im",
             "gate_p_re", "gate_p_im"]
    rows = np.column_stack([f, abs(m), abs(m), 0 * f + 0.017, 0 * f + 0.004,
                            (m * 0.9).real, (m * 0.9).imag, (m * 1.1).real, (m * 1.1).imag])
    path.write_text(" " + " ".join(f"{n:<17}" for n in names) + "\n"
                    + "".join(" " + " ".join(f"{x: .10e}" for x in r) + "\n" for r in rows))


def supply_run(folder):
    (folder / "run.log").write_text(
        "tb0                 =  5.081018e-09\n"
        "kvdd_rel_first = 2.5000000000e-01\n"
        "vbias               =  2.196295e-01 from=  6.400000e-08 to=  8.000000e-08\n"
        "kvdd_rel_2 = -1.100000000e-01\n"
        "sc_first = 1.4000000000e+01\n"
        "sc_second = 8.0000000000e+00\n"
        "sc_zero = 9.8333333333e+00\n"
        "kvdd_rel = 1.0000000000e-02\n")
    write_ac(folder / "supply_ac.txt", 9e3, -0.05, 0.12)
    write_ac(folder / "supply_ac_2.txt", 9e3, -0.05, 0.093)


def test_split_line_from_a_supply_run(tmp_path):
    supply_run(tmp_path)
    figures = budget.run_figures(tmp_path / "run.log")
    assert "vbias" not in figures and figures["sc_first"] == 14
    line = budget.split_line(figures, tmp_path)
    ref = two_codes()
    assert line.at1.fp_hz == pytest.approx(9e3, rel=1e-5)
    assert line.at2.m_hf == pytest.approx(0.093, abs=1e-7)
    assert line.p0 == pytest.approx(ref.p0, rel=1e-4)
    assert line.zero_code == pytest.approx(figures["sc_zero"], abs=1e-6)
    assert line.p_hf(line.code_cal) == pytest.approx(figures["kvdd_rel"], abs=1e-9)
    supply = budget.Supply(line=line, d_ref=0.0, d_div=0.0)
    assert supply.code == 10
    assert complex(supply.k(1e8)) == pytest.approx(ref.k(1e8, 10), rel=1e-4)


def test_split_line_refuses_a_run_with_one_code(tmp_path):
    supply_run(tmp_path)
    figures = budget.run_figures(tmp_path / "run.log")
    with pytest.raises(budget.BudgetError):
        budget.split_line({k: v for k, v in figures.items() if k != "kvdd_rel_2"}, tmp_path)
    (tmp_path / "supply_ac_2.txt").unlink()
    with pytest.raises(budget.BudgetError):
        budget.split_line(figures, tmp_path)


def test_supply_post_prints_the_split(tmp_path, monkeypatch, capsys):
    supply_run(tmp_path)
    monkeypatch.setattr(supply_post, "FOLDER", tmp_path)
    supply_post.print_split()
    printed = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(printed["kvdd_p0"]) == pytest.approx(two_codes().p0, abs=1e-3)
    assert float(printed["split_fp_hz"]) == pytest.approx(9e3, rel=1e-3)
    assert float(printed["split_sc_zero"]) == pytest.approx(9.8333, abs=1e-3)
