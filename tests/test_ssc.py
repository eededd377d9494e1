"""SSC ramp (rtl/ssc.sv): the step against its exact value, the refusal bounds, the ramp's
turn-around and its return to 0."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SSC = ROOT / "rtl" / "ssc.sv"
TB = ROOT / "tests" / "cases" / "ssc_tb.sv"

K = 5497559                      # ceil(2^34 / 3125), as in ssc.sv
G_MAX = 65408                    # the DTC's last code, 9.7
DEPTH = {1: 0.0025, 2: 0.005}
HALF = 4000


@pytest.fixture(autouse=True)
def tools():
    """A missing simulator fails the test, never skips it."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def exact_step(w, code):
    """round(W 2^8 depth / 4000), half up, in exact rationals: W/3125 or W/6250."""
    den = 3125 if code == 2 else 6250
    return (2 * w + den) // (2 * den)


def rtl_step(w, code):
    """The RTL's arithmetic: floor(W K / 2^21), then round at 2^13 or 2^14."""
    prod = (w * K) >> 21
    return ((prod >> (12 if code == 2 else 13)) + 1) >> 1


def refused(w, code, g):
    """DR-27: the lowest swept word takes N below 16, or g W / W_low passes G_MAX."""
    if code == 3:
        return True
    if code == 0:
        return False
    low = w * 256 - HALF * exact_step(w, code)
    g_lim = int(G_MAX * (1 - DEPTH[code]))
    return low < 16 * 2**24 or g > g_lim


def words_all():
    return np.arange(16 * 65536, 29 * 65536, dtype=np.int64)


def test_step_arithmetic_is_exact_for_every_word():
    """Every word of N = 16 ... 28, both depths: the RTL's constant and shifts give the
    exact rounding."""
    w = words_all()
    for code, den in ((2, 3125), (1, 6250)):
        prod = (w * K) >> 21
        assert prod.max() < 2**23
        step = ((prod >> (12 if code == 2 else 13)) + 1) >> 1
        np.testing.assert_array_equal(step, (2 * w + den) // (2 * den))


def test_depth_error_of_the_rounding():
    """Peak-to-peak 4000 step against W 2^8 depth: within 0.001 % of depth (absolute)."""
    w = words_all()
    for code, depth in DEPTH.items():
        step = (2 * w + (3125 if code == 2 else 6250)) // (2 * (3125 if code == 2 else 6250))
        err = HALF * step / (w * 256.0) - depth
        assert np.max(np.abs(err)) * 100 < 0.001, (code, np.max(np.abs(err)) * 100)


def bound_f(code):
    """The least F at N = 16 whose spread keeps N at 16 or above."""
    for f in range(65536):
        if not refused(16 * 65536 + f, code, 0):
            return f
    raise AssertionError("no word passes")


def run_tb(tmp_path, rows):
    (tmp_path / "words.txt").write_text("".join(f"{n} {f} {c} {g}\n" for n, f, c, g in rows))
    image = tmp_path / "ssc.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "ssc_tb", "-o", str(image), str(TB), str(SSC)],
                   check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(image), f"+words={tmp_path / 'words.txt'}"],
                          check=True, capture_output=True, text=True, cwd=tmp_path).stdout
    lines = text.splitlines()
    assert "DONE" in lines, text[-2000:]
    assert not [ln for ln in lines if ln.startswith("ERROR")], text[-2000:]
    steps = [[int(x) for x in ln.split()[1:]] for ln in lines if ln.startswith("STEP ")]
    trace = np.array([[int(x) for x in ln.split()[1:]] for ln in lines if ln.startswith("R ")])
    events = [(int(ln.split()[1]), ln.split()[2]) for ln in lines if ln.startswith("EV ")]
    return steps, trace, events


