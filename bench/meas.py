"""Measurements on simulated waveforms, phase-noise profiles and phase sequences."""

import math

import numpy as np


class MeasError(ValueError):
    """An input that cannot be measured: too short, non-numeric, time not increasing, no edge.

    A bad input is never read as a zero.
    """


def _wave(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasError(f"non-numeric waveform: {exc}") from None
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasError(f"time and value differ in shape: {t.shape} vs {v.shape}")
    if t.size < 2:
        raise MeasError(f"waveform too short: {t.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasError("waveform holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise MeasError("time does not increase")
    return t, v


def edges(t, v, level, rising=True):
    """Times at which V crosses LEVEL (rising or falling), linearly interpolated."""
    t, v = _wave(t, v)
    above = v >= level
    if rising:
        k = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        k = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) / (v1 - v0) * (t[k + 1] - t[k])


def frequency(t, v, level, t0=None, t1=None):
    """Mean frequency from the rising edges of V within [t0, t1]: (edges − 1)/span."""
    e = edges(t, v, level)
    if t0 is not None:
        e = e[e >= t0]
    if t1 is not None:
        e = e[e <= t1]
    if e.size < 3:
        raise MeasError(f"too few rising edges to measure a frequency: {e.size}")
    return (e.size - 1) / (e[-1] - e[0])


def pattern_length(f_word, bits=16):
    """Divider cycles in one residue pattern of a first-order accumulator adding F_WORD modulo
    2^BITS: 2^BITS/gcd(F_WORD, 2^BITS)."""
    try:
        f_word, bits = int(f_word), int(bits)
    except (TypeError, ValueError):
        raise MeasError(f"fractional word: non-numeric: {f_word!r}, {bits!r}") from None
    if bits < 1 or not 0 <= f_word < 2 ** bits:
        raise MeasError(f"fractional word {f_word} outside 0 ... 2^{bits} - 1")
    return 2 ** bits // math.gcd(f_word, 2 ** bits)


def locked_frequency(div_edges, ratio, pattern):
    """Output frequency (Hz) of a locked fractional divider from its output edges: RATIO, the
    word N + F/2^k, times the edges' rate over the last whole number of PATTERN intervals.

    Each interval counts N or N + 1 output cycles, so only whole patterns hold RATIO cycles a
    divider cycle; a window cut inside a pattern misreads the rate by up to a cycle in its
    span."""
    div = _increasing(_series(div_edges, "divider edges", 2), "divider edges")
    ratio = _positive(ratio, "division ratio")
    if int(pattern) != pattern or pattern < 1:
        raise MeasError(f"pattern length {pattern!r} must be a positive whole number")
    pattern = int(pattern)
    whole = (div.size - 1) // pattern * pattern
    if whole == 0:
        raise MeasError(f"{div.size} divider edges: fewer than one pattern of {pattern} "
                        "intervals")
    return ratio * whole / (div[-1] - div[-1 - whole])


def pd_error(ref_edges, div_edges, period):
    """Phase-detector time error of each reference edge: t_ref − t_div of the nearest div edge.

    Positive when the reference edge comes late (the divider is early). Reference edges with
    no divider edge within half a PERIOD are a loss of lock and raise MeasError.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasError("no edges to compare")
    k = np.clip(np.searchsorted(div, ref), 1, div.size - 1) if div.size > 1 else np.zeros(
        ref.size, dtype=int)
    cand = np.stack([div[np.maximum(k - 1, 0)], div[k]])
    near = cand[np.argmin(np.abs(cand - ref), axis=0), np.arange(ref.size)]
    err = ref - near
    if np.any(np.abs(err) > period / 2):
        raise MeasError(f"{int(np.sum(np.abs(err) > period / 2))} reference edges have no "
                        "divider edge within half a period: not locked")
    return err


def rms_about_mean(x):
    """Root-mean-square deviation of X from its mean."""
    x = np.asarray(x, dtype=float)
    if x.size < 2:
        raise MeasError(f"too few samples for an rms: {x.size}")
    return float(np.sqrt(np.mean((x - x.mean()) ** 2)))


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power VDD·I over [t0, t1] (trapezoidal), I the current drawn from the supply (A)."""
    t, i = _wave(t, i_supply)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasError(f"window {t0:.4g}…{t1:.4g} s outside the waveform {t[0]:.4g}…{t[-1]:.4g} s")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    ig = np.interp(grid, t, i)
    return float(vdd * np.sum((ig[1:] + ig[:-1]) / 2 * np.diff(grid)) / (t1 - t0))


def _series(x, name, least=2):
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasError(f"{name}: non-numeric: {exc}") from None
    if x.ndim != 1:
        raise MeasError(f"{name}: wrong shape {x.shape}, a 1-D sequence is needed")
    if x.size < least:
        raise MeasError(f"{name}: too short: {x.size} points, at least {least} needed")
    if not np.all(np.isfinite(x)):
        raise MeasError(f"{name}: holds NaN or infinite samples")
    return x


def _increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise MeasError(f"{name}: time does not increase")
    return x


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasError(f"{name}: non-numeric: {value!r}") from None
    if not (np.isfinite(value) and value > 0):
        raise MeasError(f"{name}: must be positive and finite, not {value}")
    return value


def kick_phases(kicks, rising):
    """Phase x (rad, 0 to 2π) of each kick time in its cycle of the RISING edge times:
    2π·(t − t_rise)/(t_next_rise − t_rise), both rising edges around the kick."""
    kicks = _increasing(_series(kicks, "kick times", 1), "kick times")
    rising = _increasing(_series(rising, "rising edges"), "rising edges")
    k = np.searchsorted(rising, kicks, side="right") - 1
    if np.any(k < 0) or np.any(k >= rising.size - 1):
        raise MeasError("a kick lies outside the span of the rising edges")
    return 2 * np.pi * (kicks - rising[k]) / (rising[k + 1] - rising[k])


def phase_shifts(ref_edges, kicked_edges, kicks, settle, decay=0.0, residual=False):
    """Phase shift (rad) of the oscillation at each kick; positive when the edges come earlier.

    REF_EDGES are one node's edge times of one direction in a run without kicks, KICKED_EDGES
    the same node's edges, same direction, in the same run with charge kicks starting at KICKS.
    Each kicked edge is paired with the nearest reference edge; their difference dt settles
    between kicks. A kick's shift is −2π/T times the step of the settled dt from the interval
    before it to the one after it, T the reference's mean period. The edges of an interval
    count from SETTLE after its kick. With DECAY = 0 the settled dt is their mean. A slow mode
    that shrinks by DECAY a period is fitted out instead: dt = level + c·DECAY^((t − t_kick)/T).
    With RESIDUAL, also the rms misfit of dt (s) over the kicked intervals.
    """
    ref = _increasing(_series(ref_edges, "reference edges", 3), "reference edges")
    hit = _increasing(_series(kicked_edges, "kicked edges", 3), "kicked edges")
    kicks = _increasing(_series(kicks, "kick times", 1), "kick times")
    settle = _positive(settle, "settle")
    try:
        decay = float(decay)
    except (TypeError, ValueError):
        raise MeasError(f"decay: non-numeric: {decay!r}") from None
    if not 0 <= decay < 1:
        raise MeasError(f"decay {decay} must lie in 0 ... 1")
    period = (ref[-1] - ref[0]) / (ref.size - 1)
    if np.any(np.diff(kicks) <= settle):
        raise MeasError("kicks closer than the settling time")

    # pair each kicked edge with its reference edge; an edge past either end has none
    hit = hit[(hit > ref[0] - period / 2) & (hit < ref[-1] + period / 2)]
    k = np.clip(np.searchsorted(ref, hit), 1, ref.size - 1)
    near = np.where(np.abs(ref[k - 1] - hit) < np.abs(ref[k] - hit), k - 1, k)
    dt = hit - ref[near]
    if np.any(np.abs(dt) > period / 4):
        raise MeasError("kicked and reference edges do not pair within a quarter period: "
                        "a kick too large, or edges of another node or direction")

    # settled difference in each interval
    bounds = np.concatenate([[-np.inf], kicks, [np.inf]])
    level, misfit = [], []
    for j in range(kicks.size + 1):
        start = bounds[j] + (settle if j else 0.0)
        sel = (hit >= start) & (hit < bounds[j + 1])
        least = 2 if (j and decay > 0) else 1
        if np.sum(sel) < least:
            raise MeasError(f"{np.sum(sel)} settled edges between kick {j - 1} and kick {j}, "
                            f"{least} needed")
        if j and decay > 0:
            basis = np.stack([np.ones(np.sum(sel)), decay ** ((hit[sel] - bounds[j]) / period)],
                             axis=1)
            coef = np.linalg.lstsq(basis, dt[sel], rcond=None)[0]
            level.append(coef[0])
            misfit.append(dt[sel] - basis @ coef)
        else:
            level.append(dt[sel].mean())
            if j:
                misfit.append(dt[sel] - level[-1])
    shifts = -2 * np.pi * np.diff(level) / period
    if residual:
        return shifts, float(np.sqrt(np.mean(np.concatenate(misfit) ** 2)))
    return shifts


def isf(shifts, charge, q_max):
    """Γ of each kick: its phase shift (rad) times q_max over its charge (C, signed; one value
    for all kicks or one a kick)."""
    shifts = _series(shifts, "phase shifts", 1)
    try:
        charge = np.broadcast_to(np.asarray(charge, dtype=float), shifts.shape)
    except (TypeError, ValueError) as exc:
        raise MeasError(f"kick charge: non-numeric or wrong shape: {exc}") from None
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise MeasError("kick charge must be finite and non-zero")
    return shifts * _positive(q_max, "q_max") / charge


def isf_terms(gamma):
    """(Γrms, Γdc) of an ISF sampled at equally spaced phases over one whole cycle."""
    g = _series(gamma, "ISF", 4)
    return float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def isf_noise(gamma, white, flicker, q_max):
    """(a_w, a_f) of one noise current in L(Δf) = a_w/Δf² + a_f/Δf³ (Δf in Hz, L linear).

    GAMMA is the current's ISF, WHITE its white density (A²/Hz) and FLICKER its flicker
    coefficient K (A², density K/f), each sampled at the same equally spaced phases over one
    cycle. The noise is cyclostationary: a_w = ⟨Γ²·W⟩/(2·q_max²·(2π)²) and
    a_f = ⟨Γ·√K⟩²/(2·q_max²·(2π)²), ⟨⟩ the mean over the cycle.
    """
    g = _series(gamma, "ISF", 4)
    w = _series(white, "white density", 4)
    k = _series(flicker, "flicker coefficient", 4)
    if not g.shape == w.shape == k.shape:
        raise MeasError(f"ISF and noise differ in shape: {g.shape}, {w.shape}, {k.shape}")
    if np.any(w < 0) or np.any(k < 0):
        raise MeasError("a noise density is negative")
    scale = 2 * _positive(q_max, "q_max") ** 2 * (2 * np.pi) ** 2
    return float(np.mean(g ** 2 * w) / scale), float(np.mean(g * np.sqrt(k)) ** 2 / scale)


def integrated_jitter(freq, l_dbc, f1, f2, carrier):
    """Rms jitter (s) of a carrier (Hz) from its single-sideband phase noise L (dBc/Hz),
    sampled at FREQ (Hz, increasing), integrated from F1 to F2.

    Between samples L is a straight line on log f, a power law, integrated exactly;
    σφ² = 2·∫L df (rad²) and the jitter is σφ/(2π·carrier). F1 and F2 must lie within FREQ.
    """
    f = _increasing(_series(freq, "frequencies"), "frequencies")
    level = _series(l_dbc, "phase noise")
    if level.shape != f.shape:
        raise MeasError(f"phase noise and frequencies differ in shape: {level.shape} vs {f.shape}")
    if f[0] <= 0:
        raise MeasError("frequencies must be positive")
    f1, f2, carrier = (_positive(v, n) for v, n in ((f1, "f1"), (f2, "f2"), (carrier, "carrier")))
    if not f1 < f2:
        raise MeasError(f"f1 {f1:g} Hz must lie below f2 {f2:g} Hz")
    if f1 < f[0] * (1 - 1e-12) or f2 > f[-1] * (1 + 1e-12):
        raise MeasError(f"{f1:g} ... {f2:g} Hz lies outside the profile's "
                        f"{f[0]:g} ... {f[-1]:g} Hz")

    # clip to f1 ... f2 on the log-log line
    inside = (f > f1) & (f < f2)
    lf = np.concatenate([[np.log(f1)], np.log(f[inside]), [np.log(f2)]])
    ls = np.interp(lf, np.log(f), level / 10 * np.log(10))

    # power law per segment: S = Sa·(f/fa)^m
    fa, fb = np.exp(lf[:-1]), np.exp(lf[1:])
    sa = np.exp(ls[:-1])
    m = np.diff(ls) / np.diff(lf)
    ratio = fb / fa
    flat = np.abs(m + 1) < 1e-9
    safe = np.where(flat, 1.0, m + 1)
    area = np.where(flat, sa * fa * np.log(ratio), sa * fa * (ratio ** safe - 1) / safe)
    return float(np.sqrt(2 * area.sum()) / (2 * np.pi * carrier))


# Flat-top window (scallop loss under 0.02 dB), so a tone between bins reads its true level.
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
LOBE_BINS = 6


def worst_spur(phase, f_ref, f_min=0.0):
    """(dBc, Hz) of the largest spur of a carrier whose excess phase (rad) is sampled once a
    reference period (F_REF, Hz).

    The mean and a linear trend (a frequency offset) are removed, the sequence is windowed
    (flat top) and transformed. A tone of peak phase A puts a sideband of 20·log10(A/2) dBc on
    each side of the carrier. The search runs from F_MIN, and no lower than the window's main
    lobe around 0 Hz (6 bins), to F_REF/2; the frequency is that of the bin, f_ref/N apart.
    """
    x = _series(phase, "phase sequence", 64)
    f_ref = _positive(f_ref, "reference frequency")
    try:
        f_min = float(f_min)
    except (TypeError, ValueError):
        raise MeasError(f"f_min: non-numeric: {f_min!r}") from None
    if not (np.isfinite(f_min) and 0 <= f_min < f_ref / 2):
        raise MeasError(f"f_min {f_min} must lie within 0 ... f_ref/2")
    n = x.size
    k = np.arange(n)
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = sum((-1) ** j * a * np.cos(2 * np.pi * j * k / n) for j, a in enumerate(FLAT_TOP))
    amp = 2 * np.abs(np.fft.rfft(x * w)) / w.sum()
    first = max(LOBE_BINS, int(np.ceil(f_min * n / f_ref)))
    if first >= amp.size:
        raise MeasError(f"sequence of {n} samples too short to search from {f_min:g} Hz")
    peak = first + int(np.argmax(amp[first:]))
    if amp[peak] <= 0:
        raise MeasError("no spur: the phase sequence is a straight line")
    return float(20 * np.log10(amp[peak] / 2)), float(peak * f_ref / n)


# ---- spread spectrum ----

def ssc_frequency(phase, f_ref, average):
    """Output frequency (Hz) from the ring phase (cycles) sampled once a reference period:
    the phase advance over AVERAGE periods, one value a window, as a gated counter reads it."""
    x = _series(phase, "phase sequence", 2 * int(average) + 1)
    f_ref = _positive(f_ref, "reference frequency")
    n = int(average)
    if n < 1:
        raise MeasError(f"average {average}: at least one period is needed")
    k = (x.size - 1) // n
    ends = x[: k * n + 1 : n]
    return np.diff(ends) * f_ref / n


def ssc_depth(freq, f_nominal):
    """Peak-to-peak of the frequency sequence over the nominal frequency (%)."""
    f = _series(freq, "frequency sequence", 3)
    return float(100 * (f.max() - f.min()) / _positive(f_nominal, "nominal frequency"))


def ssc_rate(freq, f_sample):
    """Modulation rate (Hz) of a frequency sequence sampled at F_SAMPLE: the mean spacing of
    its falling crossings through the midpoint of its range, with a hysteresis of a quarter
    of the range either side so that noise at the crossing counts once. At least two
    falling crossings are needed."""
    f = _series(freq, "frequency sequence", 8)
    f_sample = _positive(f_sample, "sample rate")
    lo, hi = f.min(), f.max()
    if not hi > lo:
        raise MeasError("frequency sequence is flat: no modulation")
    mid, band = (lo + hi) / 2, (hi - lo) / 4
    falls, armed = [], False
    for k in range(1, f.size):
        if f[k] > mid + band:
            armed = True
        if armed and f[k - 1] >= mid > f[k]:
            falls.append(k - 1 + (f[k - 1] - mid) / (f[k - 1] - f[k]))
            armed = False
    if len(falls) < 2:
        raise MeasError(f"{len(falls)} falling crossings: a whole modulation period is needed")
    return float(f_sample / np.mean(np.diff(falls)))


def band_spectrum(phase, f_ref, f_carrier, rbw):
    """(offsets, shares): the share (0 ... 1) of a carrier's power in each band of width RBW
    (Hz), centred at each offset from F_CARRIER (Hz, one bin apart), from the ring phase
    (cycles) sampled once a reference period: the periodogram of
    exp(j·2π·(phase − f_carrier·t)) with a rectangular window (a record of whole modulation
    periods leaks nothing), summed over RBW-wide runs of bins."""
    x = _series(phase, "phase sequence", 64)
    f_ref = _positive(f_ref, "reference frequency")
    rbw = _positive(rbw, "resolution bandwidth")
    n = x.size
    k = np.arange(n)
    base = np.exp(2j * np.pi * (x - x[0] - _positive(f_carrier, "carrier") / f_ref * k))
    power = np.abs(np.fft.fft(base)) ** 2
    power = np.fft.fftshift(power / power.sum())
    bins = int(round(rbw * n / f_ref))
    if bins < 1 or bins >= n:
        raise MeasError(f"resolution bandwidth {rbw:g} Hz is not 1 ... {n - 1} bins of "
                        f"{f_ref / n:g} Hz")
    ring = np.concatenate([power[n - bins // 2:], power, power[:bins - 1 - bins // 2]])
    shares = np.convolve(ring, np.ones(bins), mode="valid")
    return np.fft.fftshift(np.fft.fftfreq(n, 1 / f_ref)), shares


def band_peak_share(phase, f_ref, f_carrier, rbw):
    """Largest share (0 ... 1) of a carrier's power in any band of width RBW (band_spectrum)."""
    return float(band_spectrum(phase, f_ref, f_carrier, rbw)[1].max())


def ssc_reduction(phase_off, phase_on, f_ref, f_carrier, rbw=1e6):
    """Reduction (dB) of the spectrum's peak in RBW with the spread on against off."""
    off = band_peak_share(phase_off, f_ref, f_carrier, rbw)
    on = band_peak_share(phase_on, f_ref, f_carrier, rbw)
    return float(10 * np.log10(off / on))


def band_rms(x, f_sample, f1, f2):
    """Rms of the part of X (sampled at F_SAMPLE) from F1 to F2 Hz: its mean removed, the
    one-sided periodogram of the record (rectangular window) summed over its bins from F1 to
    F2. A record of whole modulation periods puts the modulation's harmonics on bins."""
    x = _series(x, "sequence", 16)
    f_sample = _positive(f_sample, "sample rate")
    f1, f2 = _positive(f1, "f1"), _positive(f2, "f2")
    if not f1 < f2 <= f_sample / 2:
        raise MeasError(f"band {f1:g} ... {f2:g} Hz must lie below f_sample/2 = "
                        f"{f_sample / 2:g} Hz")
    n = x.size
    spec = np.fft.rfft(x - x.mean())
    f = np.arange(spec.size) * f_sample / n
    weight = np.where((f == 0) | ((n % 2 == 0) & (np.arange(spec.size) == n // 2)), 1.0, 2.0)
    inside = (f >= f1) & (f <= f2)
    return float(np.sqrt(np.sum(weight[inside] * np.abs(spec[inside]) ** 2)) / n)


# ---- the swept word's codes ----

def ssc_step(word, code):
    """The SSC ramp's step (2^-24 of a period a cycle) for the word W = N 2^16 + F: round(W 2^8
    depth / 4000), half up, that is round(W / 3125) at 0.5 % (code 2), W / 6250 at 0.25 %."""
    if code not in (1, 2):
        raise MeasError(f"SSC code {code}: only 1 (0.25 %) and 2 (0.5 %) spread")
    den = 3125 if code == 2 else 6250
    return (2 * int(word) + den) // (2 * den)


def dtc_code(r, g_word):
    """DTC code round((1 − r)·g) of the 16-bit residue R with g a 9.7 word, half up, at most
    511."""
    return min(((65536 - int(r)) * int(g_word) + (1 << 22)) >> 23, 511)


def swept_codes(n, f, g_word, step, edges, first, ramp_from):
    """The accumulator's modulus word p and DTC code d launched after each of EDGES clock edges
    for the word N 2^24 + F 2^8 − R (2^-24 of a period): the accumulator runs from edge FIRST
    (its residue 0 before), R is 0 up to edge RAMP_FROM and rises by STEP at it and each edge
    after. d is the code of the residue one edge earlier. Returns arrays p, d, ramp (R after
    each edge) and residue (24 bits after each edge)."""
    if not 16 <= n <= 31 or not 0 <= f < 65536:
        raise MeasError(f"word N {n}, F {f}: N must be 16 ... 31, F 16 bits")
    frac_word = int(f) << 8
    p, d, ramp, residue = [], [], [], []
    r, r_before, ramp_now = 0, 0, 0
    for edge in range(edges):
        d.append(dtc_code(r_before >> 8, g_word))
        if edge >= first:
            frac = frac_word - ramp_now
            total = r + (frac % (1 << 24))
            carry, borrow, r = total >> 24, int(frac < 0), total % (1 << 24)
        else:
            carry, borrow, r = 0, 0, 0
        p.append((n - 16 + carry - borrow) % 16)
        if edge >= ramp_from:
            ramp_now += step
        ramp.append(ramp_now)
        residue.append(r)
        r_before = r
    return {"p": np.array(p), "d": np.array(d), "ramp": np.array(ramp),
            "residue": np.array(residue)}


def code_phase(p, d, n, f, g_word):
    """Phase (ring periods) that the reference cycles' words P (at each div edge) and codes D
    (at each dref edge) put between dref and div, relative to cycle 0: i·(N + F/2^16) less the
    ring cycles counted before cycle i, plus d_i/g less d_0/g."""
    p = np.asarray(p, dtype=float)
    d = np.asarray(d, dtype=float)
    if p.size != d.size or p.size < 2:
        raise MeasError(f"{p.size} words against {d.size} codes")
    i = np.arange(p.size)
    counted = np.r_[0.0, np.cumsum(16 + p[:-1])]
    x = i * (n + f / 65536) - counted + d * 128 / g_word
    return x - x[0]


def ramp_phase(ramp, first_cycle, cycles):
    """The ideal profile's phase (ring periods) over CYCLES reference cycles, relative to the
    first: the ramp R (2^-24 of a period after each clock edge, as swept_codes gives it) summed
    over the edges whose carries the cycles' div edges count, the first reference cycle being
    clock edge FIRST_CYCLE. The word at an edge is the one less R of the edge before."""
    r = np.asarray(ramp, dtype=float)
    if first_cycle < 2 or first_cycle + cycles - 3 > r.size:
        raise MeasError(f"ramp of {r.size} edges for {cycles} cycles from edge {first_cycle}")
    return np.r_[0.0, np.cumsum(r[first_cycle - 2:first_cycle + cycles - 3])] / 2 ** 24


def through_loop(x, step_response):
    """The error a loop leaves of an added phase X per cycle (X[0] = 0), from its measured
    response to a step at cycle 0 (STEP_RESPONSE[0] = 1): each cycle's increment of X decays as
    the step did."""
    x = np.asarray(x, dtype=float)
    s = np.asarray(step_response, dtype=float)
    if s.size < x.size:
        raise MeasError(f"step response of {s.size} cycles for {x.size} cycles of phase")
    dx = np.diff(x, prepend=0.0)
    return np.array([np.sum(dx[:i + 1] * s[i::-1]) for i in range(x.size)])
