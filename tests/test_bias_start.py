"""The bias start-up bench's readers on waveforms whose answers are known."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import bias_start_post as post  # noqa: E402
import sim  # noqa: E402

DECK = (ROOT / "bench" / "bias_start.sp").read_text()
TM = post.timing(DECK)


def test_timing_reads_the_deck():
    assert TM == pytest.approx({"tref": 4e-9, "tedge": 20e-12, "tref0": 2e-9, "ten": 10e-9,
                                "tfast": 950e-9, "trun": 3e-6})
    assert post.deck_param(".param x=2.5u\n", "x") == pytest.approx(2.5e-6)
    with pytest.raises(SystemExit):
        post.deck_param(".param x={2*y}\n", "x")


def test_cycle_means_remove_the_ripple_exactly():
    t_ref = 4e-9
    t = np.sort(np.concatenate([np.linspace(0, 100e-9, 3001), [13.7e-9, 50.01e-9]]))
    y = 1e-3 + 2e-4 * np.sin(2 * np.pi * (t - 2e-9) / t_ref) + 1e3 * t
    m = post.cycle_means(t, y, 2e-9, 20, t_ref)
    centres = 2e-9 + t_ref * (np.arange(20) + 0.5)
    assert m == pytest.approx(1e-3 + 1e3 * centres, rel=1e-5)


def test_settle_time_is_the_last_cycle_outside():
    tc = np.arange(1, 11) * 1e-6
    i = np.array([0.5, 0.9, 0.995, 1.02, 1.005, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert post.settle_time(tc, i, 1.0, 0.01) == pytest.approx(4e-6)
    assert post.settle_time(tc, np.ones(10), 1.0, 0.01) == 0.0
    assert post.settle_time(tc, np.r_[np.ones(9), 2.0], 1.0, 0.01) is None


def test_slope_of_a_line():
    x = np.linspace(0, 3, 31)
    assert post.slope(x, 2.5 * x - 1) == pytest.approx(2.5)


def start(tm, tau=0.1e-6, drift=0.0, i_final=1.4e-3):
    """A footer current settling as 1 - exp(-t/tau) from en, with a 250 MHz ripple and a
    straight drift of DRIFT (share of final per us); the header 0.1 % lower."""
    t = np.linspace(0, tm["ten"] + tm["trun"], 300_001)
    after = np.clip(t - tm["ten"], 0, None)
    ripple = 1e-3 * np.sin(2 * np.pi * (t - tm["tref0"]) / tm["tref"])
    i_n = i_final * (1 - np.exp(-after / tau) + ripple + drift * after * 1e6)
    return {"time": t, "i(vfn)": i_n, "i(vfp)": 0.999 * i_n, "v(vbr)": 0 * t,
            "v(ivn)": 0.3 + 1e-6 * (t > tm["ten"] + tm["tfast"] + tm["tedge"] / 2)}


def test_figures_of_an_exponential_start():
    w = start(TM)
    figs, fail, (tc, i_n, i_p) = post.all_figures(w, TM, post.TAU_F)
    # within 1 % from tau*ln(100), to the end of the cycle that holds it
    assert figs["bias_settle_us"] == pytest.approx(0.1 * math.log(100), abs=0.005)
    assert figs["bias_settle_01_us"] == pytest.approx(0.1 * math.log(1000), abs=0.005)
    assert figs["bias_err_at_wait_pct"] == pytest.approx(100 * math.exp(-10), rel=0.05)
    assert figs["bias_final_ua"] == pytest.approx(1400, rel=1e-4)
    assert figs["bias_drift_pct_per_us"] < 1e-4 and fail is None
    assert figs["bias_ivn_step_uv"] == pytest.approx(1.0, abs=0.01)
    assert tc.size == i_n.size == i_p.size == 750


def test_drift_fails_the_run_and_sets_what_is_left():
    w = start(TM, drift=0.02e-2)               # 0.02 % of final per us
    figs, fail, _ = post.all_figures(w, TM, post.TAU_F)
    assert figs["bias_drift_signed_pct_per_us"] == pytest.approx(0.02, rel=0.02)
    assert figs["bias_left_pct"] == pytest.approx(0.02 * post.TAU_F * 1e6, rel=0.02)
    assert fail is None
    figs, fail, _ = post.all_figures(start(TM, drift=5e-2), TM, post.TAU_F)
    assert fail is not None and "drifting" in fail


def test_start_must_be_discharged():
    w = start(TM)
    w["v(vbr)"] = w["v(vbr)"] + 0.1
    with pytest.raises(sim.SimError):
        post.all_figures(w, TM, post.TAU_F)


def test_main_prints_the_figures_and_writes_the_table(tmp_path, monkeypatch, capsys):
    w = start(TM)
    names = ["i(vfn)", "i(vfp)", "v(en)", "v(fast)", "v(vbr)", "v(ivn)", "v(ivp)", "v(vtr)"]
    cols = [w["time"]] + [w.get(n, 0 * w["time"]) for n in names]
    np.savetxt(tmp_path / "bias_tran.txt", np.column_stack(cols),
               header=" ".join(["time"] + names), comments="")
    (tmp_path / "run.sp").write_text(DECK)
    monkeypatch.setattr(post, "FOLDER", tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert post.main([]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(out) == {"bias_settle_us", "bias_i_at_wait_pct", "bias_err_at_wait_pct",
                        "bias_err_footer_pct", "bias_err_header_pct", "bias_settle_01_us",
                        "bias_drift_pct_per_us"}
    table = np.loadtxt(tmp_path / "bias_startup.txt")
    assert table.shape == (75, 3) and table[-1, 1] == pytest.approx(1400, rel=1e-3)
    assert (tmp_path / "check_bias.txt").exists() and not (tmp_path / "bias_tran.txt").exists()
