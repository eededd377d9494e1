#!/usr/bin/env python3
"""Supply tones: the ring's answer to 1 … 30 MHz on vdd at the calibrated code against the
supply line"""

import io
import os
import sys
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import sim  # noqa: E402
import supply_post  # noqa: E402

TONES = (1e6, 3e6, 10e6, 30e6)
T_TONE = 80e-9


def main():
    ctx = sim.context("supply_tones", model.CELLS)
    os.environ["SIGNOFF_DIR"] = str(ctx.dir)
    supply_post.FOLDER = Path(ctx.dir)

    # the steps and the .ac at two codes: the model's k(f) at the calibrated code
    supply = model.supply_transfers(ctx)
    line, code = supply.line, supply.code
    print(f"# corner {ctx.corner}, {ctx.temp:g} C: calibrated code {code} (zero at "
          f"{line.zero_code:.2f}), step kvdd_rel {line.p_hf(code):+.4f} /V on the line through "
          f"codes {line.c1:g} and {line.c2:g}, P0 {line.p0:+.4f} /V, pole "
          f"{line.fp_hz(code) / 1e3:.2f} kHz")
    print("# f_tone_hz  kvdd_tone (in phase)  quadrature  model k(f) at the code (in phase)  "
          "quadrature")

    # one period of each tone after 10 ns, at the calibrated code
    steps = []
    for f_tone in TONES:
        t_stop = T_TONE + supply_post.SKIP_S + 1 / f_tone
        model.log(f"supply tone {f_tone / 1e6:g} MHz, {t_stop * 1e9:.0f} ns, code {code}")
        figs = model.supply_deck(ctx, "supply", {"ftone": f"{f_tone:g}",
                                                 "tstop": f"{t_stop * 1e9:.0f}n",
                                                 "code": code, "twocodes": "0"})
        steps.append(figs["kvdd_rel_first"])
        with redirect_stdout(io.StringIO()):
            _, in_phase, quadrature = supply_post.main(["model_supply.sp"])
        k = complex(supply.k(f_tone))
        print(f"{f_tone:.4g} {in_phase:+.4f} {quadrature:+.4f} {k.real:+.4f} {k.imag:+.4f}",
              flush=True)
    print(f"# step at code {code}, measured in the tone runs: kvdd_rel_first "
          + ", ".join(f"{k:+.4f}" for k in steps) + " /V")
    print(f"# cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
