"""The loop bench's decks take the .params bench/loop.py fills, name its tables and images, and
carry the logic's nets to krest_top's as the wrappers and the top name them."""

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


def logical_lines(text):
    """TEXT's lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def deck(name):
    return logical_lines((ROOT / "bench" / f"{name}.sp").read_text())


def subckt(name):
    """(ports, body lines) of spice/NAME.sp's subcircuit NAME."""
    lines = logical_lines((ROOT / "spice" / f"{name}.sp").read_text())
    head = next(k for k, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name} "))
    end = next(k for k, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    return lines[head].split()[2:], lines[head + 1:end]


def vectors(line):
    """The bracketed node lists of an XSPICE instance line."""
    return [v.split() for v in re.findall(r"\[([^\]]*)\]", line)]


def instance(lines, name):
    found = [ln for ln in lines if ln.split()[0].lower() == name]
    assert len(found) == 1, f"{name}: {len(found)} lines"
    return found[0]


def test_transistor_loop_deck_gives_the_top_every_port():
    """xtop's nodes are krest_top's ports by name, vss on ground: the sense's bit and the
    split's code among them."""
    ports, _ = subckt("krest_top")
    assert {"sense", "sc0", "sc4"} <= set(ports)
    nodes = instance(deck(loop.DECK_TX), "xtop").split()[1:]
    assert nodes[-1] == "krest_top"
    assert nodes[:-1] == ports[:-1] + ["0"]


def wrapper_ports(top):
    """(inputs, outputs) of bench/cosim/TOP.sv in order, each (name, width)."""
    text = (ROOT / "bench" / "cosim" / f"{top}.sv").read_text()
    head = text[text.index(") (") + 3:text.index(");")]
    out = {"input": [], "output": []}
    for m in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", head):
        out[m.group(1)].append((m.group(3), int(m.group(2)) + 1 if m.group(2) else 1))
    return out["input"], out["output"]


# the decks' digital nets: l<port>, bit by bit MSB first, but these
NETS = {"rst_n": "lrst", "div_late": "ddivl", "target": "t"}


def nets(ports):
    out = []
    for name, width in ports:
        net = NETS.get(name, f"l{name}")
        out += [net] if width == 1 else [f"{net}{k}" for k in reversed(range(width))]
    return out


@pytest.mark.parametrize("name", [loop.DECK_TX, loop.DECK_SETTLE])
def test_logic_ports_are_the_wrappers(name):
    """d_cosim's vectors are the wrapper's inputs, then its outputs, vectors MSB first: the
    sense after div, the split's code after the trim."""
    top = "krest_settle" if name == loop.DECK_SETTLE else "krest_cosim"
    inputs, outputs = wrapper_ports(top)
    assert ("sense", 1) in inputs and ("sc", 5) in outputs
    ins, outs = vectors(instance(deck(name), "alogic"))
    assert ins == nets(inputs)
    assert outs == nets(outputs)


@pytest.mark.parametrize("name", [loop.DECK_TX, loop.DECK_SETTLE])
def test_logic_nets_reach_the_transistor_nets(name):
    """Each output bridged reaches its net through an output cell (the bridge inverts, the
    cell restores); the sense's bit reaches the logic through the input bridge, its pin
    loaded by an input cell; the split's code comes from the logic."""
    lines = deck(name)
    ins, outs = vectors(instance(lines, "adac"))
    assert outs == ["n" + net[1:] for net in ins]
    assert {f"lsc{k}" for k in range(5)} <= set(ins)
    for net in ins:
        cell = instance(lines, f"xo_{net[1:]}").split()
        assert cell[1:5] == [f"n{net[1:]}", "vddl", "0", net[1:]]
    ins, outs = vectors(instance(lines, "aadc"))
    assert ("sense", "lsense") in zip(ins, outs)
    assert instance(lines, "xi_sense").split()[1:4] == ["sense", "vddl", "0"]


def test_settling_deck_holds_the_tops_blocks():
    """The settling run's transistor blocks and the top's own devices are krest_top's, vss on
    ground, but for the ring, the divider and the output; so are the wire loads of the nets
    it keeps."""
    _, body = subckt("krest_top")
    lines = deck(loop.DECK_SETTLE)
    left_out = {"xring", "xmmd", "xob", "xspine"}
    kept = [ln.split() for ln in body if ln[0].lower() in "xn"
            and ln.split()[0].lower() not in left_out]
    assert any(t[0].lower() == "xss" for t in kept)
    for tokens in kept:
        want = [("0" if t == "vss" else t) for t in tokens]
        assert instance(lines, tokens[0].lower()).split() == want
    wires = {ln.split()[1] for ln in body if ln.lower().startswith("cw_")} - {"ob", "ck"}
    assert wires <= {ln.split()[1] for ln in lines if ln.lower().startswith("cw_")}


@pytest.mark.parametrize("name,prefix", [(loop.DECK_TX, "xtop."), (loop.DECK_SETTLE, "")])
def test_sense_flop_held_for_the_operating_point(name, prefix):
    text = " ".join(ln for ln in deck(name) if ln.lower().startswith(".ic"))
    assert f"v({prefix}xss.d)=0" in text and f"v({prefix}xss.q)=0" in text
