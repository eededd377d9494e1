#!/usr/bin/env python3
"""Ring bias start-up check: bias, vco_bias and track from en rising."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

CELLS = ["bias", "vco_bias", "track"]
F_REF = 250e6
T_REF = 1 / F_REF
T_EDGE = 20e-12       # reference and en edges
T_REF0 = 2e-9         # first rising reference edge
T_EN = 10e-9          # en rises here
T_WAIT = 1.0e-6       # the bias wait before band search (the sequencer's; the plan had 0.5 us)
T_FAST = T_WAIT - 50e-9  # fast high from en for this long: the bypass opens before the wait ends
T_RUN = 3e-6          # run after en: the opening, then 2 us of the main filter holding the value
STEP = 200e-12        # max step: over the first us the same currents as 20 ps to 1e-6, at 1/5
#                       of the CPU (the LTE control still takes short steps at the ref edges)
T_FINAL = 0.2e-6      # final value: mean over the run's last 0.2 us
T_DRIFT = 1e-6        # drift: straight-line slope of the cycle means over the run's last us
TAU_F = 53e3 * 300e-12  # vco_bias's main filter (16 us at tt; times rfac*cfac at a corner)
LEFT_MAX = 0.5        # % of final: the change still to come after the run (drift x TAU_F)
DECIM = 10            # reference cycles per row of bias_startup.txt
RETRIES = []          # runs made again with gear (printed as step_retries)


def deck(ctx, t_run=T_RUN, step=STEP, name="bias_tran", method="trap"):
    vdd = ctx.vdd
    tstop = T_EN + t_run
    high = T_REF / 2 - T_EDGE
    return f"""KREST bias start-up check: bias, vco_bias and track from en rising
{ctx.includes()}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 {T_EN:.4g} 0 {T_EN + T_EDGE:.4g} {vdd})
Vfast fast 0 pwl(0 0 {T_EN:.4g} 0 {T_EN + T_EDGE:.4g} {vdd}
+ {T_EN + T_FAST:.4g} {vdd} {T_EN + T_FAST + T_EDGE:.4g} 0)
Vhold hold 0 {vdd}
Vref ref 0 pulse(0 {vdd} {T_REF0:.4g} {T_EDGE:.4g} {T_EDGE:.4g} {high:.4g} {T_REF:.4g})
Vctrl vctrl 0 {vdd / 2}
Xbias en ref vbr vdd vss bias
Xtrack vctrl hold vtr vdd vss track
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc fast vdd vss vco_bias

* ring stand-in: one stage's main and fine starvers, drains held at vdd/2
Vmid mid 0 {vdd / 2}
Vfn mid dn 0
Nfoot dn ivn vss vss nmos_lvt nfin=2448 l=40n
Nfine dn fvn vss vss nmos_lvt nfin=432 l=40n
Vfp dp mid 0
Nhead dp ivp vdd vdd pmos_lvt nfin=2652 l=40n
Nhfin dp fvp vdd vdd pmos_slvt nfin=1200 l=40n
.save i(vfn) i(vfp) v(en) v(fast) v(vbr) v(ivn) v(ivp) v(vtr)
.options method={method}
.tran {step:.3g} {tstop:.6g} 0 {step:.3g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vfn) i(vfp) v(en) v(fast) v(vbr) v(ivn) v(ivp) v(vtr)
quit
.endc
.end
"""


def cycle_means(t, y, t0, n):
    """Means of Y over N consecutive reference cycles from T0 (trapezoidal, exact bins)."""
    edges = t0 + T_REF * np.arange(n + 1)
    grid = np.union1d(t, edges)
    grid = grid[(grid >= edges[0]) & (grid <= edges[-1])]
    yg = np.interp(grid, t, y)
    cum = np.concatenate([[0.0], np.cumsum((yg[1:] + yg[:-1]) / 2 * np.diff(grid))])
    return np.diff(np.interp(edges, grid, cum)) / T_REF


def settle_time(tc, ic, final, tol):
    """First cycle end (from en) after which every cycle mean is within TOL of FINAL."""
    out = np.abs(ic / final - 1) > tol
    if not out.any():
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= tc.size:
        return None
    return float(tc[k])


def simulate(ctx, t_run=T_RUN, step=STEP, name="bias_tran", method="trap"):
    """Run the start-up; return (t from en, footer and header cycle means, raw waveform)."""
    ctx.run(name, deck(ctx, t_run, step, name, method))
    w = ctx.read(name, T_EN + t_run)
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    w = {k: v[keep] for k, v in w.items()}
    t = w["time"]
    # the start must be the power-up state: vbr clamped, so the main filter holds only the
    # mirrors' leakage level (ivn ~0.13 V at tt, a footer current under 0.1 % of final)
    if abs(w["v(vbr)"][0]) > 1e-3:
        raise sim.SimError(f"start not discharged: v(vbr) = {w['v(vbr)'][0]:.4g} V at t = 0")
    # first whole reference cycle after en: cycles start on the rising reference edges
    k0 = int(np.ceil((T_EN - T_REF0) / T_REF))
    c0 = T_REF0 + k0 * T_REF
    n = int(np.floor((T_EN + t_run - c0) / T_REF))
    i_n = cycle_means(t, w["i(vfn)"], c0, n)
    i_p = cycle_means(t, w["i(vfp)"], c0, n)
    tc = c0 + T_REF * np.arange(1, n + 1) - T_EN      # cycle ends, from en
    return tc, i_n, i_p, w


def slope(x, y):
    """Least-squares slope of Y over X."""
    x = x - x.mean()
    return float(np.sum(x * (y - y.mean())) / np.sum(x * x))


def ivn_figures(w, t_run=T_RUN):
    """ivn's step across fast's falling edge (uV: the charge the bypass leaves on the filter)
    and its slope over the last us (uV/us). Before the edge ivn follows the diode's ripple
    through the switch, so its value at the edge's start is carried forward on the slope of
    the 50 ps before it."""
    t, v = w["time"], w["v(ivn)"]
    t0 = T_EN + T_FAST
    t1 = t0 + T_EDGE + 50e-12
    v0, vm = np.interp([t0, t0 - 50e-12], t, v)
    before = v0 + (v0 - vm) / 50e-12 * (T_EDGE / 2)   # the switch opens mid-edge
    after = float(np.interp(t1, t, v))
    tail = t > T_EN + t_run - T_DRIFT
    return (after - before) * 1e6, slope(t[tail], v[tail]) * 1e6 * 1e-6


def figures(tc, i_n, t_run=T_RUN, tau=TAU_F):
    """(figures, failure or None) from the footer's cycle means."""
    m = max(1, int(round(T_FINAL / T_REF)))
    final = float(np.mean(i_n[-m:]))
    tail = tc > t_run - T_DRIFT
    drift = slope(tc[tail] * 1e6, i_n[tail] / final * 100)        # % of final per us
    s1 = settle_time(tc, i_n, final, 0.01)
    s01 = settle_time(tc, i_n, final, 0.001)
    # current at en + T_WAIT: the cycle mean of the cycle that holds that instant
    at = float(np.interp(T_WAIT, tc - T_REF / 2, i_n)) / final * 100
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
        fail = f"footer current still drifting: {drift:.3f} % of final per us over the last us"
    return figs, fail


