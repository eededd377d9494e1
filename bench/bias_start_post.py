"""Bias start-up bench: the ring current's cycle means from en rising, and their settling."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
T_WAIT = 1.0e-6       # the bias wait before band search (the sequencer's; the plan had 0.5 us)
T_FINAL = 0.2e-6      # final value: mean over the run's last 0.2 us
T_DRIFT = 1e-6        # drift: straight-line slope of the cycle means over the run's last us
TAU_F = 53e3 * 300e-12  # vco_bias's main filter (16 us at tt; times rfac*cfac at a corner)
LEFT_MAX = 0.5        # % of final: the change still to come after the run (drift x TAU_F)
DECIM = 10            # reference cycles per row of bias_startup.txt
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def deck_param(deck, name):
    """A numeric .param of the run's deck, with an engineering suffix."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)([a-z]?)\s*$", deck,
                      re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SystemExit(f"bias_start post: no numeric .param {name} in the deck")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def timing(deck):
    """The deck's timing (s): reference period, edge, first reference edge, en, fast's high
    time and the run after en."""
    return {k: deck_param(deck, k) for k in ("tref", "tedge", "tref0", "ten", "tfast", "trun")}


def cycle_means(t, y, t0, n, t_ref):
    """Means of Y over N consecutive reference cycles from T0 (trapezoidal, exact bins)."""
    edges = t0 + t_ref * np.arange(n + 1)
    grid = np.union1d(t, edges)
    grid = grid[(grid >= edges[0]) & (grid <= edges[-1])]
    yg = np.interp(grid, t, y)
    cum = np.concatenate([[0.0], np.cumsum((yg[1:] + yg[:-1]) / 2 * np.diff(grid))])
    return np.diff(np.interp(edges, grid, cum)) / t_ref


def settle_time(tc, ic, final, tol):
    """First cycle end (from en) after which every cycle mean is within TOL of FINAL."""
    out = np.abs(ic / final - 1) > tol
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= tc.size:
        return None
    return float(tc[k])


def cycles(w, tm):
    """(cycle ends from en, footer and header cycle means) from the waveform W, the reference
    cycles starting on the rising reference edges from the first whole one after en."""
    t = w["time"]
    # the start must be the power-up state: vbr clamped, so the main filter holds only the
    # mirrors' leakage level (ivn ~0.13 V at tt, a footer current under 0.1 % of final)
    if abs(w["v(vbr)"][0]) > 1e-3:
        raise sim.SimError(f"start not discharged: v(vbr) = {w['v(vbr)'][0]:.4g} V at t = 0")
    k0 = int(np.ceil((tm["ten"] - tm["tref0"]) / tm["tref"]))
    c0 = tm["tref0"] + k0 * tm["tref"]
    n = int(np.floor((tm["ten"] + tm["trun"] - c0) / tm["tref"]))
    i_n = cycle_means(t, w["i(vfn)"], c0, n, tm["tref"])
    i_p = cycle_means(t, w["i(vfp)"], c0, n, tm["tref"])
    tc = c0 + tm["tref"] * np.arange(1, n + 1) - tm["ten"]
    return tc, i_n, i_p


def slope(x, y):
    """Least-squares slope of Y over X."""
    x = x - x.mean()
    return float(np.sum(x * (y - y.mean())) / np.sum(x * x))


def ivn_figures(w, tm):
    """ivn's step across fast's falling edge (uV: the charge the bypass leaves on the filter)
    and its slope over the last us (uV/us). Before the edge ivn follows the diode's ripple
    through the switch, so its value at the edge's start is carried forward on the slope of
    the 50 ps before it."""
    t, v = w["time"], w["v(ivn)"]
    t0 = tm["ten"] + tm["tfast"]
    t1 = t0 + tm["tedge"] + 50e-12
    v0, vm = np.interp([t0, t0 - 50e-12], t, v)
    before = v0 + (v0 - vm) / 50e-12 * (tm["tedge"] / 2)   # the switch opens mid-edge
    after = float(np.interp(t1, t, v))
    tail = t > tm["ten"] + tm["trun"] - T_DRIFT
    return (after - before) * 1e6, slope(t[tail], v[tail]) * 1e6 * 1e-6


