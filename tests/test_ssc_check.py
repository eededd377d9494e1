"""The SSC check's reference on sequences of known answer and against the loop bench's logic."""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import meas  # noqa: E402

TB = ROOT / "tests" / "cases" / "ssc_check_tb.sv"
G_WORD = 100 * 128                   # 100 codes a period
STEP = 1 << 16                       # 1/256 of a period a cycle


def follow_limit():
    """The row ssc_check_follow's limit (DTC codes) in the project's configuration."""
    config = tomllib.loads((ROOT / "signoff" / "krest.toml").read_text())
    return next(s["max"] for s in config["spec"] if s["name"] == "ssc_check_follow")


def test_swept_codes_by_hand():
    """24 + 1/4 from edge 0, R rising by 1/256 from edge 2: the residue 1/4, 1/2, 3/4, then
    1 - R and no carry where the unswept word carries."""
    print("swept codes of 24 + 1/4, R 1/256 an edge from edge 2", flush=True)
    s = meas.swept_codes(24, 16384, G_WORD, STEP, 6, 0, 2)
    q = 1 << 22
    np.testing.assert_array_equal(s["residue"], [q, 2 * q, 3 * q, 4 * q - STEP,
                                                 q - 3 * STEP, 2 * q - 6 * STEP])
    np.testing.assert_array_equal(s["ramp"], [0, 0, STEP, 2 * STEP, 3 * STEP, 4 * STEP])
    np.testing.assert_array_equal(s["p"], [8, 8, 8, 8, 9, 8])
    # d: round((1 - r) 100) of the edge before; round(100/256) = 0, round(76.17) = 76
    np.testing.assert_array_equal(s["d"], [100, 75, 50, 25, 0, 76])
    plain = meas.swept_codes(24, 16384, G_WORD, 0, 6, 0, 6)
    np.testing.assert_array_equal(plain["p"], [8, 8, 8, 9, 8, 8])
    np.testing.assert_array_equal(plain["d"], [100, 75, 50, 25, 100, 75])


def test_step_of_the_half_percent():
    assert meas.ssc_step(24 * 65536 + 16384, 2) == 509        # 1589248 / 3125 = 508.56
    assert meas.ssc_step(24 * 65536 + 16384, 1) == 254        # / 6250 = 254.28
    with pytest.raises(meas.MeasError):
        meas.ssc_step(1589248, 3)


def test_borrow_below_the_integer():
    """F = 0 with a ramp: the word N - R borrows, p one below N - 16 until the residue carries
    back."""
    s = meas.swept_codes(20, 0, G_WORD, STEP, 4, 0, 0)
    np.testing.assert_array_equal(s["p"], [4, 3, 4, 4])


def phases(step, cycles=12, first_cycle=40):
    s = meas.swept_codes(24, 16384, G_WORD, step, first_cycle + cycles, 4, 10)
    k = first_cycle - 1 + np.arange(cycles)
    return s, meas.code_phase(s["p"][k], s["d"][k], 24, 16384, G_WORD)


