#!/usr/bin/env python3
"""Behavioural KREST loop around the real logic, through d_cosim."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "cosim"))
import build as cosim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 250e6
T_REF = 1 / F_REF
N_WORD, F_WORD = 24, 16384
F0 = (N_WORD + F_WORD / 65536) * F_REF   # 6.0625 GHz at v0
V0 = 0.35              # vctrl of f0
KVF = 0.7              # Kv/f, 1/V
LSB = 0.8e-12          # DTC step
ICP = 150e-6
R1, C1, C2 = 820, 220e-12, 13.6e-12
PULSE_W = 1e-9         # reference pulse into the DTC
T_RAMP = 10e-12        # dref ramp
CK_RAMP = 0.05         # ck ramp, share of a cycle (8 ps)
RESET_NS = 10          # reset release
T_STOP = 1.3e-6        # about 300 reference cycles after preset falls
T_WIN = 0.5e-6         # measurement window at the end
MAX_STEP = "2p"
G_TRUE = round(1 / F0 / LSB * 128)      # 9.7 fixed point


def deck(ctx, vvp, table):
    vdd = ctx.vdd
    bits = lambda pre, n: " ".join(f"{pre}{i}" for i in reversed(range(n)))  # MSB first
    code = "+".join(f"{2**i}*v(ad{i})" for i in range(9))
    nets = {"clk": "dref_clk", "rst_n": "drst", "bb": "dbb", "div": "ddiv", "preset": "dpre",
            "lock": "dlock", "cal_done": "dcald", "cal_fail": "dcalf", "out": "dout",
            "bfast": "dbfast", "hold": "dhold_l"}
    logic = cosim.logic_lines(vvp, inputs=nets, outputs=nets)
    return f"""krest behavioural loop, logic in d_cosim
{ctx.includes()}
.func wrap(x, per) = {{x - per*floor(x/per)}}
.func trap(x, w, tr) = {{max(0, min(1, min(x/tr, (w + tr - x)/tr)))}}

* reference 250 MHz (the logic's clock) and reset
vref ref 0 pulse(0 {vdd} 0 5p 5p {T_REF/2 - 5e-12} {T_REF})
vrst rstv 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.01}n {vdd})

* VCO: excess phase (cycles) on cphx; ck a trapezoid of frac(f0*t + phase)
cphx phx 0 1e-9
rphx phx 0 1e15
bphx 0 phx i={{1e-9*{F0}*{KVF}*(v(vctrl) - {V0})}}
bck ck 0 v={{{vdd}*trap(wrap({F0}*time + v(phx), 1), {0.5 - CK_RAMP}, {CK_RAMP})}}

* divider /(16 + p), p latched on its own output edge; div's rising edge is ck's
ammd [dck dref_clk dcpen {bits('p', 4)}] [den dhold] mmd
.model mmd d_cosim simulation="./mmd_model.so" delay=1e-12 irreversible=2
bdiv div 0 v={{max(v(aen)*v(ck)/{vdd}, v(ahold))}}

* pulse + DTC: the reference's 1 ns pulse delayed by d*LSB
bvd vd 0 v={{{code}}}
bdref dref 0 v={{{vdd}*trap(wrap(time - v(vd)*{LSB}, {T_REF}), {PULSE_W}, {T_RAMP})}}

* tri-state PFD with a 30 ps reset delay, pump, filter
aupff dhi ddref dlo dpfdrst dup nup ff
adnff dhi ddiv dlo dpfdrst ddn ndn ff
arst [dup ddn] dpfdrst and_rst
bcp 0 vctrl i={{{ICP}*(v(aup) - v(adn))*v(acpen)}}
r1 vctrl c1n {{{R1}*rfac}}
c1 c1n 0 {{{C1}*cfac}}
c2 vctrl 0 {{{C2}*cfac}}

* BBPD: div sampled at dref
abb ddiv ddref dlo dlo dbb nbb ff

