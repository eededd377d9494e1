"""The benches' Python holds no deck text: decks are files in bench/."""

import io
import re
import tokenize
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted({m.group(1).lower() for p in (ROOT / "spice").glob("*.sp")
                for m in re.finditer(r"^\.subckt\s+(\S+)", p.read_text(), re.M | re.I)})
PREFIX = re.compile(r"^[a-zA-Z]*(\"\"\"|'''|\"|')")
DOT = re.compile(r"^\s*\.(tran|control|endc|subckt|ends)\b", re.I)
KEYWORD = re.compile(r"^\s*\.\w+\s*$")
VALUE = r"-?\d+(\.\d+)?(e-?\d+|f|p|n|u|m|k|meg|g)"
INSTANCE = re.compile(r"^\s*[xmvircbnaeg]\w*\s+\S+\s+\S+", re.I)
SPICE = re.compile(r"\s0(\s|$)|\s(dc|pulse|pwl|sin)\b|"
                   rf"\s{VALUE}\s*$|\s({'|'.join(map(re.escape, CELLS))})(\s+\w+=\S+)*\s*$", re.I)
PROSE = re.compile(r"[,.;:?!]\s|[.:;?!]\s*$")


def strings(path):
    """The string literals of PATH (f-strings' literal parts included), with their lines."""
    out, fstring, depth = [], None, 0
    start, middle, end = (getattr(tokenize, f"FSTRING_{k}", -1) for k in ("START", "MIDDLE", "END"))
    for tok in tokenize.generate_tokens(io.StringIO(path.read_text()).readline):
        if tok.type == tokenize.STRING and fstring is None:
            body = PREFIX.sub("", tok.string).rstrip("\"'")
            out.append((tok.start[0], body.replace("\\n", "\n")))
        # join an f-string's literal parts (Python 3.12 on), its fields as {}, as one string;
        # a string within a field is the field's
        elif tok.type == start:
            depth += 1
            fstring = fstring or [tok.start[0], ""]
        elif tok.type == middle:
            fstring[1] += tok.string
        elif tok.type == end:
            depth -= 1
            if depth == 0:
                out.append((fstring[0], fstring[1].replace("\\n", "\n")))
                fstring = None
        elif fstring is not None and tok.type == tokenize.OP and tok.string == "{" and depth == 1:
            fstring[1] += "{}"
    return out


def deck_lines(text):
    """The lines of TEXT that are deck lines; a string that is one dot keyword alone (a
    netlist reader's) is not."""
    if KEYWORD.match(text):
        return []
    return [ln for ln in text.splitlines() if DOT.search(ln) or (
        INSTANCE.search(ln) and SPICE.search(" " + ln.split(None, 1)[1]) and not PROSE.search(ln))]


def test_the_finder_sees_deck_text():
    assert deck_lines("* title\nXdut a b vdd 0 outbuf\n.tran 1p 1n\n") == [
        "Xdut a b vdd 0 outbuf", ".tran 1p 1n"]
    assert deck_lines("Vdd vdd 0 0.7") and deck_lines("Cw n1 0 {0.15e-15*wires}")
    assert not deck_lines("Read NAME.txt written by wrdata, one row a line.")
    assert not deck_lines("vdd 0.7 V at the corner")
    assert not deck_lines("rms time jitter (s) of the bias line through a type-2 loop")


@pytest.mark.parametrize("path", sorted((ROOT / "bench").rglob("*.py")), ids=lambda p: p.name)
def test_no_deck_text_in_python(path):
    found = [(n, ln) for n, s in strings(path) for ln in deck_lines(s)]
    assert not found, f"{path.name}: deck text at " + "; ".join(f"line {n}: {ln.strip()}"
                                                               for n, ln in found[:5])
