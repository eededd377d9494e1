"""The MMD bench's readers on synthetic waveforms of known ratios, delay, high time and power."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import check_mmd  # noqa: E402
import meas  # noqa: E402
import mmd_post  # noqa: E402

VDD = 0.7
F_CK = 7e9
STEPS = (15e-12, 15e-12, 15e-12, 15e-12)   # ck -> o0 -> o1 -> o2 -> div
HIGH = 8.1                                 # div's high time, clock periods
I_VDD = 25e-6


def level(t, pulses, ramp=10e-12):
    """0 .. VDD with a high level over each (start, end) of PULSES; the edges cross VDD/2 there."""
    x, y = [t[0]], [0.0]
    for a, b in pulses:
        x += [a - ramp / 2, a + ramp / 2, b - ramp / 2, b + ramp / 2]
        y += [0.0, VDD, VDD, 0.0]
    x.append(t[-1])
    y.append(0.0)
    return np.interp(t, x, y)


def waveform(words, counts=None, f_ck=F_CK):
    """The deck's vectors for div cycles of WORDS (counted 16 + word unless COUNTS says)."""
    counts = counts or [16 + w for w in words]
    per = 1 / f_ck
    n_ck = sum(counts) + 40
    t = np.arange(0, (n_ck + 1) * per, per / 100)
    ck_up = np.arange(n_ck) * per + per / 2
    ck = level(t, [(r, r + per / 2) for r in ck_up])
    m = [3]
    for c in counts:
        m.append(m[-1] + c)
    base = ck_up[m]
    o0 = level(t, [(b + STEPS[0], b + STEPS[0] + 3 * per) for b in base])
    o1 = level(t, [(b + sum(STEPS[:2]), b + sum(STEPS[:2]) + 3 * per) for b in base])
    o2 = VDD - level(t, [(b + sum(STEPS[:3]), b + sum(STEPS[:3]) + 3 * per) for b in base])
    up = base + sum(STEPS)
    div = level(t, [(u, u + HIGH * per) for u in up])
    # the word latched at div edge k moves half a cycle later
    p3 = level(t, [(up[k - 1] + 10 * per if k else 0.0, up[k] + 10 * per)
                   for k, w in enumerate(words) if w == 8])
    return {"time": t, "v(ck)": ck, "v(xmmd.o0)": o0, "v(xmmd.o1)": o1, "v(xmmd.o2)": o2,
            "v(div)": div, "v(p3)": p3, "v(p0)": VDD - p3, "i(vdd)": np.full(t.size, -I_VDD)}


def test_measure_counts_delay_high_and_power():
    words = [7, 8] * 6
    print("measure: 12 div cycles of 23 and 24 at 7 GHz, 60 ps from ck to div")
    res, rows = check_mmd.measure(waveform(words), F_CK, VDD, "synthetic")
    assert res["n"] == len(words) - check_mmd.N_SKIP
    assert (res["ok"], res["bad"]) == (res["n"], 0)
    assert [r[2] for r in rows] == words[check_mmd.N_SKIP:res["n"] + check_mmd.N_SKIP]
    assert res["delay"] == pytest.approx(sum(STEPS), abs=0.1e-12)
    assert res["high"] == pytest.approx(HIGH, abs=0.01)
    assert res["power"] == pytest.approx(I_VDD * VDD, rel=1e-9)


def test_measure_flags_a_wrong_ratio():
    words = [7, 8] * 6
    counts = [16 + w for w in words]
    counts[5] += 1
    print("measure: the sixth div cycle counts 25 for word 8")
    res, rows = check_mmd.measure(waveform(words, counts), F_CK, VDD, "synthetic")
    assert res["bad"] == 1
    wrong = [r for r in rows if r[3] != 16 + r[2]]
    assert [(r[0], r[2], r[3]) for r in wrong] == [(5, 8, 25)]


def test_measure_needs_div_edges():
    w = waveform([7, 8] * 3)
    w["v(div)"] = np.zeros_like(w["time"])
    with pytest.raises(meas.MeasError):
        check_mmd.measure(w, F_CK, VDD, "flat")


def test_clock_frequency_and_tstop():
    w = waveform([7, 8] * 3, f_ck=12.1529e9)
    assert check_mmd.clock_frequency(w["time"], w["v(ck)"], VDD) == pytest.approx(12.1529e9, rel=1e-9)
    # as the deck's tran line writes it: six digits
    assert check_mmd.tstop(7e9) == 7.98929e-8  # the 7 GHz case
    assert check_mmd.tstop(6.0625e9, 4) == float(f"{7.5 * 23.5 / 6.0625e9 + 1e-9:.6g}")


def test_ratio_table_marks_wrong_cycles(tmp_path):
    rows = [(2, 3e-9, 7, 23, 8.05), (3, 6.3e-9, 8, 25, 8.07)]
    check_mmd.write_ratios(tmp_path / "r.txt", "f7g", 7e9, "corner tt, vdd 0.7, 25 C", rows)
    lines = (tmp_path / "r.txt").read_text().splitlines()
    assert lines[0] == "# f7g: f_ck = 7 GHz, corner tt, vdd 0.7, 25 C"
    assert lines[2] == "2 3.0000 7 23 23 8.05"
    assert lines[3].endswith("  WRONG")


def test_post_cases_and_summary(tmp_path):
    assert [n for n, _ in mmd_post.cases(tmp_path, "tt")] == ["f7g"]
    assert [n for n, _ in mmd_post.cases(tmp_path, "ff")] == ["f7g", "fmax"]
    assert [n for n, _ in mmd_post.cases(tmp_path, None)] == ["f7g"]
    (tmp_path / "mmd_fmax.txt").write_text("")
    assert [n for n, _ in mmd_post.cases(tmp_path, None)] == ["f7g", "fmax"]
    results = {"f7g": {"ok": 21, "bad": 0, "delay": 69.64e-12, "power": 17.02e-6, "high": 8.07},
               "fmax": {"ok": 20, "bad": 1, "delay": 50e-12, "power": 30e-6, "high": 8.02}}
    assert mmd_post.summary(results) == ["mmd_cycles_ok = 41", "mmd_cycles_bad = 1",
                                         "mmd_delay_ps = 69.64", "mmd_power_uw = 17.02",
                                         "mmd_div_high_min = 8.02"]
    assert mmd_post.deck_count(".param fck=7e9\n.param ncheck=20\n", "ncheck", 5) == 20
    assert mmd_post.deck_count(".param fck=7e9\n", "ncheck", 5) == 5
