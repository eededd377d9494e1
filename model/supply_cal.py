"""Supply calibration model: the real logic around a reference-rate phase model of the loop."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "supply_cal.sv", ROOT / "model" / "supply_cal_tb.sv"]
T_REF = 4e-9
CODES = 32

# The loop at the reference rate: x' = T y - KP x - KI i, i' = x; 5.65 MHz closed-loop
# bandwidth and 56 degrees, against the model bench's 5.07 ... 5.21 MHz and 60 degrees at tt.
KP, KI = 0.087, 0.005
NOISE_S = 1.0e-12        # the loop's own time error at the phase detector, ring-like (s rms)
FLOP_S = 0.3e-12         # the flop's white noise (s rms)
SENSE_HZ = 3.2e3         # the sense's high-pass corner
SENSE_N = 0.1e-3         # the sense's input noise (V rms)
WHITE_V = 1e-3           # 1 mV rms over 10 kHz ... 100 MHz
TONES_HZ = (30e3, 100e3, 300e3, 1e6, 10e6)
BLOCK, THRESHOLD = 1, 16  # the SCAL register's reset values


class CalError(RuntimeError):
    """A model run that failed to compile, crashed or left no result."""


@dataclass
class Pushing:
    """The ring's pushing (1/V): P0 below the split's pole fp, a + b code above it."""
    p0: float
    a: float
    b: float
    fp_hz: float

    @property
    def zero(self):
        return -self.a / self.b

    @property
    def nearest(self):
        return int(min(max(math.floor(self.zero + 0.5), 0), CODES - 1))


# Nominal pushing for the logic bench: the supply bench at tt -40 C on commit 20b453b
# (+0.2495 /V at code 14, -0.1129 at code 8, the split's pole near 7 kHz from its .ac), P0 the
# swing at a fixed current, -1/vdd.
NOMINAL = Pushing(p0=-1 / 0.7, a=0.2495 - 14 * 0.0604, b=0.0604, fp_hz=7e3)


def loop_gain(n=4096):
    """rms of x for white unit input into the loop: sqrt of the impulse response's energy."""
    impulse = np.zeros(n)
    impulse[0] = 1.0
    h = lfilter([0.0, T_REF, -T_REF], [1.0, KP - 2, 1 - KP + KI], impulse)
    return math.sqrt(float(np.sum(h ** 2)))


def white_gain(n=400000):
    """rms of the supply for unit N(0,1) into the white source's band filters."""
    a_lp = 1 - math.exp(-2 * math.pi * 1e8 * T_REF)
    a_hp = 1 - math.exp(-2 * math.pi * 1e4 * T_REF)
    impulse = np.zeros(n)
    impulse[0] = 1.0
    lp = lfilter([a_lp], [1.0, a_lp - 1], impulse)
    slow = lfilter([a_hp], [1.0, a_hp - 1], lp)
    return math.sqrt(float(np.sum((lp - slow) ** 2)))


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "supply_cal.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-s", "supply_cal_tb", "-o", str(image)]
                          + [str(s) for s in SOURCES], capture_output=True, text=True)
    if proc.returncode != 0:
        raise CalError(f"iverilog failed: {proc.stderr.strip()[:400]}")
    return image


