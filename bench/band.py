"""Band bench: the ring's frequency per band over the control window."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import meas  # noqa: E402
import sim  # noqa: E402

CELLS = ["ring_vco", "vco_bias", "bias", "track"]
BANDS = 16
EDGE = 0.20          # the control window is EDGE ... vdd - EDGE
HOLD_EDGE = 0.25     # the window of the band held after lock
PARK = 0.45          # vtr's park level as a share of vdd (track and vco_bias dividers)
F_REF = 250e6
T_BIAS = 64e-9       # bias transient: ~8 time constants of the SC reference from its .ic
SKIP = 4             # ck periods dropped after the kick
MEAS = 4             # ck periods measured (at least)
F_TYPICAL = 6.0625e9


def _temp(ctx, temp):
    """The deck's temperature: TEMP, or the corner's when None."""
    return ctx.temp if temp is None else float(temp)


def _v(x):
    """A level as the decks take it, to the microvolt."""
    return round(float(x), 6)


def ring_reference(ctx, vdd=None, tag="band", temp=None):
    """Settled vbr (V) of the bias cell at CTX's corner (or VDD, TEMP): its mean over the last
    four ref cycles of bench/band_bias.sp."""
    vdd = ctx.vdd if vdd is None else vdd
    per = 1 / F_REF
    ctx.run_deck(f"{tag}_bias", "band_bias", vsup=vdd, tc=_temp(ctx, temp), tstop=T_BIAS)
    w = ctx.read("band_bias", T_BIAS)
    t, v = w["time"], w["v(vbr)"]

    def mean(t0, t1):
        grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
        vg = np.interp(grid, t, v)
        return float(np.sum((vg[1:] + vg[:-1]) / 2 * np.diff(grid)) / (t1 - t0))

    last = mean(T_BIAS - 4 * per, T_BIAS)
    before = mean(T_BIAS - 8 * per, T_BIAS - 4 * per)
    if abs(last - before) > 1e-3:
        raise sim.SimError(f"ring reference not settled: vbr {before:.4f} -> {last:.4f} V")
    return last


def _plan(f_guess, slack):
    """(tstop, max step) for a ring near F_GUESS: tstop a whole number of steps, since a last
    step of a few attoseconds before tstop aborts ngspice ("timestep too small")."""
    per = 1 / f_guess
    step = float(f"{min(3e-12, max(1e-12, per / 100)):.3g}")
    n = int(np.ceil((SKIP + MEAS + 1) * per * slack / step))
    return float(f"{n * step:.12g}"), step


def _measure(ctx, name, tstop, vdd, power):
    """The frequency of a ring run's NAME.txt over its edges after SKIP (with POWER, and its
    power), or None when it held too few; and the frequency seen, or None."""
    w = ctx.read(name, tstop)
    e = meas.edges(w["time"], w["v(ck)"], vdd / 2)
    if e.size < SKIP + MEAS + 1:
        return None, (e.size - 1) / (e[-1] - e[0]) if e.size >= 3 else None
    e = e[SKIP:]
    f = (e.size - 1) / (e[-1] - e[0])
    if power:
        return (f, meas.mean_power(w["time"], -w["i(Vdd)"], vdd, e[0], e[-1])), f
    return f, f


def _point(ctx, vbr, band, vctrl, vtr, guess, vdd, tag, power, temp, slacks):
    """One point by bench/band_ring.sp, a transient planned from GUESS with each of SLACKS in
    turn until it holds SKIP + MEAS periods (the next planned from the frequency seen)."""
    for slack in slacks:
        tstop, step = _plan(guess, slack)
        ctx.run_deck(f"{tag}_ring", "band_ring", vsup=vdd, tc=_temp(ctx, temp), band=int(band),
                     vc=_v(vctrl), vbias=_v(vbr), vt=_v(vtr), tstop=tstop, tmax=step)
        res, f_seen = _measure(ctx, "band_ring", tstop, vdd, power)
        if res is not None:
            return res
        guess = f_seen if f_seen else guess / 2
    raise meas.MeasError(f"band {band} at vctrl {vctrl:.3f} V, vtr {vtr:.3f} V: "
                         "ring does not oscillate")


def ring_points(ctx, vbr, vctrl, bands, guesses, vdd=None, tag="band", power=False,
                temp=None, vtr=None):
    """Frequencies (Hz) of BANDS, vbr held, one run of bench/band_ring.sp each; a point whose
    guess was too high for its transient to hold SKIP + MEAS periods is run again with a
    longer one from the frequency it showed. VCTRL and VTR are one value or one per band (vtr
    None: parked at PARK * vdd). With POWER, (f, P) pairs."""
    vdd = ctx.vdd if vdd is None else vdd
    n = len(bands)
    vcs = list(vctrl) if np.ndim(vctrl) else [vctrl] * n
    vtrs = list(vtr) if np.ndim(vtr) else [PARK * vdd if vtr is None else vtr] * n
    return [_point(ctx, vbr, bd, vc, vt, g, vdd, tag, power, temp, (1.2, 1.5, 3.0, 6.0))
            for bd, g, vc, vt in zip(bands, guesses, vcs, vtrs)]


def ring_point(ctx, vbr, band, vctrl, f_guess=5e9, vdd=None, tag="band", power=False,
               temp=None, vtr=None):
    """Frequency (Hz) of BAND at VCTRL with vbr held (and vtr, parked when None); with POWER,
    (f, ring+vco_bias power)."""
    return ring_points(ctx, vbr, vctrl, [band], [f_guess], vdd, tag, power, temp, vtr)[0]


def sweep(ctx, vbr, vctrl, guesses=None, tag="band"):
    """Frequencies of all bands at VCTRL. Without GUESSES, bands 0 and 15 are run first and
    1/f, linear in the bank's capacitance, is interpolated for the others."""
    if guesses is None:
        f0, f15 = ring_points(ctx, vbr, vctrl, [0, BANDS - 1], [10e9, 3e9], tag=tag)
        inv = np.interp(np.arange(BANDS), [0, BANDS - 1], [1 / f0, 1 / f15])
        rest = ring_points(ctx, vbr, vctrl, list(range(1, BANDS - 1)), list(1 / inv[1:-1]),
                           tag=tag)
        return np.array([f0, *rest, f15])
    return np.array(ring_points(ctx, vbr, vctrl, list(range(BANDS)), list(guesses), tag=tag))


