"""Running ngspice for the KREST benches."""

import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"
LIMITS = ROOT / "signoff" / "krest.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
KIT_LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.cdl"
RUNS_CPU = "runs_cpu.txt"          # each ngspice run's tag and CPU seconds, in run order
# Lines of an ngspice log that void a run. A "singular matrix" warning during the operating
# point's gmin or source stepping is not among them: ngspice goes on to the next method, and
# prints an error if none converges.
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation aborted|"
                   r"no simulations run|unable to find definition", re.IGNORECASE)


class SimError(RuntimeError):
    """A simulation that failed, stopped early or left no readable result."""


class Sim:
    """One corner's simulation context: parameters, header, cells and run folder."""

    def __init__(self, corner, process, vdd, temp, params, header, netlist, folder, env):
        self.corner = corner
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.params = params          # rfac, cfac, wires as floats
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.dir = Path(folder)
        self.env = env

    def includes(self):
        """The two include lines every deck starts with."""
        return f".include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck):
        """Write DECK as NAME.sp in the run folder, run ngspice on it, return the log text."""
        path = self.dir / f"{name}.sp"
        log = self.dir / f"{name}.log"
        path.write_text(deck)
        before = _children_cpu_s()
        with open(log, "w") as out:
            proc = subprocess.run(["ngspice", "-b", path.name], cwd=self.dir, env=self.env,
                                  stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        with open(self.dir / RUNS_CPU, "a") as rec:
            rec.write(f"{name} {_children_cpu_s() - before:.2f}\n")
        text = log.read_text(errors="replace")
        bad = [ln for ln in text.splitlines() if FATAL.search(ln)]
        if proc.returncode != 0 or bad:
            raise SimError(f"{path}: ngspice exit {proc.returncode}; "
                           f"{bad[0] if bad else 'see ' + str(log)}")
        return text

    def run_deck(self, tag, deck, **params):
        """Run the deck bench/DECK.sp as TAG.sp in the run folder, its .params set from PARAMS
        (see fill) and this corner's models and cells included after its title line."""
        self.env["ROOT"] = str(ROOT)              # the decks' includes: $ROOT/spice, $ROOT/bench
        return self.run(tag, with_includes(fill(deck, **params), self.includes()))

    def kit_cells(self, names):
        """Copy the kit's standard cells NAMES into the run folder as kit_cells.sp, which a deck
        includes. The schematic netlist is used: the extracted one nearly doubles the drivers'
        CPU, and the decks put their own wire load on each net. The kit names its devices M…,
        which ngspice does not bind to the OSDI model: they are renamed N… and their w dropped
        (BSIM-CMG takes nfin)."""
        path = Path(self.env.get("PDK_ROOT", "/opt/pdk")) / KIT_LIBRARY
        text, out = path.read_text(), []
        for name in names:
            body = re.search(rf"^\.SUBCKT {name}\s.*?^\.ENDS", text, re.M | re.S | re.I)
            if body is None:
                raise SimError(f"{path}: no cell {name}")
            out.append(re.sub(r"^M(\w+)(.*?) w=\S+", r"N\1\2", body.group(0), flags=re.M | re.I))
        (self.dir / "kit_cells.sp").write_text("\n".join(out) + "\n")

    def write_data(self, name, columns):
        """Write COLUMNS (equal-length sequences) as NAME, one row a line, for a deck's
        filesource or a post script to read."""
        rows = zip(*[np.asarray(c, dtype=float) for c in columns])
        (self.dir / name).write_text("".join(" ".join(f"{x:.12e}" for x in r) + "\n" for r in rows))

    def read(self, name, tstop=None):
        """Read NAME.txt written by `wrdata` (wr_singlescale, wr_vecnames): {vector: array}.

        With TSTOP, the last time point must reach it: an analysis that ngspice cut short
        (ASAP7 can abort with exit code 0) fails here.
        """
        return read_wrdata(self.dir / f"{name}.txt", tstop)


def fill(deck, **params):
    """The text of bench/DECK.sp with the value of each `.param NAME=VALUE` line named in PARAMS
    set to PARAMS[NAME]. Each name must stand on exactly one such line."""
    path = BENCH / f"{deck}.sp"
    text = path.read_text()
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+", re.MULTILINE | re.IGNORECASE)
        value = f"{value:.12g}" if isinstance(value, (int, float, np.number)) else str(value)
        text, count = pattern.subn(lambda m: m.group(1) + value, text)
        if count != 1:
            raise SimError(f"{path}: .param {name} stands {count} times, not once")
    return text


def with_includes(text, includes):
    """TEXT with INCLUDES placed after its title line."""
    title, _, body = text.partition("\n")
    return f"{title}\n{includes}{body}"


def read_wrdata(path, tstop=None):
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path}: no waveform was written")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SimError(f"{path}: waveform too short ({len(lines)} lines)")
    names = lines[0].split()
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if any(len(r) != len(names) for r in rows):
        raise SimError(f"{path}: ragged table ({len(names)} names)")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise SimError(f"{path}: non-numeric sample ({exc})") from None
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: NaN or infinite sample")
    out = {n: data[:, i] for i, n in enumerate(names)}
    if tstop is not None:
        t = data[:, 0]
        if t[-1] < tstop * (1 - 1e-6):
            raise SimError(f"{path}: analysis stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    return out


def _children_cpu_s():
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ch.ru_utime + ch.ru_stime


def cpu_s():
    """CPU seconds used by this driver and every ngspice it ran."""
    me = resource.getrusage(resource.RUSAGE_SELF)
    return me.ru_utime + me.ru_stime + _children_cpu_s()


def _locked_corners():
    with open(LIMITS, "rb") as fh:
        lim = tomllib.load(fh)
    wires = float(lim.get("vars", {}).get("wires", 1))
    out = {}
    for c in lim["corner"]:
        p = {k: float(str(v).replace("$wires", str(wires))) for k, v in c.get("params", {}).items()}
        out[c["name"]] = (c["process"], c["vdd"], c["temp"], p)
    return out


def standalone_folder(bench, corner, vdd, temp, params):
    """The run folder of a standalone run, named by all that KREST_* can set."""
    name = f"{corner}_{temp:g}C_{vdd:g}V_rfac{params['rfac']:g}_cfac{params['cfac']:g}"
    return ROOT / "build" / "standalone" / bench / name


def context(bench, cells):
    """The simulation context of BENCH, whose decks use CELLS (leaf names under spice/)."""
    env = dict(os.environ)
    if "SIGNOFF_HEADER" in env:
        params = {k: float(env[f"SIGNOFF_{k.upper()}"]) for k in ("rfac", "cfac", "wires")}
        return Sim(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_VDD"],
                   env["SIGNOFF_TEMP"], params, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                   env["SIGNOFF_DIR"], env)
    corner = env.get("KREST_CORNER", "tt")
    process, vdd, temp, params = _locked_corners()[corner]
    temp = float(env.get("KREST_TEMP", temp))
    vdd = float(env.get("KREST_VDD", vdd))
    params["rfac"] = float(env.get("KREST_RFAC", params["rfac"]))
    params["cfac"] = float(env.get("KREST_CFAC", params["cfac"]))
    folder = standalone_folder(bench, corner, vdd, temp, params)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = env.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    env["SPICE_USERINIT_DIR"] = str(folder)
    header = folder / "header.spice"
    header.write_text(
        f"* {corner} temp={temp:g} vdd={vdd:g} rfac={params['rfac']:g} "
        f"cfac={params['cfac']:g} (standalone)\n"
        f".include {pdk}/asap7/models/ngspice/{MODEL_FILE[process]}\n"
        f".option seed=1\n.temp {temp:g}\n.param vdd={vdd}\n"
        + "".join(f".param {k}={v}\n" for k, v in params.items()))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "spice" / f"{c}.sp").read_text() + "\n" for c in cells))
    return Sim(corner, process, vdd, temp, params, header, netlist, folder, env)
