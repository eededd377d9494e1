"""ISF bench: the ring's impulse sensitivity and phase noise."""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import band  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

CELLS = ["ring_vco", "vco_bias", "bias", "track"]
F_TARGET = 6.0625e9
PHASES = 64            # kick phases a cycle on each ring node
INNER_PHASES = 16      # on the starved nodes between a switch and its starvers
KICKS_PER_RUN = 32
SEARCH_KICKS = 16      # the first run's without the half-charge check
SPACING = 2            # cycles from one kick to the next
FIRST_SPACING = 4      # in the first run, which looks for a slow mode
SETTLE = 1             # cycles after a kick before its edges count
DECAYS = np.arange(0.0, 0.91, 0.01)   # slow-mode decay a cycle, searched
SLOW_LIMIT = 0.005     # a slow mode moving Γ by less (of Γrms) is left alone
LEAD = 6               # cycles of start-up before the first kick
CHARGE = 0.01          # kick charge, a fraction of q_max
STEPS = 200            # time steps a cycle
RISE = 1e-12           # kick pulse: rise, top and fall of a trapezoid
KICK_SAMPLES = 4       # samples of a kick's charge a RISE in the kicks file
KICK_NODES = ["n1", "n2", "n3", "a0", "a1", "a2", "c0", "c1", "c2"]   # isf_ring's kick sources
START_IC = "isf_start.ic"         # isf_start's operating point, included by isf_ring
RING_OUT = "isf_ring.txt"         # isf_ring's ring nodes and supply current
BIAS_OUT = "isf_bias_nets.txt"    # isf_ring's other nets of the noise devices
NOISE_OUT = "isf_noise.txt"       # isf_noise's spectra
LINEAR_LIMIT = 0.05    # Γ at half charge may differ by this much of Γrms
OFFSET = 1e6           # FoM and pn1m offset


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: str


@dataclass
class RingNoise:
    """The ring's phase-noise terms at one corner (ISF estimates)."""
    f0: float
    band: int
    vctrl: float
    power_w: float
    q_max: float
    gamma_rms: dict
    gamma_dc: dict
    gamma_ratio: float
    white: float
    flicker: float
    devices: list = field(default_factory=list)
    gamma: dict = field(default_factory=dict)
    linear_dev: float = float("nan")

    @property
    def f1f3_hz(self):
        return self.flicker / self.white

    def pn(self, f):
        """L(f) in dBc/Hz at offsets F (Hz)."""
        f = np.asarray(f, dtype=float)
        return 10 * np.log10(self.white / f ** 2 + self.flicker / f ** 3)

    def fom_db(self, f=OFFSET):
        return float(self.pn(f) - 20 * np.log10(self.f0 / f) + 10 * np.log10(self.power_w / 1e-3))


def log(text):
    print(text, file=sys.stderr, flush=True)


# ---- netlist reading