def kv_over_f(f_lo, f_mid, f_hi, h):
    """Kv/f (1/V) at the window's low end, middle and high end from three equally spaced points."""
    d_lo = (-3 * f_lo + 4 * f_mid - f_hi) / (2 * h)
    d_mid = (f_hi - f_lo) / (2 * h)
    d_hi = (f_lo - 4 * f_mid + 3 * f_hi) / (2 * h)
    return d_lo / f_lo, d_mid / f_mid, d_hi / f_hi


def tune(ctx, f_hz):
    """(band, vctrl, f_measured) at CTX's corner: the band whose mid-window frequency is nearest
    F_HZ and the vctrl that gives F_HZ in it (interpolated on a parabola through the window ends
    and middle, checked by a run, and refined by at most two Newton steps to within 0.02 %).
    CTX's netlist must hold ring_vco, vco_bias and bias. About 10-14 CPU-s."""
    vdd = ctx.vdd
    lo, hi = EDGE, vdd - EDGE
    mid = (lo + hi) / 2
    vbr = ring_reference(ctx, tag="tune")
    # binary search on the mid-window frequency (f falls as the code rises), then neighbours
    fmid = {}

    def fm(b):
        if b not in fmid:
            fmid[b] = ring_point(ctx, vbr, b, mid, f_hz, tag="tune")
        return fmid[b]

    b = 0
    for bit in (8, 4, 2, 1):
        if fm(b + bit) >= f_hz:
            b += bit
    # f(b) >= f_hz > f(b+1), or b = 0 / 15 at the range ends
    cands = [c for c in (b, b + 1) if c < BANDS]
    band = min(cands, key=lambda c: abs(fm(c) - f_hz))
    f_lo = ring_point(ctx, vbr, band, lo, fm(band) * 0.85, tag="tune")
    f_hi = ring_point(ctx, vbr, band, hi, fm(band) * 1.15, tag="tune")
    vs = np.array([lo, mid, hi])
    fs = np.array([f_lo, fm(band), f_hi])
    coef = np.polyfit(vs, fs, 2)
    roots = np.roots(coef - np.array([0, 0, f_hz]))
    roots = roots[np.isreal(roots)].real
    if roots.size:
        vctrl = float(roots[np.argmin(np.abs(roots - mid))])
    else:
        vctrl = float(np.interp(f_hz, fs, vs))
    vctrl = float(np.clip(vctrl, 0.0, vdd))
    f = ring_point(ctx, vbr, band, vctrl, f_hz, tag="tune")
    slope = float(np.polyval(np.polyder(coef), vctrl))
    for _ in range(2):          # Newton steps on the parabola's slope, each checked by a run
        if abs(f / f_hz - 1) < 2e-4 or slope <= 0:
            break
        vctrl = float(np.clip(vctrl + (f_hz - f) / slope, 0.0, vdd))
        f = ring_point(ctx, vbr, band, vctrl, f_hz, tag="tune")
    return int(band), vctrl, float(f)