def figures(tc, i_n, t_run, t_ref, tau=TAU_F):
    """(figures, failure or None) from one rail's cycle means."""
    m = max(1, int(round(T_FINAL / t_ref)))
    final = float(np.mean(i_n[-m:]))
    tail = tc > t_run - T_DRIFT
    drift = slope(tc[tail] * 1e6, i_n[tail] / final * 100)        # % of final per us
    s1 = settle_time(tc, i_n, final, 0.01)
    s01 = settle_time(tc, i_n, final, 0.001)
    # current at en + T_WAIT: the cycle mean of the cycle that holds that instant
    at = float(np.interp(T_WAIT, tc - t_ref / 2, i_n)) / final * 100
    figs = {"bias_settle_us": np.nan if s1 is None else s1 * 1e6,
            "bias_i_at_wait_pct": at,
            "bias_err_at_wait_pct": abs(at - 100),
            "bias_settle_01_us": np.nan if s01 is None else s01 * 1e6,
            "bias_drift_pct_per_us": abs(drift),
            "bias_final_ua": final * 1e6,
            "bias_drift_signed_pct_per_us": drift}
    left = drift * tau * 1e6                                     # % of final, still to come
    figs["bias_left_pct"] = left
    figs["bias_i_at_wait_inf_pct"] = at / (1 + left / 100)
    fail = None
    if abs(left) > LEFT_MAX:
        fail = f"current still drifting: {drift:.3f} % of final per us over the last us"
    return figs, fail


def write_table(path, head, tc, i_n, i_p):
    """bias_startup.txt: every DECIM cycles, the time from en (us) and the footer and header
    currents (uA, mean over them)."""
    n = (tc.size // DECIM) * DECIM
    rows = np.column_stack([tc[DECIM - 1:n:DECIM] * 1e6,
                            i_n[:n].reshape(-1, DECIM).mean(axis=1) * 1e6,
                            i_p[:n].reshape(-1, DECIM).mean(axis=1) * 1e6])
    np.savetxt(path, rows, fmt="%.6g",
               header=f"{head}: time from en (us, end of {DECIM} ref cycles), footer and "
                      "header currents (uA, mean over them)")


def all_figures(w, tm, tau):
    """Every figure of the run, and a failure or None. The ring runs on both rails: the row
    takes the worse of footer and header."""
    tc, i_n, i_p = cycles(w, tm)
    figs, fail = figures(tc, i_n, tm["trun"], tm["tref"], tau)
    head, fail_p = figures(tc, i_p, tm["trun"], tm["tref"], tau)
    figs["bias_err_footer_pct"] = figs["bias_err_at_wait_pct"]
    figs["bias_err_header_pct"] = head["bias_err_at_wait_pct"]
    figs["bias_err_at_wait_pct"] = max(figs["bias_err_footer_pct"], figs["bias_err_header_pct"])
    figs["bias_header_left_pct"] = head["bias_left_pct"]
    figs["bias_ivn_step_uv"], figs["bias_ivn_drift_uv_per_us"] = ivn_figures(w, tm)
    return figs, fail or fail_p, (tc, i_n, i_p)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = (FOLDER / (argv[0] if argv else "run.sp")).read_text()
    tm = timing(deck)
    env = os.environ
    rfac, cfac = float(env.get("SIGNOFF_RFAC", 1)), float(env.get("SIGNOFF_CFAC", 1))
    w = sim.read_wrdata(FOLDER / "bias_tran.txt", tm["ten"] + tm["trun"])
    keep = np.concatenate([[True], np.diff(w["time"]) > 0])
    w = {k: v[keep] for k, v in w.items()}
    figs, fail, (tc, i_n, i_p) = all_figures(w, tm, TAU_F * rfac * cfac)
    write_table(FOLDER / "bias_startup.txt",
                f"{env.get('SIGNOFF_CORNER', '')} {env.get('SIGNOFF_TEMP', '')} C vdd "
                f"{env.get('SIGNOFF_VDD', '')}", tc, i_n, i_p)
    (FOLDER / "bias_tran.txt").unlink()     # the raw waveform is large
    for k in ("bias_settle_us", "bias_i_at_wait_pct", "bias_err_at_wait_pct",
              "bias_err_footer_pct", "bias_err_header_pct", "bias_settle_01_us",
              "bias_drift_pct_per_us"):
        if np.isfinite(figs[k]):           # a band never reached prints nothing (and fails)
            print(f"{k} = {figs[k]:.4g}")
    with open(FOLDER / "check_bias.txt", "w") as fh:
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    if fail:
        print(f"bias_start post: {fail}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
