"""RTL tests: DTC-code pairing and the logic closed around a behavioural loop."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tests" / "test_rtl_tb.sv"



@pytest.fixture(autouse=True)
def tools():
    """A missing simulator fails the test, never skips it."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def simulate(tmp_path, n, f, g, cycles):
    """Run the register and pairing testbench; return its log lines, none of them BAD."""
    out = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "test_rtl_tb", "-o", str(out),
                    f"-Ptest_rtl_tb.N_WORD={n}", f"-Ptest_rtl_tb.F_WORD={f}",
                    f"-Ptest_rtl_tb.G_WORD={g}", f"-Ptest_rtl_tb.CYCLES={cycles}",
                    str(TB)] + [str(s) for s in RTL], check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(out)], check=True, capture_output=True,
                          text=True).stdout
    lines = text.splitlines()
    assert "DONE" in lines, text
    bad = [ln for ln in lines if ln.startswith("BAD")]
    assert not bad, bad
    return lines


def run_tb(tmp_path, n, f, g, cycles=300):
    lines = simulate(tmp_path, n, f, g, cycles)
    pd = np.array([[int(x) for x in ln.split()[1:]] for ln in lines if ln.startswith("E ")])
    # CTRL (resume) is taken at edge X and the sequencer enters locked operation at X + 1;
    # the first addition at X + 2 gives c_0, s_0; p(c_0) is launched at X + 5/2 and present
    # at X + 3: trim the trace to start there.
    x = int(np.nonzero(pd[:, 2])[0][0])
    return pd[x + 3:, 0], pd[x + 3:, 1]


def test_scal_register(tmp_path):
    """SCAL reads 0x0E83 at reset (enable 1, block 1, threshold 16, code 14); a write of code 20
    with enable 1 leaves the code, with enable 0 loads it, sc shows it after its register, and
    enabling again keeps it."""
    lines = simulate(tmp_path, 24, 16384, 26392, cycles=10)
    assert "SCAL 20" in lines, lines


def code(s, g):
    """The plan's d = round((1 - s/2^16) * g/128), saturating at 511."""
    return min(511, int(np.floor((65536 - s) * g / 2**23 + 0.5)))


def pd_error(p, d, n, f, g):
    """PFD time error (in VCO periods) per reference edge of an ideal loop driven by p and d."""
    tvco = 1.0 / (n + f / 65536)          # in reference periods
    k = np.arange(p.size)
    t_div = np.concatenate([[0.0], np.cumsum((16 + p[:-1]) * tvco)])
    t_dref = k + d * tvco / (g / 128.0)
    return (t_dref - t_div) / tvco


@pytest.mark.parametrize("n,f,g", [(24, 16384, 26392), (24, 19661, 26392), (16, 1, 40000),
                                   (28, 65535, 22000), (23, 65280, 27500)])
def test_words_and_pairing(tmp_path, n, f, g):
    p, d = run_tb(tmp_path, n, f, g)
    # moduli: N or N + 1, mean N + F/2^16
    assert set(np.unique(p)) <= {n - 16, n - 15}
    s, seq_p, seq_d = 0, [], []
    for _ in range(p.size + 2):
        tot = s + f
        s, c = tot % 65536, tot // 65536
        seq_p.append(n - 16 + c)
        seq_d.append(code(s, g))
    seq_p, seq_d = np.array(seq_p), np.array(seq_d)
    # p(c_k) at edge k, d(s_k) one edge later (the accumulator starts from 0)
    np.testing.assert_array_equal(p, seq_p[:p.size])
    np.testing.assert_array_equal(d[1:], seq_d[:p.size - 1])
    # an ideal divider and DTC: constant PFD error to within the rounding (DR-1)
    e = pd_error(p, d, n, f, g)[2:]
    assert np.ptp(e) <= 1.0 / (g / 128.0) + 1e-9, np.ptp(e)


def test_wrong_sign_or_slip_would_fail(tmp_path):
    """The check above has teeth: r*g, or d one cycle early, leaves a Tvco-sized error."""
    n, f, g = 24, 16384, 26392
    p, d = run_tb(tmp_path, n, f, g)
    ok = pd_error(p, d, n, f, g)[2:]
    wrong_sign = pd_error(p, (g / 128.0 - d), n, f, g)[2:]
    slipped = pd_error(p[:-1], d[1:], n, f, g)[2:]
    assert np.ptp(ok) < 0.01
    assert np.ptp(wrong_sign) > 0.5 and np.ptp(slipped) > 0.5


def test_saturation_and_zero_gain(tmp_path):
    p, d = run_tb(tmp_path, 24, 16384, 65535)     # g = 511.99: (1 - r)*g > 511 at r = 0
    assert d.max() == 511
    p, d = run_tb(tmp_path, 24, 16384, 0)
    assert d.max() == 0


# ---- the logic closed around a behavioural loop (tests/cases/loop_tb.sv) ----
# The loop: a 3 MHz crossing (Icp 150 uA, R 503 ohm, C 448 pF, Kv/f 1 /V), bands 7 % apart
# from 10 GHz down, the DTC 210 ps + d x LSB with 0.3 ps rms jitter on dref.

LOOP_TB = ROOT / "tests" / "cases" / "loop_tb.sv"


