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


VBN = {}


def vbn(ctx):
    """The bias unit's gate voltage at 25 uA (the benches start vbn and the pump's vbl there)."""
    if ctx.corner not in VBN:
        d = ctx.includes() + f"""* bias unit
Vdd vdd 0 {ctx.vdd}
Ib vdd vbn 25u
Nbu vbn vbn 0 0 nmos_rvt nfin=4 l=40n
.control
op
print v(vbn)
.endc
.end
"""
        log = ctx.run("vbn", d)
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


def deck(ctx, dt, vc, code=32, tstop=None, preset=False, state=None, table="cp", step="2p"):
    vdd = ctx.vdd
    vb = vbn(ctx)
    tstop = tstop or (N_SETTLE + N_AVG) * T_REF
    bits = "".join(f"Vt{k} trim{k} 0 {vdd if (code >> k) & 1 else 0}\n" for k in range(6))
    nodes = {"vbl": vb, "vbq": vb, "pb1": vdd - 0.3, "vd": vc, "sp": vc, "sn": vc,
             "tp": vdd - 0.25}
    nodes.update(state or {})
    start = (f".ic v(vdd)={vdd} v(vbn)={vb} "
             + " ".join(f"v(x2.{n})={v:.6g}" for n, v in nodes.items()))
    if preset:
        out = "X3 vctrl vdd vss lpf\nVc vcs 0 0\nRc vcs vctrl 1e12\n"
        ic = "v(vctrl)=0 v(x3.vz)=0"
        pre = vdd
    else:
        out = f"Vc vctrl 0 {vc}\n"
        ic = ""
        pre = 0
    start += " " + ic
    return ctx.includes() + f"""* pfd + cp block check
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn 25u
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n
Vr ref 0 PULSE(0 {vdd} 1n 15p 15p 1n {T_REF})
Vd div 0 PULSE(0 {vdd} {1e-9 + dt} 15p 15p 1n {T_REF})
X1 ref div up upb dn dnb vdd vss pfd
{bits}Vp preset 0 {pre}
{out}X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
{start}
.options method=trap rshunt=1e12
.tran {step} {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {table}.txt v(up) v(dn) v(x2.vd) v(x2.vbq) v(vctrl) i(Vc) i(Vdd) {" ".join(f"v(x2.{n})" for n in LOOP_NODES)}
quit
.endc
.end
"""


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
            ctx.run("cp_settle", deck(ctx, 0.0, vc, code, tstop, state=state, table="cp_settle",
                                      step=step))
            w = _clean(ctx.read("cp_settle", tstop))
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
    w = _clean(ctx.read("cp_settle", tstop))
    t = w["time"]
    m = t >= (N_PRE - N_AVG) * T_REF
    q = np.trapezoid(w["i(Vc)"][m], t[m]) / N_AVG
    return q, _widths(ctx, t, w, (N_PRE - 1) * T_REF)


def charge(ctx, dt, vc, code=32, pre=N_PRE, until=None):
    """Mean charge into vctrl per reference cycle, and the up/dn widths of the last cycle, from
    the state of a PRE-cycle settling run (chained runs with UNTIL, see settled())."""
    tstop = (N_SETTLE + N_AVG) * T_REF
    ctx.run("cp", deck(ctx, dt, vc, code, state=settled(ctx, vc, code, pre, until)))
    w = _clean(ctx.read("cp", tstop))
    t = w["time"]
    m = t >= N_SETTLE * T_REF
    q = np.trapezoid(w["i(Vc)"][m], t[m]) / N_AVG       # the pump's current flows into Vc
    p = -np.trapezoid(w["i(Vdd)"][m], t[m]) / (t[m][-1] - t[m][0]) * ctx.vdd
    p -= 25e-6 * ctx.vdd                                  # the bias unit's current
    return q, _widths(ctx, t, w, (N_SETTLE + N_AVG - 1) * T_REF), p


def trim_current(ctx, code, vc=0.35):
    """Current into vctrl from the trim DAC with up = dn = 0 (the idle state), after settling."""
    vdd = ctx.vdd
    vb = vbn(ctx)
    bits = "".join(f"Vt{k} trim{k} 0 {vdd if (code >> k) & 1 else 0}\n" for k in range(6))
    d = ctx.includes() + f"""* cp trim check
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn 25u
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n
Vu up 0 0
Vub upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
{bits}Vp preset 0 0
Vc vctrl 0 {vc}
X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
.ic v(vdd)={vdd} v(vbn)={vb} v(x2.vbl)={vb} v(x2.vbq)={vb} v(x2.pb1)={vdd - 0.3} v(x2.vd)={vc} v(x2.tp)={vdd - 0.25}
.options method=trap rshunt=1e12
.tran 5p 60n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata trim.txt i(Vc)
quit
.endc
.end
"""
    ctx.run("trim", d)
    w = _clean(ctx.read("trim", 60e-9))
    t = w["time"]
    m = t > 50e-9
    return np.mean(w["i(Vc)"][m])


def preset_settle(ctx, tstop=3e-6):
    """Preset from an empty filter (vctrl = vz = 0), pfd idle: final vctrl and the time to come
    within 5 mV of it."""
    vdd = ctx.vdd
    bits = "".join(f"Vt{k} trim{k} 0 {vdd if (32 >> k) & 1 else 0}\n" for k in range(6))
    d = ctx.includes() + f"""* cp preset check
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn 25u
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n
Vr ref 0 0
Vd div 0 0
X1 ref div up upb dn dnb vdd vss pfd
{bits}Vp preset 0 {vdd}
X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
X3 vctrl vdd vss lpf
.ic v(vdd)={vdd} v(vbn)=0.45 v(vctrl)=0 v(x3.vz)=0
.options method=trap rshunt=1e12
.tran 10p {tstop} 0 2n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(vctrl) i(Vdd)
quit
.endc
.end
"""
    ctx.run("preset", d)
    w = _clean(ctx.read("preset", tstop))
    t, v = w["time"], w["v(vctrl)"]
    out = np.abs(v - v[-1]) > 5e-3
    t5 = t[np.nonzero(out)[0][-1] + 1] if out.any() else 0.0
    p = -np.mean(w["i(Vdd)"][t > tstop / 2]) * vdd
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
                                                 N_PRE, PRE_TOL)]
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
