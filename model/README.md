# model/: real-number models of the KREST loop

The SystemVerilog models of the loop's analog blocks, the closed loop `krest_rnm` around the
real logic of `rtl/`, their test bench and the Python runner. The noise budget
(`budget.py`) lives here too.

| File | What |
|---|---|
| `vco.sv` | ring and its bias: f(vctrl) per band from a table, the main current (bias settling, track), temperature drift, the phase in closed form |
| `track.sv` | centring integrator of vctrl − vdd/2, its span, parked by hold |
| `lpf.sv` | R + C1 in parallel with C2, updated exactly at each change of the pump current |
| `pfd_cp.sv` | tri-state PFD with its reset delay, pump up and down currents, trim, leakage |
| `mmd.sv` | divider by 16 + p, p latched on div, its delay |
| `dtc.sv` | pulse and DTC: a 512-entry delay table |
| `bbpd.sv` | bang-bang flop: sign and offset |
| `krest_rnm.sv` | the loop closed around `krest_logic`, with its assertions |
| `rnm_tb.sv` | test bench: one case a run, chosen by plusargs |
| `rnm_params.sv` | the package that includes a run's `params.svh` |
| `params_nominal.svh` | every parameter at nominal, with its unit |
| `rnm.py` | runner: writes the parameters, compiles with Icarus, runs a case, returns its results |

Run a case from Python:

```python
import sys; sys.path.insert(0, "model")
import rnm

p = rnm.nominal()
res = rnm.run("cold", p, n=24, f=16384, folder="build/rnm/cold")
print(res["lock_time_us"], res["failures"])
```

`rnm.run(..., logic=[...], tops=[...])` runs a netlist and its cell models in place of `rtl/`,
with further top modules beside the bench; `flow/activity.py` runs the routed logic this way and
dumps its switching activity in lock with `flow/logic_vcd.sv`.

The logic bench runs the models at nominal parameters: `python3 bench/logic.py`, or
`signoff sim signoff/krest.toml logic`. `python3 -m pytest tests/test_rnm.py` checks the runner
(a phase step of known size, broken parameter files).

The rules below come from the second design review and bind the model's users.

- **Bias noise in the jitter budget** (second review, case 2). Noise on the ring's bias moves
  both edges together, so it moves the frequency directly (f follows the ring current) and a
  ring-node ISF with a small DC term does not see it. The budget carries a line for it: the
  `.noise` spectrum of the ring current from `bias` and `vco_bias`, times the measured df/dI,
  through the loop model into `jitter_ps` and `fom_db`.
- **Bias settling in the lock model** (second review, case 3). The ring's main current starts
  from `bias_start` at reset release and settles with `bias_tau_fast_s` while `bfast` bypasses
  the vco_bias filter; the lock time comes from that start, not from a settled bias.
- **Cold gain near integer words** (second review, case 1). The spur and lock-time cases run
  the words within about 1/64 of an integer from a cold DTC gain (g 20 % high), not from a
  converged one.
- **Band held after lock** (second review, case 4). The ring's drift with temperature
  (`vco_temp_coef`) and the track's span set how far the held band can follow the die.
