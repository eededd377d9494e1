#!/usr/bin/env python3
"""KREST area estimate from the subcircuits and the logic's layout (generator of doc/runs/area.md)."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "krest_top"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
VALUE = re.compile(r"^\{\s*([-+0-9.eE]+)\s*\*\s*([a-z]+)\s*\}$")
SIZE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Assumptions
GATE_PITCH_NM = 54
FIN_PITCH_NM = 27
DRAWN_L_NM = 20
FIN_LAYOUT_FACTOR = 3
CAP_DENSITY_FF_UM2 = 10
SHEET_OHM = 500
RESISTOR_WIDTH_UM = 0.2
RESISTOR_PITCH_FACTOR = 2
PSEUDO_OHM = 100e6          # at or above: a pseudo-resistor on silicon
PSEUDO_FINS = 2             # two 1-fin devices in series
# The datasheet's figure, used while the flow record has none
LOGIC_DIE_UM2 = 41.4 ** 2
LOGIC_UTILISATION_PCT = 44
LOGIC_DIE_SOURCE = "the design notes' Logic layout section (the rehearsal on commit b099a95)"


@dataclass
class Cell:
    name: str
    fins: int = 0
    fin_area_um2: float = 0.0
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    children: list = field(default_factory=list)


def length_nm(text):
    """A SPICE length such as 40n, in nm."""
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not m:
        raise ValueError(f"unreadable length {text!r}")
    return float(m.group(1)) * SIZE.get(m.group(2), 1.0) * 1e9


def fin_area_um2(nfin, l_nm):
    """One device's fins: each takes the gate pitch stretched by the extra length, times the fin pitch."""
    return nfin * (GATE_PITCH_NM + l_nm - DRAWN_L_NM) * FIN_PITCH_NM * 1e-6 * FIN_LAYOUT_FACTOR