def track_state(ctx, vdd=None, temp=None, tag="hold"):
    """(vc, vtr_lo, vtr_hi, gm) of the track cell with hold low: vc is the vctrl at which its
    integrator stands still (vtr held at its park), vtr_lo and vtr_hi the levels its output runs to
    with vctrl 100 mV below and above vdd/2, gm (S) its output current per volt of vctrl at
    vc. Operating points, bench/band_track.sp."""
    vdd = ctx.vdd if vdd is None else vdd
    ctx.run_deck(f"{tag}_track", "band_track", vsup=vdd, tc=_temp(ctx, temp), park=_v(PARK * vdd))
    w = sim.read_wrdata(ctx.dir / "band_track.txt")
    v, i = w[list(w)[0]], w["i(Vt1)"]
    # the integrator's output current falls as vctrl rises through vc (it sources into vtr)
    cross = np.nonzero(np.diff(np.sign(i)) != 0)[0]
    if cross.size != 1:
        raise meas.MeasError(f"track: {cross.size} zero crossings of its output current")
    k = int(cross[0])
    vc = float(v[k] - i[k] * (v[k + 1] - v[k]) / (i[k + 1] - i[k]))
    gm = float(abs(i[k + 1] - i[k]) / (v[k + 1] - v[k]))
    return vc, float(w["v(t2)"][0]), float(w["v(t3)"][0]), gm


def track_gain(ctx, band=None, f_hz=F_TYPICAL, temp=None, dv=0.05):
    """The centring loop's gain at CTX's corner: the track's gm at its centre vc, d ln f/d vtr
    and Kv/f of the band nearest F_HZ at vc (vtr at its park +- DV, vctrl at vc +- DV, one run),
    and the loop's unity-gain frequency f_u = gm/(2 pi Ct) * (d ln f/d vtr)/(Kv/f), Ct being
    track's 80 pF times cfac. Returns a dict of those. About 6 CPU-s (with BAND, 4)."""
    vdd = ctx.vdd
    vc, _, _, gm = track_state(ctx, vdd, temp, "gain")
    vbr = ring_reference(ctx, vdd, "gain", temp)
    if band is None:
        fm = ring_points(ctx, vbr, vc, [0, BANDS - 1], [9e9, 3e9], vdd, "gain", temp=temp)
        inv = np.interp(np.arange(BANDS), [0, BANDS - 1], [1 / fm[0], 1 / fm[1]])
        band = int(np.argmin(np.abs(1 / inv - f_hz)))
    park = PARK * vdd
    pts = [(vc, park - dv), (vc, park + dv), (vc - dv, park), (vc + dv, park)]
    f = ring_points(ctx, vbr, [p[0] for p in pts], [band] * 4, [f_hz] * 4, vdd, "gain",
                    temp=temp, vtr=[p[1] for p in pts])
    dlnf_dvtr = float(np.log(f[1] / f[0]) / (2 * dv))
    kvf = float(np.log(f[3] / f[2]) / (2 * dv))
    ct = 80e-12 * ctx.params.get("cfac", 1.0)
    return {"band": band, "vc": vc, "gm": gm, "dlnf_dvtr": dlnf_dvtr, "kvf": kvf,
            "f_unity": gm / (2 * np.pi * ct) * dlnf_dvtr / kvf}