* the logic; the pump runs when preset falls
{logic}apreinv dpre dcpen inv
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* bridges
aadc [ref rstv ck div dref] [dref_clk drst dck ddiv ddref] adcb
adacd [{bits('d', 9)}] [{bits('ad', 9)}] dac1
adacc [den dhold] [aen ahold] dacv
adacp [dup ddn dcpen] [aup adn acpen] dac1
ahi dhi pullup
alo dlo pulldown
.model adcb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2e-12 t_fall=2e-12)
.model dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=2e-12 t_fall=2e-12)
.model ff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_rst d_and(rise_delay=30e-12 fall_delay=1e-12)
.model pullup d_pullup
.model pulldown d_pulldown

.ic v(vctrl)={V0} v(c1n)={V0} v(phx)=0
.options method=trap
.control
save v(dref) v(div) v(vctrl) v(c1n) v(phx)
tran 1p {T_STOP} 0 {MAX_STEP}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {table}.txt v(dref) v(div) v(vctrl) v(c1n) v(phx)
quit
.endc
.end
"""


def run_case(ctx, name, g_word):
    cosim.logic_image(ctx.dir, name, N_WORD=N_WORD, F_WORD=F_WORD, G_WORD=g_word, BAND=0,
                      TRIM=32, GEAR=4, CTRL=cosim.CTRL_RESUME)
    before = sim.cpu_s()
    ctx.run(name, deck(ctx, f"{name}.vvp", name))
    cpu = sim.cpu_s() - before
    w = ctx.read(name, T_STOP)
    # d_cosim's timestep truncations can leave repeated time points: keep the last of each.
    keep = np.r_[np.diff(w["time"]) > 0, True]
    w = {k: v[keep] for k, v in w.items()}
    t, vdd = w["time"], ctx.vdd
    t0 = T_STOP - T_WIN
    ref = meas.edges(t, w["v(dref)"], vdd / 2)
    div = meas.edges(t, w["v(div)"], vdd / 2)
    ref = ref[ref >= t0]
    err = meas.pd_error(ref, div, T_REF)
    divw = div[div >= t0]
    vctrl = w["v(vctrl)"][t >= t0]
    phx, tw = w["v(phx)"][t >= t0], t[t >= t0]
    period = 65536 // math.gcd(F_WORD, 65536)
    span = (divw.size - 1) // period * period
    return {
        "rms_ps": meas.rms_about_mean(err) * 1e12,
        "mean_ps": float(np.mean(err)) * 1e12,
        "pp_ps": float(np.ptp(err)) * 1e12,
        # over whole periods of the fractional pattern, which moves the div edges
        "fdiv_mhz": span / (divw[span] - divw[0]) / 1e6,
        # the VCO's mean frequency from its integrated excess phase
        "fvco_ghz": (F0 + (phx[-1] - phx[0]) / (tw[-1] - tw[0])) / 1e9,
        "vctrl_v": float(np.mean(vctrl)),
        "cpu_s": cpu,
    }


def main():
    ctx = sim.context("behav_loop", [])
    cosim.mmd_model(ctx.dir)
    on = run_case(ctx, "dtc_on", G_TRUE)
    off = run_case(ctx, "dtc_off", 0)
    print(f"g_word = {G_TRUE}")
    for tag, r in (("dtc_on", on), ("dtc_off", off)):
        print(f"pd_err_rms_{tag}_ps = {r['rms_ps']:.4g}")
        print(f"pd_err_mean_{tag}_ps = {r['mean_ps']:.4g}")
        print(f"pd_err_pp_{tag}_ps = {r['pp_ps']:.4g}")
        print(f"fdiv_{tag}_mhz = {r['fdiv_mhz']:.7g}")
        print(f"fvco_{tag}_ghz = {r['fvco_ghz']:.7g}")
        print(f"vctrl_{tag}_v = {r['vctrl_v']:.5g}")
        print(f"ngspice_cpu_{tag}_s = {r['cpu_s']:.4g}")
    print(f"cpu_s = {sim.cpu_s():.4g}")


if __name__ == "__main__":
    main()
