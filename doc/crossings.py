#!/usr/bin/env python3
"""Crossing summaries (generator of doc/runs/crossing_*.txt)."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import sim  # noqa: E402
from table import LIMITS, RUNS, all_specs  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class Unusable(RuntimeError):
    """A run that is missing, unfinished or not at the crossing's conditions."""


def read(path):
    if not path.is_file():
        raise Unusable(f"{path} is missing")
    return path.read_text(errors="replace")


def status(path):
    text = read(path).strip()
    if not re.fullmatch(r"-?\d+", text):
        raise Unusable(f"{path} holds no exit status")
    return int(text)


def header_conditions(path):
    """Process model, temperature, supply, rfac and cfac that a run's header sets."""
    text = read(path)
    found = {"model": re.search(r"(?m)^\.include\s+\S*/(7nm_\w+\.pm)\s*$", text),
             "temp": re.search(r"(?m)^\.temp\s+(\S+)", text)}
    for name in ("vdd", "rfac", "cfac"):
        found[name] = re.search(rf"(?m)^\.param\s+{name}=(\S+)", text)
    if not all(found.values()):
        raise Unusable(f"{path} lacks " + ", ".join(k for k, v in found.items() if not v))
    out = {k: float(v.group(1)) for k, v in found.items() if k != "model"}
    out["model"] = found["model"].group(1)
    return out


def check_header(path, want, after):
    """Fail unless PATH was written after AFTER and sets the conditions WANT."""
    got = header_conditions(path)
    if path.stat().st_mtime < after:
        raise Unusable(f"{path} is older than this crossing's run")
    wrong = [f"{k} {got[k]} (asked {want[k]})" for k in want
             if (got[k] != want[k] if k == "model" else abs(got[k] - want[k]) > 1e-9)]
    if wrong:
        raise Unusable(f"{path} ran at " + ", ".join(wrong))


def expected_rows(benches):
    """{row name: its about text} of every row whose figure comes from BENCHES."""
    return {spec["name"]: spec.get("about") or spec["name"] for spec in all_specs()
            if spec["figure"].split(".")[0] in benches}


def signoff_part(args, want, logs, out):
    """The signoff command, its exit status, its printed lines and its table, checked."""
    command = read(logs / "signoff.cmd").strip()
    started = (logs / "signoff.cmd").stat().st_mtime
    rc = status(logs / "signoff.rc")
    printed = read(logs / "signoff.log").rstrip().splitlines()
    if not any(line.startswith("Not a sign-off.") for line in printed):
        raise Unusable(f"{logs / 'signoff.log'}: signoff did not finish (exit {rc})")
    for bench in args.benches:
        lines = [ln for ln in printed if ln.startswith(f"{bench} {args.corner} ")]
        if len(lines) != 1:
            raise Unusable(f"{logs / 'signoff.log'}: {len(lines)} summary lines of bench {bench}")
        folders = [p for p in (out / "spec" / bench).glob("*") if p.is_dir()]
        if len(folders) != 1:
            raise Unusable(f"{out / 'spec' / bench}: {len(folders)} run folders, not 1")
        # a command bench's header, or a deck bench's run.sp, which holds its header
        header = folders[0] / "header.spice"
        check_header(header if header.exists() else folders[0] / "run.sp", want, started)
    table = read(out / "spec" / "table.md").rstrip()
    missed = []
    for name, about in expected_rows(args.benches).items():
        verdicts = [ln for ln in printed if ln.startswith(f"row {name}, ")]
        if len(verdicts) != 1 or about.replace("|", r"\|") not in table:
            raise Unusable(f"row {name}: no verdict in {logs / 'signoff.log'} or its table")
        if not verdicts[0].split(", ", 1)[1].startswith("met"):
            missed.append(name)
    text = [f"$ {command}", f"exit status {rc}", "", *printed, "", table]
    return text, rc, missed


def check_part(args, want, logs, check):
    """A standalone check's command, exit status and printed figures, checked."""
    command = read(logs / f"{check}.cmd").strip()
    rc = status(logs / f"{check}.rc")
    params = {"rfac": args.rfac, "cfac": args.cfac}
    folder = sim.standalone_folder(check, args.corner, args.vdd, args.temp, params)
    check_header(folder / "header.spice", want, (logs / f"{check}.cmd").stat().st_mtime)
    figures = [ln.strip() for ln in read(logs / f"{check}.log").splitlines()
               if FIGURE.match(ln.strip())]
    errors = [ln for ln in read(logs / f"{check}.err").splitlines() if ln.strip()]
    if rc == 0 and not figures:
        raise Unusable(f"{logs / check}.log: exit 0 and no figure")
    text = [f"$ {command}", f"exit status {rc}", *figures]
    if rc != 0:
        text.append(f"last line on stderr: {errors[-1] if errors else '(none)'}")
    return text, rc


def commit():
    """The commit that ran, and any change to tracked files outside doc/runs/."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           check=True, capture_output=True, text=True).stdout.splitlines()
    dirty = [ln[3:] for ln in dirty if not ln[3:].startswith("doc/runs/")]
    return head + (f" with uncommitted changes to {', '.join(dirty)}" if dirty else "")


def main():
    ap = argparse.ArgumentParser(description="Write doc/runs/crossing_NAME.txt from its runs")
    ap.add_argument("name")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--temp", type=float, required=True)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--rfac", type=float, required=True)
    ap.add_argument("--cfac", type=float, required=True)
    ap.add_argument("--benches", required=True, type=str.split, help="signoff benches")
    ap.add_argument("--checks", required=True, type=str.split, help="standalone checks")
    args = ap.parse_args()
    logs = ROOT / "build" / "crossings" / args.name
    out = ROOT / "build" / "signoff" / f"crossing_{args.name}"
    with open(LIMITS, "rb") as fh:
        process = {c["name"]: c["process"] for c in tomllib.load(fh)["corner"]}[args.corner]
    want = {"model": sim.MODEL_FILE[process], "temp": args.temp, "vdd": args.vdd,
            "rfac": args.rfac, "cfac": args.cfac}

    # Collect and check every run
    print(f"crossing {args.name}: collecting {logs} and {out}", file=sys.stderr)
    try:
        signoff_text, signoff_rc, missed = signoff_part(args, want, logs, out)
        checks = [check_part(args, want, logs, check) for check in args.checks]
    except Unusable as exc:
        sys.exit(f"crossing {args.name}: {exc}")

    # Write the summary
    text = [f"# Crossing {args.name}: {args.corner} transistors at {args.temp:g} C and "
            f"{args.vdd:g} V, rfac {args.rfac:g}, cfac {args.cfac:g}.",
            f"# Generated by `make crossings` (doc/crossings.py) from commit {commit()} on "
            f"{datetime.date.today().isoformat()}; do not edit.",
            "# Every run folder's header.spice shows these conditions.",
            "", "## signoff", "", *signoff_text, "", "## Standalone checks"]
    for check_text, _ in checks:
        text += ["", *check_text]
    path = RUNS / f"crossing_{args.name}.txt"
    path.write_text("\n".join(text) + "\n")
    failed = [c for c, (_, rc) in zip(args.checks, checks) if rc != 0]
    print(f"crossing {args.name}: signoff exit {signoff_rc}, rows missed: "
          f"{', '.join(missed) or 'none'}; checks failed: {', '.join(failed) or 'none'}; "
          f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