def hold(ctx, f_lo, f_mid, f_hi):
    """The design-review case "band held after lock", with the track path, at CTX's corner.

    The target sits midway between the mid-window frequencies of the band nearest 6.0625 GHz
    and its neighbour towards it; the band is chosen at this run's temperature with vtr parked.
    Of the two bands, the one held is the one whose lock point already sits on the side the
    other temperature end pushes it to (one run decides). After lock the track holds vctrl at
    its centre vc while vtr stays within the span the track reaches; beyond it vtr stops at
    that end and vctrl moves (secant, two runs). Cases: this temperature and the other end
    (-40 <-> 125 C), each at vdd and vdd +-5 %. Returns (margin_v, vctrl_min, vctrl_max,
    lock_margin_v, room): the margin is the least distance from HOLD_EDGE ... vdd - HOLD_EDGE
    of each case's vdd (negative outside), the lock margin that of the lock point before the
    track moves from EDGE ... vdd - EDGE, room the least frequency room (fraction) left in the
    track's span.
    """
    vdd0, t0 = ctx.vdd, ctx.temp
    t1 = -40.0 if t0 > 42.5 else 125.0
    lo, hi = EDGE, vdd0 - EDGE
    mid = (lo + hi) / 2
    near = int(np.argmin(np.abs(f_mid - F_TYPICAL)))
    other = near + 1 if (f_mid[near] > F_TYPICAL and near + 1 < BANDS) or near == 0 else near - 1
    target = (f_mid[near] + f_mid[other]) / 2
    fast, slow = min(near, other), max(near, other)
    vbr1 = ring_reference(ctx, vdd0, "hold", t1)
    drift = ring_point(ctx, vbr1, near, mid, f_mid[near], vdd0, "hold", temp=t1) / f_mid[near]
    band = slow if drift < 1 else fast       # slower at t1: vctrl must rise, so hold the slower

    vs = np.array([lo, mid, hi])
    fs = np.array([f_lo[band], f_mid[band], f_hi[band]])
    v0 = float(np.interp(target, fs, vs))
    kv = (f_hi[band] - f_lo[band]) / (hi - lo)
    lock_margin = min(v0 - EDGE, vdd0 - EDGE - v0)
    vset, margins, rooms = [], [], []
    for temp in (t0, t1):
        for scale in (1.0, 0.95, 1.05):
            vdd = vdd0 * scale
            vbr = vbr1 if (temp == t1 and scale == 1.0) else ring_reference(ctx, vdd, "hold", temp)
            vc, vtr_lo, vtr_hi, _ = track_state(ctx, vdd, temp)
            f_a, f_b = ring_points(ctx, vbr, vc, [band, band], [target * 0.8, target * 1.2], vdd,
                                   "hold", temp=temp, vtr=[vtr_lo, vtr_hi])
            rooms.append(min(f_b / target - 1, 1 - f_a / target))
            if f_a <= target <= f_b:
                v = vc
            else:
                # the track at the end of its span: vctrl moves
                vt, fa = (vtr_hi, f_b) if target > f_b else (vtr_lo, f_a)
                va = vc
                vb = float(np.clip(va + (target - fa) / kv, 0.0, vdd))
                fb = ring_point(ctx, vbr, band, vb, target, vdd, "hold", temp=temp, vtr=vt)
                v = vb if fb == fa else vb + (target - fb) * (vb - va) / (fb - fa)
            print(f"hold: {temp:g} C vdd {vdd:.4f}: vc {vc:.4f} V, span {vtr_lo:.3f}..{vtr_hi:.3f} V "
                  f"gives {f_a / 1e9:.3f}..{f_b / 1e9:.3f} GHz, target {target / 1e9:.3f}, "
                  f"vctrl {v:.4f} V", file=sys.stderr)
            vset.append(v)
            margins.append(min(v - HOLD_EDGE, vdd - HOLD_EDGE - v))
    return min(margins), min(vset), max(vset), lock_margin, min(rooms)


