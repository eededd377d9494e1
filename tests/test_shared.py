"""The results that several benches at one corner share (sim.shared)."""

import multiprocessing
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import sim  # noqa: E402

NETLIST = """* cells
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt nfin=2
Np y a vdd vdd pmos_rvt nfin=2
.ends
.subckt buf a y vdd vss
Nn y a vss vss nmos_rvt nfin=4
.ends
"""


def corner(folder, netlist=NETLIST, header="* tt\n.temp 25\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return sim.Sim("tt", "tt", 0.7, 25, {"rfac": 1.0, "cfac": 1.0, "wires": 1.0},
                   folder / "header.spice", folder / "cells.spice", folder,
                   {"SPICE_USERINIT_DIR": str(folder)})


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "SHARED", tmp_path / "shared")
    return tmp_path


def test_made_once_for_two_benches(store):
    made = []

    def make():
        made.append(1)
        return {"f": 6.0625e9}

    a, b = corner(store / "isf"), corner(store / "model")
    first, folder_a = sim.shared(a, "tune", ["inv"], (6.0625e9,), make)
    again, folder_b = sim.shared(b, "tune", ["inv"], (6.0625e9,), make)
    assert first == again == {"f": 6.0625e9}
    assert len(made) == 1
    assert folder_a == folder_b == str(store / "isf")


def test_a_changed_cell_args_or_corner_is_made_again(store):
    made = []

    def make():
        made.append(1)
        return len(made)

    base = corner(store / "a")
    sim.shared(base, "tune", ["inv"], (1.0,), make)
    # another cell's edit leaves the key
    other = corner(store / "b", NETLIST.replace("nfin=4", "nfin=8"))
    assert sim.shared(other, "tune", ["inv"], (1.0,), make)[0] == 1
    # the cell's own edit, other arguments, another header: made again
    edited = corner(store / "c", NETLIST.replace("pmos_rvt nfin=2", "pmos_rvt nfin=3"))
    assert sim.shared(edited, "tune", ["inv"], (1.0,), make)[0] == 2
    assert sim.shared(base, "tune", ["inv"], (2.0,), make)[0] == 3
    hot = corner(store / "d", header="* tt\n.temp 125\n")
    assert sim.shared(hot, "tune", ["inv"], (1.0,), make)[0] == 4


def test_a_missing_cell_fails(store):
    with pytest.raises(sim.SimError, match="no subcircuit ring_vco"):
        sim.shared(corner(store / "a"), "tune", ["ring_vco"], (), lambda: 0)


def test_a_failed_make_leaves_nothing(store):
    ctx = corner(store / "a")

    def fails():
        raise sim.SimError("timestep too small")

    with pytest.raises(sim.SimError):
        sim.shared(ctx, "tune", ["inv"], (), fails)
    assert sim.shared(ctx, "tune", ["inv"], (), lambda: 7)[0] == 7


def _slow(folder, out):
    ctx = corner(Path(folder))

    def make():
        time.sleep(1.0)
        return folder

    out.put(sim.shared(ctx, "slow", ["inv"], (), make))


def test_a_bench_waits_for_a_key_being_made(store):
    out = multiprocessing.Queue()
    procs = [multiprocessing.Process(target=_slow, args=(str(store / name), out))
             for name in ("first", "second")]
    procs[0].start()
    time.sleep(0.3)
    procs[1].start()
    for p in procs:
        p.join(10)
    results = [out.get(timeout=1) for _ in procs]
    assert results[0] == results[1] == (str(store / "first"), str(store / "first"))
