"""Supply sense bench: the share of cycles whose latched sign is right after each step."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "supply_sense.sp"
SHIFTS = ROOT / "bench" / "supply_sense_shifts.sp"
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
SEEDS = (1, 2, 3, 4, 5)    # the bench's fixed mismatch seeds
SIGMA_MIN = 15e-3          # threshold sigma of a 1-fin, 20 nm device (V)
L_MIN = 20e-9
READ_AFTER = 3e-9          # out read 3 ns after each rising ck edge, a ns before the next
STEP_V = 1e-3
PERIOD = 4e-9              # the reference clock's
FIT_FROM = 0.3e-6          # the step's slow decay fitted from here to the window's end
COPIES = tuple(f"up{s}" for s in range(1, 6)) + tuple(f"dn{s}" for s in range(1, 6))
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class PostError(Exception):
    pass


def number(text):
    """A SPICE number with an engineering suffix."""
    found = re.fullmatch(r"([0-9.eE+-]+)([a-z]?)", text.strip().lower())
    if not found or found.group(2) not in SCALE:
        raise PostError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def deck_param(deck, name):
    """A numeric .param of the deck."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise PostError(f"no .param {name} in the deck")
    return number(found.group(1))


def deck_devices(deck):
    """The devices the deck shifts, from its 'set devices = ( ... )'."""
    found = re.search(r"^\s*set devices\s*=\s*\(([^)]*)\)", deck, re.MULTILINE)
    if not found:
        raise PostError("no 'set devices' list in the deck")
    return found.group(1).split()


def cell_devices(netlist, cell="supply_sense"):
    """The transistors of CELL in NETLIST, in order: (name, nfin, l in m), names lower case."""
    body = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", netlist,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise PostError(f"no .subckt {cell} in the netlist")
    devices = []
    for line in body.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] not in "Nn":
            continue
        size = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
        devices.append((words[0].lower(), int(size["nfin"]), number(size["l"])))
    return devices


def shifts(devices, seeds=SEEDS):
    """{seed: [threshold shift (V) a device]}: sigma 15 mV/sqrt(nfin*l/20n), one normal draw
    a device from each seed in turn."""
    sigma = np.array([SIGMA_MIN / np.sqrt(nfin * length / L_MIN) for _, nfin, length in devices])
    return {s: sigma * np.random.default_rng(s).standard_normal(len(devices)) for s in seeds}


def shifts_text(devices, seeds=SEEDS):
    """The deck's include of the shifts: a .csparam s<seed><device> a device and seed."""
    drawn = shifts(devices, seeds)
    lines = ["* KREST supply_sense: threshold shifts (V) of the bench's seeds "
             + " ".join(str(s) for s in seeds),
             "* written by python3 bench/supply_sense_post.py --shifts from spice/supply_sense.sp"]
    for s in seeds:
        lines += [f".csparam s{s}{name}={dv:.6e}" for (name, _, _), dv in zip(devices, drawn[s])]
    return "\n".join(lines) + "\n"


def read_table(path):
    """A wrdata table with its names in the first line, as {name: column}."""
    if not path.exists():
        raise PostError(f"{path.name}: not written")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise PostError(f"{path.name}: ragged or non-finite table")
    return {n: data[:, i] for i, n in enumerate(names)}


def rising_edges(t, v, level):
    """Times where V crosses LEVEL upwards, by straight-line interpolation."""
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def right_shares(w, vdd, t_step, t_win):
    """Per copy, the share (%) of the cycles in the window whose output has the step's sign,
    and the number of cycles."""
    t = w["time"]
    edges = rising_edges(t, w["v(ck)"], vdd / 2)
    edges = edges[(edges > t_step) & (edges <= t_step + t_win)]
    if edges.size == 0 or edges[-1] + READ_AFTER > t[-1]:
        raise PostError("the run ends before the window's last cycle is read")
    shares = {}
    for name in COPIES:
        high = np.interp(edges + READ_AFTER, t, w[f"v({name})"]) > vdd / 2
        right = high if name.startswith("up") else ~high
        shares[name] = 100.0 * right.mean()
    return shares, edges.size


