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


class _Bench:
    """A context whose decks are filled from bench/ but not run: each run_deck writes the
    waveform files that RESULTS holds for it and returns its log."""

    def __init__(self, folder, results):
        self.vdd, self.temp, self.params, self.dir = 0.7, 25.0, {"cfac": 1.0}, folder
        self.results, self.filled = results, {}

    def run_deck(self, tag, deck, **params):
        self.filled[deck] = band.sim.fill(deck, **params)
        log, files = self.results[deck]
        for name, (names, columns) in files.items():
            rows = zip(*columns)
            (self.dir / name).write_text(" ".join(names) + "\n"
                                         + "".join(" ".join(f"{x:.10e}" for x in r) + "\n"
                                                   for r in rows))
        return log

    def read(self, name, tstop=None):
        return band.sim.read_wrdata(self.dir / f"{name}.txt", tstop)


def test_plan_stops_on_a_whole_number_of_steps():
    for f in (2.3e9, 4.7e9, 6.0625e9, 11.4e9, 30e9):
        for slack in (1.2, 1.5, 3.0, 6.0):
            tstop, step = band._plan(f, slack)
            assert 1e-12 <= step <= 3e-12
            assert tstop / step == pytest.approx(round(tstop / step), abs=1e-6)
            assert tstop >= (band.SKIP + band.MEAS + 1) * slack / f


def test_ring_point_fills_the_ring_deck_and_measures_its_edges(tmp_path):
    f0 = 6.0e9
    tstop, _ = band._plan(f0, 1.2)
    t = np.linspace(0, tstop, 20001)
    ck = 0.35 + 0.35 * np.sin(2 * np.pi * f0 * t)
    bench = _Bench(tmp_path, {"band_ring": ("", {"band_ring.txt": (
        ["time", "v(ck)", "i(Vdd)"], [t, ck, np.full_like(t, -0.01)])})})
    f, p = band.ring_point(bench, 0.21, 11, 0.33, f0, power=True, vtr=0.3)
    assert f == pytest.approx(f0, rel=1e-6)
    assert p == pytest.approx(0.007, rel=1e-9)
    deck = bench.filled["band_ring"]
    for line in (".param band=11", ".param vc=0.33", ".param vbias=0.21", ".param vt=0.3",
                 ".param tc=25", f".param tstop={tstop:.12g}"):
        assert line in deck.splitlines()


def test_track_state_reads_the_centre_and_its_gain(tmp_path):
    v = np.arange(0.29, 0.41 + 1e-9, 0.5e-3)
    i = -1.6e-7 * (v - 0.3512)
    bench = _Bench(tmp_path, {"band_track": ("", {"band_track.txt": (
        ["v-sweep", "i(Vt1)", "v(t2)", "v(t3)"],
        [v, i, np.full_like(v, 0.12), np.full_like(v, 0.55)])})})
    vc, lo, hi, gm = band.track_state(bench, temp=125)
    assert vc == pytest.approx(0.3512, abs=1e-9)
    assert gm == pytest.approx(1.6e-7, rel=1e-6)
    assert (lo, hi) == (0.12, 0.55)
    assert ".param tc=125" in bench.filled["band_track"].splitlines()


def test_starver_noise_reads_the_currents_the_sweep_and_the_devices(tmp_path, monkeypatch):
    monkeypatch.setattr(band, "track_state", lambda *a, **k: (0.35, 0.1, 0.6, 1e-7))
    log = ("i(vfn) = 1.0000000000e-02\ni(vfp) = 1.2000000000e-02\n"
           "Index   v-sweep         i(vfn)          i(vfp)\n"
           "0\t3.45e-01\t0.9900000000e-02\t1.1880000000e-02\t\n"
           "1\t3.50e-01\t1.0000000000e-02\t1.2000000000e-02\t\n"
           "2\t3.55e-01\t1.0100000000e-02\t1.2120000000e-02\t\n")
    f = np.logspace(3, 9, 7)
    bench = _Bench(tmp_path, {"band_noise": (log, {"band_noise.txt": (
        ["frequency", "frequency", "onoise_spectrum", "onoise_n.xvb.nfp", "onoise_n.xvb.nfp_id"],
        [f, f, np.full_like(f, 3e-9), np.full_like(f, 2e-9), np.full_like(f, 1e-9)])})})
    got = band.starver_noise(bench)
    assert (got["in_a"], got["ip_a"]) == (1e-2, 1.2e-2)
    assert got["dlnI_dv"] == pytest.approx(2.0)      # 1 % per 5 mV on both sides
    assert list(got["by_device"]) == ["n.xvb.nfp"]
    assert got["vc"] == 0.35
    assert ".param vc=0.35" in bench.filled["band_noise"].splitlines()
