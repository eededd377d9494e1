"""Reset test: no unknown logic output after reset."""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tests" / "cases" / "reset_tb.sv"


def test_no_unknown_output(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert RTL, "no rtl/*.sv"
    image = tmp_path / "reset.vvp"
    print("compiling the reset testbench", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(TB)]
                   + [str(s) for s in RTL], check=True, capture_output=True, text=True)
    print("running it", file=sys.stderr)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout
    lines = text.splitlines()
    assert "DONE" in lines, text
    figures = dict(ln.split() for ln in lines if ln.startswith(("SAMPLES", "UNKNOWNS")))
    assert int(figures["SAMPLES"]) > 60000, figures
    assert int(figures["UNKNOWNS"]) == 0, [ln for ln in lines if ln.startswith("UNKNOWN ")]
