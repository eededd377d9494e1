"""The DTC edge bench's readers, the delays deck's bit files and the deck's code sequences."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import check_dtc  # noqa: E402
import dtc_edge_post  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

VDD = 0.7
T_REF = check_dtc.T_REF
T_FIRST = check_dtc.T_FIRST


def deck_launches(seq):
    """{bit: [(cycle, sign)]} from the B-source of each bit in bench/dtc_edge.sp, for seq 0
    (before the ':') or seq 1 (after it)."""
    text = (ROOT / "bench" / "dtc_edge.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    out = {}
    for bit, expr in re.findall(r"^Bd(\d) s\d 0 V = \{vdd/2\}\*\(seq < 0\.5 \?(.*)$", joined,
                                re.MULTILINE):
        part = expr.split(":")[seq]
        out[int(bit)] = [(int(k), 1 if s != "-" else -1)
                         for s, k in re.findall(r"([+-]?)launch\((\d+)\)", part)]
    return out


@pytest.mark.parametrize("seq, codes", [(0, dtc_edge_post.EDGE_CODES),
                                        (1, dtc_edge_post.CHAR_CODES)])
def test_deck_sequences_are_the_readers_codes(seq, codes):
    print(f"deck sequence {seq}: each bit's launches against the reader's codes")
    run = [codes[0]] + codes
    found = deck_launches(seq)
    assert sorted(found) == list(range(check_dtc.NBITS))
    for bit in range(check_dtc.NBITS):
        want = [(round((t - T_FIRST - T_REF / 2 - check_dtc.T_LAUNCH) / T_REF) + 1, new - old)
                for t, old, new in check_dtc.launches(run, bit)]
        assert found[bit] == want, f"bit {bit}"


def test_bit_level_holds_each_code_and_crosses_at_the_launch():
    codes = [0, 5, 2, 511, 256]
    for bit in range(check_dtc.NBITS):
        mid = T_FIRST + np.arange(len(codes)) * T_REF + T_REF / 4   # well inside each cycle
        level = check_dtc.bit_level(mid, codes, bit, VDD)
        assert level == pytest.approx([VDD * ((c >> bit) & 1) for c in codes], abs=1e-12)
        for t0, old, new in check_dtc.launches(codes, bit):
            assert check_dtc.bit_level([t0], codes, bit, VDD)[0] == pytest.approx(VDD / 2)
            after = check_dtc.bit_level([t0 + 50e-12], codes, bit, VDD)[0]
            assert after == pytest.approx(VDD * new, abs=1e-6)


def test_bit_source_follows_the_tanh_edges_within_half_a_millivolt():
    codes = [0, 511, 0, 255, 256]
    for bit in (0, 8):
        t, v = check_dtc.bit_source(codes, bit, VDD)
        assert np.all(np.diff(t) > 0) and t[0] == 0
        fine = np.linspace(0, t[-1], 400_001)
        err = np.interp(fine, t, v) - check_dtc.bit_level(fine, codes, bit, VDD)
        assert np.max(np.abs(err)) < 0.5e-3
    t, v = check_dtc.bit_source([7, 7, 7], 1, VDD)        # no change: two flat points
    assert t.size == 2 and np.all(v == VDD)


def test_bit_files_write_one_table_a_bit(tmp_path):
    ctx = sim.Sim("tt", "tt", VDD, 25, {}, "h", "n", tmp_path, {})
    names = check_dtc.bit_files(ctx, [0, 3, 1])
    assert names == [f"dtc_bit{b}.txt" for b in range(check_dtc.NBITS)]
    data = np.loadtxt(tmp_path / "dtc_bit1.txt")
    t, v = check_dtc.bit_source([0, 3, 1], 1, VDD)
    assert data[:, 0] == pytest.approx(t, rel=1e-11) and data[:, 1] == pytest.approx(v, abs=1e-12)
    deck = (ROOT / "bench" / "dtc_delays.sp").read_text()
    assert all(f'file="{n}"' in deck for n in names)


def pulses(delays, width=1.0e-9, glitch=None, dt=1e-12):
    """A reference square and an out waveform with one pulse a cycle, DELAYS after each rising
    reference edge and WIDTH long, ~10 ps edges; GLITCH = (cycle, height) adds a bump in that
    cycle's low phase."""
    n = len(delays)
    t = np.arange(0, T_FIRST + n * T_REF - 0.2e-9, dt)
    ref = VDD / 2 * (1 + np.tanh(70 * np.sin(2 * np.pi / T_REF * (t - T_FIRST))))
    out = np.zeros_like(t)
    for k, d in enumerate(delays):
        t0 = T_FIRST + k * T_REF + d
        out += VDD / 2 * (np.tanh((t - t0) / 3e-12) - np.tanh((t - t0 - width) / 3e-12))
    if glitch:
        k, h = glitch
        out += h * np.exp(-((t - T_FIRST - k * T_REF - 2.5e-9) / 20e-12) ** 2)
    x = np.zeros_like(t)
    return t, {"time": t, "v(in)": ref, "v(out)": out, "v(xd.x)": x,
               "i(vdp)": -1e-5 * np.ones_like(t), "i(vdd)": -2e-5 * np.ones_like(t)}


