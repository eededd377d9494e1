"""Reset test: no unknown logic output after reset."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "tests" / "cases" / "reset_tb.sv"


def run_reset(tmp_path, **params):
    """Run the reset testbench with PARAMS; return its SAMPLES and UNKNOWNS and its lines."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert RTL, "no rtl/*.sv"
    image = tmp_path / "reset.vvp"
    args = [f"-Preset_tb.{k}={v}" for k, v in params.items()]
    print("compiling the reset testbench", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *args, str(TB)]
                   + [str(s) for s in RTL], check=True, capture_output=True, text=True)
    print("running it", file=sys.stderr)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout
    lines = text.splitlines()
    assert "DONE" in lines, text
    figures = dict(ln.split() for ln in lines if ln.startswith(("SAMPLES", "UNKNOWNS")))
    return int(figures["SAMPLES"]), int(figures["UNKNOWNS"]), lines


def test_no_unknown_output(tmp_path):
    samples, unknowns, lines = run_reset(tmp_path)
    assert samples > 60000, samples
    assert unknowns == 0, [ln for ln in lines if ln.startswith("UNKNOWN ")]


def test_every_output_checked():
    """The checked vector holds every output port of the logic."""
    ports = re.findall(r"^\s*output\s+logic\s*(?:\[[^]]*\])?\s*(\w+)",
                       (ROOT / "rtl" / "krest_logic.sv").read_text(), re.M)
    vector = re.search(r"outputs\s*=\s*\{([^}]*)\}", TB.read_text()).group(1)
    checked = {name.strip() for name in vector.split(",")}
    assert "sc" in ports and len(ports) >= 13, ports
    assert set(ports) <= checked, set(ports) - checked


def test_unknown_output_fails(tmp_path):
    """The check has teeth: sc forced unknown after the first release is counted."""
    samples, unknowns, _ = run_reset(tmp_path, X_SC=1)
    assert samples > 60000 and unknowns > 1000, (samples, unknowns)
