#!/usr/bin/env python3
"""Supply tones: the ring's answer to 1 … 30 MHz on vdd against the step and the .ac"""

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

    # the step and the .ac: the model's k(f)
    supply = model.supply_transfers(ctx)
    print(f"# corner {ctx.corner}, {ctx.temp:g} C: step kvdd_rel {supply.k_step:+.4f} /V")
    print("# f_tone_hz  kvdd_tone (in phase)  quadrature  model k(f) from the step and the .ac")

    # one period of each tone after 10 ns
    for f_tone in TONES:
        t_stop = T_TONE + supply_post.SKIP_S + 1 / f_tone
        model.log(f"supply tone {f_tone / 1e6:g} MHz, {t_stop * 1e9:.0f} ns")
        model.supply_deck(ctx, "supply", {"ftone": f"{f_tone:g}", "tstop": f"{t_stop * 1e9:.0f}n"})
        with redirect_stdout(io.StringIO()):
            _, in_phase, quadrature = supply_post.main(["model_supply.sp"])
        print(f"{f_tone:.4g} {in_phase:+.4f} {quadrature:+.4f} {float(supply.k(f_tone)):+.4f}",
              flush=True)
    print(f"# cpu_s = {sim.cpu_s():.1f}")


if __name__ == "__main__":
    main()
