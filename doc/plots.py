#!/usr/bin/env python3
"""Datasheet plots from the typical-corner runs (generator of doc/img/*.png)."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IMG = ROOT / "doc" / "img"
SIZE = (6.4, 3.6)
DPI = 90


def run_folder(bench, run=None):
    """The folder of BENCH's runs: from `make datasheet`, or from a whole `signoff run` in RUN."""
    base = Path(run) if run else ROOT / "build" / "signoff" / f"krest.sim.{bench}"
    folder = base / "spec" / bench
    if not folder.is_dir():
        sys.exit(f"no run folder {folder}: run `make datasheet` first")
    return folder


def tuning(run):
    tables = sorted(run_folder("band", run).glob("tt*/band_table.txt"))
    if not tables:
        sys.exit("no band_table.txt at tt: the band bench did not finish")
    fig, ax = plt.subplots(figsize=SIZE)
    for table, style in zip(tables, ("-", "--", ":")):
        vdd = float(table.read_text().splitlines()[0].split("vdd")[1].split()[0])
        v = np.array([0.20, vdd / 2, vdd - 0.20])
        data = np.loadtxt(table)
        for k, row in enumerate(data):
            ax.plot(v, row[1:4], style, color=plt.cm.viridis(k / 15), lw=1,
                    label=table.parent.name.replace("_", " ") if k == 0 else None)
    ax.axhspan(4.0, 7.0, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("Ring tuning per band (band 0 top), tt; grey: 4.0–7.0 GHz", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(IMG / "tuning_tt.png", dpi=DPI)
    plt.close(fig)


def lock(run):
    # the whole transistor loop, or the two-run form's settling run
    found = sorted(run_folder("loop", run).glob("tt*/loop_pfd_error.txt"))
    label = "transistors"
    if not found:
        found = sorted(run_folder("loop", run).glob("tt*/settle_pfd_error.txt"))
        label = "transistor blocks, behavioural ring and divider (settling run)"
    if not found:
        sys.exit("no loop_pfd_error.txt or settle_pfd_error.txt at tt: the loop bench did not "
                 "finish")
    folder = found[0].parent
    fig, ax = plt.subplots(figsize=SIZE)
    tx = np.loadtxt(found[0])
    ax.plot((tx[:, 0] - tx[0, 0]) * 1e9, tx[:, 1], ".", ms=2, label=label)
    model = folder / "model_step_pfd_error.txt"
    if model.exists():
        m = np.loadtxt(model)
        m = m[m[:, 0] <= tx[-1, 0]]
        ax.plot((m[:, 0] - m[0, 0]) * 1e9, m[:, 1], "-", lw=0.8, label="model")
    ax.set_xlabel("time from dref's first edge (ns)")
    ax.set_ylabel("dref − div (ps)")
    ax.set_title("Loop at 6.0625 GHz, tt: dref's first edge 100 ps late (loop bench)", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(IMG / "lock_tt.png", dpi=DPI)
    plt.close(fig)


def phase_noise(run):
    found = sorted(run_folder("model", run).glob("tt*/budget.json"))
    if not found:
        sys.exit("no budget.json at tt: the model bench did not finish")
    subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(found[0]),
                    "--plot", str(IMG / "noise_tt.png")], check=True)


def supply(run):
    found = sorted(run_folder("model", run).glob("tt*/supply_tones.txt"))
    if not found:
        sys.exit("no supply_tones.txt at tt: the model bench did not finish")
    data = np.loadtxt(found[0])
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(data[:, 0], data[:, 1], "-")
    ax.set_xlabel("supply sinusoid (Hz)")
    ax.set_ylabel("added jitter (ps rms per mV rms)")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title("Jitter added by a sinusoid on vdd at 6.0625 GHz, tt (model, supply decks)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(IMG / "supply_tt.png", dpi=DPI)
    plt.close(fig)


def supply_cal(run):
    found = sorted(run_folder("supply", run).glob("tt*-40*/cal_paths.txt"))
    if not found:
        sys.exit("no cal_paths.txt at tt -40 C: the supply bench did not finish")
    names = found[0].read_text().split("\n", 1)[0].lstrip("# ").split()
    data = np.loadtxt(found[0], ndmin=2)
    fig, ax = plt.subplots(figsize=SIZE)
    for i, name in enumerate(names[1:-1], start=1):
        ax.step(data[:, 0] * 1e6, data[:, i], where="post", label=name.replace("_", " "))
    ax.plot(data[:, 0] * 1e6, data[:, -1], "k:", label="zero of the pushing")
    ax.set_xlabel("time from cal_done (us)")
    ax.set_ylabel("split code")
    ax.set_ylim(-1, 32)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("Supply calibration, tt -40 C (model around the logic, supply bench)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(IMG / "supply_cal_tt.png", dpi=DPI)
    plt.close(fig)


def ssc(run):
    found = sorted(run_folder("model", run).glob("tt*/rnm/ssc_6.0625/ssc_spectrum.txt"))
    if not found:
        sys.exit("no ssc_spectrum.txt at tt: the model bench did not finish")
    data = np.loadtxt(found[0])
    keep = np.abs(data[:, 0]) <= 50e6
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(data[keep, 0] / 1e6, data[keep, 1], "-", label="SSC off")
    ax.plot(data[keep, 0] / 1e6, data[keep, 2], "-", label="SSC 0.5 % down-spread")
    ax.set_xlabel("offset from 6.0625 GHz (MHz)")
    ax.set_ylabel("power in 1 MHz (dB of the carrier)")
    ax.set_ylim(-60, 3)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("Output spectrum in a 1 MHz resolution bandwidth, tt (model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(IMG / "ssc_tt.png", dpi=DPI)
    plt.close(fig)


def layout(run):
    found = sorted(run_folder("flow", run).glob("*/logic_layout.png"))
    if not found:
        sys.exit("no logic_layout.png: the flow bench did not finish")
    fig, ax = plt.subplots(figsize=(3.2, 3.0))
    ax.imshow(plt.imread(found[0]))
    ax.set_axis_off()
    ax.set_title("The logic after routing (flow bench, asap7)", fontsize=8)
    fig.tight_layout()
    fig.canvas.draw()

    # save with a 64-colour palette: the routing's detail makes a full-colour PNG large
    from PIL import Image
    rgb = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())[:, :, :3])
    rgb.quantize(colors=64).save(IMG / "logic_layout.png", optimize=True)
    plt.close(fig)


def main():
    run = sys.argv[2] if len(sys.argv) == 3 and sys.argv[1] == "--run" else None
    IMG.mkdir(parents=True, exist_ok=True)
    print("tuning curves", file=sys.stderr)
    tuning(run)
    print("lock transient", file=sys.stderr)
    lock(run)
    print("phase noise by source", file=sys.stderr)
    phase_noise(run)
    print("supply tones", file=sys.stderr)
    supply(run)
    print("supply calibration", file=sys.stderr)
    supply_cal(run)
    print("spread spectrum", file=sys.stderr)
    ssc(run)
    print("routed logic", file=sys.stderr)
    layout(run)


if __name__ == "__main__":
    main()