def test_codes_phase_is_the_ramp_within_their_rounding():
    """The phase of the swept codes less the unswept ones: the ideal profile sum R within the
    two runs' rounding, half a code each."""
    print("codes' phase against the ideal profile", flush=True)
    s, x = phases(STEP // 16)
    _, x0 = phases(0)
    profile = meas.ramp_phase(s["ramp"], 40, 12)
    assert profile[-1] > 5 / 100                              # five codes of sweep
    assert np.max(np.abs((x - x0) - profile)) <= 1 / 100 + 1e-12


def test_factor_of_two_and_wrong_sign_are_caught():
    """Codes made with twice the step, or the ramp added, differ from the reference's, and
    their phase leaves the ideal profile by more than the check's tolerance."""
    step = STEP // 16
    good, x = phases(step)
    _, x0 = phases(0)
    profile = meas.ramp_phase(good["ramp"], 40, 12)
    for bad_step in (2 * step, -step):
        bad, xb = phases(bad_step)
        k = 39 + np.arange(12)
        wrong = np.sum(bad["d"][k] != good["d"][k]) + np.sum(bad["p"][k] != good["p"][k])
        follow = np.max(np.abs((xb - x0) - profile)) * 100      # codes
        print(f"step {bad_step}: {wrong} codes differ, phase off by {follow:.2f} codes",
              flush=True)
        assert wrong > 0 and follow > follow_limit()


def test_through_loop():
    """A step response that halves each cycle: a step at cycle 2 leaves 1, 1/2, 1/4 ...; a
    response of all ones passes the phase unchanged."""
    x = np.array([0, 0, 1, 1, 1, 1.0])
    np.testing.assert_allclose(meas.through_loop(x, 0.5 ** np.arange(6)),
                               [0, 0, 1, 0.5, 0.25, 0.125])
    np.testing.assert_allclose(meas.through_loop(np.arange(6.0), np.ones(6)), np.arange(6.0))
    with pytest.raises(meas.MeasError):
        meas.through_loop(x, np.ones(3))


def run_wrapper(tmp_path, **params):
    """The wrapper alone, clocked edge by edge; (p, d, trim, lock, cal_done) an edge."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path / "tb.vvp"
    srcs = sorted(str(f) for f in (ROOT / "rtl").glob("*.sv"))
    srcs += [str(ROOT / "bench" / "cosim" / "krest_cosim.sv"), str(TB)]
    cmd = ["iverilog", "-g2012", "-s", "ssc_check_tb", "-o", str(image)]
    cmd += [f"-Pssc_check_tb.{k}={v}" for k, v in params.items()] + srcs
    subprocess.run(cmd, check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True, cwd=tmp_path).stdout
    assert "DONE" in text.splitlines(), text[-2000:]
    rows = [[int(x) for x in ln.split()[1:]] for ln in text.splitlines() if ln.startswith("E ")]
    rows = np.array(rows)
    np.testing.assert_array_equal(rows[:, 0], np.arange(rows.shape[0]))
    return rows[:, 1:]


@pytest.mark.parametrize("bb", [0, 1])
def test_logic_gives_the_reference_codes(tmp_path, bb):
    """The SSC run's image gives meas.swept_codes at the loop bench's timing on every edge
    from the accumulator's first, and the trim holds through the burst and ten cycles; the
    late run's image gives the unswept codes at its own timing."""
    g_word = 20928
    edges = loop.SSC_BURST + loop.CYCLES_CHECK + 2
    print(f"wrapper with SSC {loop.SSC_CODE}, lock preset, bb {bb}: {edges} edges", flush=True)
    rows = run_wrapper(tmp_path, SSC=loop.SSC_CODE, LOCK=1, EDGES=edges, BB=bb, G_WORD=g_word)
    step = meas.ssc_step(loop.N_WORD * 65536 + loop.F_WORD, loop.SSC_CODE)
    ref = meas.swept_codes(loop.N_WORD, loop.F_WORD, g_word, step, edges, loop.SSC_ACC_FIRST,
                           loop.SSC_RAMP_FROM)
    run = slice(loop.SSC_ACC_FIRST, edges)
    np.testing.assert_array_equal(rows[run, 0], ref["p"][run])
    np.testing.assert_array_equal(rows[run, 1], ref["d"][run])
    assert np.all(rows[:, 2] == loop.TRIM_ZERO)
    assert np.all(rows[loop.SSC_ACC_FIRST:, 3] == 1) and np.all(rows[loop.SSC_ACC_FIRST:, 4] == 1)
    # one step earlier or later would not match
    for shifted in (loop.SSC_RAMP_FROM - 1, loop.SSC_RAMP_FROM + 1):
        other = meas.swept_codes(loop.N_WORD, loop.F_WORD, g_word, step, edges,
                                 loop.SSC_ACC_FIRST, shifted)
        assert np.any(other["d"][run] != rows[run, 1])

    print("wrapper as in the late run: no SSC, no lock preset", flush=True)
    edges = loop.CFG_EDGES + loop.CYCLES_CHECK + 2
    rows = run_wrapper(tmp_path, SSC=0, LOCK=0, EDGES=edges, BB=bb, G_WORD=g_word)
    ref = meas.swept_codes(loop.N_WORD, loop.F_WORD, g_word, 0, edges, loop.LATE_ACC_FIRST,
                           edges)
    run = slice(loop.LATE_ACC_FIRST, edges)
    np.testing.assert_array_equal(rows[run, 0], ref["p"][run])
    np.testing.assert_array_equal(rows[run, 1], ref["d"][run])
