"""Real-number model runner."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
NOMINAL = MODEL / "params_nominal.svh"
MODELS = ["rnm_params.sv", "lpf.sv", "vco.sv", "track.sv", "mmd.sv", "dtc.sv", "pfd_cp.sv",
          "bbpd.sv", "krest_rnm.sv", "rnm_tb.sv"]
BANDS = 16
DTC_CODES = 512

# Parameters: name, unit, meaning. Tables are marked by their shape.
PARAMS = [
    ("vdd_v", "V", "supply"),
    ("f_ref_hz", "Hz", "reference"),
    ("temp_nom_c", "degC", "temperature of the tuning table"),
    ("vco_vctrl_v", "V", "vctrl points of the tuning table"),
    ("vco_f_hz", "Hz", "ring frequency per band (0 fastest) and vctrl point, parked main current"),
    ("vco_main_share", "1", "d ln f / d ln I_main"),
    ("vco_temp_coef", "1/K", "f grows by this share a kelvin at fixed currents"),
    ("bias_start", "1", "main current at reset release, share of its final value"),
    ("bias_tau_fast_s", "s", "main current's settling with bfast high"),
    ("bias_tau_slow_s", "s", "main current's settling through the vco_bias filter"),
    ("track_gain_per_vs", "1/(V s)", "track share's rate per volt of vctrl - vdd/2"),
    ("track_min", "1", "track span, low end, share of the parked main current"),
    ("track_max", "1", "track span, high end"),
    ("track_park_tau_s", "s", "vtr's return to park with hold high"),
    ("cp_i_up_a", "A", "pump up current at the parked main current"),
    ("cp_i_dn_a", "A", "pump down current at the parked main current"),
    ("cp_trim_span", "1", "trim current per 32 codes from 32, share of the up current"),
    ("cp_leak_a", "A", "leakage into vctrl"),
    ("cp_headroom_v", "V", "the pump's sources stop this close to their rail"),
    ("pfd_reset_delay_s", "s", "PFD reset delay"),
    ("lpf_r_ohm", "ohm", "filter R in series with C1"),
    ("lpf_c1_f", "F", "filter C1"),
    ("lpf_c2_f", "F", "filter C2, shunt"),
    ("mmd_delay_s", "s", "ring edge to div edge"),
    ("mmd_high_cycles", "periods", "div's high time in ring periods"),
    ("dtc_delay_s", "s", "reference edge to dref edge per code, pulse included"),
    ("pulse_width_s", "s", "dref's high time"),
    ("bbpd_offset_s", "s", "bb flips at t_dref - t_div = offset"),
    ("bbpd_delay_s", "s", "dref edge to bb settled"),
]
SHAPES = {"vco_f_hz": 2, "vco_vctrl_v": 1, "dtc_delay_s": 1}


class RnmError(RuntimeError):
    """A model run that failed to compile, crashed or left no result."""


def log(msg):
    print(f"rnm: {msg}", file=sys.stderr, flush=True)


# ---- parameter files ----

def nominal():
    """Every parameter of model/params_nominal.svh: floats, and lists for the tables."""
    return read_params(NOMINAL)


def read_params(path):
    text = Path(path).read_text()
    out = {}
    for m in re.finditer(r"localparam\s+real\s+(\w+)\s*=\s*([^;]+);", text):
        out[m.group(1)] = float(m.group(2))
    for m in re.finditer(r"^real\s+(\w+)\s*(\[[^=]*\])\s*=\s*'\{(.*?)\};", text, re.S | re.M):
        name, body = m.group(1), m.group(3)
        if body.lstrip().startswith("'{"):
            rows = re.findall(r"'\{([^{}]*)\}", body)
            out[name] = [[float(x) for x in r.split(",")] for r in rows]
        else:
            out[name] = [float(x) for x in body.split(",")]
    missing = [n for n, _, _ in PARAMS if n not in out]
    if missing:
        raise RnmError(f"{path}: no value for {', '.join(missing)}")
    return out


def write_params(params, path, title="KREST model parameters"):
    """Write PARAMS (a dict like nominal()'s) as a parameter file at PATH."""
    check_params(params)
    lines = [f"// {title}", ""]
    for name, unit, about in PARAMS:
        value = params[name]
        if name not in SHAPES:
            lines.append(f"localparam real {name} = {float(value):.10g};  // {unit}, {about}")
        elif SHAPES[name] == 1:
            body = _rows([float(x) for x in value])
            lines.append(f"// {about} ({unit})")
            lines.append(f"real {name} [0:{len(value) - 1}] = '{{\n{body}}};")
        else:
            rows = ",\n".join("    '{" + ", ".join(f"{float(x):.10g}" for x in r) + "}"
                              for r in value)
            lines.append(f"// {about} ({unit})")
            lines.append(f"real {name} [0:{len(value) - 1}][0:{len(value[0]) - 1}] = '{{\n"
                         f"{rows}}};")
    Path(path).write_text("\n".join(lines) + "\n")


def _rows(values, per=8):
    chunks = [values[i:i + per] for i in range(0, len(values), per)]
    return ",\n".join("    " + ", ".join(f"{x:.10g}" for x in c) for c in chunks) + "\n"


def check_params(p):
    missing = [n for n, _, _ in PARAMS if n not in p]
    if missing:
        raise RnmError(f"parameters missing: {', '.join(missing)}")
    nv = len(p["vco_vctrl_v"])
    if len(p["vco_f_hz"]) != BANDS or any(len(r) != nv for r in p["vco_f_hz"]):
        raise RnmError(f"vco_f_hz must be {BANDS} bands of {nv} points")
    if np.any(np.diff(p["vco_vctrl_v"]) <= 0):
        raise RnmError("vco_vctrl_v must rise")
    if len(p["dtc_delay_s"]) != DTC_CODES:
        raise RnmError(f"dtc_delay_s must have {DTC_CODES} entries")
    bad = [n for n, _, _ in PARAMS if not np.all(np.isfinite(np.asarray(p[n], dtype=float)))]
    if bad:
        raise RnmError(f"non-finite parameters: {', '.join(bad)}")


# ---- helpers for the cases ----

def word_hz(params, n, f):
    return (n + f / 65536) * params["f_ref_hz"]


def static_offset_s(params):
    """The PFD time error t_dref − t_div (s) at which the pump's charge a cycle sums to zero,
    the trim at 32 and the main current parked. With the reference e late, dn is on for
    e + t_reset and up for t_reset: I_dn·(e + t_reset) = I_up·t_reset + I_leak·T_ref."""
    return (params["pfd_reset_delay_s"] * (params["cp_i_up_a"] - params["cp_i_dn_a"])
            + params["cp_leak_a"] / params["f_ref_hz"]) / params["cp_i_dn_a"]


def dtc_lsb_s(params):
    d = params["dtc_delay_s"]
    return (d[-1] - d[0]) / (DTC_CODES - 1)


def g_true_word(params, n, f):
    """DTC codes per ring period at the word, as the G register's 9.7 word."""
    return round(1 / word_hz(params, n, f) / dtc_lsb_s(params) * 128)


# ---- compile and run ----

def compile_model(params, folder, rtl_dir=None, logic=None, tops=()):
    """Compile the test bench with the logic of RTL_DIR (its *.sv), or with the files LOGIC
    (a netlist and its cell models); each file of TOPS is a further top module of its name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_params(params, folder / "params.svh")
    rtl = list(logic) if logic else sorted(Path(rtl_dir or ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RnmError(f"no logic sources in {rtl_dir or ROOT / 'rtl'}")
    cmd = ["iverilog", "-g2012", "-s", "rnm_tb", "-I", str(folder), "-o", str(folder / "rnm.vvp")]
    if logic:
        cmd.append("-DRNM_NETLIST")
    for top in tops:
        cmd += ["-s", Path(top).stem]
    cmd += [str(MODEL / m) for m in MODELS] + [str(s) for s in rtl] + [str(s) for s in tops]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "compile.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise RnmError(f"iverilog failed ({folder / 'compile.log'}): "
                       f"{(proc.stdout + proc.stderr).strip()[:400]}")
    return folder / "rnm.vvp"


def simulate(vvp, folder, plusargs):
    folder = Path(folder)
    args = [f"+{k}={v}" for k, v in plusargs.items()]
    with open(folder / "run.log", "w") as out:
        proc = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / "run.log").read_text(errors="replace")
    lines = text.splitlines()
    if proc.returncode != 0 or "END" not in lines:
        raise RnmError(f"vvp failed or stopped early ({folder / 'run.log'}): "
                       f"{[ln for ln in lines if 'ERROR' in ln or 'rror' in ln][:3]}")
    res = {}
    for ln in lines:
        m = re.match(r"RES (\w+) = (\S+)", ln)
        if m:
            res[m.group(1)] = float(m.group(2))
    res["asserts"] = [ln for ln in lines if ln.startswith("ASSERT")]
    if "failures" not in res:
        raise RnmError(f"{folder / 'run.log'}: no failure count")
    res["cycles"] = read_cycles(folder / "cycles.txt")
    return res


COLUMNS = ["t", "phase", "vctrl", "vz", "band", "lock", "cal_done", "cal_fail", "hold", "bfast",
           "preset", "trim", "g", "err", "pfd_cycles", "share", "m_main", "f_hz", "d", "p",
           "temp", "status", "ramp", "word"]
# ramp: the SSC ramp R, 2^-24 of a ring period; word: the word in use, N 2^24 + F 2^8 - R;
# both -1 (unknown) for a netlist


def read_cycles(path):
    """The cycle table; an unknown logic value (x or z, which the assertions count) reads -1."""
    unknown = lambda s: -1.0 if any(ch in s.lower() for ch in "xz") else float(s)
    try:
        data = np.loadtxt(path, ndmin=2, converters={i: unknown for i in range(len(COLUMNS))})
    except (OSError, ValueError) as exc:
        raise RnmError(f"{path}: unreadable ({exc})") from None
    if data.shape[0] < 10 or data.shape[1] != len(COLUMNS):
        raise RnmError(f"{path}: {data.shape} is not a cycle table")
    if not np.all(np.isfinite(data)):
        raise RnmError(f"{path}: NaN in the cycle table")
    return {c: data[:, i] for i, c in enumerate(COLUMNS)}


def cpu_s():
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


# ---- cases ----

CASES = {
    # case: (test-bench case, default stop time in us)
    "cold": ("cold", 30.0),
    "spur": ("cold", 40.0),
    "dr3": ("cold", 30.0),
    "step": ("step", 1.5),
    "temp_ramp": ("temp_ramp", 60.0),
    "relock": ("relock", 40.0),
    "loss": ("loss", 40.0),
    "release": ("release", 30.0),
    "ssc": ("ssc", 60.0),
}
# ssc options: ssc (the code), ssc_when ("lock": ssc_us after lock and cal_done; "reset";
# "calibrate": at the entry to calibration); n2, f2 written word2_us after the code (or after
# lock), n3, f3 word3_us after the relock; ssc2, a second code, ssc2_us after the last event.
SSC_WHEN = ("lock", "reset", "calibrate")


def run(case, params, n=24, f=16384, folder=None, rtl_dir=None, **options):
    """Run CASE of the model with PARAMS at the word (N, F) in FOLDER; see RNM_API."""
    if case not in CASES:
        raise RnmError(f"unknown case {case!r}; cases: {', '.join(CASES)}")
    bench_case, t_stop = CASES[case]
    folder = Path(folder or ROOT / "build" / "rnm" / case)
    start = cpu_s()
    log(f"{case}: N = {n}, F = {f}, in {folder}")
    vvp = compile_model(params, folder, rtl_dir, options.get("logic"), options.get("tops", ()))

    args = {"case": bench_case, "n": n, "f": f, "t_stop_us": options.get("t_stop_us", t_stop)}
    g_true = options.get("g_true_word", g_true_word(params, n, f))
    if case == "spur":
        args["g"] = options.get("g_word", round(1.2 * g_true))
        args["hold_track"] = 1
    elif "g_word" in options:
        args["g"] = options["g_word"]
    if options.get("hold_track"):
        args["hold_track"] = 1
    if "temp_c" in options:
        args["temp_c"] = options["temp_c"]
    if case == "step":
        state = options["state"]
        args.update(band=state["band"], vctrl=state["vctrl_v"], vz=state["vz_v"],
                    g=state["g_word"], trim=state.get("trim", 32),
                    step_s=options.get("step_s", 100e-12))
    if case == "temp_ramp":
        args["temp_c"] = options.get("temp_c", -40.0)
        args["temp_end_c"] = options.get("temp_end_c", 125.0)
        args["ramp_us"] = options.get("ramp_us", 40.0)
    if case in ("relock", "loss"):
        args["n2"] = options.get("n2", n)
        args["f2"] = options.get("f2", f)
        args["share"] = options.get("share", 0.0)
        args["temp_end_c"] = options.get("temp_end_c", options.get("temp_c", params["temp_nom_c"]))
        args["disturb_v"] = options.get("disturb_v", 0.0)
    if case == "ssc":
        when = options.get("ssc_when", "lock")
        if when not in SSC_WHEN:
            raise RnmError(f"ssc_when {when!r}; one of {', '.join(SSC_WHEN)}")
        args.update(ssc=options.get("ssc", 2), ssc_when=when, ssc_us=options.get("ssc_us", 1.0))
        for key in ("n2", "f2", "word2_us", "n3", "f3", "word3_us", "ssc2", "ssc2_us"):
            if key in options:
                args[key] = options[key]
    if "settle_us" in options:
        args["settle_us"] = options["settle_us"]

    res = simulate(vvp, folder, args)
    c = res["cycles"]
    t0 = res["t_release_s"]
    f_target = word_hz(params, n, f)
    if case == "relock":
        f_target = word_hz(params, args["n2"], args["f2"])
        g_true = options.get("g_true_word", g_true_word(params, args["n2"], args["f2"]))
    if case == "ssc":
        for key in ("3", "2"):
            if args.get(f"word{key}_us", -1) >= 0:
                f_target = word_hz(params, args[f"n{key}"], args[f"f{key}"])
                g_true = options.get("g_true_word",
                                     g_true_word(params, args[f"n{key}"], args[f"f{key}"]))
                break

    # common figures
    both = (c["lock"] > 0) & (c["cal_done"] > 0)
    res["lock_time_us"] = _settled_rise(c["t"], both, t0)
    res["lock_us"] = _settled_rise(c["t"], c["lock"] > 0, t0)
    res["cal_done_us"] = _settled_rise(c["t"], c["cal_done"] > 0, t0)
    res["cal_fail"] = int(np.max(c["cal_fail"]))
    last = c["t"] >= c["t"][-1] - 1e-6
    res["f_meas_hz"] = float((c["phase"][last][-1] - c["phase"][last][0])
                             / (c["t"][last][-1] - c["t"][last][0]))
    res["f_target_hz"] = f_target
    res["f_err_ppm"] = (res["f_meas_hz"] / f_target - 1) * 1e6
    for key, col in (("band", "band"), ("g_word", "g"), ("trim", "trim"), ("vctrl_v", "vctrl")):
        res[key] = float(c[col][-1])
    res["g_true_word"] = g_true

    # case figures
    if case == "spur":
        keep = c["t"] >= c["t"][0] + (res["lock_time_us"] * 1e-6 + t0 - c["t"][0]
                                      if math.isfinite(res["lock_time_us"]) else np.inf)
        t = c["t"][keep]
        excess = (c["phase"][keep] - f_target * t) / f_target
        res["t_ref_s"] = t
        res["excess_phase_s"] = excess - np.mean(excess) if excess.size else excess
    if case == "step":
        new = np.r_[False, np.diff(c["pfd_cycles"]) > 0]
        keep = new & (c["t"] >= res["t_step_s"])
        res["t_s"] = c["t"][keep]
        res["pfd_err_s"] = c["err"][keep]
    if case == "dr3":
        tail = c["t"] >= c["t"][-1] - 2e-6
        res["trim_settled"] = int(np.ptp(c["trim"][tail]) <= 2)
        res["lock_held"] = int(math.isfinite(res["lock_time_us"]))
    if case == "temp_ramp":
        # no ramp when lock never came: lock_held 0
        after = c["t"] >= res.get("t_ramp_s", c["t"][-1])
        res["lock_held"] = int(np.all(both[after]))
        res["vctrl_min_v"] = float(np.min(c["vctrl"][after]))
        res["vctrl_max_v"] = float(np.max(c["vctrl"][after]))
    if case in ("relock", "loss"):
        # no event when lock never came: nothing relocks
        t_event = res.get("t_event_s", math.inf)
        res["relock_us"] = _settled_rise(c["t"], both, t_event)
        after = c["t"] >= t_event
        res["lock_fell"] = int(np.any(~both[after]))
        res["share_at_event"] = float(np.interp(t_event, c["t"], c["share"]))
    if case == "ssc":
        # each new word: lock and cal_done back (us after the write); held outside them
        first = np.nonzero(both)[0]
        expect = np.zeros_like(both)
        if first.size:
            expect[first[0]:] = True
        for key in ("word2", "word3"):
            t_w = res.get(f"t_{key}_s")
            if t_w is None:
                continue
            after = np.nonzero((c["t"] >= t_w) & ~both)[0]
            back = np.nonzero((c["t"] >= t_w) & both)[0]
            back = back[back > after[0]] if after.size else back[:0]
            res[f"relock_{key}_us"] = (float((c["t"][back[0]] - t_w) * 1e6) if back.size
                                       else math.nan)
            end = back[0] if back.size else c["t"].size
            expect[(c["t"] >= t_w).argmax():end] = False
        res["ssc_lock_held"] = int(bool(first.size) and np.all(both[expect]))
    if case == "release":
        fall = np.nonzero((c["hold"][:-1] > 0) & (c["hold"][1:] == 0))[0]
        if fall.size:
            t_rel = c["t"][fall[-1] + 1]
            new = np.r_[False, np.diff(c["pfd_cycles"]) > 0]
            before = new & (c["t"] < t_rel) & (c["t"] >= t_rel - 0.5e-6)
            after = new & (c["t"] >= t_rel)
            base = float(np.mean(c["err"][before])) if np.any(before) else 0.0
            res["t_release_track_s"] = t_rel
            res["peak_pfd_err_ps"] = float(np.max(np.abs(c["err"][after] - base))) * 1e12
        else:
            res["t_release_track_s"] = math.nan
            res["peak_pfd_err_ps"] = math.nan

    res["cpu_s"] = cpu_s() - start
    log(f"{case}: failures {res['failures']:.0f}, lock_time {res['lock_time_us']:.3f} us, "
        f"f error {res['f_err_ppm']:.3g} ppm, {res['cpu_s']:.1f} CPU-s")
    return res


def _settled_rise(t, high, t0):
    """Time (us) from t0 to the last rise of HIGH after t0, which then stays high; nan if it
    is low at the end or never rises after t0."""
    high = np.asarray(high, dtype=bool)
    after = t >= t0
    if not high[-1] or not np.any(after):
        return math.nan
    low = np.nonzero(~high & after)[0]
    if low.size == 0:
        first = np.nonzero(after)[0][0]
        return (t[first] - t0) * 1e6
    return (t[low[-1] + 1] - t0) * 1e6
