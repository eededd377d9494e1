#!/usr/bin/env python3
"""MMD block check: p stepping 0111 <-> 1000 every cycle (DR-4, DR-12)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

N_CHECK = 20        # output cycles checked a case
N_SKIP = 2          # div edges left for the start-up (the deck starts from all nodes at 0, uic)
T_LAUNCH = 2e-9     # the word moves half a reference period after each div edge
T_EDGE = 10e-12     # ideal clock edges
MAX_STEP = "1p"     # ASAP7 needs <= 1 ps steps at 16 GHz
MAX_STEP_SLOW = "2p"  # at 10 GHz and below: 70 steps a cycle at 7 GHz
F_SLOW = 10e9
WORDS = (7, 8)      # 0111 <-> 1000: every bit moves at once


def _deck(ctx, f_ck, name):
    """The MMD with an ideal clock of F_CK and the toggling word; returns (text, tstop)."""
    period = 1.0 / f_ck
    ratio_mean = 16 + sum(WORDS) / len(WORDS)
    # 2 ns after the div edge; above ~12 GHz (cycles shorter than 4 ns) half a cycle instead
    launch = min(T_LAUNCH, 0.5 * ratio_mean * period)
    tstop = float(f"{(N_SKIP + N_CHECK + 1.5) * ratio_mean * period + 1e-9:.6g}")  # as written
    vdd = ctx.vdd
    return (f"* KREST mmd check: {name}\n{ctx.includes()}"
            ".include " + str(sim.ROOT / "spice" / "mmd.sp") + "\n"
            f"Vdd vdd 0 {vdd}\nVss vss 0 0\n"
            f"Vck ck 0 pulse(0 {vdd} {period / 2:.6g} {T_EDGE:.3g} {T_EDGE:.3g} "
            f"{period / 2 - T_EDGE:.6g} {period:.6g})\n"
            f"Xmmd ck p0 p1 p2 p3 div vdd vss mmd\n"
            f"Cdiv div 0 {{1e-15*cfac}}\n"          # the PFD's and BBPD's inputs
            "* behavioural toggle: a digital copy of div clocks a T flop whose output moves\n"
            "* T_LAUNCH after each rising div edge; out -> p3, its complement -> p2..p0\n"
            "Adiv [div] [divd] adcdiv\n"
            f".model adcdiv adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} "
            "rise_delay=1e-12 fall_delay=1e-12)\n"
            "Aone one pullup\n.model pullup d_pullup(load=1e-15)\n"
            "Azero zero pulldown\n.model pulldown d_pulldown(load=1e-15)\n"
            "Atff one divd zero zero tq tqb tff\n"
            f".model tff d_tff(clk_delay={launch:.4g} set_delay=1e-12 reset_delay=1e-12 "
            "ic=0 rise_delay=1e-12 fall_delay=1e-12)\n"
            "Adac [tq tqb] [pq pqb] dacp\n"
            f".model dacp dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)\n"
            "Rp3 pq p3 1k\nRp2 pqb p2 1k\nRp1 pqb p1 1k\nRp0 pqb p0 1k\n"   # the logic's drivers
            ".options method=trap\n"
            f".tran 1p {tstop:.6g} 0 {MAX_STEP_SLOW if f_ck <= F_SLOW else MAX_STEP} uic\n"
            ".control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name}.txt v(ck) v(xmmd.o0) v(xmmd.o1) v(xmmd.o2) v(div) v(p3) v(p0) "
            "i(vdd)\nquit\n.endc\n.end\n", tstop)


def check(ctx, f_ck, name):
    """Run one case; return a dict of its results."""
    text, tstop = _deck(ctx, f_ck, name)
    ctx.run(name, text)
    w = ctx.read(name, tstop)
    t = w["time"]
    h = ctx.vdd / 2
    ck = meas.edges(t, w["v(ck)"], h)
    up = meas.edges(t, w["v(div)"], h, rising=True)
    dn = meas.edges(t, w["v(div)"], h, rising=False)
    if up.size < N_SKIP + 2:
        raise meas.MeasError(f"{name}: only {up.size} rising div edges")
    rows = []
    for k in range(N_SKIP, up.size - 1):
        t0, t1 = up[k], up[k + 1]
        count = int(np.sum((ck > t0) & (ck <= t1)))
        # the word latched at edge k: the logic's word present at that edge
        p3 = np.interp(t0, t, w["v(p3)"]) > h
        p0 = np.interp(t0, t, w["v(p0)"]) > h
        if p3 == p0:
            raise meas.MeasError(f"{name}: word mid-transition at div edge {k}")
        word = 8 if p3 else 7
        fall = dn[(dn > t0) & (dn < t1)]
        high = (fall[0] - t0) * f_ck if fall.size else float("nan")
        rows.append((k, t0, word, count, high))
    ok = sum(1 for r in rows if r[3] == 16 + r[2])
    bad = len(rows) - ok
    # ck -> div delay, along the path that raises div: ck rises -> o0 rises -> o1 rises ->
    # o2 falls -> mo3 rises -> div rises; each step from the last edge before the next one
    # (each step is far shorter than its clock's period, the whole path may not be)
    path = [ck, meas.edges(t, w["v(xmmd.o0)"], h), meas.edges(t, w["v(xmmd.o1)"], h),
            meas.edges(t, w["v(xmmd.o2)"], h, rising=False)]
    delays = []
    for r in rows:
        tx, d = r[1], 0.0
        for e in reversed(path):
            prev = e[e < tx]
            d += tx - prev[-1]
            tx = prev[-1]
        delays.append(d)
    delay = float(np.median(delays))
    span = (t >= rows[0][1]) & (t <= rows[-1][1])
    ts = t[span]
    i_mean = -np.trapezoid(w["i(vdd)"][span], ts) / (ts[-1] - ts[0])
    with open(ctx.dir / f"mmd_ratios_{name}.txt", "w") as fh:
        fh.write(f"# {name}: f_ck = {f_ck / 1e9:.4g} GHz, corner {ctx.corner}, "
                 f"vdd {ctx.vdd}, {ctx.temp:g} C\n# div_edge  t_ns  word  expected  counted  "
                 "div_high_ck_periods\n")
        for k, t0, word, count, high in rows:
            fh.write(f"{k} {t0 * 1e9:.4f} {word} {16 + word} {count} {high:.2f}"
                     f"{'' if count == 16 + word else '  WRONG'}\n")
    return {"ok": ok, "bad": bad, "n": len(rows), "delay": delay,
            "high": min(r[4] for r in rows), "power": i_mean * ctx.vdd}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fabs", type=float, default=None,
                    help="the ring's absolute maximum, GHz (default: env F_ABS_GHZ)")
    args = ap.parse_args()
    fabs = args.fabs if args.fabs is not None else (
        float(os.environ["F_ABS_GHZ"]) if os.environ.get("F_ABS_GHZ") else None)
    ctx = sim.context("check_mmd", ["mmd23"] + band.CELLS)
    cases = [("f7g", 7e9)]
    if ctx.process == "ff":
        if fabs is None:
            vbr = band.ring_reference(ctx, tag="fabs")
            fabs = band.ring_point(ctx, vbr, 0, ctx.vdd, 12e9, tag="fabs") / 1e9
        print(f"fabs_ghz = {fabs:.4f}")
        cases.append(("fmax", 1.2 * fabs * 1e9))
    res = {}
    failed = False
    for name, f in cases:
        try:
            res[name] = check(ctx, f, name)
        except (sim.SimError, meas.MeasError) as exc:
            print(f"{name}: {exc}", file=sys.stderr)
            failed = True
    ok = sum(r["ok"] for r in res.values())
    bad = sum(r["bad"] for r in res.values())
    print(f"mmd_cycles_ok = {ok}")
    print(f"mmd_cycles_bad = {bad}")
    if "f7g" in res:
        print(f"mmd_delay_ps = {res['f7g']['delay'] * 1e12:.2f}")
        print(f"mmd_power_uw = {res['f7g']['power'] * 1e6:.2f}")
    if res:
        print(f"mmd_div_high_min = {min(r['high'] for r in res.values()):.2f}")
    print(f"cpu_s = {sim.cpu_s():.1f}")
    short = [n for n, r in res.items() if r["n"] < N_CHECK]
    if failed or short or len(res) < len(cases):
        sys.exit(1)


if __name__ == "__main__":
    main()