def step_response(t, v, t_step, t_win):
    """The move of V after the step from its mean over the clock period before it, per mV of
    step (extrapolated back to the step), and the corner (Hz) of a first-order high-pass with
    the same slow decay over the window."""
    was = (t >= t_step - PERIOD) & (t <= t_step)
    if was.sum() < 2:
        raise PostError("no points in the period before the step")
    before = np.trapezoid(v[was], t[was]) / (t[was][-1] - t[was][0])
    keep = (t >= t_step + FIT_FROM) & (t <= t_step + t_win)
    moved = v[keep] - before
    if keep.sum() < 10 or np.any(moved * moved[0] <= 0):
        raise PostError("no one-signed move after the step to fit")
    slope, offset = np.polyfit(t[keep] - t_step, np.log(np.abs(moved)), 1)
    return np.exp(offset) / STEP_V, -slope / (2 * np.pi)


def power_uw(w, vdd, t_from, t_to):
    """Mean power of one copy over the window (uW): both supplies and the clock's drive."""
    t = w["time"]
    keep = (t >= t_from) & (t <= t_to)
    tk = t[keep]
    supplies = -(w["i(vup)"][keep] + w["i(vdn)"][keep]) * vdd
    clock = -w["v(ck)"][keep] * w["i(vck)"][keep]
    total = np.trapezoid(supplies + clock, tk) / (tk[-1] - tk[0])
    return total / len(COPIES) * 1e6


def cpu_s(path):
    """User and system CPU of the ngspice run, from its /proc stat line."""
    if not path.exists():
        raise PostError(f"{path.name}: not written")
    fields = path.read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def check_shifts(deck, netlist):
    """The deck shifts every transistor of the cell, by the draws the seeds give now."""
    devices = cell_devices(netlist)
    if deck_devices(deck) != [name for name, _, _ in devices]:
        raise PostError(f"the deck shifts {' '.join(deck_devices(deck))}; the cell's "
                        f"transistors are {' '.join(name for name, _, _ in devices)}")
    if not SHIFTS.exists() or SHIFTS.read_text() != shifts_text(devices):
        raise PostError(f"{SHIFTS.name} is not the seeds' draws for the cell: "
                        "python3 bench/supply_sense_post.py --shifts")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["--shifts"]:
        SHIFTS.write_text(shifts_text(cell_devices(CELL.read_text())))
        print(f"supply_sense post: wrote {SHIFTS.relative_to(ROOT)}", file=sys.stderr)
        return 0
    try:
        deck = (FOLDER / "run.sp").read_text()
        check_shifts(deck, (FOLDER / "cells.spice").read_text())
        t_step, t_win = deck_param(deck, "tstep"), deck_param(deck, "twin")
        w = read_table(FOLDER / "sense_tran.txt")
        vdd = float(os.environ.get("SIGNOFF_VDD", w["v(ck)"].max()))
        shares, cycles = right_shares(w, vdd, t_step, t_win)
        gain, corner = step_response(w["time"], w["v(xup1.o2)"], t_step, t_win)
        power = power_uw(w, vdd, t_step, t_step + t_win)
        cpu = cpu_s(FOLDER / "sense_cpu.txt")
    except (PostError, OSError, ValueError, KeyError, IndexError) as exc:
        print(f"supply_sense post: {exc}", file=sys.stderr)
        return 1
    for name in COPIES:
        print(f"supply_sense post: {name} {shares[name]:.1f} % of {cycles} cycles",
              file=sys.stderr)
    print(f"sign_right_up_pct = {min(shares[n] for n in COPIES[:5]):.1f}")
    print(f"sign_right_down_pct = {min(shares[n] for n in COPIES[5:]):.1f}")
    print(f"sign_right_pct = {min(shares.values()):.1f}")
    print(f"step_gain = {gain:.2f}")
    print(f"corner_khz = {corner / 1e3:.2f}")
    print(f"power_uw = {power:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
