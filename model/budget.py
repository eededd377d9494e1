#!/usr/bin/env python3
"""KREST loop equations and noise budget"""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import meas  # noqa: E402

K_B = 1.380649e-23
F_REF = 250e6
F_LOW, F_HIGH = 10e3, 100e6          # the jitter row's integration band
GRID = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 801)


class BudgetError(ValueError):
    """A loop or noise input that cannot be evaluated."""


# ---- loop

@dataclass
class Loop:
    """The linear phase-domain loop: pump, passive filter, ring, divider.

    Open loop G(s) = Icp·Z(s)·(Kv/f)·f_ref / s · e^(−s·delay) / (1 + s/ω_fine), where
    Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·Cs)), Cs = C1·C2/(C1 + C2).
    Kv/f·f_ref is Kv/N: the ring's gain (Hz/V) over the division ratio. The DTC sits on the
    reference, outside the loop; the divider's delay and the pump's sampling (half a
    reference period) enter as the pure delay.
    """
    icp: float                 # A
    r: float                   # ohm
    c1: float                  # F
    c2: float                  # F
    kvf: float                 # 1/V, Kv/f at the lock point
    f_ref: float = F_REF
    delay: float = 0.0         # s
    fine_pole_hz: float = math.inf

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvf", "f_ref"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise BudgetError(f"loop parameter {name} = {value!r}: must be a positive number")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise BudgetError(f"loop delay {self.delay!r}: must be finite and >= 0")

    @property
    def c_series(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def filter_lti(self):
        """Z(s) in ohms."""
        num = [self.r * self.c1, 1.0]
        den = [(self.c1 + self.c2) * self.r * self.c_series, self.c1 + self.c2, 0.0]
        return signal.lti(num, den)

    def open_loop_lti(self):
        """G(s) without the delay."""
        z = self.filter_lti()
        gain = self.icp * self.kvf * self.f_ref
        num = gain * np.asarray(z.num)
        den = np.polymul(z.den, [1.0, 0.0])
        if math.isfinite(self.fine_pole_hz):
            den = np.polymul(den, [1 / (2 * math.pi * self.fine_pole_hz), 1.0])
        return signal.lti(num, den)

    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        w = 2 * np.pi * f
        _, g = signal.freqresp(self.open_loop_lti(), w)
        return g * np.exp(-1j * w * self.delay)

    def closed_loop(self, f):
        """T = G/(1 + G): reference-side sources to the output, per unit of N·phase."""
        g = self.open_loop(f)
        return g / (1 + g)

    def error(self, f):
        """E = 1/(1 + G): ring-side sources to the output."""
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        """Unity-gain frequency of G (Hz)."""
        def log_gain(lf):
            return math.log(abs(self.open_loop([10 ** lf])[0]))
        lo, hi = 2.0, math.log10(self.f_ref / 2)
        if log_gain(lo) < 0 or log_gain(hi) > 0:
            raise BudgetError("the open loop does not cross unity gain below f_ref/2")
        return 10 ** optimize.brentq(log_gain, lo, hi, xtol=1e-10)

    def phase_margin(self):
        """180° plus the phase of G at its crossover, in degrees."""
        fc = self.crossover()
        w = 2 * math.pi * fc
        phase = (-180 + math.degrees(math.atan(w * self.r * self.c1))
                 - math.degrees(math.atan(w * self.r * self.c_series))
                 - math.degrees(w * self.delay))
        if math.isfinite(self.fine_pole_hz):
            phase -= math.degrees(math.atan(fc / self.fine_pole_hz))
        return 180 + phase

    def bandwidth(self):
        """Closed-loop −3 dB frequency (Hz): the highest frequency at which |T| ≥ 1/√2."""
        f = np.logspace(2, math.log10(self.f_ref / 2), 2001)
        excess = np.abs(self.closed_loop(f)) ** 2 - 0.5
        above = np.nonzero(excess >= 0)[0]
        if above.size == 0 or above[-1] == f.size - 1:
            raise BudgetError("no closed-loop -3 dB point below f_ref/2")
        k = above[-1]

        def fn(lf):
            return abs(self.closed_loop([10 ** lf])[0]) ** 2 - 0.5
        return 10 ** optimize.brentq(fn, math.log10(f[k]), math.log10(f[k + 1]), xtol=1e-12)

    def peaking_db(self):
        f = np.logspace(3, math.log10(self.f_ref / 2), 2001)
        return float(20 * np.log10(np.abs(self.closed_loop(f)).max()))


# ---- noise sources, each shaped to the output's one-sided phase PSD S_phi (rad²/Hz)

@dataclass
class Budget:
    """The output phase noise of LOOP at F_OUT, by source, on the grid F (Hz)."""
    loop: Loop
    f_out: float
    f: np.ndarray = field(default_factory=lambda: GRID.copy())
    profiles: dict = field(default_factory=dict)    # name -> S_phi on f
    tones: dict = field(default_factory=dict)       # name -> output phase variance (rad²) of lines
    labels: dict = field(default_factory=dict)      # name -> "ISF estimate" | "model"

    def _spectrum(self, value, name):
        s = np.broadcast_to(np.asarray(value, dtype=float), self.f.shape).copy()
        if not np.all(np.isfinite(s)) or np.any(s < 0):
            raise BudgetError(f"source {name}: PSD holds negative, NaN or infinite values")
        return s

    def _add(self, name, s_phi, label):
        self.profiles[name] = self.profiles.get(name, 0) + s_phi
        self.labels[name] = label

    def reference_time(self, name, s_t, label="model"):
        """A time-error PSD at the phase detector (s²/Hz, one-sided): (2π·f_out)²·S_t·|T|²."""
        s_t = self._spectrum(s_t, name)
        t = np.abs(self.loop.closed_loop(self.f)) ** 2
        self._add(name, (2 * math.pi * self.f_out) ** 2 * s_t * t, label)

    def ring_phase(self, name, s_phi, label="ISF estimate"):
        """The free-running ring's phase PSD (rad²/Hz): S·|E|²."""
        s_phi = self._spectrum(s_phi, name)
        self._add(name, s_phi * np.abs(self.loop.error(self.f)) ** 2, label)

    def ring_current(self, name, s_rel, hz_per_rel, label="ISF estimate"):
        """Relative noise of the ring's current (1/Hz) through the ring's frequency per unit of
        it, f·d ln f/d ln I (Hz): S_phi = hz_per_rel²·S_rel / f² · |E|²."""
        s_rel = self._spectrum(s_rel, name)
        s_phi = hz_per_rel ** 2 * s_rel / self.f ** 2
        self._add(name, s_phi * np.abs(self.loop.error(self.f)) ** 2, label)

    def control_voltage(self, name, s_v, label="model"):
        """Noise on vctrl (V²/Hz) as the ring sees it: S_phi = (Kv/f·f_out)²·S_V/f²·|E|²."""
        s_v = self._spectrum(s_v, name)
        kv = self.loop.kvf * self.f_out
        self._add(name, kv ** 2 * s_v / self.f ** 2 * np.abs(self.loop.error(self.f)) ** 2, label)

    def filter_resistor(self, temp_c, name="r", label="model"):
        """The filter R's 4kTR, divided onto vctrl by C1, C2 with the pump open:
        H_R(s) = C1 / (C1 + C2 + s·R·C1·C2)."""
        lp = self.loop
        w = 2 * math.pi * self.f
        h = lp.c1 / (lp.c1 + lp.c2 + 1j * w * lp.r * lp.c1 * lp.c2)
        s_v = 4 * K_B * (temp_c + 273.15) * lp.r * np.abs(h) ** 2
        self.control_voltage(name, s_v, label)

    def pump(self, name, s_i, label="model"):
        """The pump's output current noise averaged over the reference cycle (A²/Hz), referred
        to the phase detector as S_I/(Icp·f_ref)²."""
        s_i = self._spectrum(s_i, name)
        lp = self.loop
        self.reference_time(name, s_i / (lp.icp * lp.f_ref) ** 2, label)

    def sequence(self, name, error, label="model"):
        """A time error (s) repeated once a reference cycle at the phase detector, periodic in
        its length K: its lines at m·f_ref/K within the band, through |T|², as output phase
        variance. The mean (a static offset) is not jitter."""
        e = np.asarray(error, dtype=float)
        if e.ndim != 1 or e.size < 2 or not np.all(np.isfinite(e)):
            raise BudgetError(f"source {name}: a time-error sequence of at least 2 finite values")
        k = e.size
        x = np.fft.rfft(e - e.mean()) / k
        fm = np.arange(x.size) * self.loop.f_ref / k
        power = 2 * np.abs(x) ** 2
        if k % 2 == 0:
            power[-1] = np.abs(x[-1]) ** 2          # the Nyquist line is not doubled
        keep = (fm >= F_LOW) & (fm <= F_HIGH)
        t = np.abs(self.loop.closed_loop(fm[keep])) ** 2
        var = float(np.sum((2 * math.pi * self.f_out) ** 2 * power[keep] * t))
        self.tones[name] = self.tones.get(name, 0.0) + var
        self.labels[name] = label

    def white_time(self, name, sigma, label="model"):
        """Uncorrelated time error of rms SIGMA (s) once a reference cycle: 2σ²/f_ref."""
        self.reference_time(name, 2 * sigma ** 2 / self.loop.f_ref, label)

    def jitter_by_source(self):
        """Integrated rms jitter (s), 10 kHz to 100 MHz, of each source and the total (RSS)."""
        names = list(dict.fromkeys([*self.profiles, *self.tones]))
        out = {}
        total = 0.0
        for name in names:
            var = 0.0
            if name in self.profiles:
                var += (integrated_jitter(self.f, self.profiles[name], self.f_out)
                        * 2 * math.pi * self.f_out) ** 2
            var += self.tones.get(name, 0.0)
            out[name] = math.sqrt(var) / (2 * math.pi * self.f_out)
            total += var
        out["total"] = math.sqrt(total) / (2 * math.pi * self.f_out)
        return out

    def total_profile(self):
        return sum(self.profiles.values())


# ---- supply: one noise voltage through the ring and the two paths, correlated

SPLIT_FIT_BELOW = 1e6                # Hz, the .ac points the split's transfer is fitted on
SPLIT_FP_RANGE = (1e2, 1e6)          # Hz, the pole searched
SPLIT_LEAST_MOVE = 1e-4              # a smaller move of m_hf between the codes is no split
CODES = 32                           # sc[4:0]


@dataclass
class SplitFit:
    """The split's transfer at one code, fitted on the .ac below SPLIT_FIT_BELOW:
    m(f) = m_lf + (m_hf − m_lf)·h(f), h(f) = (j·f/fp)/(1 + j·f/fp), m_lf and m_hf real."""
    fp_hz: float
    m_lf: float
    m_hf: float
    rms: float                 # rms of |m − fit| over the points fitted

    def m(self, f):
        return self.m_lf + (self.m_hf - self.m_lf) * high_pass(f, self.fp_hz)


def high_pass(f, fp_hz):
    """h(f) = (j·f/fp)/(1 + j·f/fp)."""
    x = 1j * np.asarray(f, dtype=float) / fp_hz
    return x / (1 + x)


def fit_split(f, m):
    """The SplitFit of the complex transfer M on F (Hz): for each fp the least-squares m_lf,
    m_hf; fp the best on a log grid, then refined."""
    f = np.asarray(f, dtype=float)
    m = np.asarray(m, dtype=complex)
    keep = f <= SPLIT_FIT_BELOW
    if keep.sum() < 4 or not np.all(np.isfinite(m[keep])):
        raise BudgetError(f"split fit: {keep.sum()} finite .ac points below "
                          f"{SPLIT_FIT_BELOW:g} Hz, at least 4 needed")
    f, m = f[keep], m[keep]

    def solve(log_fp):
        h = high_pass(f, 10 ** log_fp)
        basis = np.vstack([np.column_stack([(1 - h).real, h.real]),
                           np.column_stack([(1 - h).imag, h.imag])])
        coef, *_ = np.linalg.lstsq(basis, np.concatenate([m.real, m.imag]), rcond=None)
        resid = m - (coef[0] * (1 - h) + coef[1] * h)
        return coef, float(np.sqrt(np.mean(np.abs(resid) ** 2)))

    lo, hi = (math.log10(x) for x in SPLIT_FP_RANGE)
    grid = np.linspace(lo, hi, 81)
    best = int(np.argmin([solve(x)[1] for x in grid]))
    if best in (0, grid.size - 1):
        raise BudgetError(f"split fit: the pole at the end of its range "
                          f"({10 ** grid[best]:.4g} Hz)")
    found = optimize.minimize_scalar(lambda x: solve(x)[1], method="bounded",
                                     bounds=(grid[best - 1], grid[best + 1]),
                                     options={"xatol": 1e-6})
    coef, rms = solve(found.x)
    return SplitFit(fp_hz=float(10 ** found.x), m_lf=float(coef[0]), m_hf=float(coef[1]),
                    rms=rms)


@dataclass
class SplitLine:
    """The ring's supply pushing against the split's code, from the supply deck's two codes.

    Above the gate filter's pole the step's pushing is a line in the code through the two
    codes' figures (c1, P1) and (c2, P2):
        P_hf(c) = a + b·c,   b = (P2 − P1)/(c2 − c1),   a = P1 − b·c1.
    The split's transfer from vdd to the ring's main gates, m(f) = (v(ivn) + vdd − v(ivp))/2
    per volt on vdd, is fitted at each code (SplitFit):
        m(f) = m_lf + (m_hf − m_lf)·h(f),   h(f) = (j·f/fp)/(1 + j·f/fp).
    The split's gain and the uncompensated pushing below the pole, where the split holds m_lf:
        G = (P2 − P1)/(m_hf(c2) − m_hf(c1)),   P0 = P1 − G·(m_hf(c1) − m_lf(c1)).
    The complex pushing at offset f and code c, fp on the line through the two codes' fits:
        k(f, c) = P0 + (P_hf(c) − P0)·h(f),
    whose quadrature part near fp no code cancels (about −j·P0·fp/f at the zero code).
    The zero code is −a/b; the calibration reaches the nearest whole code within 0 … 31.
    """
    c1: float
    c2: float
    p1: float                  # 1/V, the step's pushing at c1 (kvdd_rel_first)
    p2: float                  # 1/V, at c2 (kvdd_rel_2)
    at1: SplitFit
    at2: SplitFit

    def __post_init__(self):
        for name in ("c1", "c2", "p1", "p2"):
            if not math.isfinite(getattr(self, name)):
                raise BudgetError(f"split line: {name} = {getattr(self, name)!r}")
        if self.c1 == self.c2:
            raise BudgetError(f"split line: both codes at {self.c1:g}")
        if abs(self.at2.m_hf - self.at1.m_hf) < SPLIT_LEAST_MOVE:
            raise BudgetError(f"split line: m_hf {self.at1.m_hf:.5f} at code {self.c1:g} and "
                              f"{self.at2.m_hf:.5f} at {self.c2:g}: the split does not move")

    @property
    def b(self):
        return (self.p2 - self.p1) / (self.c2 - self.c1)

    @property
    def a(self):
        return self.p1 - self.b * self.c1

    def p_hf(self, c):
        return self.a + self.b * c

    @property
    def gain(self):
        """G (1/V per unit of m)."""
        return (self.p2 - self.p1) / (self.at2.m_hf - self.at1.m_hf)

    @property
    def p0(self):
        return self.p1 - self.gain * (self.at1.m_hf - self.at1.m_lf)

    def fp_hz(self, c):
        t = (c - self.c1) / (self.c2 - self.c1)
        return self.at1.fp_hz + (self.at2.fp_hz - self.at1.fp_hz) * t

    @property
    def zero_code(self):
        if self.b == 0:
            raise BudgetError("split line: the pushing does not move with the code")
        return -self.a / self.b

    @property
    def code_cal(self):
        return int(min(max(math.floor(self.zero_code + 0.5), 0), CODES - 1))

    def k(self, f, c):
        """k(f, c) (1/V, complex) at offsets F."""
        p0 = self.p0
        return p0 + (self.p_hf(c) - p0) * high_pass(f, self.fp_hz(c))


def run_figures(path):
    """The figures a deck's log at PATH prints as "name = number", as a dict."""
    text = Path(path).read_text(errors="replace")
    return {k: float(v) for k, v in
            re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def split_line(figures, folder):
    """The SplitLine of a supply run: FIGURES, the deck's printed figures (kvdd_rel_first,
    kvdd_rel_2, sc_first, sc_second, as a dict), and the folder's supply_ac.txt and
    supply_ac_2.txt, the first and second codes' .ac."""
    missing = [k for k in ("kvdd_rel_first", "kvdd_rel_2", "sc_first", "sc_second")
               if k not in figures]
    if missing:
        raise BudgetError(f"split line: the supply deck printed no {', '.join(missing)}")
    fits = []
    for name in ("supply_ac.txt", "supply_ac_2.txt"):
        path = Path(folder) / name
        if not path.exists():
            raise BudgetError(f"split line: no {path}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        names = path.read_text().split("\n", 1)[0].split()
        if data.shape[1] != len(names):
            raise BudgetError(f"{path}: {data.shape[1]} columns under {len(names)} names")
        col = dict(zip(names, data.T))
        try:
            m = (col["gate_n_re"] + 1j * col["gate_n_im"]
                 + col["gate_p_re"] + 1j * col["gate_p_im"]) / 2
        except KeyError as exc:
            raise BudgetError(f"{path}: no column {exc}") from None
        fits.append(fit_split(col["frequency"], m))
    return SplitLine(c1=float(figures["sc_first"]), c2=float(figures["sc_second"]),
                     p1=float(figures["kvdd_rel_first"]), p2=float(figures["kvdd_rel_2"]),
                     at1=fits[0], at2=fits[1])


@dataclass
class Supply:
    """The output's answer to a voltage on vdd, per volt at each offset.

    The ring moves by Kvdd/f: Δf/f_out = k(f)·v, so Φ_ring = f_out·k(f)·v/(j·f), through E.
    k(f) = k(f, code), the SplitLine's complex pushing at the split's code (by default the
    calibrated code): P0 below the gate filter's pole, P_hf(code) above it.
    The reference path (pulse, DTC) and the divider path (ck to div) move their edges by
    d_ref·v and d_div·v; the phase detector sees d_ref − d_div, through T.
    """
    line: SplitLine
    d_ref: float               # s/V
    d_div: float               # s/V
    code: float = None         # the split's code; None: the calibrated code

    def __post_init__(self):
        if self.code is None:
            self.code = self.line.code_cal

    def k(self, f):
        return self.line.k(f, self.code)

    def phase_per_volt(self, loop, f_out, f):
        """Output phase per volt on vdd (rad/V, complex) at offsets F."""
        f = np.asarray(f, dtype=float)
        ring = f_out * self.k(f) / (1j * f) * loop.error(f)
        paths = 2 * math.pi * f_out * (self.d_ref - self.d_div) * loop.closed_loop(f)
        return ring + paths

    def jitter(self, loop, f_out, v_rms=1e-3, f=GRID):
        """rms jitter (s) for V_RMS of white noise on vdd over F_LOW … F_HIGH."""
        s_v = v_rms ** 2 / (F_HIGH - F_LOW)
        s_phi = np.abs(self.phase_per_volt(loop, f_out, f)) ** 2 * s_v
        return integrated_jitter(f, s_phi, f_out)

    def tone_jitter(self, loop, f_out, f):
        """rms jitter (s) per volt rms of a supply sinusoid at F."""
        return np.abs(self.phase_per_volt(loop, f_out, f)) / (2 * math.pi * f_out)


def integrated_jitter(f, s_phi, f_out):
    """rms jitter (s) of a one-sided output phase PSD S_phi (rad²/Hz) over F_LOW … F_HIGH,
    through the measurement code's integrator, which takes L(f) = S_phi/2 in dBc/Hz."""
    l_dbc = 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float) / 2, 1e-300))
    return meas.integrated_jitter(np.asarray(f, dtype=float), l_dbc, F_LOW, F_HIGH, f_out)