def starver_noise(ctx, vctrl=None, vtr=None, temp=None, vdd=None, f_start=1e3, f_stop=1e9,
                  points=20, tag="noise"):
    """Relative noise of the ring's starver current from bias, vco_bias and track (.noise).

    One ring stage's starvers (main and fine, footer and header) stand with their drains at
    vdd/2; the output is s = (dIn/In + dIp/Ip)/2, the relative change of the stage's current
    that sets its delay, in 1/sqrt(Hz) (one-sided). The switched-capacitor reference stands as
    its own small-signal equivalent: R = 1/(Cs*f_ref) from vdd into bias's diode and Cd, which
    gives its mean current, its output conductance and its kT/C noise (white up to f_ref/2).
    The track runs (hold low) with vctrl at its centre vc; a 1e9 H inductor holds vtr's DC at
    VTR (parked at PARK * vdd when None) and frees it above ~0.7 kHz, where the centring loop no
    longer acts. Returns {"f": Hz, "s": 1/sqrt(Hz), "by_device": {device: its share of s},
    "in_a", "ip_a": the DC currents, "dlnI_dv": d ln I/d vctrl, "vc": the track's centre}.
    Two decks (bench/band_track.sp, bench/band_noise.sp), ~2 CPU-s.
    """
    vdd = ctx.vdd if vdd is None else vdd
    vc = track_state(ctx, vdd, temp, tag)[0]
    vctrl = vc if vctrl is None else vctrl
    vtr = PARK * vdd if vtr is None else vtr
    log = ctx.run_deck(tag, "band_noise", vsup=vdd, tc=_temp(ctx, temp), vc=_v(vctrl), vt=_v(vtr),
                       fstart=f_start, fstop=f_stop, pts=points)
    vals = [float(x) for x in re.findall(r"i\(vf[np]\) = ([-+0-9.eE]+)", log)]
    if len(vals) < 2:
        raise sim.SimError(f"{tag}: no starver currents in the log")
    i_n, i_p = vals[0], vals[1]
    table = re.findall(r"^\d+\s+\S+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", log, re.M)
    if len(table) < 3:
        raise sim.SimError(f"{tag}: no vctrl sweep in the log")
    lo, hi = [np.array([float(x) for x in table[k]]) for k in (0, 2)]
    dlnI = 0.5 * ((hi[0] - lo[0]) / i_n + (hi[1] - lo[1]) / i_p) / 0.01
    w = sim.read_wrdata(ctx.dir / "band_noise.txt")
    f = w[list(w)[0]]
    devices = {k[len("onoise_"):]: v for k, v in w.items()
               if k.startswith("onoise_") and k != "onoise_spectrum"
               and "_" not in k.rsplit(".", 1)[-1]}
    return {"f": f, "s": w["onoise_spectrum"], "by_device": devices, "in_a": i_n, "ip_a": i_p,
            "dlnI_dv": float(dlnI), "vc": vc}


def bias_jitter(noise, kvf, f_c, f0=F_TYPICAL, f_lo=1e4, f_hi=1e8, points=4000):
    """rms time jitter (s) of the bias line from starver_noise()'s NOISE through a type-2 loop
    crossing at F_C (Hz) with its zero at F_C/4 and C1/C2 = 16: S_phi = (f0 k s)^2 / f^2 times
    |1 - H|^2, k = KVF / dlnI_dv, integrated from F_LO to F_HI."""
    fn, sn = np.asarray(noise["f"], float), np.asarray(noise["s"], float)
    if (fn.size < 2 or fn.size != sn.size or not np.all(np.isfinite(sn)) or np.any(sn <= 0)
            or np.any(np.diff(fn) <= 0) or fn[0] > f_lo or fn[-1] < f_hi):
        raise meas.MeasError("bias_jitter: the noise spectrum is garbled or does not span "
                             f"{f_lo:g} ... {f_hi:g} Hz")
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    s = np.exp(np.interp(np.log(f), np.log(fn), np.log(sn)))
    k = kvf / noise["dlnI_dv"]
    wz = 2 * np.pi * f_c / 4
    wp = wz * 17

    def gain(x):
        return (1 + x / wz) / (x ** 2 * (1 + x / wp))

    scale = 1 / abs(gain(2j * np.pi * f_c))
    error = np.abs(1 / (1 + scale * gain(2j * np.pi * f))) ** 2
    s_phi = (f0 * k * s) ** 2 / f ** 2
    return float(np.sqrt(np.trapezoid(s_phi * error, f)) / (2 * np.pi * f0))


