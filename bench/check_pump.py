"""Block check of the phase detector and charge pump."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim   # noqa: E402

T_REF = 4e-9
N_SETTLE = 12          # reference cycles for the dummy loop to settle (~25 ns)
N_AVG = 3              # cycles averaged
EDGE = 0.20            # the control window is EDGE ... vdd - EDGE


def _clean(w):
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return {k: v[keep] for k, v in w.items()}


I_UNIT = 25e-6         # A, the bias unit's current in every deck of the pump (iunit)
VBN = {}


def exact(x):
    """X for a deck's .param, every digit kept."""
    return repr(float(x))


def vbn(ctx):
    """The bias unit's gate voltage at I_UNIT (the benches start vbn and the pump's vbl there):
    bench/pump_vbn.sp."""
    if ctx.corner not in VBN:
        log = ctx.run_deck("vbn", "pump_vbn", iunit=exact(I_UNIT))
        VBN[ctx.corner] = float(log.split("v(vbn) = ")[1].split()[0])
    return VBN[ctx.corner]


# the dummy loop's nodes, started from a settled run at each vctrl (see settled())
LOOP_NODES = ("vbq", "cz", "vd", "sp", "sn", "pb1", "vbl", "tp", "at", "ad")
SETTLED = {}
PRE_USED = {}          # settling cycles each start state took
N_PRE = 40             # reference cycles of the settling run
PRE_TOL = 0.1e-3       # the check's settling: chained runs until no node moves this much in one
PRE_RUNS = 10          # chained settling runs at most
SETTLE_STEP = "5p"     # settling runs: their end state only starts the 2 ps charge runs


def deck(ctx, dt, vc, code=32, tstop=None, state=None, step="2p"):
    """The .params of bench/pump.sp: div DT after ref, vctrl held at VC, trim CODE, the dummy
    loop started from STATE (a settled run's node voltages, 6 digits) or the deck's own start."""
    params = {"dt": exact(dt), "vc": exact(vc), "code": code,
              "tstop": exact(tstop or (N_SETTLE + N_AVG) * T_REF), "step": step,
              "iunit": exact(I_UNIT), "vbn": exact(vbn(ctx))}
    for n, v in (state or {}).items():
        params[f"ic_{n}"] = f"{v:.6g}"
    return params


def run(ctx, tag, **params):
    """bench/pump.sp as TAG with PARAMS (see deck()): its table, repeated time points dropped."""
    ctx.run_deck(tag, "pump", **params)
    return _clean(ctx.read("pump", float(params["tstop"])))


def settled(ctx, vc, code=32, cycles=N_PRE, until=None, step=SETTLE_STEP):
    """The dummy loop's node voltages after CYCLES cycles at dt = 0 and VCTRL = VC: the start of
    every run at that vctrl. From the default start it settles in some 25 ns at tt but not
    within the runs' N_SETTLE cycles at ss. With UNTIL (V), runs of CYCLES cycles are chained,
    each from the last one's end, until no node moves by UNTIL over one: at ss and 0.2 V the
    loop's slowest part takes some 90 ns to fall by e, and one run of 40 cycles leaves the
    mismatch there 1.2 points off. STEP is the runs' time step."""
    key = (ctx.corner, ctx.vdd, ctx.temp, round(vc, 5), code, cycles, until, step)
    fine = key[:-1] + ("2p",)
    if fine in SETTLED:                # a 2 ps settling run (settled_charge) serves as well
        return SETTLED[fine]
    if key not in SETTLED:
        tstop = cycles * T_REF
        state, moved = None, None
        for runs in range(1, (PRE_RUNS if until else 1) + 1):
            w = run(ctx, "pump_settle", **deck(ctx, 0.0, vc, code, tstop, state=state, step=step))
            new = {n: float(w[f"v(x2.{n})"][-1]) for n in LOOP_NODES}
            if state is not None:
                moved = max(abs(new[n] - state[n]) for n in LOOP_NODES)
            state = new
            if until is None or (moved is not None and moved < until):
                break
        else:
            raise sim.SimError(f"the dummy loop at vctrl {vc:.3f} V still moves {moved * 1e3:.3f} mV "
                               f"in {cycles} cycles after {PRE_RUNS} settling runs")
        SETTLED[key] = state
        PRE_USED[key] = cycles * runs
    return SETTLED[key]


def _widths(ctx, t, w, after):
    """The up and dn widths of the first pulses after AFTER."""
    h = ctx.vdd / 2
    widths = []
    for n in ("v(up)", "v(dn)"):
        r = meas.edges(t, w[n], h, True)
        f = meas.edges(t, w[n], h, False)
        r = r[r > after]
        f = f[f > r[0]]
        widths.append(f[0] - r[0])
    return widths


def settled_charge(ctx, vc, code=32):
    """The settling run at VC made now and read as the charge run at dt = 0 as well: the mean
    charge into vctrl per cycle over its last N_AVG cycles and the up/dn widths of its last
    cycle."""
    if (ctx.corner, ctx.vdd, ctx.temp, round(vc, 5), code, N_PRE, None, "2p") in SETTLED:
        raise sim.SimError("settled_charge: the settling run at this vctrl was made earlier; "
                           "its table may be overwritten")
    settled(ctx, vc, code, step="2p")
    tstop = N_PRE * T_REF
    w = _clean(ctx.read("pump", tstop))
    t = w["time"]
    m = t >= (N_PRE - N_AVG) * T_REF
    q = np.trapezoid(w["i(Vc)"][m], t[m]) / N_AVG
    return q, _widths(ctx, t, w, (N_PRE - 1) * T_REF)