# ---- closed-form cases

def resistor_jitter_estimate(icp, kvf, temp_c, f_ref=F_REF):
    """DR-8's estimate of the filter R's jitter (s rms): J² ≈ 1.8·4kT·(Kv/f)/(2π·Icp·f_ref),
    independent of R."""
    return math.sqrt(1.8 * 4 * K_B * (temp_c + 273.15) * kvf / (2 * math.pi * icp * f_ref))


def residues(n_word, f_word, cycles=65536):
    """The accumulator's residue r_k = acc_k/2^16 over CYCLES reference cycles from 0."""
    acc = (np.arange(1, cycles + 1, dtype=np.int64) * int(f_word)) % 65536
    return acc / 65536.0


def dtc_errors(delays, g, f_out, r):
    """Time error (s) left at the phase detector by the DTC over the residues R: the delay of
    code d = round((1 − r)·g) against the ideal (1 − r)·T_out on the table's best-fit line.
    Split into (quantisation, nonlinearity): the rounding on an ideal line, and the table's
    deviation from its line at the codes used."""
    delays = np.asarray(delays, dtype=float)
    codes = np.arange(delays.size)
    slope, icpt = np.polyfit(codes, delays, 1)
    ideal = (1 - r) * g
    d = np.clip(np.round(ideal), 0, delays.size - 1).astype(int)
    quant = (d - ideal) * slope
    inl = delays[d] - (icpt + slope * d)
    return quant, inl


