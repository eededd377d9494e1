"""DTC edge bench: extra edges and late cycles of the edge case, delay per code."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import check_dtc  # noqa: E402
import meas  # noqa: E402
import sim  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
# the deck's sequences, each after a warm-up cycle at its first code
EDGE_CODES = [0, 511] * 5 + [255, 256] * 5
CHAR_CODES = [0, 1, 2, 3, 4, 8, 16, 32, 64, 127, 128, 255, 256, 383, 384, 510, 511]


def read_run(name, codes, vdd):
    """Time, waveform and the reference's rising edges of NAME.txt, a run through CODES."""
    tstop = check_dtc.T_FIRST + (len(codes) + 1) * check_dtc.T_REF - 0.2e-9
    w = sim.read_wrdata(FOLDER / f"{name}.txt", tstop)
    t = w["time"]
    ref = meas.edges(t, w["v(in)"], vdd / 2)
    if ref.size != len(codes) + 1:
        raise meas.MeasError(f"{name}: {ref.size} reference edges for {len(codes) + 1} cycles")
    return t, w, ref


def char_figures(codes, d):
    """Delay at 0, range, LSB (the best-fit line's slope) and the step at the mid-code carry in
    LSB less one, from the delays D (s) at CODES."""
    by = dict(zip(codes, d))
    _err, lsb = check_dtc.inl(np.array(codes), np.asarray(d))
    return by[0], by[511] - by[0], lsb, (by[256] - by[255]) / lsb - 1


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the edge counts are for the rows to judge, not for the exit status
    extra, late, settle = check_dtc.edge_figures(vdd, *read_run("dtc_edges", EDGE_CODES, vdd))
    t, w, ref = read_run("dtc_char", CHAR_CODES, vdd)
    d = check_dtc.cycle_delays(check_dtc.per_cycle(vdd, t, w, ref), ref, "characterisation cycle")
    delay0, rng, lsb, dnl_mid = char_figures(CHAR_CODES, d)
    pw = check_dtc.supply_power(vdd, w, t, ref[1], ref[-1])
    print(f"dtc_edges_ok = {int(extra == 0 and late == 0)}")
    print(f"dtc_extra_edges = {extra}")
    print(f"dtc_late_cycles = {late}")
    print(f"dtc_settle_ns = {settle * 1e9:.3f}")
    print(f"dtc_delay0_ps = {delay0 * 1e12:.2f}")
    print(f"dtc_range_ps = {rng * 1e12:.2f}")
    print(f"dtc_lsb_ps = {lsb * 1e12:.4f}")
    print(f"dtc_dnl_mid_lsb = {dnl_mid:.3f}")
    print(f"power_uw = {pw * 1e6:.1f}")
    if rng * 1e12 < check_dtc.RANGE_MIN_PS:
        print(f"dtc_edge post: range {rng * 1e12:.2f} ps under {check_dtc.RANGE_MIN_PS} ps",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