def logical_lines(text):
    """The netlist's lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def passive(tokens, factor):
    """The nominal value of a passive written as {VALUE*factor}, or None for a wire load."""
    m = VALUE.match("".join(tokens[3:]))
    if not m:
        raise ValueError(f"{tokens[0]}: value {' '.join(tokens[3:])!r} is not {{VALUE*{factor}}}")
    if m.group(2) == "wires":
        return None
    if m.group(2) != factor:
        raise ValueError(f"{tokens[0]}: scaled by {m.group(2)}, expected {factor}")
    return float(m.group(1))


def parse(text):
    """{name: Cell} for every subcircuit in TEXT."""
    cells = {}
    cell = None
    for line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            cell = cells[tokens[1]] = Cell(tokens[1])
            continue
        if word == ".ends":
            cell = None
            continue
        if cell is None or word.startswith("."):
            continue
        kind = word[0]
        # wire loads are not drawn
        if kind == "c" and word.startswith("cw_"):
            continue
        if kind == "n":
            params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
            nfin = int(params["nfin"])
            cell.fins += nfin
            cell.fin_area_um2 += fin_area_um2(nfin, length_nm(params.get("l", "20n")))
        elif kind == "c":
            farad = passive(tokens, "cfac")
            if farad is not None:
                cell.capacitors.append((tokens[0], farad))
        elif kind == "r":
            ohm = passive(tokens, "rfac")
            if ohm is not None and ohm >= PSEUDO_OHM:
                cell.fins += PSEUDO_FINS
                cell.fin_area_um2 += fin_area_um2(1, DRAWN_L_NM) * PSEUDO_FINS
            else:
                cell.resistors.append((tokens[0], ohm))
        elif kind == "x":
            nodes = [t for t in tokens[1:] if "=" not in t]
            cell.children.append((tokens[0], nodes[-1]))
    return cells


def read_cells(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        print(f"area: reading {path.name}", file=sys.stderr)
        for name, cell in parse(path.read_text()).items():
            if name in cells:
                raise ValueError(f"subcircuit {name} is defined twice")
            cells[name] = cell
    return cells


@dataclass
class Totals:
    fins: int = 0
    fin_area_um2: float = 0.0
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    leaves: dict = field(default_factory=dict)

    @property
    def farad(self):
        return sum(value for _, value in self.capacitors)

    @property
    def ohm(self):
        return sum(value for _, value in self.resistors)


def flatten(cells, name, path="", totals=None):
    """Every device under cell NAME, with each passive named by its instance path."""
    totals = totals if totals is not None else Totals()
    cell = cells[name]
    totals.fins += cell.fins
    totals.fin_area_um2 += cell.fin_area_um2
    totals.capacitors += [(path + c, value) for c, value in cell.capacitors]
    totals.resistors += [(path + r, value) for r, value in cell.resistors]
    totals.leaves[name] = totals.leaves.get(name, 0) + 1
    for instance, child in cell.children:
        if child not in cells:
            raise ValueError(f"{name}: {instance} instantiates {child}, which no file defines")
        flatten(cells, child, f"{path}{instance}.", totals)
    return totals


def cap_area_um2(farad):
    return farad * 1e15 / CAP_DENSITY_FF_UM2


def squares(ohm):
    return ohm / SHEET_OHM


def resistor_area_um2(ohm):
    """A serpentine at the stated width, with a space as wide as the line."""
    return squares(ohm) * RESISTOR_WIDTH_UM ** 2 * RESISTOR_PITCH_FACTOR


def logic_layout(record):
    """Die area (um^2), utilisation (%) and where they come from."""
    found = {}
    if Path(record).is_file():
        for line in Path(record).read_text().splitlines():
            m = FIGURE.match(line.strip())
            if m:
                found[m.group(1)] = float(m.group(2))
    if "die_area_um2" in found and "utilisation_pct" in found:
        return found["die_area_um2"], found["utilisation_pct"], "the flow record"
    return LOGIC_DIE_UM2, LOGIC_UTILISATION_PCT, LOGIC_DIE_SOURCE


def blocks(cells):
    """(instance, cell, Totals) for each block krest_top instantiates, then a row of krest_top's
    own devices where it has any (the glue between its blocks)."""
    if TOP not in cells:
        raise ValueError(f"no subcircuit {TOP}")
    out = []
    top = cells[TOP]
    for instance, child in top.children:
        print(f"area: {instance} ({child})", file=sys.stderr)
        out.append((instance, child, flatten(cells, child, f"{instance}.")))
    if top.fins or top.capacitors or top.resistors:
        print(f"area: {TOP}'s own devices", file=sys.stderr)
        out.append(("own devices", TOP, Totals(top.fins, top.fin_area_um2, list(top.capacitors),
                                               list(top.resistors), {TOP: 1})))
    return out


def number(value, digits=3):
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.{digits}g}"


def table(rows, die_um2, utilisation, die_source):
    analog = sum(t.fin_area_um2 + cap_area_um2(t.farad) + resistor_area_um2(t.ohm)
                 for _, _, t in rows)
    logic = die_um2
    total = analog + logic
    out = ["| Block | Cell | Fins | Fin area (µm²) | Capacitance (pF) | Capacitor area (µm²) "
           "| Resistance (kΩ) | Squares | Resistor area (µm²) | Block area (µm²) | Share |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    sums = [0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    for instance, name, t in rows:
        leaves = ", ".join(f"{n} x{k}" for n, k in t.leaves.items() if n != name)
        cell = f"{name} ({leaves})" if leaves else name
        parts = (t.fin_area_um2, cap_area_um2(t.farad), resistor_area_um2(t.ohm))
        area = sum(parts)
        figures = (t.fins, t.fin_area_um2, t.farad * 1e12, parts[1], t.ohm * 1e-3,
                   squares(t.ohm), parts[2])
        sums = [s + f for s, f in zip(sums, figures)]
        out.append(f"| {instance} | {cell} | {t.fins:,} | {number(parts[0])} | "
                   f"{number(t.farad * 1e12)} | {number(parts[1])} | {number(t.ohm * 1e-3)} | "
                   f"{number(squares(t.ohm))} | {number(parts[2])} | {number(area)} | "
                   f"{100 * area / total:.1f} % |")
    out.append(f"| analog | all blocks | {sums[0]:,} | {number(sums[1])} | {number(sums[2])} | "
               f"{number(sums[3])} | {number(sums[4])} | {number(sums[5])} | {number(sums[6])} | "
               f"{number(analog)} | {100 * analog / total:.1f} % |")
    out.append(f"| logic | krest_logic, routed | | | | | | | | {number(logic)} | "
               f"{100 * logic / total:.1f} % |")
    out.append(f"| total | | | | | | | | | {number(total)} | 100 % |")
    notes = [
        f"The logic's die is {die_um2:,.0f} µm² ({die_um2 ** 0.5:.1f} µm square) at "
        f"{utilisation:g} % utilisation, from "
        f"{die_source}. The total is {total / 1e6:.3f} mm², the analog blocks' "
        f"{analog / 1e6:.3f} mm² and the logic's {logic / 1e6:.4f} mm².",
    ]
    return out, notes, total


def dominant(rows, total, share_pct):
    """The passives that each take at least SHARE_PCT of the total area, largest first."""
    found = []
    for _, _, t in rows:
        found += [(name, value * 1e12, "pF", cap_area_um2(value)) for name, value in t.capacitors]
        found += [(name, value * 1e-6, "MΩ", resistor_area_um2(value)) for name, value in t.resistors]
    found.sort(key=lambda item: -item[3])
    out = ["| Element | Value | Area (µm²) | Share of the total |", "|---|---|---|---|"]
    taken = 0.0
    for name, value, unit, area in found:
        if 100 * area / total < share_pct:
            break
        taken += area
        out.append(f"| {name} | {number(value)} {unit} | {number(area)} | {100 * area / total:.1f} % |")
    return out, taken


def assumptions():
    fin = GATE_PITCH_NM * FIN_PITCH_NM * FIN_LAYOUT_FACTOR * 1e-6
    return [
        "| Element | Assumption |",
        "|---|---|",
        f"| FinFET | one fin at the ASAP7 gate pitch {GATE_PITCH_NM} nm times the fin pitch "
        f"{FIN_PITCH_NM} nm, x{FIN_LAYOUT_FACTOR} for contacts and spacing ({fin:.4f} µm² a fin "
        f"at l = {DRAWN_L_NM} nm), the pitch stretched by l - {DRAWN_L_NM} nm for longer devices |",
        f"| capacitor | {CAP_DENSITY_FF_UM2} fF/µm², an assumed thin-oxide MOS capacitor density "
        f"for a 7 nm process |",
        f"| resistor | {SHEET_OHM} Ω/sq, an assumed high-resistance poly-like layer (ASAP7 draws "
        f"no resistors), {RESISTOR_WIDTH_UM} µm wide with an equal space |",
        f"| pseudo-resistor | a resistor of {PSEUDO_OHM / 1e6:g} MΩ or more, drawn as "
        f"{PSEUDO_FINS} 1-fin devices in series and counted with the fins |",
        "| wire load | left out: the capacitors scaled by `wires` are not drawn devices |",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", default=ROOT / "spice", type=Path)
    parser.add_argument("--flow", default=ROOT / "doc" / "runs" / "flow_tt.txt", type=Path)
    parser.add_argument("--share", default=2.0, type=float,
                        help="smallest share of the total area (%%) listed as dominant")
    args = parser.parse_args()

    cells = read_cells(args.spice)
    rows = blocks(cells)
    die_um2, utilisation, die_source = logic_layout(args.flow)
    print(f"area: logic die {die_um2:.0f} um^2 from {die_source}", file=sys.stderr)
    lines, notes, total = table(rows, die_um2, utilisation, die_source)
    biggest, taken = dominant(rows, total, args.share)

    print("## Area estimate\n")
    print("\n".join(assumptions()) + "\n")
    print("\n".join(lines) + "\n")
    print(" ".join(notes) + "\n")
    print(f"### Dominant elements\n\nThese passives each take at least {args.share:g} % of the "
          f"total area, together {100 * taken / total:.1f} %.\n")
    print("\n".join(biggest))
    print("area: done", file=sys.stderr)


if __name__ == "__main__":
    main()