# ---- the budget from a parameter file

def build(p):
    """The Budget of the parameters P (a dict, see the model bench's budget.json)."""
    lp = Loop(icp=p["icp"], r=p["r"], c1=p["c1"], c2=p["c2"], kvf=p["kvf"],
              f_ref=p.get("f_ref", F_REF), delay=p.get("delay", 0.0),
              fine_pole_hz=p.get("fine_pole_hz", math.inf))
    b = Budget(lp, p["f_out"])
    f = b.f

    # ring, free running: L(f) = white/f² + flicker/f³
    ring = p["ring"]
    b.ring_phase("ring", 2 * (ring["white"] / f ** 2 + ring["flicker"] / f ** 3))

    # bias chain: the starver current's relative .noise spectrum through f·d ln f/d ln I
    bias = p["bias"]
    s_rel = np.exp(np.interp(np.log(f), np.log(bias["f"]), np.log(bias["s_rel"])))
    b.ring_current("bias", s_rel, bias["hz_per_rel"])

    b.filter_resistor(p["temp"])

    pump = p["pump"]
    b.pump("pump", pump["s_i"])

    r = residues(p["n_word"], p["f_word"])
    quant, inl = dtc_errors(p["dtc"]["delays"], p["dtc"]["g"], p["f_out"], r)
    b.sequence("dtc", quant)
    b.sequence("dtc", inl)
    if p["dtc"].get("sigma_s", 0) > 0:
        b.white_time("dtc", p["dtc"]["sigma_s"], label="ISF estimate")

    b.white_time("divider", p["divider"]["sigma_s"], label="ISF estimate")

    # offset loop's dither: the trim current I = (code − 32)·span·Icp/32 moves the lock point
    # by I·T_ref/Icp
    trim = np.asarray(p["offset"]["trim_codes"], dtype=float)
    b.sequence("offset", (trim - trim.mean()) * p["offset"]["span"] / 32 / lp.f_ref)

    # LMS dither: the live g after cal_done, its wander times (1 − r)
    lsb = np.polyfit(np.arange(len(p["dtc"]["delays"])), p["dtc"]["delays"], 1)[0]
    g = np.asarray(p["lms"]["g_codes"], dtype=float)
    b.sequence("lms", (1 - residues(p["n_word"], p["f_word"], g.size)) * (g - g.mean()) * lsb)
    return b