def write_table(ctx, tc, i_n, i_p):
    n = (tc.size // DECIM) * DECIM
    rows = np.column_stack([tc[DECIM - 1:n:DECIM] * 1e6,
                            i_n[:n].reshape(-1, DECIM).mean(axis=1) * 1e6,
                            i_p[:n].reshape(-1, DECIM).mean(axis=1) * 1e6])
    np.savetxt(ctx.dir / "bias_startup.txt", rows, fmt="%.6g",
               header=f"{ctx.corner} {ctx.temp:g} C vdd {ctx.vdd}: time from en (us, end of "
                      f"{DECIM} ref cycles), footer and header currents (uA, mean over them)")


def main():
    ctx = sim.context("check_bias", CELLS)
    t_run = T_RUN
    # ngspice can stop on "timestep too small" just after fast's falling edge (ff -40 C, at
    # any trap step): run it again with gear, then gear with half the maximum step
    tries = (("trap", STEP), ("gear", STEP), ("gear", STEP / 2))
    for k, (method, step) in enumerate(tries):
        try:
            tc, i_n, i_p, w = simulate(ctx, t_run, step, method=method)
            break
        except sim.SimError as exc:
            if "timestep too small" not in str(exc).lower() or k == len(tries) - 1:
                print(f"check_bias failed: {exc}", file=sys.stderr)
                return 1
            RETRIES.append(k)
            with open(ctx.dir / "retries.log", "a") as fh:
                fh.write(f"{exc}; again with {tries[k + 1]}\n")
            print(f"check_bias: the {method} run ended early (retries.log); again with "
                  f"{tries[k + 1][0]}, step {tries[k + 1][1] * 1e12:.0f} ps", file=sys.stderr)
    write_table(ctx, tc, i_n, i_p)
    tau = TAU_F * ctx.params.get("rfac", 1.0) * ctx.params.get("cfac", 1.0)
    figs, fail = figures(tc, i_n, t_run, tau)
    # the ring runs on both rails: the row takes the worse of footer and header
    head, fail_p = figures(tc, i_p, t_run, tau)
    figs["bias_err_footer_pct"] = figs["bias_err_at_wait_pct"]
    figs["bias_err_header_pct"] = head["bias_err_at_wait_pct"]
    figs["bias_err_at_wait_pct"] = max(figs["bias_err_footer_pct"], figs["bias_err_header_pct"])
    figs["bias_header_left_pct"] = head["bias_left_pct"]
    fail = fail or fail_p
    figs["bias_ivn_step_uv"], figs["bias_ivn_drift_uv_per_us"] = ivn_figures(w, t_run)
    (ctx.dir / "bias_tran.txt").unlink(missing_ok=True)     # the raw waveform is large
    for k in ("bias_settle_us", "bias_i_at_wait_pct", "bias_err_at_wait_pct",
              "bias_err_footer_pct", "bias_err_header_pct", "bias_settle_01_us",
              "bias_drift_pct_per_us"):
        if np.isfinite(figs[k]):           # a band never reached prints nothing (and fails)
            print(f"{k} = {figs[k]:.4g}")
    print(f"step_retries = {len(RETRIES)}")
    print(f"cpu_s = {sim.cpu_s():.1f}")
    with open(ctx.dir / "check_bias.txt", "w") as fh:
        for k, v in figs.items():
            fh.write(f"{k} = {v:.6g}\n")
    if fail:
        print(f"check_bias failed: {fail}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
