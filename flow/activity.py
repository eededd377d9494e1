"""Switching activity of the routed logic, locked at 6.0625 GHz in the loop model."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402

N, F = 24, 16384      # 6.0625 GHz
T_STOP_US = 10.5      # lock near 7.9 us; the VCD runs from 1 us after it to the stop
MIN_CYCLES = 300      # reference cycles the VCD must span
MATCH_US = 0.2        # lock and cal_done: gate level against RTL


def log(msg):
    print(f"flow: {msg}", flush=True)


def main():
    netlist, folder = Path(sys.argv[1]).resolve(), Path(sys.argv[2]).resolve()
    # The kit's cell models drive their delayed_* wires only from timing checks, which Icarus
    # turns into plain copies; the cells have no delays, so the VCD has no glitches and the
    # combinational power is a floor.
    cells = sorted((Path(os.environ["FLOW_HOME"]) / "platforms/asap7/verilog/stdcell")
                   .glob("asap7sc7p5t_*.v"))
    if not cells:
        raise rnm.RnmError("no asap7 cell models under $FLOW_HOME")
    p = rnm.nominal()

    # the cold start on the RTL, then on the routed netlist with the VCD
    log("cold start on the RTL")
    rtl = rnm.run("cold", p, N, F, folder=folder / "rtl", t_stop_us=T_STOP_US)
    log("cold start on the routed netlist")
    gate = rnm.run("cold", p, N, F, folder=folder / "gate", t_stop_us=T_STOP_US,
                   logic=[netlist] + cells, tops=[ROOT / "flow" / "logic_vcd.sv"])

    # both lock alike, and the window is long enough
    bad = []
    for name, res in (("RTL", rtl), ("gate level", gate)):
        if res["failures"] or res["cal_fail"]:
            bad.append(f"{name}: {res['failures']:.0f} assertion failures, "
                       f"cal_fail {res['cal_fail']}")
    for key in ("lock_us", "cal_done_us"):
        log(f"{key}: RTL {rtl[key]:.3f}, gate level {gate[key]:.3f}")
        if not abs(gate[key] - rtl[key]) <= MATCH_US:
            bad.append(f"{key} differs by more than {MATCH_US} us")
    cycles = (T_STOP_US * 1e-6 - gate.get("t_vcd_s", T_STOP_US * 1e-6)) * p["f_ref_hz"]
    log(f"VCD over {cycles:.0f} reference cycles in lock")
    if cycles < MIN_CYCLES:
        bad.append(f"the VCD spans {cycles:.0f} reference cycles, fewer than {MIN_CYCLES}")
    if bad:
        for b in bad:
            print(f"flow: {b}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except rnm.RnmError as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
