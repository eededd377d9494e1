"""MMD block check: p stepping 0111 <-> 1000 every cycle (DR-4, DR-12); the reader of bench/mmd.sp."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim  # noqa: E402

N_CHECK = 20        # output cycles checked a case
N_SKIP = 2          # div edges left for the start-up (the deck starts from all nodes at 0, uic)
WORDS = (7, 8)      # 0111 <-> 1000: every bit moves at once
RATIO_MEAN = 16 + sum(WORDS) / len(WORDS)
DECK_DATA = "mmd_case.txt"   # the deck's case at fck


def tstop(f_ck, n_check=None):
    """The end of the deck's transient at F_CK for N_CHECK checked cycles (s), to the six
    digits of its tran line."""
    n_check = N_CHECK if n_check is None else n_check
    return float(f"{(N_SKIP + n_check + 1.5) * RATIO_MEAN / f_ck + 1e-9:.6g}")


def clock_frequency(t, ck, vdd):
    """The ideal clock's frequency (Hz) from its rising edges."""
    e = meas.edges(t, ck, vdd / 2)
    if e.size < 3:
        raise meas.MeasError(f"only {e.size} rising clock edges")
    return (e.size - 1) / (e[-1] - e[0])


def measure(w, f_ck, vdd, name):
    """One case's waveform W ({vector: array}, from the deck's wrdata) at F_CK: (results, rows).

    Results: ok and bad cycles, n checked, the ck -> div delay (median, s), div's least high
    time (clock periods), the mean power (W). Rows: (div edge, time, word, ck edges counted,
    div high time) for each checked div cycle."""
    t = w["time"]
    h = vdd / 2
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
            if not prev.size:
                raise meas.MeasError(f"{name}: no edge before div edge {r[0]} on the path")
            d += tx - prev[-1]
            tx = prev[-1]
        delays.append(d)
    span = (t >= rows[0][1]) & (t <= rows[-1][1])
    ts = t[span]
    i_mean = -np.trapezoid(w["i(vdd)"][span], ts) / (ts[-1] - ts[0])
    return ({"ok": ok, "bad": len(rows) - ok, "n": len(rows), "delay": float(np.median(delays)),
             "high": min(r[4] for r in rows), "power": i_mean * vdd}, rows)


def write_ratios(path, name, f_ck, where, rows):
    """The checked cycles as a table: div edge, time, word, expected and counted ratio, high time."""
    with open(path, "w") as fh:
        fh.write(f"# {name}: f_ck = {f_ck / 1e9:.4g} GHz, {where}\n# div_edge  t_ns  word  "
                 "expected  counted  div_high_ck_periods\n")
        for k, t0, word, count, high in rows:
            fh.write(f"{k} {t0 * 1e9:.4f} {word} {16 + word} {count} {high:.2f}"
                     f"{'' if count == 16 + word else '  WRONG'}\n")


def check(ctx, f_ck, name):
    """Run bench/mmd.sp's case at F_CK over N_CHECK cycles alone; return a dict of its results.
    CTX's netlist holds mmd23, ring_vco, vco_bias and bias: ngspice expands every instance of
    the deck, also those of the parts that this run leaves out."""
    ctx.env["ROOT"] = str(sim.ROOT)           # the deck's include: $ROOT/spice/mmd.sp
    ctx.run_deck(name, "mmd", fck=f_ck, ncheck=N_CHECK, fabs_case=0)
    (ctx.dir / DECK_DATA).replace(ctx.dir / f"{name}.txt")
    w = ctx.read(name, tstop(f_ck, N_CHECK))
    res, rows = measure(w, f_ck, ctx.vdd, name)
    write_ratios(ctx.dir / f"mmd_ratios_{name}.txt", name, f_ck,
                 f"corner {ctx.corner}, vdd {ctx.vdd}, {ctx.temp:g} C", rows)
    return res
