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


def logic_image(folder, name="krest_cosim", top="krest_cosim", **regs):
    """Compile the logic and its register-writing wrapper (or TOP, a wrapper around it) into
    FOLDER/NAME.vvp, the image a deck's d_cosim loads (sim_args). Its ports, inputs then
    outputs, each vector MSB first, are d_cosim's port order."""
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


def main(argv):
    if not argv:
        sys.exit(__doc__)
    regs = dict(a.split("=", 1) for a in argv[1:])
    print(logic_image(argv[0], **regs))


if __name__ == "__main__":
    main(sys.argv[1:])
