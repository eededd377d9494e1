"""The loop bench's decks take the .params bench/loop.py fills, and name its tables and images."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import loop  # noqa: E402
import sim  # noqa: E402

START = {"band": 4, "vctrl": 0.3857224, "vbr": 0.2005682, "vtr": 0.3150052, "kvf": 0.8690828,
         "g_word": 20930, "f_loaded": 6.0625305e9}


def filled(deck, ctx, **more):
    params = loop.run_params(ctx, START, deck, **more)
    return sim.fill(deck, tref=3.7e-9, tstop=4.2e-8, **params), params


@pytest.mark.parametrize("corner", ["tt", "ff"])
@pytest.mark.parametrize("waves", [loop.WAVES_LOOP, loop.WAVES_COUNTS, loop.WAVES_CODES])
def test_transistor_loop_deck_takes_its_params(corner, waves):
    text, params = filled(loop.DECK_TX, SimpleNamespace(corner=corner), burst=loop.SSC_BURST,
                          waves=waves)
    assert f".param waves={waves}\n" in text
    assert f".param burst={loop.SSC_BURST}\n" in text
    assert f".param gear={int(corner == 'ff')}\n" in text
    assert ".param vctrl0=0.38572\n" in text


@pytest.mark.parametrize("grid", [False, True])
def test_checks_run_on_their_grid(grid):
    """The checks' runs take the fixed step with the truncation bound off; the whole loop keeps
    the maximum step with the truncation error setting the step."""
    text, params = filled(loop.DECK_TX, SimpleNamespace(corner="ff"), grid=grid)
    assert f".param grid={int(grid)}\n" in text
    assert params["maxstep"] == (loop.CHECK_STEP if grid else loop.MAX_STEP)
    assert ".csparam grid={grid}\n" in text
    assert re.search(r"^if \$&grid\n\s+option trtol=\S+\nend$", text, re.M)


def test_settling_deck_takes_its_params():
    text, params = filled(loop.DECK_SETTLE, SimpleNamespace(corner="tt"))
    assert "waves" not in params and "gear" not in params
    assert ".param f0=6.062530500e+09\n" in text and ".param v0=0.385722\n" in text
    assert f".param maxstep={loop.SETTLE_MAX_STEP:g}\n" in text


def test_loaded_ring_deck_takes_its_params():
    text = sim.fill(loop.DECK_RING, tstop=loop.T_LOADED, maxstep=loop.MAX_STEP, vbr0="0.200568",
                    vctrl0="0.385722", band=4)
    assert ".param band=4\n" in text


@pytest.mark.parametrize("deck", [loop.DECK_TX, loop.DECK_SETTLE, loop.DECK_RING])
def test_decks_name_their_table_and_image(deck):
    """Each deck writes DECK.txt (simulate renames it to the run's), and the loop's decks load
    the image build_logic compiles for them."""
    text = (ROOT / "bench" / f"{deck}.sp").read_text()
    assert set(re.findall(r"^\s*wrdata (\S+)", text, re.M)) == {f"{deck}.txt"}
    images = re.findall(r'sim_args=\["([^"]+)"\]', text)
    assert images == ([f"{loop.IMAGE[deck]}.vvp"] if deck in loop.IMAGE else [])


def test_burst_holds_the_longest_set_up():
    """loop_burst.sp: CFG_MAX pulses of the old burst's times, 20 ps wide every 40 ps from 20 ps,
    enough for the SSC check's."""
    text = (ROOT / "bench" / "loop_burst.sp").read_text()
    points = [(int(k), float(t)) for k, t in re.findall(r"\{on\((\d+),([0-9.e+-]+)\)\}", text)]
    assert len(points) == 4 * loop.CFG_MAX and loop.SSC_BURST <= loop.CFG_MAX
    for k in range(loop.CFG_MAX):
        t = 20e-12 + loop.CFG_PERIOD * k
        assert [p[1] for p in points if p[0] == k] == pytest.approx(
            [t, t + 2e-12, t + 20e-12, t + 22e-12], abs=1e-16)
