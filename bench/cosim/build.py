#!/usr/bin/env python3
"""Build the d_cosim images of the KREST logic into a run folder."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
COSIM = ROOT / "bench" / "cosim"
RTL = sorted(p.name for p in (ROOT / "rtl").glob("*.sv"))

# Register values the wrapper writes after reset (its parameters). CTRL = resume | park:
# locked operation from the registers with the track held (hold high).
CTRL_RESUME = 0b110
DEFAULT_REGS = {"N_WORD": 24, "F_WORD": 16384, "BAND": 0, "G_WORD": 26392, "TRIM": 32,
                "MU": 1, "GEAR": 3, "CTRL": CTRL_RESUME}
# Parameters passed only where given: the first write's wait, the SSC code (written only when
# not 0) and the lock preset, which only krest_cosim itself takes
OPTIONAL = ("WAIT", "SSC", "LOCK")

# d_cosim port order: the wrapper's ports, inputs then outputs, each vector MSB first.
INPUTS = ["clk", "rst_n", "bb", "div"]
OUTPUTS = ([f"p{i}" for i in range(3, -1, -1)] + [f"d{i}" for i in range(8, -1, -1)]
           + [f"b{i}" for i in range(3, -1, -1)] + [f"trim{i}" for i in range(5, -1, -1)]
           + ["preset", "bfast", "hold", "lock", "cal_done", "cal_fail", "out"])
# The settling run's image (krest_settle.sv): the logic and a behavioural divider
SETTLE_INPUTS = INPUTS + ["div_late"]
SETTLE_OUTPUTS = OUTPUTS + [f"t{i}" for i in range(13, -1, -1)]


def logic_image(folder, name="krest_cosim", top="krest_cosim", **regs):
    """Compile the logic and its register-writing wrapper (or TOP, a wrapper around it) into
    FOLDER/NAME.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(DEFAULT_REGS)
    for k, v in regs.items():
        if k not in params and k not in OPTIONAL:
            raise KeyError(f"unknown register parameter {k}")
        params[k] = int(v)
    srcs = [str(ROOT / "rtl" / f) for f in RTL] + [str(COSIM / "krest_cosim.sv")]
    if top != "krest_cosim":
        srcs.append(str(COSIM / f"{top}.sv"))
    cmd = ["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp"]
    cmd += [f"-P{top}.{k}={v}" for k, v in params.items()] + srcs
    with open(folder / f"{name}_iverilog.log", "w") as log:
        subprocess.run(cmd, cwd=folder, check=True, stdout=log, stderr=subprocess.STDOUT)
    return folder / f"{name}.vvp"


def logic_lines(vvp, inputs=None, outputs=None, inst="alogic", model="krest_logic_cosim",
                delay=1e-12, ports=(INPUTS, OUTPUTS)):
    """Deck lines for one d_cosim instance of VVP. INPUTS/OUTPUTS map the wrapper's PORTS
    (by default INPUTS, OUTPUTS above) to the deck's digital nets; by default the nets take
    the ports' names. DELAY is d_cosim's own output delay (its default, 1 ns, is far too
    long)."""
    ins = [(inputs or {}).get(p, p) for p in ports[0]]
    outs = [(outputs or {}).get(p, p) for p in ports[1]]
    return (f"{inst} [{' '.join(ins)}] [{' '.join(outs)}] {model}\n"
            f".model {model} d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={delay:g}\n")


def main(argv):
    if not argv:
        sys.exit(__doc__)
    regs = dict(a.split("=", 1) for a in argv[1:])
    vvp = logic_image(argv[0], **regs)
    sys.stdout.write(logic_lines(vvp.name))


if __name__ == "__main__":
    main(sys.argv[1:])