def plot(p, path):
    """Output phase noise L(f) by source (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    b = build(p)
    jit = b.jitter_by_source()
    fig, ax = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for name, s in b.profiles.items():
        ax.semilogx(b.f, 10 * np.log10(np.maximum(s / 2, 1e-30)),
                    label=f"{name} ({jit[name] * 1e12:.2f} ps)")
    for name in b.tones:
        if name not in b.profiles:
            ax.plot([], [], " ", label=f"{name}, lines only ({jit[name] * 1e12:.2f} ps)")
    ax.semilogx(b.f, 10 * np.log10(b.total_profile() / 2), "k", lw=2,
                label=f"total ({jit['total'] * 1e12:.2f} ps)")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(F_LOW, F_HIGH)
    ax.set_ylim(-170, -70)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"Output phase noise by source, {p.get('run', '')}, {p['f_out'] / 1e9:.5g} GHz "
                 "(model, ISF estimate)", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="KREST noise budget")
    ap.add_argument("params", help="budget.json written by the model bench in its run folder")
    ap.add_argument("--plot", metavar="PNG", help="draw the phase noise by source")
    args = ap.parse_args(argv)
    p = json.loads(Path(args.params).read_text())
    b = build(p)
    for name, j in b.jitter_by_source().items():
        print(f"jitter_{name}_ps = {j * 1e12:.4g}")
    if args.plot:
        plot(p, args.plot)
        print(f"wrote {args.plot}", file=sys.stderr)


if __name__ == "__main__":
    main()