def noise_main(f_c):
    """--noise: the bias line at the corner (Kv/f and the centre from track_gain)."""
    ctx = sim.context("band_noise", CELLS)
    gain = track_gain(ctx)
    noise = starver_noise(ctx)
    figs = {"bias_jitter_ps": bias_jitter(noise, gain["kvf"], f_c) * 1e12,
            "noise_k": gain["kvf"] / noise["dlnI_dv"], "noise_kvf": gain["kvf"],
            "noise_dlni_dv": noise["dlnI_dv"], "noise_fc_mhz": f_c / 1e6,
            "track_f_unity_khz": gain["f_unity"] / 1e3}
    for fx in (1e5, 1e6, 1e7):
        figs[f"noise_s_{fx:.0e}".replace("+0", "")] = float(
            np.interp(np.log(fx), np.log(noise["f"]), noise["s"]))
    parts = {n: bias_jitter({**noise, "s": np.maximum(v, 1e-30)}, gain["kvf"], f_c)
             for n, v in noise["by_device"].items()}
    for n, j in sorted(parts.items(), key=lambda x: -x[1])[:6]:
        print(f"bias line: {n} {j * 1e12:.3f} ps", file=sys.stderr)
    figs["cpu_s"] = sim.cpu_s()
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


def main():
    ctx = sim.context("band", CELLS)
    vdd = ctx.vdd
    lo, hi = EDGE, vdd - EDGE
    mid = (lo + hi) / 2
    vbr = ring_reference(ctx)
    print(f"band {ctx.corner} {ctx.temp:g} C: vbr {vbr:.4f} V; sweeping 16 bands", file=sys.stderr)

    f_mid = sweep(ctx, vbr, mid, None)
    f_lo = sweep(ctx, vbr, lo, f_mid * 0.85)
    f_hi = sweep(ctx, vbr, hi, f_mid * 1.15)
    fabs = ring_point(ctx, vbr, 0, vdd, f_hi[0] * 1.1)
    print(f"band: {f_lo[-1] / 1e9:.3f} ... {f_hi[0] / 1e9:.3f} GHz; band held with the track",
          file=sys.stderr)

    # overlap: band b+1 (slower) against band b (faster)
    step = f_mid[:-1] - f_mid[1:]
    overlap = (f_hi[1:] - f_lo[:-1]) / step * 100
    band_step = (f_mid[:-1] / f_mid[1:] - 1) * 100

    kv = np.array([kv_over_f(f_lo[b], f_mid[b], f_hi[b], mid - lo) for b in range(BANDS)])
    spread = kv.max(axis=1) / kv.min(axis=1) - 1
    worst = int(np.argmax(spread))

    near = int(np.argmin(np.abs(f_mid - F_TYPICAL)))
    _, p_typ = ring_point(ctx, vbr, near, mid, f_mid[near], power=True)

    h_margin, h_min, h_max, h_lock, h_room = hold(ctx, f_lo, f_mid, f_hi)

    figs = {
        "fmin_ghz": f_lo[-1] / 1e9,
        "fmin_vctrl_v": lo,
        "fmax_ghz": f_hi[0] / 1e9,
        "fmax_vctrl_v": hi,
        "overlap_pct": overlap.min(),
        "kvf_lo": kv[worst, 0],
        "kvf_mid": kv[worst, 1],
        "kvf_hi": kv[worst, 2],
        "kvf_spread_pct": spread[worst] * 100,
        "fabs_ghz": fabs / 1e9,
        "fslow_mid_ghz": f_mid[-1] / 1e9,
        "ffast_mid_ghz": f_mid[0] / 1e9,
        "band_step_max_pct": band_step.max(),
        "power_mw": p_typ * 1e3,
        "hold_margin_mv": h_margin * 1e3,
        "hold_vctrl_min_v": h_min,
        "hold_vctrl_max_v": h_max,
        "hold_lock_margin_mv": h_lock * 1e3,
        "hold_room_pct": h_room * 100,
    }
    log = ctx.dir / "band_table.txt"
    with open(log, "w") as fh:
        fh.write(f"# {ctx.corner} {ctx.temp:g} C vdd {vdd} vbr {vbr:.5f} V; Kv/f figures from band {worst}\n")
        fh.write("# band f_lo f_mid f_hi (GHz) kvf_lo kvf_mid kvf_hi (1/V)\n")
        for b in range(BANDS):
            fh.write(f"{b:2d} {f_lo[b]/1e9:.4f} {f_mid[b]/1e9:.4f} {f_hi[b]/1e9:.4f} "
                     f"{kv[b,0]:.3f} {kv[b,1]:.3f} {kv[b,2]:.3f}\n")
    figs["cpu_s"] = sim.cpu_s()
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    if "--noise" in sys.argv[1:]:
        args = sys.argv[1:]
        noise_main(float(args[args.index("--fc") + 1]) if "--fc" in args else 3.0e6)
    else:
        main()
