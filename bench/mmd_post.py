"""MMD bench: the divided cycles, delay, power and div's high time from the deck's cases."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_mmd  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
CASES = (("f7g", "mmd_case.txt"), ("fmax", "mmd_fmax.txt"))


def deck_count(deck, name, default):
    """An integer .param of the run's deck, or DEFAULT where it has none."""
    found = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\d+)\s*$", deck)
    return int(found.group(1)) if found else default


def cases(folder, process):
    """The cases the deck ran: the 7 GHz case, and at the fast process the case at 1.2 x fabs
    (without a process given, whichever the folder holds)."""
    names = [CASES[0]]
    if process == "ff" or (process is None and (folder / CASES[1][1]).exists()):
        names.append(CASES[1])
    return names


def summary(results):
    """The bench's figures from {case: results}: lines 'name = value'."""
    ok = sum(r["ok"] for r in results.values())
    bad = sum(r["bad"] for r in results.values())
    lines = [f"mmd_cycles_ok = {ok}", f"mmd_cycles_bad = {bad}"]
    if "f7g" in results:
        lines += [f"mmd_delay_ps = {results['f7g']['delay'] * 1e12:.2f}",
                  f"mmd_power_uw = {results['f7g']['power'] * 1e6:.2f}"]
    if results:
        lines.append(f"mmd_div_high_min = {min(r['high'] for r in results.values()):.2f}")
    return lines


def main():
    process = os.environ.get("SIGNOFF_PROCESS")
    run = FOLDER / "run.sp"
    n_check = deck_count(run.read_text(), "ncheck", check_mmd.N_CHECK) if run.exists() \
        else check_mmd.N_CHECK
    where = (f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {os.environ.get('SIGNOFF_VDD', '?')}, "
             f"{float(os.environ.get('SIGNOFF_TEMP', 'nan')):g} C")
    results, failed = {}, False
    for name, data in cases(FOLDER, process):
        try:
            w = sim.read_wrdata(FOLDER / data)
            vdd = float(w["v(ck)"].max())          # the ideal clock swings rail to rail
            f_ck = check_mmd.clock_frequency(w["time"], w["v(ck)"], vdd)
            if w["time"][-1] < check_mmd.tstop(f_ck, n_check) * (1 - 1e-6):
                raise sim.SimError(f"{data}: the transient stopped at {w['time'][-1]:.4g} s")
            res, rows = check_mmd.measure(w, f_ck, vdd, name)
        except (sim.SimError, meas.MeasError) as exc:
            print(f"mmd post: {name}: {exc}", file=sys.stderr)
            failed = True
            continue
        check_mmd.write_ratios(FOLDER / f"mmd_ratios_{name}.txt", name, f_ck, where, rows)
        results[name] = res
        if res["n"] < n_check:
            print(f"mmd post: {name}: {res['n']} cycles checked of {n_check}", file=sys.stderr)
            failed = True
    print("\n".join(summary(results)))
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