def subckts(netlist):
    """{name: (ports, element lines)} of every subcircuit in NETLIST, comments dropped."""
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        text = re.split(r"[$;]", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    out, name = {}, None
    for ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            words = ln.split()
            name = words[1].lower()
            out[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            name = None
        elif name:
            out[name][1].append(ln)
    return out


def devices(cells, cell="ring_vco"):
    """The transistors of CELL as Device records (names start with N or M)."""
    found = []
    for ln in cells[cell][1]:
        words = ln.split()
        if words[0][0].lower() in "nm" and len(words) >= 6:
            d, g, s, b, model = (w.lower() for w in words[1:6])
            found.append(Device(words[0], d, g, s, b, model, " ".join(words[6:])))
    if not found:
        raise sim.SimError(f"{cell}: no transistors found")
    return found


def ring_nodes(cells):
    """(ring nodes, inner nodes, noise devices) of ring_vco.

    The ring nodes are inner nets that are both a gate and a drain or source; the inner nodes,
    the other inner nets in series with them (between a switch and its starvers); the noise
    devices, those whose drain or source is on either.
    """
    ports = set(cells["ring_vco"][0])
    devs = devices(cells)
    gates = {d.g for d in devs}
    channel = {n for d in devs for n in (d.d, d.s)}
    ring = sorted(n for n in channel & gates if n not in ports)
    inner = sorted({n for d in devs for n in (d.d, d.s)
                    if (d.d in ring or d.s in ring)} - set(ring) - ports)
    noisy = [d for d in devs if {d.d, d.s} & (set(ring) | set(inner))]
    if len(ring) < 3:
        raise sim.SimError(f"ring_vco: found ring nodes {ring}, expected three or more")
    return ring, inner, noisy


# ---- the ring deck

@dataclass
class Setup:
    ctx: object
    cells: dict
    band: int
    vctrl: float
    vbr: float
    ring: list
    inner: list
    noisy: list
    start: dict = field(default_factory=dict)
    f_hz: float = F_TARGET


def bias_start(setup):
    """Operating point of the bias chain with vbr held at its settled mean: {node: V}.

    With vbr only set by .ic, a transient's own operating point fails at ff -40 C (the track's
    nA currents), so every ring transient starts from this one: isf_start writes it as the .ic
    lines (isf_start.ic) that isf_ring includes.
    """
    ctx = setup.ctx
    path = ctx.dir / START_IC
    path.unlink(missing_ok=True)
    ctx.run_deck("isf_start", "isf_start", vctrl=f"{setup.vctrl:.6f}", vbr=f"{setup.vbr:.6f}",
                 band=setup.band)
    if not path.exists():
        raise sim.SimError(f"{path}: the bias chain's operating point was not written")
    found = {}
    for m in re.finditer(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)", path.read_text(), re.MULTILINE):
        try:
            found[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            raise sim.SimError(f"{path}: {m.group(0)!r} is not a voltage") from None
    if "vbr" not in found or not all(np.isfinite(v) for v in found.values()):
        raise sim.SimError(f"{path}: no usable node voltages")
    return found


def kick_table(kicks, tstop):
    """Columns of the kicks file: time, then the charge so far on each node of KICK_NODES.
    Each kick (node, start, charge) is a trapezoid of current, RISE its rise, top and fall,
    sampled KICK_SAMPLES times a RISE."""
    by_node = {}
    for node, start, q in kicks:
        if node not in KICK_NODES:
            raise sim.SimError(f"no kick source on node {node} in the isf_ring deck")
        by_node.setdefault(node, []).append((start, q))
    # charge of a unit kick at fractions of its 3 RISE
    u = np.linspace(0.0, 3.0, 3 * KICK_SAMPLES + 1)
    unit = np.where(u < 1, u ** 2 / 2, np.where(u < 2, u - 0.5, 2 - (3 - u) ** 2 / 2)) / 2
    times, waves = [np.array([0.0, tstop])], {}
    for node, pulses in by_node.items():
        t, q = [0.0], [0.0]
        for start, charge in sorted(pulses):
            if start <= t[-1]:
                raise sim.SimError(f"kicks on {node} overlap at {start:.4g} s")
            t += list(start + u * RISE)
            q += list(q[-1] + charge * unit)
        waves[node] = (np.array(t), np.array(q))
        times.append(waves[node][0])
    t_all = np.unique(np.concatenate(times))
    cols = [t_all]
    for node in KICK_NODES:
        t, q = waves.get(node, (t_all[:1], np.zeros(1)))
        cols.append(np.interp(t_all, t, q))
    return cols


def simulate(setup, tag, tstop, step, kicks=(), bias_nets=False):
    """The ring transient (isf_ring) as TAG: {vector: samples}. KICKS are (node, start, charge)
    charge pulses into ring and inner nodes; BIAS_NETS adds the noise devices' other nets."""
    ctx = setup.ctx
    kick_file = f"{tag}_kicks.txt"
    ctx.write_data(kick_file, kick_table(kicks, tstop))
    outs = {RING_OUT: f"{tag}.txt"}
    if bias_nets:
        outs[BIAS_OUT] = f"{tag}_bias_nets.txt"
    for name in outs:
        (ctx.dir / name).unlink(missing_ok=True)
    ctx.run_deck(tag, "isf_ring", vctrl=f"{setup.vctrl:.6f}", band=setup.band, tstep=step,
                 tstop=tstop, kicks=f'"{kick_file}"', bias_nets=int(bias_nets))
    w = {}
    for name, kept in outs.items():
        if not (ctx.dir / name).exists():
            raise sim.SimError(f"{ctx.dir / tag}.sp: {name} was not written")
        (ctx.dir / name).replace(ctx.dir / kept)
        w.update(sim.read_wrdata(ctx.dir / kept, tstop))
    return w


def plan(period, kicks, spacing=FIRST_SPACING):
    """(tstop, step) for a run of KICKS kicks: a whole number of steps, 200 a cycle."""
    step = float(f"{period / STEPS:.4g}")
    cycles = LEAD + spacing * kicks + 2
    n = int(np.ceil(cycles * period / step))
    return float(f"{n * step:.6g}"), step


def node_edges(w, node, vdd, rising):
    return meas.edges(w["time"], w[f"v(xring.{node})"], vdd / 2, rising)


# ---- operating point

def operating_point(ctx, f_hz):
    """Band and vctrl for F_HZ from band.tune, then vctrl trimmed in this deck (real bias and
    track, ck load) by secant steps on short runs."""
    cells = subckts(ctx.netlist)
    ring, inner, noisy = ring_nodes(cells)
    band_code, vctrl, f_tune = band.tune(ctx, f_hz)
    vbr = band.ring_reference(ctx, tag="isf")
    setup = Setup(ctx, cells, band_code, vctrl, vbr, ring, inner, noisy, f_hz=f_hz)
    log(f"isf: band {band_code}, vctrl {vctrl:.4f} V from tune ({f_tune / 1e9:.4f} GHz)")

    def probe(v):
        setup.vctrl = v
        setup.start = bias_start(setup)
        tstop, step = plan(1 / f_hz, 0)
        w = simulate(setup, "isf_probe", tstop, step)
        return meas.frequency(w["time"], w[f"v(xring.{ring[0]})"], ctx.vdd / 2,
                              t0=(LEAD - 4) / f_hz)

    # secant steps until the isf deck runs within 0.1 % of F_HZ
    def miss(point):
        return abs(point[1] / f_hz - 1)

    points = [(vctrl, probe(vctrl))]
    if miss(points[0]) > 1e-3:
        points.append((vctrl + 0.01, probe(vctrl + 0.01)))
    for _ in range(3):
        if miss(min(points, key=miss)) < 1e-3:
            break
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise meas.MeasError("the ring's frequency does not follow vctrl")
        v = float(np.clip(v1 + (f_hz - f1) * (v1 - v0) / (f1 - f0), 0.0, ctx.vdd))
        points.append((v, probe(v)))
    setup.vctrl, f_run = min(points, key=miss)
    setup.start = bias_start(setup)
    if miss((setup.vctrl, f_run)) > 2e-3:
        raise meas.MeasError(f"the isf deck runs at {f_run / 1e9:.4f} GHz, not {f_hz / 1e9:.4f}")
    log(f"isf: vctrl {setup.vctrl:.4f} V in the isf deck, {f_run / 1e9:.4f} GHz "
        f"({points[0][1] / 1e9:.4f} GHz at the tune's)")
    return setup


# ---- ISF by charge kicks

def reference(setup, spacing=SPACING):
    """The run without kicks, long enough for KICKS_PER_RUN kicks every SPACING cycles: period,
    the first ring node's rising edges, power, q_max and the waveforms the noise devices are
    biased from."""
    ctx = setup.ctx
    period = 1 / setup.f_hz
    w = simulate(setup, "isf_ref", *plan(period, KICKS_PER_RUN, spacing), bias_nets=True)
    rise = node_edges(w, setup.ring[0], ctx.vdd, True)
    rise = rise[rise > (LEAD - 3) / setup.f_hz]
    if rise.size < 3:
        raise meas.MeasError(f"reference run: {rise.size} rising edges of {setup.ring[0]} "
                             "after the start")
    period = (rise[-1] - rise[0]) / (rise.size - 1)
    drift = np.max(np.abs(np.diff(rise) / period - 1))
    if drift > 1e-3:
        raise meas.MeasError(f"ring not settled by the first kick: periods move by {drift:.2%}")
    i_ring = -w["i(Vring)"]
    power = meas.mean_power(w["time"], i_ring, ctx.vdd, rise[0], rise[-1])
    q_max = power / ctx.vdd * period / len(setup.ring)
    return w, rise, period, power, q_max


def kick_run(setup, ref, tag, nodes, phases, charge, spacing, decay=None):
    """(x, Γ, decay) from one run kicking NODES[k] at PHASES[k] (rad from the first ring node's
    rising edge), one kick every SPACING cycles. The kicks alternate in sign so that the phase
    does not run away; x is where each kick landed in the kicked run's own cycle. Without
    DECAY, the slow mode's decay is searched (needs three cycles of settled edges)."""
    w_ref, rise, period, _, q_max = ref
    vdd = setup.ctx.vdd
    first = np.searchsorted(rise, LEAD / setup.f_hz)
    cycles = first + spacing * np.arange(len(phases))
    if cycles[-1] >= rise.size:
        raise meas.MeasError(f"{tag}: the reference run has {rise.size} rising edges, the "
                             f"kicks need {cycles[-1] + 1}")
    centre = rise[cycles] + phases / (2 * np.pi) * period
    starts = centre - 1.5 * RISE
    # each node's kicks alternate in sign
    count = {}
    sign = []
    for node in nodes:
        sign.append((-1.0) ** count.get(node, 0))
        count[node] = count.get(node, 0) + 1
    q = charge * q_max * np.array(sign)
    w = simulate(setup, tag, *plan(period, len(phases), spacing), list(zip(nodes, starts, q)))

    # shift from every ring node, both directions, with the slow mode fitted out
    pairs = [(node_edges(w_ref, n, vdd, rising), node_edges(w, n, vdd, rising))
             for n in setup.ring for rising in (True, False)]

    def fit(d):
        out = [meas.phase_shifts(a, b, starts, SETTLE * period, d, residual=True)
               for a, b in pairs]
        return np.array([o[0] for o in out]), float(np.sqrt(np.mean([o[1] ** 2 for o in out])))

    if decay is None:
        # a slow mode too small to move Γ is left alone: its fit would only amplify noise
        best = float(DECAYS[int(np.argmin([fit(d)[1] for d in DECAYS]))])
        fitted, plain = fit(best)[0].mean(axis=0), fit(0.0)[0].mean(axis=0)
        moved = np.sqrt(np.mean((fitted - plain) ** 2) / np.mean(fitted ** 2))
        decay = best if moved > SLOW_LIMIT else 0.0
        log(f"isf: {tag}: slow mode {best:.2f} a cycle moves Γ by {100 * moved:.3f} % of Γrms")
    shifts, misfit = fit(decay)
    x = meas.kick_phases(centre, pairs[0][1])
    gamma = meas.isf(shifts.mean(axis=0), q, q_max)
    spread = np.max(np.ptp(shifts, axis=0) * q_max / np.abs(q))
    off = np.max(np.abs(np.angle(np.exp(1j * (x - phases)))))
    log(f"isf: {tag}: {len(phases)} kicks into {', '.join(sorted(set(nodes)))}, "
        f"Γ {gamma.min():+.3f} … {gamma.max():+.3f}, spread over edges {spread:.4f}, "
        f"decay {decay:.2f}, misfit {misfit * 1e15:.2f} fs, landed {off:.4f} rad off")
    return x, gamma, decay


def on_grid(x, gamma, grid):
    """Γ on GRID, linear between the phases where the kicks landed, around the cycle."""
    order = np.argsort(x)
    return np.interp(grid, x[order], gamma[order], period=2 * np.pi)


def measure_isf(setup, check=True):
    """Γ(x) of every ring and inner node on a grid of PHASES phases; the half-charge check.

    The first run (the first ring node) kicks every FIRST_SPACING cycles and looks for a slow
    mode. Without one the phase has settled a cycle after a kick, and the other runs kick every
    SPACING cycles; with one, they keep FIRST_SPACING and fit it out. With the half-charge
    check (CHECK) the first run takes every other phase, the phases and signs it repeats;
    without it, every fourth, and the reference run is only made as long as the runs at
    FIRST_SPACING need when a slow mode shows. Inner nodes take INNER_PHASES phases, two nodes
    a run, kicked in turn."""
    grid = 2 * np.pi * np.arange(PHASES) / PHASES
    search = KICKS_PER_RUN if check else SEARCH_KICKS
    ref = reference(setup, FIRST_SPACING if check else SPACING)
    samples = {n: ([], []) for n in setup.ring + setup.inner}

    def run(tag, nodes, phases, spacing, decay=None, charge=CHARGE):
        x, g, found = kick_run(setup, ref, tag, nodes, phases, charge, spacing, decay)
        for node in set(nodes):
            sel = np.array(nodes) == node
            samples[node][0].append(x[sel])
            samples[node][1].append(g[sel])
        return x, g, found

    parts = PHASES // KICKS_PER_RUN
    first = setup.ring[0]
    every = PHASES // search
    _, _, decay = run(f"isf_{first}_search", [first] * search, grid[::every], FIRST_SPACING)
    spacing = SPACING if decay == 0 else FIRST_SPACING
    if not check and decay != 0:
        ref = reference(setup, spacing)
    # the rest of the first part, then the other parts
    rest = [k for k in range(0, PHASES, parts) if k % every]
    if rest:
        run(f"isf_{first}_0", [first] * len(rest), grid[rest], spacing, decay)
    for node in setup.ring:
        for part in range(parts):
            if (node, part) != (first, 0):
                run(f"isf_{node}_{part}", [node] * KICKS_PER_RUN, grid[part::parts], spacing,
                    decay)

    # inner nodes two a run, each at INNER_PHASES phases, kicked in turn
    step = PHASES // INNER_PHASES
    for a, b in zip(setup.inner[::2], setup.inner[1::2]):
        run(f"isf_{a}_{b}", [a, b] * INNER_PHASES, np.repeat(grid[::step], 2), spacing, decay)
    if len(setup.inner) % 2:
        last = setup.inner[-1]
        run(f"isf_{last}", [last] * INNER_PHASES, grid[::step], spacing, decay)

    gamma = {n: on_grid(np.concatenate(xs), np.concatenate(gs), grid)
             for n, (xs, gs) in samples.items()}

    # the first node again at half the charge, at the spacing of the other runs
    linear = float("nan")
    if check:
        x_half, g_half, _ = kick_run(setup, ref, f"isf_{first}_half", [first] * KICKS_PER_RUN,
                                     grid[::parts], CHARGE / 2, spacing, decay)
        full = on_grid(np.concatenate(samples[first][0]), np.concatenate(samples[first][1]),
                       x_half)
        linear = float(np.sqrt(np.mean((g_half - full) ** 2)) / meas.isf_terms(gamma[first])[0])
        log(f"isf: half charge on {first}: Γ moves by {100 * linear:.2f} % of Γrms")
        if linear > LINEAR_LIMIT:
            raise meas.MeasError(f"kicks not linear: half charge moves Γ by {100 * linear:.1f} % "
                                 f"of Γrms (limit {100 * LINEAR_LIMIT:.0f} %)")
    return gamma, grid, ref, linear


# ---- device noise along the cycle

def bias_table(setup, ref, grid):
    """{net: voltage at each grid phase} for every terminal of the noise devices."""
    w, rise, period = ref[0], ref[1], ref[2]
    t = w["time"]
    mid = rise[rise.size // 2]
    times = mid + grid / (2 * np.pi) * period
    table = {"vss": np.zeros(grid.size), "vdd": np.full(grid.size, setup.ctx.vdd)}
    for j in range(4):
        table[f"b{j}"] = np.full(grid.size, setup.ctx.vdd if (setup.band >> j) & 1 else 0.0)
    for key, v in w.items():
        m = re.fullmatch(r"v\((?:xring\.)?(\w+)\)", key)
        if m:
            table[m.group(1)] = np.interp(times, t, v)
    return table


def noise_deck_devices(path=None):
    """{name: Device} of the transistors in the isf_noise deck, each drain read as the net its
    sense source holds it at."""
    path = Path(path or sim.BENCH / "isf_noise.sp")
    lines = [re.split(r"[$;]", ln, maxsplit=1)[0].split() for ln in path.read_text().splitlines()]
    sense = {w[2].lower(): w[1].lower() for w in lines if len(w) == 4 and w[0][0] in "vV"}
    found = {}
    for w in lines:
        if len(w) >= 6 and w[0][0] in "nN":
            d, g, s, b, model = (x.lower() for x in w[1:6])
            found[w[0].lower()] = Device(w[0], sense.get(d, d), g, s, b, model, " ".join(w[6:]))
    return found


def check_noise_deck(noisy, path=None):
    """The isf_noise deck must hold NOISY, the ring's noise devices, on the same nets and sizes."""
    deck = noise_deck_devices(path)
    for dev in noisy:
        mine = deck.get(dev.name.lower())
        if mine is None:
            raise sim.SimError(f"isf_noise deck: no device {dev.name}")
        a = (dev.d, dev.g, dev.s, dev.b, dev.model, dev.params)
        b = (mine.d, mine.g, mine.s, mine.b, mine.model, mine.params)
        if a != b:
            raise sim.SimError(f"isf_noise deck: {dev.name} is {' '.join(b)}, ring_vco has "
                               f"{' '.join(a)}")


def read_noise(path):
    """{device: (f, S)} from the isf_noise deck's spectra file: S in A²/Hz at frequencies f."""
    out, name, rows = {}, None, []

    def close():
        if name is not None:
            try:
                data = np.array(rows, dtype=float).reshape(-1, 2)
            except ValueError as exc:
                raise sim.SimError(f"{path}: non-numeric noise sample ({exc})") from None
            out[name] = (data[:, 0], data[:, 1] ** 2)

    for ln in Path(path).read_text().splitlines():
        words = ln.split()
        if not words:
            continue
        if words[0] == "frequency":
            close()
            name, rows = words[1].lower(), []
        elif name is None or len(words) != 2:
            raise sim.SimError(f"{path}: unexpected line {ln!r}")
        else:
            rows.append(words)
    close()
    if not out or not all(np.all(np.isfinite(s)) and s.size for _, s in out.values()):
        raise sim.SimError(f"{path}: no usable noise spectra")
    return out


def device_noise(setup, table):
    """{device: (white A²/Hz, flicker A²) at each grid phase}: S = W + K/f of each noise device's
    channel noise, from one isf_noise run a phase."""
    ctx = setup.ctx
    check_noise_deck(setup.noisy)
    nets = sorted({n for d in setup.noisy for n in (d.d, d.g, d.s, d.b)} - {"vdd", "vss"})
    missing = [n for n in nets if n not in table]
    if missing:
        raise sim.SimError(f"nets {missing} of the noise devices were not saved")
    n = table["vss"].size
    spectra = {d.name: [] for d in setup.noisy}
    for k in range(n):
        tag = f"isf_noise_{k:02d}"
        (ctx.dir / NOISE_OUT).unlink(missing_ok=True)
        ctx.run_deck(tag, "isf_noise", **{f"v_{net}": f"{table[net][k]:.6f}" for net in nets})
        kept = ctx.dir / f"{tag}.txt"
        if not (ctx.dir / NOISE_OUT).exists():
            raise sim.SimError(f"{ctx.dir / tag}.sp: {NOISE_OUT} was not written")
        (ctx.dir / NOISE_OUT).replace(kept)
        found = read_noise(kept)
        for dev in setup.noisy:
            if dev.name.lower() not in found:
                raise sim.SimError(f"{kept}: no spectrum of {dev.name}")
            spectra[dev.name].append(found[dev.name.lower()])
    return {name: fit_noise(name, runs) for name, runs in spectra.items()}


def fit_noise(name, runs):
    """(white, flicker) at each phase from RUNS, one (f, S) a phase: weighted least squares of
    S = W + K/f."""
    f = runs[0][0]
    if any(r[0].shape != f.shape or np.any(r[0] != f) for r in runs):
        raise sim.SimError(f"{name}: the phases' noise spectra are on different frequencies")
    s = np.array([r[1] for r in runs])
    a = np.stack([np.ones_like(f), 1 / f], axis=1)
    n = len(runs)
    white, flicker = np.empty(n), np.empty(n)
    for k in range(n):
        coef = np.linalg.lstsq(a / s[k][:, None], np.ones(f.size), rcond=None)[0]
        white[k], flicker[k] = np.maximum(coef, 0.0)
        fit = a @ np.array([white[k], flicker[k]])
        if np.max(np.abs(fit / s[k] - 1)) > 0.05:
            raise meas.MeasError(f"{name}: noise at phase {k} is not white + 1/f "
                                 f"(fit off by {np.max(np.abs(fit / s[k] - 1)):.1%})")
    return white, flicker


def combine(setup, gamma, grid, ref):
    """(white, flicker, shares) of L(Δf) = white/Δf² + flicker/Δf³, summed over the noise
    devices. A device's charge leaves its drain node and enters its source node, so its ISF
    is Γ_d − Γ_s (a supply or bias net has Γ = 0)."""
    q_max = ref[4]
    noise = device_noise(setup, bias_table(setup, ref, grid))
    zero = np.zeros(grid.size)
    white = flicker = 0.0
    shares = []
    for dev in setup.noisy:
        g = gamma.get(dev.d, zero) - gamma.get(dev.s, zero)
        w_dev, f_dev = meas.isf_noise(g, *noise[dev.name], q_max)
        shares.append((dev.name, w_dev, f_dev))
        white += w_dev
        flicker += f_dev
    return white, flicker, shares


def ring_noise(ctx, f_hz=F_TARGET, check=True):
    """The ring's phase-noise terms at CTX's corner (RingNoise, ISF estimates). CTX's netlist
    holds ring_vco, vco_bias, bias and track. About 5 CPU-min; the isf bench and the model's
    noise budget each run it."""
    setup = operating_point(ctx, f_hz)
    gamma, grid, ref, linear = measure_isf(setup, check)
    period, power, q_max = ref[2], ref[3], ref[4]
    terms = {n: meas.isf_terms(gamma[n]) for n in setup.ring}
    white, flicker, shares = combine(setup, gamma, grid, ref)
    return RingNoise(
        f0=1 / period, band=setup.band, vctrl=setup.vctrl, power_w=power, q_max=q_max,
        gamma_rms={n: t[0] for n, t in terms.items()},
        gamma_dc={n: t[1] for n, t in terms.items()},
        gamma_ratio=max(abs(t[1]) / t[0] for t in terms.values()),
        white=white, flicker=flicker, devices=shares, gamma=gamma, linear_dev=linear)


def main():
    ctx = sim.context("isf", CELLS)
    rn = ring_noise(ctx, F_TARGET, check=True)
    for name, w_dev, f_dev in sorted(rn.devices, key=lambda r: -r[1]):
        log(f"isf: {name:8s} white {w_dev:.3e}  flicker {f_dev:.3e}")
    with open(ctx.dir / "isf_gamma.txt", "w") as fh:
        nodes = list(rn.gamma)
        fh.write("# x_rad " + " ".join(nodes) + "\n")
        for k in range(PHASES):
            fh.write(f"{2 * np.pi * k / PHASES:.5f} "
                     + " ".join(f"{rn.gamma[n][k]:+.5f}" for n in nodes) + "\n")
    worst = max(rn.gamma_rms, key=lambda n: abs(rn.gamma_dc[n]) / rn.gamma_rms[n])
    figs = {
        "gamma_ratio": rn.gamma_ratio,
        "gamma_rms": rn.gamma_rms[worst],
        "gamma_dc": rn.gamma_dc[worst],
        "fom_db": rn.fom_db(),
        "pn1m_dbc": float(rn.pn(OFFSET)),
        "f1f3_khz": rn.f1f3_hz / 1e3,
        "f0_ghz": rn.f0 / 1e9,
        "power_mw": rn.power_w * 1e3,
        "q_max_fc": rn.q_max * 1e15,
        "linear_dev_pct": rn.linear_dev * 100,
        **{f"gamma_ratio_{n}": abs(rn.gamma_dc[n]) / rn.gamma_rms[n] for n in rn.gamma_rms},
        "band": rn.band,
        "vctrl_v": rn.vctrl,
        "cpu_s": sim.cpu_s(),
    }
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