def run_loop(tmp_path, **params):
    """Run the loop testbench with PARAMS (its parameters); return its RESULT figures and
    its log lines."""
    image = tmp_path / "loop.vvp"
    args = [f"-Ploop_tb.{k}={v}" for k, v in params.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "loop_tb", "-o", str(image), *args,
                    str(LOOP_TB)] + [str(s) for s in RTL], check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout
    lines = text.splitlines()
    assert "DONE" in lines, text
    res = {}
    for ln in lines:
        if ln.startswith("RESULT "):
            for item in ln.split()[1:]:
                key, value = item.split("=")
                res[key] = float(value)
    return res, lines


def g_true(n, f, lsb=1.0):
    """DTC codes per VCO period, 9.7."""
    return 1e12 / ((n + f / 65536) * 250e6) / lsb * 128


def assert_calibrated(res, n, f, lsb=1.0, t_max_us=11.0):
    assert res["lock"] == 1 and res["cal_done"] == 1 and res["cal_fail"] == 0, res
    assert res["lock_falls"] == 0 and res["state"] == 8, res
    assert 0 < res["t_cal_us"] <= t_max_us, res
    assert abs(res["f_ghz"] - (n + f / 65536) * 0.25) < 1e-3, res
    assert abs(res["err_rms_ps"]) < 1.0, res


@pytest.mark.parametrize("n,f", [(24, 16384), (24, 19661), (24, 4096), (23, 13107)])
def test_cold_start_calibrates(tmp_path, n, f):
    """Bias wait, band search, acquire, offset, LMS: g within a code of Tvco/LSB from the
    reset g (25 % high at 6.0625 GHz); 23 + 13107 lies midway between two bands."""
    res, _ = run_loop(tmp_path, N_WORD=n, F_WORD=f)
    assert_calibrated(res, n, f)
    assert abs(res["g"] - g_true(n, f)) <= 128, (res["g"], g_true(n, f))
    assert 0.2 <= res["vctrl"] <= 0.5, res


@pytest.mark.parametrize("n,f", [(24, 64), (23, 65280), (16, 0), (24, 0), (28, 0)])
def test_near_integer_word_scales_g(tmp_path, n, f):
    """Calibrated at the quarter word of the same N, then g scaled to the word asked for;
    integer words (F = 0: 4.0, 6.0, 7.0 GHz) too, so that g is right for SSC (DR-26)."""
    res, lines = run_loop(tmp_path, N_WORD=n, F_WORD=f)
    assert_calibrated(res, n, f)
    assert abs(res["g"] - g_true(n, f)) <= 128, (res["g"], g_true(n, f))
    states = [ln.split() for ln in lines if ln.startswith("STATE ")]
    assert [int(st[2]) for st in states[-3:]] == [6, 7, 8], states
    # g * (N 2^16 + F_quarter) / (N 2^16 + F), rounded, exactly
    g_cal, g_scaled = (int(st[4].split("=")[1]) for st in states[-3:-1])
    word, quarter = n * 65536 + f, n * 65536 + (16384 if f <= 1024 else 49152)
    assert g_scaled == (g_cal * quarter + word // 2) // word, (g_cal, g_scaled)


@pytest.mark.parametrize("f", [16384, 64])
def test_short_dtc_range_fails_calibration(tmp_path, f):
    """A DTC of 0.3 ps steps needs 550 codes a period: cal_fail, g at 511 codes, and the loop
    locked on the word asked for (a near-integer word returns from its quarter word)."""
    res, _ = run_loop(tmp_path, LSB=0.3, F_WORD=f)
    assert res["cal_fail"] == 1 and res["cal_done"] == 0 and res["g"] == 65408, res
    assert res["lock"] == 1 and res["state"] == 8, res
    assert abs(res["f_ghz"] - (24 + f / 65536) * 0.25) < 1e-3, res


@pytest.mark.parametrize("leak,skew,trim_range", [(2e-7, 0.0, (16, 20)), (-3e-7, 0.0, (50, 56)),
                                                  (0.0, 4.0, (40, 45))])
def test_offset_loop_trims(tmp_path, leak, skew, trim_range):
    """A leak into vctrl (a static PFD offset) or a bb threshold offset: trim settles so that
    the loop locks on the bb threshold (DR-3); the LMS still converges."""
    res, _ = run_loop(tmp_path, LEAK=leak, BB_SKEW=skew)
    assert_calibrated(res, 24, 16384)
    assert trim_range[0] <= res["trim"] <= trim_range[1], res
    assert abs(res["err_mean_ps"] - skew) < 0.5, res
    assert abs(res["g"] - g_true(24, 16384)) <= 128, res


@pytest.mark.parametrize("band_word", [16, 31])
def test_acquire_timeout_steps_band(tmp_path, band_word):
    """Band override on band 0 or 15, neither of which reaches 6.0625 GHz: acquire times out
    and steps the band by the count's sign until the loop locks (DR-6)."""
    res, _ = run_loop(tmp_path, BAND_WORD=band_word, T_STOP=35e6)
    assert_calibrated(res, 24, 16384, t_max_us=33.0)
    assert 3 <= res["band"] <= 10, res


def test_new_word_relocks(tmp_path):
    """A write of F while locked: hold and bfast high, the wait, band search, relock (DR-22)."""
    res, lines = run_loop(tmp_path, F_LATER=4096, T_LATER=12e6, T_STOP=24e6)
    assert res["lock_falls"] == 1 and res["lock"] == 1 and res["cal_done"] == 1, res
    assert abs(res["f_ghz"] - (24 + 4096 / 65536) * 0.25) < 1e-3, res
    after = [ln for ln in lines if ln.startswith("STATE ") and float(ln.split()[1]) > 12]
    assert [int(ln.split()[2]) for ln in after][:2] == [1, 2], after