def test_clean_cycles_count_no_edges_and_give_their_delays():
    delays = [200e-12, 200e-12, 201e-12, 250e-12, 710e-12]
    t, w = pulses(delays)
    ref = meas.edges(t, w["v(in)"], VDD / 2)
    assert ref.size == len(delays)
    extra, late, settle = check_dtc.edge_figures(VDD, t, w, ref)
    assert (extra, late) == (0, 0)
    assert settle == pytest.approx(710e-12 + 1e-9, abs=1e-12)
    d = check_dtc.cycle_delays(check_dtc.per_cycle(VDD, t, w, ref), ref)
    assert d == pytest.approx(delays[1:], abs=0.05e-12)
    assert check_dtc.supply_power(VDD, w, t, ref[1], ref[-1]) == pytest.approx(VDD * 3e-5)


def test_glitch_late_fall_and_high_switched_node_are_counted():
    t, w = pulses([200e-12] * 4, glitch=(2, 0.3))
    ref = meas.edges(t, w["v(in)"], VDD / 2)
    assert check_dtc.edge_figures(VDD, t, w, ref)[:2] == (1, 0)
    t, w = pulses([200e-12] * 4, width=1.7e-9)            # out falls 1.9 ns after the edge
    assert check_dtc.edge_figures(VDD, t, w, ref)[1] == 4
    t, w = pulses([200e-12] * 4)
    w["v(xd.x)"] = np.where((t > T_FIRST + T_REF + 1.97e-9) & (t < T_FIRST + T_REF + 2e-9),
                            0.2, 0.0)                      # x high just before cycle 1's launch
    extra, late, _ = check_dtc.edge_figures(VDD, t, w, ref)
    assert (extra, late) == (0, 1)


def test_two_rising_edges_in_a_cycle_fail_the_delays():
    t, w = pulses([200e-12] * 3)
    w["v(out)"] = w["v(out)"] + VDD * ((t > T_FIRST + T_REF + 2.5e-9) & (t < T_FIRST + T_REF + 2.6e-9))
    ref = meas.edges(t, w["v(in)"], VDD / 2)
    with pytest.raises(meas.MeasError):
        check_dtc.cycle_delays(check_dtc.per_cycle(VDD, t, w, ref), ref)


def test_char_figures_of_a_straight_line_with_a_carry_step():
    codes = dtc_edge_post.CHAR_CODES
    d = 200e-12 + 1e-12 * np.array(codes, dtype=float)
    delay0, rng, lsb, dnl = dtc_edge_post.char_figures(codes, d)
    assert delay0 == pytest.approx(200e-12) and rng == pytest.approx(511e-12)
    assert lsb == pytest.approx(1e-12) and dnl == pytest.approx(0, abs=1e-9)
    d[codes.index(256):] += 0.5e-12                     # the carry into bit 8 half an LSB long
    assert dtc_edge_post.char_figures(codes, d)[3] == pytest.approx(0.5, abs=0.05)


def test_read_run_needs_the_whole_run(tmp_path, monkeypatch):
    codes = [0, 511, 0]
    t, w = pulses([200e-12] * 4)
    names = ["v(in)", "v(pin)", "v(out)"]
    rows = np.column_stack([t, w["v(in)"], w["v(in)"], w["v(out)"]])
    np.savetxt(tmp_path / "run.txt", rows, header=" ".join(["time"] + names), comments="")
    monkeypatch.setattr(dtc_edge_post, "FOLDER", tmp_path)
    _t, _w, ref = dtc_edge_post.read_run("run", codes, VDD)
    assert ref.size == 4
    with pytest.raises(sim.SimError):
        dtc_edge_post.read_run("run", codes + [5], VDD)     # a cycle more than was run
