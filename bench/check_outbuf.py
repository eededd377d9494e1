"""Output path block check: outbuf into spine_drv."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim   # noqa: E402

TR = 18e-12
N_CYC = 40       # cycles run; the last half measured


def duty(t, v, level, t0):
    r = meas.edges(t, v, level, True)
    f = meas.edges(t, v, level, False)
    r = r[r > t0]
    f = f[f > r[0]]
    n = min(r.size - 1, f.size)
    if n < 3:
        raise meas.MeasError("too few cycles to measure a duty cycle")
    return float(np.mean((f[:n] - r[:n]) / (r[1:n + 1] - r[:n])))


def run(ctx, freq, din=0.5):
    vdd = ctx.vdd
    per = 1.0 / freq
    tstop = N_CYC * per
    deck = ctx.includes() + f"""* outbuf + spine_drv block check
Vdd vdd 0 {vdd}
Vsp vdds 0 {vdd}
Vss vss 0 0
Vin in 0 PULSE(0 {vdd} 0 {TR} {TR} {din * per - TR} {per})
X1 in ob vdd vss outbuf
X2 ob clk_out vdds vss spine_drv
.ic v(vdd)={vdd} v(vdds)={vdd}
.options method=trap rshunt=1e12
.tran 0.5p {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata ob.txt v(ob) v(clk_out) i(Vdd) i(Vsp)
quit
.endc
.end
"""
    ctx.run("ob", deck)
    w = ctx.read("ob", tstop)
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    w = {k: v[keep] for k, v in w.items()}
    t = w["time"]
    t0 = tstop / 2
    m = t >= t0
    pw = [-np.trapezoid(w[n][m], t[m]) / (t[m][-1] - t[m][0]) * vdd for n in ("i(Vdd)", "i(Vsp)")]
    return duty(t, w["v(ob)"], vdd / 2, t0), duty(t, w["v(clk_out)"], vdd / 2, t0), pw


def main():
    ctx = sim.context("check_outbuf", ["outbuf", "spine_drv"])
    out = {}
    for f in (4.0e9, 6.0625e9, 7.0e9):
        tag = f"{f / 1e6:.0f}"
        d_ob, d_clk, pw = run(ctx, f)
        out[f"ob_duty_pct_{tag}"] = d_ob * 100
        out[f"clk_duty_pct_{tag}"] = d_clk * 100
        if f == 6.0625e9:
            out["ob_power_uw_6062"] = pw[0] * 1e6
            out["spine_power_uw_6062"] = pw[1] * 1e6
    for din in (0.45, 0.55):
        _, d_clk, _ = run(ctx, 6.0625e9, din)
        out[f"clk_duty_pct_6062_in{din * 100:.0f}"] = d_clk * 100
    for k in sorted(out):
        print(f"{k} = {out[k]:.4g}")
    print(f"cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