def charge(ctx, dt, vc, code=32, pre=N_PRE, until=None):
    """Mean charge into vctrl per reference cycle, and the up/dn widths of the last cycle, from
    the state of a PRE-cycle settling run (chained runs with UNTIL, see settled())."""
    w = run(ctx, "pump", **deck(ctx, dt, vc, code, state=settled(ctx, vc, code, pre, until)))
    t = w["time"]
    m = t >= N_SETTLE * T_REF
    q = np.trapezoid(w["i(Vc)"][m], t[m]) / N_AVG       # the pump's current flows into Vc
    p = -np.trapezoid(w["i(Vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * ctx.vdd
    p -= I_UNIT * ctx.vdd                                 # the bias unit's current
    return q, _widths(ctx, t, w, (N_SETTLE + N_AVG - 1) * T_REF), p


def trim_current(ctx, code, vc=0.35):
    """Current into vctrl from the trim DAC with up = dn = 0 (the idle state), after settling:
    bench/pump_trim.sp."""
    ctx.run_deck("trim", "pump_trim", vc=exact(vc), code=code, iunit=exact(I_UNIT),
                 vbn=exact(vbn(ctx)))
    w = _clean(ctx.read("pump_trim", 60e-9))
    t = w["time"]
    m = t > 50e-9
    return np.mean(w["i(Vc)"][m])


def preset_settle(ctx, tstop=3e-6):
    """Preset from an empty filter (vctrl = vz = 0), pfd idle: final vctrl and the time to come
    within 5 mV of it (bench/pump_preset.sp)."""
    ctx.run_deck("preset", "pump_preset", tstop=exact(tstop), iunit=exact(I_UNIT))
    w = _clean(ctx.read("pump_preset", tstop))
    t, v = w["time"], w["v(vctrl)"]
    out = np.abs(v - v[-1]) > 5e-3
    t5 = t[np.nonzero(out)[0][-1] + 1] if out.any() else 0.0
    p = -np.mean(w["i(Vdd)"][t > tstop / 2]) * ctx.vdd
    return v[-1], t5, p


def main():
    ctx = sim.context("check_pump", ["pfd", "cp", "lpf"])
    out = {}
    q = {}
    lo, mid, hi = EDGE, ctx.vdd / 2, ctx.vdd - EDGE
    for vc in (lo, mid, hi):
        print(f"pump at vctrl {vc:.3f} V", file=sys.stderr)
        dts = ((-200e-12, -20e-12, -2e-12, 0.0, 2e-12, 20e-12, 200e-12) if vc == mid
               else (-20e-12, 0.0, 20e-12))
        for dt in dts:
            q[(vc, dt)], wid, p = charge(ctx, dt, vc, until=PRE_TOL)
            if vc == mid and abs(dt) != 2e-12:
                tag = f"{dt * 1e12:+.0f}".replace("+", "p").replace("-", "m")
                out[f"pfd_up_ps_{tag}"] = wid[0] * 1e12
                out[f"pfd_dn_ps_{tag}"] = wid[1] * 1e12
                if dt == 0.0:
                    out["pfd_min_ps"] = min(wid) * 1e12
                    out["pfdcp_power_uw"] = p * 1e6
        # the pump's currents from the charge slope over the lock's range (|dt| <= 20 ps)
        iup = (q[(vc, 20e-12)] - q[(vc, 0.0)]) / 20e-12
        idn = (q[(vc, 0.0)] - q[(vc, -20e-12)]) / 20e-12
        v = {lo: "lo", mid: "mid", hi: "hi"}[vc]
        out[f"cp_settle_cycles_{v}"] = PRE_USED[(ctx.corner, ctx.vdd, ctx.temp, round(vc, 5), 32,
                                                 N_PRE, PRE_TOL, SETTLE_STEP)]
        out[f"cp_iup_ua_{v}"] = iup * 1e6
        out[f"cp_idn_ua_{v}"] = idn * 1e6
        out[f"cp_mismatch_pct_{v}"] = (iup - idn) / (0.5 * (iup + idn)) * 100
        out[f"cp_offset_ps_{v}"] = -q[(vc, 0.0)] / (0.5 * (iup + idn)) * 1e12
    # dead zone: the charge slope over +-2 ps against the one over +-20 ps, at mid-window
    out["cp_gain_2ps_pct"] = ((q[(mid, 2e-12)] - q[(mid, -2e-12)]) / 4e-12
                              / ((q[(mid, 20e-12)] - q[(mid, -20e-12)]) / 40e-12) * 100)
    # large-signal currents (acquisition): dt = +-200 ps at mid-window
    out["cp_iup_ua_mid_200ps"] = (q[(mid, 200e-12)] - q[(mid, 0.0)]) / 200e-12 * 1e6
    out["cp_idn_ua_mid_200ps"] = (q[(mid, 0.0)] - q[(mid, -200e-12)]) / 200e-12 * 1e6
    out["cp_mismatch_pct_worst"] = max((out[f"cp_mismatch_pct_{v}"] for v in ("lo", "mid", "hi")),
                                       key=abs)
    i32, i33, i0, i63 = (trim_current(ctx, c, mid) for c in (32, 33, 0, 63))
    out["cp_trim_zero_na"] = i32 * 1e9
    out["cp_trim_lsb_na"] = (i33 - i32) * 1e9
    out["cp_trim_fs_ua"] = 0.5 * (i63 - i0) * 1e6
    out["vbn_v"] = vbn(ctx)
    out["cp_preset_v"], t5, p = preset_settle(ctx)
    out["cp_preset_settle_ns"] = t5 * 1e9
    out["cp_preset_power_uw"] = p * 1e6
    for k in sorted(out):
        print(f"{k} = {out[k]:.4g}")
    print(f"cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