def run(image, folder, push, name, code, cycles, white=0.0, tone_v=0.0, tone_hz=1e5,
        step_v=0.0, step_s=1.0, ripple_s=0.0, seed=1, blk=BLOCK, thr=THRESHOLD):
    """One case; the code's trajectory as (times in s, codes)."""
    case = Path(folder) / name
    case.mkdir(parents=True, exist_ok=True)
    args = {"p0": push.p0, "pa": push.a, "pb": push.b, "fp": push.fp_hz, "kp": KP, "ki": KI,
            "noise_w": NOISE_S / loop_gain(), "flop": FLOP_S,
            "white_w": white / white_gain(), "tone_v": tone_v * math.sqrt(2), "tone_hz": tone_hz,
            "step_v": step_v, "step_s": step_s, "ripple_s": ripple_s, "sense_hz": SENSE_HZ,
            "sense_n": SENSE_N, "cycles": cycles, "code": code, "seed": seed, "blk": blk,
            "thr": thr}
    plus = [f"+{k}={v:.9g}" if isinstance(v, float) else f"+{k}={v}" for k, v in args.items()]
    proc = subprocess.run(["vvp", "-n", str(image)] + plus, cwd=case, capture_output=True,
                          text=True)
    if proc.returncode != 0 or "end " not in proc.stdout:
        raise CalError(f"{name}: vvp failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    data = np.loadtxt(case / "codes.txt", dtype=int, ndmin=2)
    return data[:, 0] * T_REF, data[:, 1]


def code_at(times, codes, t):
    """The code at time T of a trajectory."""
    idx = np.searchsorted(times, t, side="right") - 1
    return int(codes[max(idx, 0)])


# ---- the rows at one point (architecture, Revision 5)

RUN_S = 1e-3             # supply_cal_code: from either end, within 1 ms
REWAKE_S = 100e-6        # supply_cal_rewake: ten steps off, within 100 us of the ripple's return
QUIET_S = 50e-6          # the quiet start before the ripple returns (the filters settle in 33 us)
STEPS_V = (0.01, -0.01, 0.03, -0.03)
STEP_AT_S = 100e-6
STEP_RUN_S = 400e-6


def cycles(seconds):
    return int(round(seconds / T_REF))


def cases(push):
    """Every case of the four rows: (row, name, start code, cycles, supply)."""
    near = push.nearest
    out = []
    for start in (0, CODES - 1):
        out.append(("code", f"white_from_{start}", start, cycles(RUN_S), {"white": WHITE_V}))
        for f in TONES_HZ:
            out.append(("code", f"tone_{f / 1e3:g}k_from_{start}", start, cycles(RUN_S),
                        {"tone_v": 1e-3, "tone_hz": f}))
    for off in (-10, 10):
        start = min(max(near + off, 0), CODES - 1)
        out.append(("rewake", f"rewake_from_{start}", start, cycles(QUIET_S + 2 * REWAKE_S),
                    {"white": WHITE_V, "ripple_s": QUIET_S}))
    for step in STEPS_V:
        out.append(("steps", f"step_{step * 1e3:+g}mv", near, cycles(STEP_RUN_S),
                    {"step_v": step, "step_s": STEP_AT_S}))
    out.append(("quiet", "quiet", near, cycles(RUN_S), {}))
    return out


def figures(push, folder, log=print, seed=1):
    """The rows' figures at a point: the worst code distance at 1 ms (steps), the slowest
    rewake (us), the largest move after a step and on a quiet supply (steps); with each
    case's result in LOG. Returns (figures, trajectories by case name)."""
    folder = Path(folder)
    image = compile_model(folder)
    near = push.nearest
    worst = {"cal_code_steps": 0, "cal_rewake_us": 0.0, "cal_step_moves": 0,
             "cal_quiet_moves": 0}
    paths = {}
    for row, name, start, n, supply in cases(push):
        times, codes = run(image, folder, push, name, start, n, seed=seed, **supply)
        paths[name] = (times, codes)
        if row == "code":
            dist = abs(code_at(times, codes, RUN_S) - near)
            worst["cal_code_steps"] = max(worst["cal_code_steps"], dist)
            tag = "cal_code_" + name.split("_from_")[0].replace("tone_", "")
            worst[tag] = max(worst.get(tag, 0), dist)
            log(f"{name}: code {code_at(times, codes, RUN_S)} at 1 ms, {dist} from {near}")
        elif row == "rewake":
            inside = np.nonzero((np.abs(codes - near) <= 1) & (times >= QUIET_S))[0]
            late = np.nonzero(np.abs(codes - near) > 1)[0]
            # the last entry into +-1 that it keeps to the run's end
            t_in = math.inf
            if inside.size and (not late.size or late[-1] < inside[-1]):
                first = inside[inside > late[-1]][0] if late.size else inside[0]
                t_in = max(times[first], QUIET_S) - QUIET_S
            worst["cal_rewake_us"] = max(worst["cal_rewake_us"], t_in * 1e6)
            log(f"{name}: within one step of {near} from {t_in * 1e6:.1f} us")
        else:
            moved = int(np.max(np.abs(codes - start)))
            key = "cal_step_moves" if row == "steps" else "cal_quiet_moves"
            worst[key] = max(worst[key], moved)
            log(f"{name}: codes {codes.min()} ... {codes.max()} from {start}")
    return worst, paths


PLOTTED = ("white_from_0", "white_from_31", "tone_100k_from_0", "tone_100k_from_31")


def write_paths(path, push, paths, step_s=5e-6):
    """The plotted cases' codes on a common time grid, and the zero of the pushing."""
    grid = np.arange(0.0, RUN_S + step_s / 2, step_s)
    cols = [grid] + [np.array([code_at(*paths[n], t) for t in grid]) for n in PLOTTED]
    cols.append(np.full(grid.size, push.zero))
    np.savetxt(path, np.column_stack(cols), fmt="%.6g",
               header="time_s " + " ".join(PLOTTED) + " zero_code")