@pytest.fixture(scope="module")
def tb_run(tmp_path_factory):
    rng = np.random.default_rng(5)
    rows = []
    for n in range(16, 29):
        for f in [0, 1, 4096, 16384, 32767, 32768, 49152, 65535] + list(rng.integers(0, 65536, 4)):
            for code in (1, 2):
                rows.append((n, int(f), code, 26400))
    # ties of W / 6250 (round half up)
    for w in (1050000 + ((3125 - 1050000) % 6250), 1800000 + ((3125 - 1800000) % 6250)):
        rows.append((w // 65536, w % 65536, 1, 26400))
    # N bound at N = 16, both depths; g bounds; code 3; off
    for code in (1, 2):
        fb = bound_f(code)
        rows += [(16, fb - 1, code, 26400), (16, fb, code, 26400)]
        g_lim = int(G_MAX * (1 - DEPTH[code]))
        rows += [(24, 16384, code, g_lim), (24, 16384, code, g_lim + 1)]
    rows += [(24, 16384, 3, 26400), (28, 4096, 0, 26400)]
    tmp = tmp_path_factory.mktemp("ssc")
    return rows, run_tb(tmp, rows)


def test_step_in_rtl(tb_run):
    rows, (steps, _, _) = tb_run
    assert len(steps) == len(rows)
    for (n, f, code, g), (n2, f2, c2, g2, step, ready, _, _) in zip(rows, steps):
        assert (n, f, code, g) == (n2, f2, c2, g2)
        if code in (1, 2):
            w = n * 65536 + f
            assert ready == 1 and step == exact_step(w, code) == rtl_step(w, code), (n, f, code)


def test_refusal_bounds(tb_run):
    rows, (steps, _, _) = tb_run
    seen = set()
    for (n, f, code, g), st in zip(rows, steps):
        want = refused(n * 65536 + f, code, g)
        assert st[6] == int(want), (n, f, code, g, st)
        # refused: off; else running
        assert st[7] == int(not want and code in (1, 2)), (n, f, code, g, st)
        seen.add(want)
    assert seen == {True, False}
    # the bound words themselves sit either side
    for code in (1, 2):
        fb = bound_f(code)
        assert refused(16 * 65536 + fb - 1, code, 0) and not refused(16 * 65536 + fb, code, 0)


def test_ramp_turns_and_returns_to_zero(tb_run):
    _, (_, tr, events) = tb_run
    cyc, ramp, on, down = tr[:, 0], tr[:, 1], tr[:, 2], tr[:, 3]
    ev = dict((name + str(i), c) for i, (c, name) in enumerate(events))
    step = exact_step(24 * 65536 + 16384, 2)
    # first period: from 0 up to 4000 steps in 4000 cycles, back to 0 in 4000 more
    t0 = int(np.nonzero(on)[0][0])
    assert cyc[t0] - ev["enable0"] < 40
    assert ramp[t0] == 0 and down[t0] == 1
    np.testing.assert_array_equal(ramp[t0:t0 + 4001], step * np.arange(4001))
    np.testing.assert_array_equal(ramp[t0 + 4000:t0 + 8001], step * np.arange(4000, -1, -1))
    assert np.all(down[t0:t0 + 4000] == 1) and np.all(down[t0 + 4000:t0 + 8000] == 0)
    # 8000 cycles a period: R at 0 once a period
    zeros = np.nonzero((ramp == 0) & (on == 1))[0]
    assert np.all(np.diff(zeros[:2]) == 8000), zeros[:4]
    # disabled in the second period: it finishes at 0 and stops
    dis = ev["disable1"]
    assert t0 + 8000 < dis < t0 + 16000
    end = t0 + 16000
    assert np.all(on[t0:end] == 1) and ramp[end] == 0 and np.all(on[end + 1:ev["enable2"]] == 0)
    assert np.all(ramp[end:ev["enable2"]] == 0)
    # a new word: R back to 0 at once (within the strobe's cycle), then a new period
    w = ev["word3"]
    assert ramp[w - 2] > 0
    back = w + int(np.nonzero(ramp[w:] == 0)[0][0])
    assert back - w <= 3
    step2 = exact_step(28 * 65536 + 4096, 2)
    t1 = back + int(np.nonzero(on[back + 1:])[0][0]) + 1
    assert t1 - back < 40 and ramp[t1 + 10] == 10 * step2
    # locked operation left: at 0 at once, off; back, it waits for lock and cal_done
    u = ev["unlocked4"]
    assert ramp[u - 2] > 0 and np.all(ramp[u + 2:ev["go6"]] == 0)
    assert np.all(on[u + 2:ev["go6"]] == 0)
    assert np.any(on[ev["go6"]:ev["go6"] + 10] == 1)
