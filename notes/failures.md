# Design failures

Each failure met while building KREST: what failed, its cause, its fix. Grouped by block, in the
order met. Figures name the deck or bench that showed them.

## Ring, vco_bias, bias (band bench, `bench/band.py`)

- The ring sat at its DC point; `.ic … uic` was ignored, so every node started equal. Cause: a
  symmetric ring has a valid DC solution. Fix: a 20 ps current kick into n1 in the band decks
  (and `.ic` on two ring nodes in the loop deck).
- Small-swing oscillation, with false 40–75 GHz readings. Cause: bank switches with Ron·C ≈ 80 ps
  damped the nodes. Fix: switches sized at one fin per fF (τ ≈ 4 ps).
- Band 0 ran at 30 GHz, an 18:1 span. Cause: the device capacitance alone set the fast bands.
  Fix: a fixed 330 fF on each node and a 100 fF bank unit.
- Kv/f only 0.28 /V. Cause: the ring was not current-limited; the inverter switches set the
  edges. Fix: larger starvers and switches, then slvt switches.
- Overlap −2.5 % at ss 125 °C. Cause: the ring followed its bias current only in part
  (d ln f / d ln I ≈ 0.62 with lvt switches at 0.665 V). Fix: slvt switches, giving 49 %.
- The switched-capacitor ring reference came out 20 % short. Cause: 2-fin switches did not
  settle in half a reference period. Fix: an 8-fin charge switch and a 16-fin dump switch.
- A band's frequency crept 1 % over ~20 cycles. Cause: the floating drains of off bank switches
  charged through the switch. Fix: `.ic` at vdd/2 on those nodes in the band decks.
- `wrdata` read "stopped at 1.865e-09 of 1.865e-09". Cause: tstop rounded in the deck but not in
  Python. Fix: round once, before both.
- "Timestep too small" at the end of a transient (tt 25 °C, vctrl 0.2 V). Cause: tstop was not a
  whole number of maximum steps. Fix: tstop a whole number of steps (to 12 digits, and a `.tran`
  card in the deck, since a `.control` line's `$&` value keeps 6 digits). The bench once ran a
  failed point again alone with a finer step; that rerun is gone (see the benches as decks).
- A cascode on the fixed-current mirror made the temperature drift worse. Cause: its gate sat at
  ivn while its Vgs falls with temperature. Fix: reverted.
- With the band held after lock, the ring ran 17–24 % faster at 125 °C than at −40 °C at fixed
  vctrl, more than a band's tuning range (`hold_margin_mv` −67 to −477 mV over the corners).
  Cause: the switched-capacitor reference (+11 %), the weak-inversion mirrors' drain-voltage
  effects (+6 %, +5 %) and the fine part's offset (+9 %) all drift with temperature. Fix
  (revision 2, DR-17): the track re-centres vctrl through the main current; `hold_margin_mv`
  is now 62.6 mV worst.

## Ring bias start-up (`bench/check_bias.py`, second review case 3)

- At the plan's 0.5 µs bias wait the ring current was only 24–33 % of its final value; 1 %
  settling took 16–33 µs (tt, ss 125 °C, ff −40 °C), longer than the 20 µs lock limit. Cause:
  the fixed part's filter (200 kΩ, 20 pF: 4 µs), with the mirror in weak inversion needing about
  six time constants for 1 %. Fix: a switch across the filter resistor, closed by the new
  `fast` input of `vco_bias` during the bias wait.
- With the bypass, ss 125 °C still missed 1 % at 0.5 µs (97 % of final). Cause: the
  switched-capacitor reference itself fills the 25–30 pF of the two capacitors with ~22 µA and
  its diode's tail has a 60–90 ns time constant. Fix: the bias wait is 1 µs (the bypass opens
  50 ns before its end); all three corners then settle within 0.04 %.
- The current depended on the reference phase at which the bypass opened (+0.65 % to −1.16 %
  at ff −40 °C). Cause: with the switch closed, the reference's 250 MHz ripple reaches the
  filter capacitor, and opening freezes it. Fix: the bypass opens on a falling reference edge,
  as the logic launches its outputs.
- Checking the start-up took 380 CPU-s with a 50 ps maximum step. Cause: model evaluation at
  every point of a µs-long transient. Fix: a 200 ps maximum step (the step control still takes
  short steps at the reference edges); the currents agree with a 20 ps step to 1e-6.

## MMD (`spice/mmd23.sp`, `spice/mmd.sp`, `bench/check_mmd.py`)

- The operating point failed ("timestep too small", NaN nodes) with three or more cells in a
  chain. Cause: the TSPC nodes have no DC path with ck low. Fix: the block check starts with
  `uic`; decks that need an operating point use `rshunt = 1e9`.
- A first cell did not fit 22 devices: one signal always came out inverted, needing a 26th to
  28th device. Cause: the logic sat only in each flop's first stage. Fix: the logic in each
  flop's precharged stage, one flop on each clock edge.
- Taking div from cell 1's or cell 2's modulus output put the register's update inside the last
  cell's read window. Fix: div from cell 3's modulus output, at least 4 ck periods of margin.
- The check failed with "analysis stopped at X of X". Cause: tstop rounded in the deck but not in
  Python. Fix: round once.

## Pulse and DTC (`spice/pulse.sp`, `spice/dtc.sp`, `bench/check_dtc.py`)

- The delay remembered past codes by 1–4 ps. Cause: slvt switches between the node and the
  capacitors leaked onto floating plates, and turn-off charge pushed plates negative so off
  switches conducted. Fix: each capacitor from the node to its plate, an rvt switch from the
  plate to vss; memory below 1 fs.
- The pulse width depended on the previous cycle (1.36 → 0.83 ns). Cause: the RC had only 2 ns,
  1.4 τ, to recover. Fix: a PMOS resets the RC node while the input is low.
- The 0.15 fF wire load on each plate gave a popcount-shaped error of ~0.3 LSB a bit. Cause: the
  load is equal for every bit. Fix: capacitor values set so that C²/(C + Cp) is binary at the
  nominal wire load (the doubled-load study still moves the mid-code step by ~1 LSB: open).
- INL was a 10 ps bow. Cause: the restoring inverter's delay follows the node's slope, which
  spanned 25:1 over the codes. Fix: a fixed 128 fF on the node, a 24-fin restoring inverter and
  switches of one fin per 2 fF: 0.4 ps.
- "Timestep too small" at a PULSE or PWL breakpoint in long decks, at the same time point
  whatever the options. Cause: not found (ngspice's breakpoint handling is suspected). Fix: the
  DTC check drives its inputs from B-sources with smooth edges.
- With the one-shot's C1 a decade large (the plain DTC of DR-4), the edge case still counted 0
  extra edges at tt, ss and ff, while the output fell 2.09 to 2.20 ns after the reference edge,
  past the launch (dtc_edge bench, commit 15dbd53). Only the bench's exit status caught it, and
  signoff reads a bench that exits non-zero as one that cannot run, so no row failed and a
  planted fault there was no catch. Cause: the check that the node is back low before the
  launch and the output has fallen by 1.8 ns was no figure. Fix: the bench prints it as
  `dtc_late_cycles` under the row dtc_quiet_at_launch, and exits non-zero only on a failed run
  or a short range.

## The DTC under mismatch (`bench/dtc.py`)

- The first deck (17 copies of pulse and DTC, each loaded by a whole PFD and BBPD, the codes
  from a counter) stopped with "timestep too small" at every maximum step tried above 2 ps:
  50, 30, 20, 15, 10 and 5 ps, with trap and with gear, and with itl4 = 100, xmu = 0.4 or
  reltol = 1e-4. The pulse and DTC alone, driven by a PULSE source, stopped the same way at
  10 ps and above and ran at 5 ps. Cause: every stop came at ngspice's first rejected time
  points (14 of them), and a run with none rejected went through. A tanh B-source edge straight
  into a gate stopped it the same way. Fix: a 2 ps maximum step, at which no point is rejected.
- At 2 ps each code costs 2000 time points. 17 copies with their PFD and BBPD took 17.5 ms a
  point at tt (8 codes in 310 s), so all 512 codes would take over 5 CPU-h a corner. Fix: 20
  measured codes a seed, each seed's 512-entry table fitted to them (each bit's weight and a
  bow), and dref loaded by the five gates that it drives in the PFD and BBPD in place of the
  whole cells (7.5 ms a point). The plan's 512 codes a transient stay listed as `dtc_codes`;
  `make dtc-sweep` runs them for the nominal copy and one seed.
- The model bench's fit (bit weights and a cubic bow in the code) overstated the INL: 0.542
  against 0.429 ps on the 512 delays of `bench/check_dtc.py --inl` at tt, 0.17 ps off at some
  code. Fix: powers 2 to 5 in the bow, 0.466 ps and 0.064 ps on the same delays. The powers
  were chosen on those delays.
- At ff the operating point failed with singular matrices at the load gates' inner nodes
  (drain, source and bulk tied). Fix: rshunt = 1e9, as in the loop deck.

## PFD, pump, BBPD, output buffer (`spice/pfd.sp`, `cp.sp`, `bbpd.sp`, `outbuf.sp`)

- The output buffer's operating point failed at ff −40 °C. Cause: a self-biased slicer puts a
  high-gain chain at mid-rail. Fix: a DC-coupled inverter taper.
- clk_out at 44 % duty. Cause: the fixed spine driver's PMOS rises ~11 ps slower into 100 fF.
  Fix: a skewed taper; 51.6 % at tt.
- Pump mismatch −26 % at 0.5 V. Cause: 8-fin lvt switches dropped ~150 mV at 150 µA. Fix: 16-
  and 24-fin slvt switches and a 48-fin lvt source.
- The pump's dummy loop locked in the wrong state at 0.5 V. Cause: the amplifier drove the PMOS
  gate (~0.25 V), leaving its NMOS pair no headroom. Fix: the loop drives the sink's gate.
- A ×6 sink gave only 137 µA. Cause: the unit's current is set at 0.46 V drain voltage and the
  mirror's output conductance loses current lower in the window. Fix: the ×6 mirror is the PMOS
  source; the sink follows it through the dummy loop.
- Preset sat at 0.417 V and took 2.6 µs. Cause: an asymmetric divider foot switch and an NMOS
  pass device with 0.35 V of drive. Fix: switched head and foot, a transmission gate.
- Mismatch +3.1 % at ff, 0.5 V. Cause: the dummy loop reacted within a cycle to its node's kick.
  Fix: 2 pF on the dummy node and a compensated amplifier; +1.6 %. At ss the dummy loop settles
  too slowly for the pump check to measure the window ends: mended in the bench, see below.
- clk_out at 55.7 % duty at ss, 7 GHz (57.0 % at ss −40 °C, 55.0 % with rfac = cfac = 0.8;
  `bench/check_outbuf.py`). Cause: that check fed outbuf an ideal 18 ps edge with no tap
  inverter; at ss the spine driver no longer swings clk_out to the rails, and its duty then
  moves 3.6 times as far as its input's. Through the ring's tap inverter and its MMD load
  (`bench/outbuf.sp`, the `outbuf` bench) the same outbuf gives 48.4–51.8 % at tt, ss and ff at
  both temperatures and 50.9–51.8 % at the low-passives crossings. Fix: the deck bench and its row
  `outbuf_duty` replace the check; the outbuf is unchanged.
- A duty loop was designed against the input's duty (commit 21f2acd): a 1/16 spine replica
  integrated against vdd/2 onto the middle stage, 50.6–51.3 % at every corner and 50.4–53.9 %
  for a ring node high 45 to 55 % of the period. Not kept for the release: it settles in
  40 ns, so its bench run takes 421 cycles (about 45 CPU-s against 5), and it adds an
  amplifier to the whole transistor loop, which was not run with it. The notes below are that
  design's.
- The loop's first middle stage, header and footer on vc with no fixed path, had no range at
  ss −40 °C: c stuck high at vc = 0.30 V and low at 0.35 V. Cause: both stacked paths starve at
  0.665 V and −40 °C. Fix: a fixed 6/3-fin part in parallel; vc then moved the duty over
  37–68 % there (open loop, a 1/8 replica at the time).
- With 1 pF on vc the loop had not settled after 100 ns at ss −40 °C (vc rose 1.6 mV/ns).
  Cause: the OTA's 2 µA tail there. Fix: 100 fF on vc and the replica's filter at 0.5 ns.
- With a fixed 6/3-fin part and an 8/8-fin adjusted part, a ring node high for 45 % or 55 % of
  the period took vc to a rail: clk_out at 53.9 / 46.3 % at tt, 56.9 / 44.9 % at ss −40 °C
  (`bench/outbuf.sp` with `Vn`'s width changed). Cause: the fixed part held too much of the
  stage. Fix: fixed 4/2, adjusted 12/12 fins; 51.4 / 50.5 % and 50.8 / 50.4 % there.
- The pump check's figure at 0.20 V moved with its settling: +0.15 % after the 40-cycle settling
  run at ss, −0.88 % after 100 and −1.07 % after 200. Cause: at ss and 0.2 V the dummy loop's
  amplifier has little headroom (its tail node at 53 mV, 274 mV at 0.465 V), and the loop falls
  by e in some 90 ns, with a slower tail (vd − vctrl +28.6 mV after 10 cycles, +4.8 after 50,
  −1.02 after 160, −1.17 after 200). The loop does settle, so the bench was at fault, not
  `cp.sp`. Fix: the check chains 40-cycle settling runs until no loop node moves by 0.1 mV in
  one (`cp_settle_cycles_*`: 240 at ss, 0.2 V); −1.09 % there.
- The model bench still fits the pump after one 40-cycle settling run. Measured at ss (commit
  f1bfdc2, `model.pump` and `model.pump_at_start` called alone, one 40-cycle run against the
  check's chained runs): at vdd/2, where the model fits its pump, −1.11 % both ways (80 cycles
  chained, 59 CPU-s more); at the loop bench's start vctrl, 0.282 V, −1.01 % against −1.26 %;
  at 0.20 V, which no bench of the model uses, +0.15 % against −1.09 %. The 0.25 points at the
  loop bench's start move the model's static offset by about 0.2 ps (0.25 % of the 71 ps reset
  width) against a 100 ps step. Not changed: chained settling would add 1 to 2 CPU-min a corner
  to the model and loop benches, which the sign-off's CPU budget has no room for.

- The flop check's skew list alternated in sign (+2, −2, +1, … +0.05, −0.05 ps), so a flop that
  toggled each cycle would pass it. With each small skew after a large one of the same sign
  (`KREST_CORNER=C python3 bench/check_bbpd.py --skews=-2,-0.2,-0.2,2,0.2,0.2`, commit
  beaebb6), the first ±0.2 ps decision went against its sign at tt and ss, after a decision of
  that sign, and the second came right; at ff all were right, and at tt ±1 ps (`--skews=
  -2,-1,-1,2,1,1`) was right. At tt and ss the flop thus kept a memory of its last decision
  worth between 0.2 and 1 ps, which the model's offset bound of 0.05 ps left out. At tt ±0.05
  ps after ±2 ps failed the same way (commit f46970f). Cause: each write stack was gated by an
  arbiter output directly, and both outputs sit near mid-rail while the arbiter hangs, so the
  stack whose latch node was high (the one that rewrites the latch) conducted before the
  arbiter decided. Its middle node rose (bw1 to 0.34 V at tt, −0.2 ps after −2 ps) and kicked
  the gating arbiter output up through the lower device, the direction that flips the latch.
  Fix (commit 8144749): a filter between the arbiter and the stacks, an inverter a side whose
  PMOS is sourced from the other arbiter output, so neither stack turns on until od and ock
  part by a threshold, and the latch no longer loads the undecided arbiter. The check's default
  list now holds ±0.2 and ±0.05 ps after ±2 ps of the same sign; the old cell fails 4 of its 23
  decisions at tt, the new one none at tt, ss and ff. The longest decision rose from 68.1, 89.4
  and 52.6 ps (old list, old cell) to 94.6, 128.7 and 70.8 ps (new list) at tt, ss and ff
  (`KREST_CORNER=C python3 bench/check_bbpd.py`). At the four crossings of `make crossings`
  (the check alone, with their KREST_* settings) all 23 come right too, the longest decision
  134.8 ps at ss −40 °C; `doc/runs/crossing_*.txt` still hold the old cell's check. The model
  bench at tt (`signoff sim signoff/krest.toml model --corner tt`, commit 8144749) reads an
  offset bound of 0.05 ps and a decision time of 94.59 ps, and its rows come out as in the CI
  rehearsal's tt run on 843f9e7: spur −44.64 dBc, jitter 0.960 ps, lock 8.114 µs. A standalone
  run of `--skews=-2,-0.05,-0.05,2,0.05,0.05` at tt stops with "timestep too small" at the PWL
  corners of the +0.05 ps pair (16.99 ns, node vd#branch); the same pairs in the default list
  run through, and so do ±0.04 and ±0.06 ps after ±2 ps, all decided right. Open. The model
  bench's flop run (the tail's four skews, `--skews=0.2,-0.2,0.05,-0.05` at tt) takes 39.3
  CPU-s in place of 32.3 with the old cell.

## Logic and `d_cosim` (`bench/cosim/`, `tests/test_rtl.py`)

- Two Icarus `d_cosim` instances in one deck aborted (`codespace_init: Assertion
  current_chunk == 0`). Cause: libvvp keeps global state, so one Icarus image a process. Fix:
  the behavioural divider runs under Verilator (`vlnggen`) in its own instance.
- Icarus with Verilator `d_cosim` segfaulted after `Duplicate value 1 in cm_irreversible()`.
  Cause: both instances defaulted to `irreversible=1`. Fix: `irreversible=2` on the second.
- `meas.edges` raised "time does not increase" on a wrdata table. Cause: `d_cosim`'s time-step
  truncations leave repeated time points. Fix: keep the last sample of each repeated time.
- The RTL test found false DTC-code mismatches (185 against 186). Cause: it aligned the trace by
  searching for the p pattern, which repeats every 10 cycles for F = 19661. Fix: the test bench
  flags the edge of the control-register write and the trace is aligned from it.
- The RTL test reported an edge at 2 ns. Cause: p and d leave x at the first reset while clk is
  high. Fix: check edges only after the reset is released.

## The logic's place-and-route flow (`flow/`)

- The flow stopped at once: no rule for `platforms/asap7/krest_logic.sdc`. Cause: `?=` defers
  `$(lastword $(MAKEFILE_LIST))` until ORFS has included its own makefiles. Fix: `:=`.
- rdata[4] missed setup by 50 ps at the slow corner with the 5 % derate. Cause: STATUS[4] is
  bfast, launched on the falling edge, so its path to the register port had half a cycle less
  the 40 % output budget. Fix: the register port's budgets at 30 % of the cycle each side.
- Hold at the fast corner held by 13 ps with the derate. Cause: the flow repaired hold to a
  20 ps margin without the derate. Fix: HOLD_SLACK_MARGIN = 50.
- KLayout's asap7 deck (`make drc`) had not finished after 5.5 CPU-min, on its GATE.S.2 rule
  over the flat front-end layers of the kit's cells. Not fixed: the flow bench counts the
  detailed router's violations after routing and does not run the deck.
- Detailed routing takes most of the flow's CPU (776 of 1045 CPU-s with the released settings,
  18 CPU-min for the whole bench). A wider die (30 % utilisation, density 0.35), a denser one
  (55 %, 0.75), cell padding, ABC's area script and M5 as the top routing layer did not shorten
  it: the router's first two passes each cost 3.5 to 4.5 CPU-min on the 5,600 cells, of which
  490 are tie cells for the flip-flops' unused set pins. With the layout fault's run the flow
  costs about 36 CPU-min of the sign-off.

## The transistor loop (`bench/loop.py`)

- The loop started far from lock: the logic's register writes took 12 reference cycles (46 ns),
  during which the ring ran in the reset band and the divider on the reset word. Fix: the bench
  clocks the logic with a burst of 40 ps edges before the first reference edge, so the resume
  state (DR-5) is in place when the loop starts; the product RTL is unchanged.
- "Error: time reversal … in Icarus Shim VPI" at 190 ps. Cause: a first version of the burst used
  delays inside the Icarus image; ngspice then rejected a step after the image had run ahead.
  Fix: the burst is a PWL source of the deck, so ngspice sets every time.
- The same error at 15 ns with a 3.3 ps maximum step. Cause: with a 1 ps `d_cosim` output delay
  there was no room to cut a step short when the logic answered. Fix: a 10 ps output delay (the
  words it drives move 2 ns before use).
- Every deck failed on "Warning: singular matrix" at the operating point. Cause: the runner
  treated the warning, printed during gmin stepping, as an error. Fix: only errors void a run;
  the divider's TSPC nodes get `rshunt = 1e9`.
- The start-up correction of vctrl went the wrong way. Cause: it was measured on the whole deck,
  whose pump pulled vctrl while the phases were still apart. Fix: the ring is measured alone,
  loaded as in the loop (MMD, output buffer, spine driver), and vctrl corrected by Kv/f.
- The loop ran 12.9 ps rms over its last 0.5 µs at tt (limit 10) although it locked. Cause:
  the divider's first edge came 4.4 ns before the first dref edge, and the pump ran down for
  all of it: vctrl fell 90 mV in 5 ns, and the slow tail of that kick (the filter zero) was
  still 5–50 ps when the window opened. Fix: the ring is held by a bench switch and released
  so that the divider's first edge meets dref's; two 20 ns slices set the release.
- The loop deck at ff stopped with "timestep too small" at 17.4 ns, at the PFD's reset after a
  div edge; 3.0 ps instead of 3.3 ps as maximum step, or gear integration, passed the same
  point. A first fix, running again with a 10 % and a 20 % shorter step, failed twice in the
  0.7 µs run at ff (at 273 and 397 ns). Cause: a numerical corner of the step control near the
  PFD's edges at ff, not found. Fix: such a deck runs again with gear integration, then gear
  with a 10 % shorter step; the bench prints `step_retries`, and the tries are logged.
- Every loop run stopped at its figures with "window 2e-07…7e-07 s outside the waveform
  0…7e-07 s". Cause: 175 reference periods computed in Python came out a few 1e-22 s past the
  last time point ngspice wrote. Fix: the window ends at the last time point, which the reader
  has already checked against the stop time.

## Revision 2: ring, vco_bias, track, bias and their checks

- The bias line of the noise budget came out at 0.98 ps (tt, k = 1, crossover 3 MHz) with the
  first fine path. Cause: the fine path folded vctrl's V-to-I through a wide weak-inversion PMOS
  mirror, whose two devices and the NMOS diode each added about 0.45 ps of white noise.
  Fix: the V-to-I drives the fine PMOS diode directly (slvt, low density, so the V-to-I stays
  saturated at the window's top) and the mirror ratio fell from 8 to 2: 0.57 ps.
- An earlier version of that fix (fine headers lvt at 6:1) compressed the tuning at the top of
  the window: d ln I/d vctrl fell from 0.8 to 0.45 /V at 0.5 V. Cause: the fine diode's Vsg
  (0.38 V) left the V-to-I's input device 70 mV of drain voltage. Fix: slvt fine headers and
  diode at about 2.5 µA a fin.
- The noise function first reported the starver noise too low. Cause: its output subtracted the
  header's relative current from the footer's, cancelling the chain's common noise. Fix: the
  output is their mean.
- With the 200 pF main filter, the ring current was still 3 % short at the end of the 1 µs bias
  wait (header side) and drifted 0.09 %/µs after it. Cause: 200 pF charged through the bypass
  switch and the diode's 1/gm (τ about 0.26 µs), from a 0.4 V start. Fix: while `fast` is high,
  three more diode units at the same density join each main diode, and the bypass switches are
  wider (64 fins).
- Raising the filter capacitors from 200 to 300 pF (for the filter resistors' noise) left ivp
  still moving at the end of the wait at ss (0.1 mV in 40 ns) and the check's drift guard
  failed (0.55 % still to come). Cause: the 64-fin bypass's Ron (about 0.5 kΩ at ss, 125 °C)
  against 360 pF. Fix: 256-fin bypass switches: 0.024 % at ss, 0.28 % still to come.
- After that fix the current stepped by +0.26 % when `fast` fell and crept back with the
  filter's 16 µs (ff −40 °C). Causes: the boost legs ran at a slightly different density from
  the main legs (their switches' drop), and the bypass froze the peak of vbr's 250 MHz ripple,
  which now reached the 200 pF through the low-impedance boost. Fixes: an always-on switch of
  the same drop in every main diode leg; the bypass switches open on `fast`, the boost one and
  two gates later; 15 pF more on vbr inside vco_bias. The step is now about 0.1 % and stays
  (no drift after the opening). An RC filter on vbr instead (10 kΩ, then 3 kΩ, with 5 pF) froze
  less ripple but added 0.13–0.32 ps of its own noise to the bias line.
- check_bias stopped on "timestep too small" just after fast's falling edge at ff −40 °C at
  any trap step (with the 64-fin bypass). Cause: not found (the floating boost drains are
  suspected). Fix then: the check ran again with gear, then gear at half the step. With the
  256-fin bypass trap passed at all three corners; the rerun is gone since (see the benches as
  decks: `chgtol`).
- The band bench's bias run stopped on "timestep too small" at a reference edge (ss, vdd + 5 %)
  at every trap step, and gear failed too. Cause: with the pump's unit gone from `bias`, its
  enable inverter (2 fins) was left driving only Npr's gate, and the reference's edges kicked it.
  Fix: a 4-fin inverter; 27 trap runs (three corners, three temperatures, vdd and ±5 %) pass.
- The track's centring loop crossed at 2.5 kHz at tt (plan: about 1 kHz). Cause: the OTA's gm
  and the pair's d ln f/d vtr both came out higher than estimated. Fix: 80 pF at vtr and an
  8 nA tail: 1.06 kHz at tt, but 0.39 kHz at ss and 1.88 kHz at ff (the OTA's weak-inversion gm
  follows its tail and temperature); listed as open.
- At ss 125 °C and vdd − 5 % the held band needed more main current than the track reached
  (vctrl 0.372 V, 10 mV inside the window). Cause: the OTA's output stops about 0.13 V below
  vdd at 125 °C (weak-inversion saturation), so with 8 kΩ of degeneration the pair reached only
  +24 %. Fix: 2 kΩ, so the pair steers fully within ±0.2 V of vdd/2.
- Kv/f at the window's centre (the band bench's `kvf_mid`) spanned 0.606 /V (ss 125 °C) to
  1.101 /V (ff −40 °C) against DR-2's 0.5–1.0 /V; at the loop's lock points it spanned 0.549 (ss,
  7 GHz) to 1.196 /V (ff, 5 GHz). Cause: the ring follows its current (d ln f/d ln I 0.98 at
  −40 °C, 1.06–1.08 at 125 °C), so Kv/f is about twice the fine slope over the starver current.
  The main current at the park hardly moves over the corners (8.3–8.9 mA a footer at −40 °C),
  but the fine slope 1/(Rv + 1/gm) does: 5.68 mS at ff −40 °C (Rv 120 Ω, 1/gm 56 Ω) against
  3.28 mS at ss 125 °C (180 Ω, 124 Ω). From −40 to 125 °C the starver current also rises by
  about 25 % while the slope falls by 7 %. The currents and slopes come from a DC sweep of
  vctrl over vco_bias with one stage's starvers, drains at vdd/2 (the deck of `band.py
  --noise`), vbr from the band bench's reference run and vtr parked; d ln f/d ln I is
  `kvf_mid` over that sweep's d ln I/d vctrl. Tried: Rv from 150 to 180 Ω. A larger Rv does not
  narrow the spread, since Rv and 1/gm move together over the corners (d ln I/d vctrl at the
  centre, ff −40 °C over ss 125 °C, is 1.91 at 150 Ω and 1.90 at 180 and 200 Ω); it only
  lowers Kv/f by about 11 %. Runs: `signoff sim signoff/krest.toml band --corner tt,ss,ff -j 1`
  and `loopgain` likewise, at 720da82 (before) and 2e57a97 (after).

  | Corner | `kvf_mid` before (1/V) | `kvf_mid` after (1/V) |
  |---|---|---|
  | tt −40 °C | 0.833 | 0.737 |
  | tt 125 °C | 0.678 | 0.608 |
  | ss −40 °C | 0.670 | 0.593 |
  | ss 125 °C | 0.606 | 0.545 |
  | ff −40 °C | 1.101 | 0.978 |
  | ff 125 °C | 0.811 | 0.729 |

  The band rows still hold (worst after, before in brackets): fmin 3.514 GHz at ff 125 °C
  (3.530), fmax 7.447 GHz at ss −40 °C (7.585), overlap 76.3 % at ss −40 °C (99.4), band_hold
  62.6 mV (62.6). The linear loop gives 3.72–5.11 MHz (4.16–5.68) and 57.5–61.0° (58.3–60.7°)
  at each corner's own temperature. The bias line at a 3 MHz crossover (`python3 bench/band.py
  --noise`, tt, ss, ff) moved from 0.604, 0.550 and 0.745 ps to 0.600, 0.529 and 0.741 ps.
  Not kept: Rv stays 150 Ω. The change lowers the loop's gain by 11 % without narrowing the
  span, takes 0.14 GHz of range_high's margin and 23 points of band overlap, and still misses
  the plan elsewhere: `kvf_mid` is the band with the widest spread, and over all bands that
  reach 4–7 GHz the centre's Kv/f spans 0.479 (ss 125 °C, band 1) to 0.992 /V (before
  0.533–1.116), and at the lock points 0.495 (ss, 7 GHz) to 1.062 /V (ff, 5 GHz). That 2.07:1
  span cannot fit a 2:1 window by the V-to-I's scale alone. It needs a fine slope that follows
  the main current, or a main current that is flatter with temperature (attempt 1 of
  `dr2_kvf`).
- Second attempt on the centring loop (pending `track_unity`). Before, at commit 720da82, it
  crossed at 1.11 kHz at tt, 0.44 at ss and 1.90 at ff, 4.3:1 (`band.track_gain`). Cause: the
  loop's gain is Gm/Ct · (d ln f/d vtr)/(Kv/f). The tail, (vdd − Vgs)/Rb, gave Gm of 0.16, 0.11
  and 0.25 µS; Ct moves with cfac; and the ratio (d ln f/d vtr)/(Kv/f) of vco_bias and the ring
  falls from 3.46 at tt to 2.35 at ss 125 °C (3.06 at ff −40 °C). A PTAT tail (n·Vt·ln K/R)
  would cancel only Vt and leave about 2.9:1 by estimate. Fix: the tail is I1²/Iref from a
  weak-inversion translinear squarer, with I1 from a PTAT core (n·Vt·ln 8 over 9 MΩ) and
  Iref = (vdd − Vgs)/Rb. Gm then grows about as T/R, so it rises when hot, where the ratio
  falls. After, at commit 9cb5401: 1.14 kHz at tt, 0.84 at ss and 1.25 at ff, 1.48:1
  (`KREST_CORNER=… python3 bench/band.py --noise`, `track_f_unity_khz`). Not kept (see the
  loop bench below).
  - Each corner at −40, 25 and 125 °C (not the sign-off points) spans 0.80 kHz (ss −40 °C) to
    2.49 kHz (ff 125 °C), 3.1:1, against 0.44 to 1.90 kHz before (`KREST_TEMP` set, same
    function). R and C move together by ±20 % with the corner, so 1/(RC) alone differs 2.25:1
    between ss and ff at one temperature. Only a tail from the switched-capacitor reference
    would cancel that, and it needs the reference clock inside the track.
  - Band bench, `signoff sim signoff/krest.toml band --corner tt,ss,ff -j 1`, at 720da82 and
    9cb5401: every figure is the same except the held band's. band_hold rises from 62.6 to
    63.4 mV (ss −40 °C), and hold_room_pct at ss 125 °C from 3.5 to 4.1 %.
  - Model bench at ss, `signoff sim signoff/krest.toml model --corner ss -j 1`, on the squarer
    before Cn1 (below) went in; the model reads the track by operating points only. Every row is
    met: temp_ramp_window 59.6 mV (50.1 mV in the datasheet's table over the corners),
    relock_time 9.08 µs, release_error 1.07 ps (1.06), jitter_bias_ps 0.599. The isf bench at
    ff meets its rows (gamma_ratio 0.0762, fom_db −159.6). The loop bench was not run.
- With the squarer in, the bias_start check at ff stopped on "timestep too small" at en's
  rising edge (node xbias.enb) with trap, gear and gear at half the step. Cause: not found.
  The deck sits on a numerical edge there: the old track stops the same way with Rb at 55 or
  65 MΩ instead of 60, and the new one passes or stops, in no order, with 10 fF to 1 pF on one
  of its nodes. Fix: 200 fF × cfac on the core's gate line n1. The check then passes at all
  three corners with the figures it had (0.0126, 0.0242 and 0.0165 % at tt, ss and ff). Any
  later change to a cell in that deck may stop it again. From a 10 ns supply ramp (the track
  alone), the capacitor makes the core start in about 5 µs at tt and 20 µs at ss 125 °C. The
  track stays held until lock, and every bench starts from the operating point.
- With the squarer and Cn1 in (commit 9cb5401), the loop bench's settling run at ff stopped
  on "timestep too small" at 392 ns (`signoff sim signoff/krest.toml loop --corner ff`); it
  runs to its end without them. The band rows also held at the four crossings with it. Cause:
  not found; the settling run shares the bias and track blocks that stopped the bias_start
  check. The track stays as it was (a tail of (vdd − Vgs)/Rb), and `track_unity` stays listed:
  attempt 2 of the centring loop's spread over corners, best 1.14, 0.84 and 1.25 kHz.

### Pump check

- At ss the check's up/down figures at the window ends were those of an unsettled dummy loop,
  and its window ends (0.20, 0.35, 0.50 V) ignored the corner's supply (0.50 V is outside the
  window at 0.665 V). Fix: each vctrl starts from a 40-cycle settling run's node voltages, and
  the points are 0.20 V, vdd/2 and vdd − 0.20 V.

### Band step

- The band step reached 13.0 % at the fast end (tt −40 °C, bands 0 → 1), over the plan's 10 %.
  Cause: a 100 fF unit against about 690 fF of fixed node capacitance. Fix: a 70 fF unit (switch
  fins scaled with it): 9.0 % worst; fmin rises to 3.53 GHz worst (ff 125 °C), inside 4 GHz.

## Logic, revision 2 (`rtl/`, `tests/cases/loop_tb.sv`)

- The offset loop hardly moved in the offset state (trim 32 → 30 against a 5 ps offset), and
  lock came 3 µs late. Cause: with g still 25 % off, the residue pattern's error (±15 ps) is
  larger than the offset, and bb balances at the pattern's median whatever the trim. Fix: the
  offset loop keeps its short integrator through calibrate, where the LMS shrinks the pattern.
- Trim then oscillated by ±7 codes with a period of about 1 µs. Cause: at 8 bb a step the
  integrator outran the loop's answer to a trim step (some 50 cycles). Fix: the integrator
  length doubles at each change of direction, from 8 up to 64.
- After a new word the LMS declared convergence 0.6 code off. Cause: its gear shift summed the
  updates in blocks of 8, half of a 16-cycle residue pattern, so a steady bb made successive
  blocks alternate and counted as reversals. Fix: blocks of 16 updates in gears 0 and 1 and 32
  in gears 2 and 3.
- A ring forced into a band that cannot reach the target still counted an exact 256 in
  acquire, in the behavioural loop. Cause: the testbench's pump kicked the ring's phase by
  Icp·R·Kv without the ring's tuning limit. Fix: the kick follows the tuning curve, clamped.
- Band steps on acquire timeout took 5.1 µs each. Cause: four failed windows before a step.
  Fix: three (4.1 µs a step).
- The scaling of g by the period ratio took a 16 × 21-bit multiplier, some 430 of the logic's
  4700 cells in yosys. Fix: a shift-and-add product over 16 cycles ahead of the division.
- In the model bench's case of a loss of lock after the die warmed (`bench/logic.py`,
  loss_warm), calibrate never ended. Cause: the noise-free loop settled into g stepping up
  and down on alternate cycles, so every block summed to zero and never counted as a
  reversal. Fix: a zero-sum block is a reversal; a block in which bb never changed is
  skipped, so an untrimmed offset cannot end a gear early.
- With 1 ps rms jitter, g settled up to 0.7 code off (6.0625 GHz, six seeds). Cause: the steps fell by 4 a gear,
  and gear 3's 1/128 code could not correct what gear 2 left in two blocks. Fix: the steps
  halve at each gear (0.5 to 1/16 code): within 0.32 code at 6.0625 GHz and 0.65 code at
  24 + 1/1024 over six seeds.
- In locked operation g wandered by up to 0.7 code (1 ps rms jitter, 6.0625 GHz). Cause: the
  LMS kept gear 3's 1/16-code step on noisy bb. Fix: locked operation tracks with an eighth of
  the gear's step (1/128 code).
- A locked-mode offset integrator of 256 bb a step delayed lock at the integer words by two
  windows. Cause: bb then stays on one side for longer than a window, and a centred loop
  with 0.3 ps jitter and 0.375 ps trim steps can read bb = 1 in three cycles of four, at the
  edge of the 64 … 192 balance. Fix: 64 bb a step in locked operation, and a balance of
  32 … 224 ones in 256.
- In the model bench's warm start (tests/test_rnm.py, a 40 ps step) the first cycle's error
  grew instead of shrinking. Cause: the LMS ran at gear 3 through the bench's set-up cycles
  and moved g across a rounding boundary of d (82 to 83, 1 ps) at the step. Fix: the tracking
  step above; starts from a measured state should also set GEAR's freeze bit (bench/loop.py
  writes GEAR = 7).

- Band search took 818 reference cycles (3.27 µs) against its 3 µs share of the plan's lock
  budget. Cause: four binary steps of an 8-cycle wait and a 64-cycle count (288 cycles), both
  bracketing bands of an 8-cycle wait and a 256-cycle count (528) and two cycles of hand-over;
  the fourth step's band was counted twice, for 64 cycles and again, after a switch back and a
  wait, for 256. Fix: that band brackets the result whichever way its 64-cycle count decides,
  so its count runs on to 256 cycles as one of the pair, and only the other bracketing band is
  switched to, waited for and counted. Every cold start and relock of the model bench at tt now
  searches for 746 cycles (2.98 µs), against 818 before (sequencer state 2 of STATUS in the
  runs' cycle tables; `signoff sim signoff/krest.toml model --corner tt -j 1`, commits 7389416
  and 720da82). No wait is shorter: each band still waits 8 cycles after its switch, and the
  choice compares the same two 256-cycle counts, so the same bands are chosen (10, 6, 4 and 2
  at 4.0, 5.0, 6.0625 and 7.0 GHz). The lock times moved with acquire's first window, whose
  count depends on the PFD's phase when the pump starts: 8.11, 8.11, 7.72 and 7.09 µs against
  7.38, 7.38, 8.01 and 7.38 (lock_us 8.114 against 8.01); at 4.0 and 5.0 GHz acquire needed a
  second window. relock_us went from 8.508 to 8.156 µs.

## Real-number models and the logic bench (`model/`, `bench/logic.py`)

- Icarus refused the tuning and DTC tables ("unpacked array parameters are not supported").
  Fix: the tables are `real` arrays with initialisers in the `rnm_params` package.
- Thousands of "vpip_scope_from_handle" errors and wrong times. Cause: `$realtime` called in a
  package function has no time scope. Fix: a `` `now_s `` macro, expanded in each module.
- "%load/v error: Net arg not a signal" on the test bench's case selection. Cause: Icarus
  mishandles a `case` on a string. Fix: an if/else chain of string compares.
- Assertions on known outputs failed. Cause: Icarus' `$isunknown` returns 1 for a
  concatenation of known signals. Fix: an XOR reduction compared with 1'bx.
- The divider stopped after its second edge. Cause: div's high time came from the previous
  cycle, which at start-up (ring still slow) outlasted the next edge, so the rise was lost.
  Fix: the high time comes from the present frequency, and div is forced low before a rise.
- A stale prediction could fire an extra divider edge at the time of the old target. Fix: the
  ring returns the target its prediction belongs to, and the divider waits only on a match.
- A warm start ran at 30 % of the ring's frequency. Cause: the main current started from
  `bias_start`. Fix: the warm start sets the main current settled.
- The first register write after reset was lost (cold starts ran at the reset word). Cause:
  the logic's two-flop reset synchroniser was still low. Fix: the bench waits three reference
  edges after reset release before writing.
- The cycle table failed to load. Cause: logic outputs are x before reset release. Fix: the
  table starts at reset release, and an unknown value reads −1 (the assertions count it).
- The relock case crashed under the fault patch (no lock, so no event). Fix: the event time
  is optional; without it nothing relocks and the checks fail.

## ISF bench and measurement code (`bench/isf.py`, `bench/meas.py`)

- The half-charge check first disagreed by 12 % of Γrms, worst where Γ(x) is steep. Cause: the
  phase shifts of earlier kicks in the same run added up (to about 1 ps), so later kicks landed
  up to 0.04 rad away from their intended phase. Fix: the kicks alternate in sign, and each
  kick's phase is read from the kicked run's own edges, then Γ is interpolated onto the grid;
  the check then agreed within 0.5–0.7 %.
- On the first ring (before revision 2) the edge-time difference kept creeping for several
  cycles after a kick, shrinking by about 0.67 a cycle, so a mean over the cycles 2–3 after
  each kick was off by several per cent. Cause: a slow mode of the ring and its unfiltered
  bias nodes. Fix: the settled phase is fitted as level + c·r^n with r found in the first run
  (kicks every 4 cycles); with the revision-2 ring, whose bias gates carry 200 pF, r's mode is
  too small to matter (the fit and a plain mean agree within 0.04 % of Γrms).
- The frequency trim of the isf deck read 6.066 GHz where the long run gave 6.091 GHz. Cause:
  the first ring needed about 15 cycles to settle from its start kick and the probe measured
  inside them. Fix: the probe skips the start; the revision-2 ring settles within 2 cycles,
  and the reference run now fails if its periods still move by more than 0.1 % at the first
  kick.
- ngspice reported "no such vector onoise_spectrum" after the second `noise` in one deck.
  Cause: every noise analysis makes two new plots (noise1, noise2, then noise3, noise4 …) and
  the current one is the integrated noise. Fix: `setplot noise<2k+1>` before each `wrdata`.
- The synthetic ISF test read one kick 5 % off. Cause: a phase jump placed exactly on a
  crossing of the test sine moved that edge backwards in time, which a real kick cannot do.
  Fix: the test's kicks sit half a grid step off the crossings.
- The ring transient's operating point failed at ff −40 °C ("Timestep too small; initial
  timepoint: trouble with node ref", every node NaN), with only vbr set by .ic. Cause: with the
  switched-capacitor reference and the track's nA bias in the same deck, ngspice found no
  operating point; any one of them alone converged. Fix: an operating point of the bias chain
  with vbr held by a source (`isf_start`), whose node voltages start every ring transient by
  .ic.
- During revision 2 the isf deck once ran 9 % slow at the vctrl `band.tune` returned. Cause:
  band.py still parked vtr at vdd/2 while the new track cell parked it at 0.45·vdd. Fix: the
  bench trims vctrl in its own deck by secant steps until it runs within 0.1 % of 6.0625 GHz,
  and fails beyond 0.2 %.
- The runs took 6.9 CPU-min at tt with the revision-2 ring (32 phases on the inner nodes, kicks
  every 4 cycles). Fix: 16 phases on the inner nodes (the noise terms moved by 2 %), two inner
  nodes a run, and kicks every 2 cycles once the first run shows no slow mode (Γ within 0.1 %
  of Γrms of the 4-cycle result): 4.5–5 CPU-min a corner.

## Model bench and noise budget (`bench/model.py`, `model/budget.py`)

- The DTC's whole table (512 codes in one transient, `check_dtc.delays`) ran over 7 CPU-min at
  tt, more than half the bench's budget. Cause: 2 µs of the pulse and DTC decks at a 2 ps step.
  Fix: 18 codes in one transient (8 CPU-s), the table from each bit's weight and a cubic bow
  fitted to them; the fit is within 0.07 ps of the measured codes and its INL (0.53 ps) is near
  the whole sweep's 0.43 ps.
- The divider's delay took 125 CPU-s. Cause: check_mmd's 20 checked cycles at a 1 ps step.
  Fix: the model bench runs the same case over 4 cycles; the delay and high time need no more.
- The pump's `.noise` run stopped with "no such plot named noise1". Cause: the input source
  named in `.noise` had no AC value. Fix: a separate input source with `ac 1`.
- The DR-17 case lost lock with the die ramped from −40 to 125 °C in 40 µs (vctrl down to
  0.08 V, 8223 failed assertions). Cause: the centring loop (about 1 kHz) cannot follow 4 K/µs;
  the lag in vctrl is the ramp's share rate over the track's gain. Fix: the case ramps over
  0.4 ms (0.41 K/µs), still faster than a die heats; at 1 ms vctrl stayed within 0.33 … 0.37 V.
- The bench stopped on importing `bench/isf.py` for its netlist reader while that file was being
  edited. Fix: the model bench reads its passives with its own short reader (`subckt_lines`; since
  the benches became decks, the deck `bench/model_passives.sp` prints them).

- The bench took 14.5, 14.8 and 14.5 CPU-min at tt, ss and ff in the clean-clone rehearsal of
  CI, over the plan's 12. Where it went at tt (`signoff sim signoff/krest.toml model --corner tt
  -j 1`, commit 720da82, 812 CPU-s, each ngspice run timed in a standalone run of the same
  commit): the ISF's ten transients 281 CPU-s, the pump's decks 255 (three 40-cycle settling
  runs of about 42 CPU-s, seven 15-cycle charge runs of about 17, three trim runs), the ring's
  table 76, the divider 75, the flop 73 (40 ns at a 0.1 ps step), the model's runs 93.
- Attempt 1 (commit af5775b): the mean current's runs at the window ends start from a 24-cycle
  settling run (their mean moved by 0.018 % at tt and 0.001 % at ss, at 0.25 V); the flop runs
  the last four skews of its block check (+0.2, −0.2, +0.05, −0.05 ps), each after the same
  decision as in the whole list, and its decision time is longest at −0.05 ps at all three
  corners; the ISF's slow-mode search kicks the first node at 16 phases, so that the reference
  run and the search cover 72 cycles in place of 136. CPU-s before and after (`signoff sim
  signoff/krest.toml model --corner C -j 1`, two runs at once, commits 720da82 and af5775b):
  tt 812 and 737, ss 790 and 712, ff 922 and 658. Other runs shared the machine: at tt
  the ring's table, whose decks did not change, took 70 CPU-s before and 64 after. Every figure
  of the model's runs (lock_us, spur_dbc, relock_us, release_peak_ps, the DR-3 and DR-17
  figures, jitter_offset_ps, jitter_lms_ps, model_failures) is the same to its last printed
  digit at all three corners; bw_mhz moved by at most 0.004 %, jitter_ring_ps by 0.010 %,
  jitter_dtc_ps and jitter_divider_ps by 0.017 %, jitter_ps by 0.003 %, ring_pn1m_dbc by
  0.001 dB. The loopgain bench's mean currents also start from the 24-cycle run: bw_mhz
  4.9759 … 5.1972 became 4.9767 … 5.1982 MHz, pm_deg stayed 60.306 … 60.341, 269 and 214 CPU-s
  (`signoff sim signoff/krest.toml loopgain --corner tt -j 1`, commits 720da82 and beaebb6).
  The isf bench keeps a 32-kick search where its half-charge check follows: with the 16-kick
  search its linear_dev_pct rose from 0.51 to 1.56 % at tt (commit af5775b), since the check
  then met kicks of the other sign, and at commit beaebb6 it prints the figures of commit
  720da82 (`signoff sim signoff/krest.toml isf --corner tt -j 1`). The loop bench's pump
  (`pump_at_start`) reads the same runs as before; it was not run.
- In the clean-clone rehearsal of CI on commit 843f9e7 (eight benches at once) the model bench
  took 11.3, 11.1 and 11.7 CPU-min at tt, ss and ff: within the plan's 12, and `model_cpu` is
  off the pending list.
- Tried and left out: a 4 ps maximum step in the pump's decks stopped with "timestep too small"
  at 33 ns; 8 cycles in place of 12 before the pump's charge is averaged moved the mean current
  by 0.27 % at ss. The charge at dt = 0 read from the settling run's last cycles (one charge run
  less) and the divider over 2 cycles (about 20 CPU-s less) moved the model's parameters by at
  most 4e-4 (pump currents, tt) and 4e-9 (divider delay, ss), yet moved the model runs' figures:
  at ss spur_dbc −43.41 to −38.18 dBc, lock_us 9.162 to 8.778 µs, release_peak_ps 1.06 to 1.49
  (that version, not kept, took 602 and 592 CPU-s at tt and ss).
- The model's runs are that sensitive to their parameters: on the parameter file of commit
  720da82's run at ss, the divider's delay changed in its ninth digit (1.032312817e-10 to
  1.032312822e-10 s) takes the worst spur word from −43.41 to −39.00 dBc and DR-23's peak from
  1.06 to 1.22 ps (the spur and release cases of `bench/model.py` run alone on that file). Those
  figures carry several dB, or tenths of a microsecond, of noise from any change of a measured
  parameter, so attempt 1 keeps every parameter the model's runs read to the last digit of the
  parameter file; the flop's decision time is rounded to the four digits the block check
  prints, as before.
- Still open: whether 12 CPU-min holds with eight benches at once is for the next rehearsal.
  The ISF's transients (225 of the 737 CPU-s at tt) feed only the noise budget, not the model's
  runs, and are the next place to cut.

## The transistor loop from a 100 ps step (`bench/loop.py`)

- The first div edge came at 0.44 ns, before the reference could start (the logic's set-up
  burst ends at 0.66 ns), so the PFD would have pumped down for a whole cycle. Cause: the
  divider started with div low (`.ic` on m3 = 0), and its cells' operating point put an output
  edge within a few ck periods. Fix: the divider starts just past an output edge, div high
  (m3 = vdd, o0…o3 = 0, 1, 1, 0), and the PFD's div flop starts reset (xd = 0, yd high); the
  first div edge then comes a whole division later (3.6–4.1 ns).
- The accumulator never stepped (p stayed 8, d constant) and the PFD error grew by 39 ps a
  cycle at tt. Cause: the reset source started low, so the logic's asynchronous reset saw no
  falling edge and the sequencer's state stayed unknown. Fix: the reset starts high and falls at
  5 ps, then rises at 12 ps.
- The ring ran 3.6 % fast at ss and about 10 % fast at ff in the loop against the same ring in
  the loaded-ring run. Cause: the loop deck set vtr to vdd/2 at the operating point, while the
  parked track sits elsewhere (0.299 V at ss, vdd/2 = 0.3325 V), and the 10 kHz filter kept the
  main current there. Fix: vtr is taken from the loaded-ring run's operating point (track in,
  hold high) and set with `.ic`.
- Trap stopped at ff with "timestep too small" near the PFD's reset after a div edge. Cause:
  bb, the BBPD's output, had no capacitance of its own (no wire load in krest_top, and only the
  adc bridge after it). When div and dref come within about 3 ps of each other, as they do in
  lock, the arbiter resolves slowly and the unloaded output node stalls the step control. A
  BBPD deck alone at ff, with the two edges swept over ±3 ps in 50 fs steps, failed in 14 of
  120 cases with q unloaded and in none with 0.15 fF on q. Fix: the bench loads bb with the
  logic's input pin (a kit INVx1); krest_top now carries `Cw_bb` like every other local net.
- With bb loaded, the whole deck at ff still stopped with
  "timestep too small … cause unrecorded" 1.6–2 ps after a div edge crosses mid-rail, 1414
  iterations on the last time point (32.10 ns; 20.06 ns with div, bb or both taken from the
  logic's inputs, so not the logic's bridges). See the next section.
- The kit's extracted cells (asap7sc7p5t_28_R.sp) as drivers cost 35 % more CPU than the loop
  without drivers (24 ns at tt: 53.4 s against 39.6 s), since each finger is a device and each
  cell brings its RC network. Fix: the kit's schematic cells (asap7sc7p5t_28_R.cdl), 2 devices
  a cell, with the deck's 0.15 fF on each net: 46.8 s.
- The kit's cells did not run in ngspice as written ("incorrect model type"). Cause: their
  devices are named M…, and ngspice binds the OSDI BSIM-CMG model only to N… instances. Fix:
  the bench renames them N… and drops w (BSIM-CMG takes nfin) when it writes kit_cells.sp.

## The transistor loop at ff (`bench/loop.py`)

All decks below are the whole transistor loop at ff −40 °C as the bench wrote it under
`signoff sim signoff/krest.toml loop --corner ff`, cut to a short stop time and rerun alone
with ngspice. The stop
is deterministic: the unchanged deck stops again at 32.1002 ns ("cause unrecorded", 1414
iterations on the last time point = 14 Newton attempts of 100 iterations, the step divided by 8
each time down to 3.3e-23 s).

- Not the truncation error. ngspice lowers trtol from 7 to 1 for the whole circuit when the
  deck has XSPICE devices (log line "Reducing trtol to 1 for xspice 'A' devices"). With
  `set xtrtol=7` the deck stops at the same div edge (32.1037 ns), with 14 rejected steps
  instead of 1463. The step never shrinks before the stop; Newton fails at every step size.
- The failing node is the bias block's `xtop.xbias.enb`. With the logic replaced by PWL
  sources replaying its outputs (no XSPICE device in the deck), the deck stops at the same div
  edge (32.1052 ns) and ngspice names the node: "trouble with node xtop.xbias.enb". enb is the
  en inverter's output, held at vss by Nen (en tied high); at ff -40 °C it rests 0.25 µV above
  vss, within the 1 µV absolute tolerance (vntol) of the rail. Same stop and node with KLU
  instead of Sparse, with 1 fF more on enb, and with 0.1 or 1 GΩ from enb to vdd; gear stops at
  28.23 ns on the same node. enb lifted to about 0.1 V (10 kΩ to vdd, a test only) or vntol
  1.5 µV or 2 µV: the slice passes 33.9 ns. So Newton's iterates at enb swing by 1.0–1.5 µV
  at every step size, and never meet vntol. The model-level reason is not proven; a
  likely one is Nen at Vds ≈ 0, where BSIM-CMG swaps drain and source.
- The XSPICE bench hides the node. Every deck with the logic's bridges stops with "cause
  unrecorded": something in the XSPICE devices keeps the Newton loop's non-convergence count
  set, so the node test that would name enb does not run. One such source is XSPICE's default
  limit on code-model analog inputs (0.1 V or 25 % per iteration, counted as
  non-convergence). Switching it off (`convabsstep=10 convstep=10`) let the slice pass 36.3 ns
  with trtol 7, but it stopped at 12.14 ns with the bench's trtol 1. vntol 2 µV alone stopped at
  32.101 ns, and vntol 2 µV with the limit off stopped at 16.10 ns. Neither is a fix.
- vntol 2 µV also moves tt: the first 11 PFD errors of a 45 ns tt slice differ from the
  bench's by up to 0.14 ps (the unchanged 45 ns tt slice agrees with the 200-cycle tt run within
  0.0001 ps). A vntol change is therefore not used.
- Not found: the event that sets off the first Newton failure at a div edge, and
  what in the XSPICE devices keeps the count set. Change made, as a fallback: gear
  integration for the whole deck at ff, chosen by the corner in `bench/loop.py`, written in the
  deck's `.options` and printed as `gear_integration = 1`. A 120 ns slice of the bench's ff
  deck with gear passes: 461 CPU-s (3.8 CPU-s a ns; 57 192 accepted and 23 420 rejected
  steps). A 36.3 ns gear slice also passed (141 CPU-s). Gear is not proven for the whole run:
  without XSPICE it stopped at 28.23 ns on enb, and the first release needed a second gear try
  with a shorter step.
- krest_top had no wire load on bb. `Cw_bb` is now in `spice/krest_top.sp`, and the bench no
  longer adds its own 0.15 fF on bb, so the net carries the same single 0.15 fF as before.

## The model against the transistors (`bench/model.py --loop`)

- `step_err_pct` (row model_match) missed at ss: 24.63 % (limit 20), from
  `signoff sim signoff/krest.toml loop --corner ss`. At tt it is 8.953 %
  (`... --corner tt`). Alignment checked: both sequences start at
  dref's first edge (ss: transistors 99.955 ps, model 99.90 ps, both 4 ns a cycle), and the
  model's VCO is at 6.0625 GHz at the start vctrl by construction (f error of the run 7.8 ppm).
  Cause, not yet found: the transistors overshoot deeper than the model (4-cycle mean −36.6 ps
  near cycle 42 against −13.7 ps near 47; the worst difference, 23.7 ps, is at cycle 38), and
  they end at +10.1 ps where the model ends at +1.0 ps. At tt the same shape is smaller (−25 ps
  against −17 ps, ends +8 ps against +0.8 ps). A sensitivity check of the model alone on the tt
  fit (diagnostic, not a fit: Kv ×1.3/×1.6/×2, Icp ×1.5, R ×0.7, C1 ×0.7, C2 ×2, divider delay
  ×10) only reproduced the deeper overshoot at the same timing with less damping (C1 ×0.7 or an
  equivalent), so the next thing to measure is the transistor loop's own damping (the pump's
  current at the real vctrl node against check_pump's voltage source, and the static +7 to
  +10 ps offset, which the model's pump mismatch and leakage do not give). Attempt 1 (the
  measured fit as it stands). No parameter was changed to fit the curve.

- Attempt 2 (analysis, no change to the design). The ss run's own vctrl, averaged a cycle,
  falls by 1.1 mV from cycle 55 to 199 while the PFD error climbs from −33 to +10 ps: the loop
  follows a ring that speeds up by about 7e-4 during the run. The ring's bias is not the source:
  `bias`, `vco_bias` and `track` alone, driven as in the loop from the bench's start (ss, 800 ns),
  hold ivn and ivp within 1 µV, and vbr settles within 0.2 mV in 200 ns. The time step is a
  source: the tt deck's first 120 ns with the maximum step at 5 ps instead of 3.3 ps, or 1 ps,
  move the PFD error by up to 56 ps, so a 6 GHz ring under trap carries a frequency error of
  order 1e-3 that follows the step pattern. The whole-transistor step response is therefore
  only as close to the model as the integration lets it be. At 6.6 ps trap stops at 2.3 ns.
- Attempt 3: the specification's two-run form at ss and ff, where the whole transistor loop
  takes over 30 CPU-min (ss 34.4, ff over 45 in the earlier clean-clone rehearsal of CI). The settling
  run keeps every transistor block but the ring, the divider and the output buffer, which
  become a phase integrator (f_loaded at the start vctrl, the measured Kv/f) and a divider
  model (16 + p, p latched on div's edge). Its first 60 cycles at ss with a 4 ps and an 8 ps
  maximum step agree within 0.4 ps. `step_err_pct`: 5.195 % at ss and 6.902 % at ff from the
  settling run (`signoff sim signoff/krest.toml loop --corner ss`, and `--corner ff` with the
  fixes below); at tt the whole transistor loop stays, 8.95 %. Met at every corner.
- The ff settling run stopped with "Timestep too small ... trouble with node bdiv#branch"
  under gear (the integration of the ff decks then): at 391.7 ns with div's edge a clipped
  ramp, at 278.6 ns with a tanh edge of the same 25 ps rise, and at 215.9 ns with the divider
  model moved from a second `d_cosim` instance (Verilator) into the logic's Icarus image. A
  series resistor on div (100 Ω or 1 kΩ) or a 20 ps ramp on the divider's target stopped it
  already in the probe slice, at 12.25 ns. Cause: gear's step control at div's edges (not
  isolated further). Fix: the settling run integrates with trap at every corner; at ff it then
  ran its 200 cycles (experiment run of the deck: settled in 336 ns, 0.20 ps rms). The
  divider stays in the logic's image, so the deck holds one `d_cosim` instance: with the
  Verilator model not declared irreversible, div never rose.
- The first transistor check at ff (ten cycles, dref 20 ps late only) failed its sign test:
  the error went from 20.16 to 21.05 ps and vctrl rose 0.03 mV (`signoff sim
  signoff/krest.toml loop --corner ff`). Cause: what the run shares with any start, vctrl's
  own settling from its initial condition (−0.36 mV in the first cycle, then back) and gear's
  frequency error (the loop bench's loaded-ring deck at ff, rerun alone: 6.0625 GHz with
  trap, 6.0420 with gear), is as large as ten cycles of correction. Fix: the check runs twice, dref 20 ps late and
  20 ps early, and judges their difference: at ff the gap fell from 39.7 to 25.3 ps with
  vctrl 0.45 mV lower in the late run (experiment run of the check).
- With the split in segments, `model_match` at tt read 35.3 % against 20 (`signoff sim
  signoff/krest.toml loop --corner tt,ff` on commit be534e4's tree; ff unchanged at 6.888 %).
  Cause: the start state's loaded ring stood at 6.06666 GHz, 660 ppm off F_OUT, after its three
  tries, and the loop then pulled in that error. The loaded-ring run measured 1 to 3 ns after the
  ring's kick, while the ring still settles (6.077 GHz in the first ns, 6.066 from 4 ns on, in a
  12 ns run of the same deck), and its frequency there scatters by some 3 MHz from run to run;
  the loaded ring at the same vctrl gives the same frequency with the landed and the segmented
  `vco_bias`, to 0.1 MHz. The earlier start within 50 ppm at tt was luck. Fix: the loaded-ring
  run lasts 8 ns and is measured over its last 4 ns.
- The clean-clone rehearsal of `.ci/run` on commit d0804ce stopped the loop bench at ff: the
  settling run (trap, 4 ps maximum step) ended on "timestep too small" at 404 ns, after the
  loaded ring's longer run had moved the start by a little. The same run passed at ff on
  commit be534e4's tree. Fix: the settling run retries at 3.5 and then 3 ps on that error alone,
  and prints the step it ran at (`settle_max_step_ps`).

## The spread-spectrum transistor check (`bench/loop.py`, `ssc_check`)

- The ramp never started in a ten-cycle run from resume: `go` is lock and cal_done, and lock
  comes only at the end of the lock detector's 256-cycle window. Fix: the bench wrapper's LOCK
  parameter holds the lock detector's flag with a `force` (the wrapper only; cal_done follows a
  cycle after resume), and SSC = 2 is written before CTRL. The step's multiply ends 24 edges
  after the SSC strobe, so the set-up burst grew from 16 to 57 edges for this run alone.
- The burst's length is bounded: bb is constant during the burst, and the offset loop's base
  integrator steps the trim after 64 like counts in locked operation. With 57 edges, resume
  and ten cycles stay at 58 counts (`tests/test_ssc_check.py`, bb held 0 and 1), and the ramp
  runs 24 steps before the reference. 57 also keeps the accumulator's phase of the late run
  (57 − 10 and 16 − 9 are equal mod 4). At ss the reference starts at 2.529 ns, 49 ps after
  the burst's end plus its 0.2 ns margin.
- The PFD error less the late run's left the codes' phase (the ideal profile T_vco·ΣR with both
  runs' rounding, through the loop's step response) by up to 1.11 ps in single cycles at tt
  against a tolerance of half a code (0.50 ps). Cause: the SSC run carries one cycle later than
  the late run (its residue is 1 − R where the late run's is 0), and the divider's edge comes
  later after a count of 25 than of 24 (75.6 against 74.9 ps after the last ck edge at tt,
  101.8 against 100.8 at ss, 57.6 against 57.0 at ff), so single cycles differ by ±1 ps
  (±2.8 ps at ss, where the wrap's code near 0 in place of 102 also shows the DTC's slope,
  1.610 ps a code against T_vco/g = 1.623). Fix: 4-cycle means (the fractional pattern's
  period), in which each run holds each carry once: 0.25 codes at tt.
- With half a code on the 4-cycle means, ff failed: 0.50 ps, 0.83 of its 0.61 ps code (tt 0.26
  ps, 0.25 codes; ss 0.63 ps, 0.39 codes). What is left is about 0.5 ps at every corner, the
  DTC's step between the neighbouring codes the two runs use and the loop's own pattern. The
  DTC alone (dref less ref_in in the SSC run, cycles 1 to 9, against d·T_vco/g with its offset
  free) follows its codes within 0.29 ps at tt, 0.04 at ff and 0.85 at ss, whose slope is
  0.8 % short of T_vco/g. Not fixed: the row `ssc_check_follow` keeps
  half a code, and ff's 0.83 codes stands on the pending list. A limit of one code step would
  pass it, but it was chosen after the half-code case failed, so it is not used. What the
  row is for stays covered elsewhere in the same run: p and d on the nets are the swept
  word's in every cycle (`ssc_check_codes`), and a DTC that missed the wrap would leave a
  whole period, one a cycle late a quarter period each cycle.

## The loop bench's CPU (DR-9, DR-19)

- The loop bench ran over the plan's 25–30 CPU-min a corner: 37.5 at tt and 34.4 at ss in the
  clean-clone rehearsal of CI before this change, and at ff it did not finish within its
  45 minutes. Attempt 1: 50 steps a VCO cycle (3.3 ps) and the DTC-off comparison moved to
  `make dtc-off`; tt 29.9 CPU-min alone. Attempt 2: a longer maximum step; at 6.6 ps trap stops
  at 2.3 ns, and 5 ps moves the PFD error by up to 56 ps (see the model against the
  transistors, attempt 2). Attempt 3: the specification's two-run form at ss and ff, 15.8 and
  21.3 CPU-min in the clean-clone rehearsal of CI on 2026-12-22. tt keeps the whole transistor
  loop, over 30 CPU-min when eight benches share the machine; listed as `dr9`. The trap stop at
  ff (Newton at the bias's enable node, above) is not fixed at its cause.
- The clean-clone rehearsal of CI on commit e7248d2 took about 206 CPU-min, over the sign-off's
  200: the benches' `cpu_s` 185.5 (the whole loop at tt 34.9), the outbuf deck about 0.35 and
  the four faults 20.5. The same benches took 171.9 on commit b099a95 on the machine before;
  here every bench ran 5 to 15 % longer, and the whole loop at tt alone set the run's length
  (it started 5 minutes in, and the faults start after the last bench). Fix: the two-run form
  at tt too, as the specification allows where the whole loop would take over 30 minutes a
  corner. At tt it took 12.8 CPU-min (`signoff sim signoff/krest.toml loop --corner tt`,
  commit 32db4be): phase_err_ps 0.43, settle_ns 388, step_err_pct 5.0 %, the check's 18 of 18
  intervals counted, its gap 40.0 to 25.5 ps, vctrl −0.66 mV, and power 11.71 mW. The whole
  loop at tt stays as `make loop-whole`.

## The whole run's CPU on a slower machine (DR-32)

- The clean-clone rehearsal of CI on commit ef06f1b (empty HOME, a copy of shared/ beside it,
  2026-12-23, on the machine of the rehearsal on edf50fa) exited 0 with SIGNOFF OPEN but took about 366 CPU-min
  and 4182 s of wall time: the benches' `cpu_s` 304.7 (loop 92.9, model 71.4, mmd 35.4,
  flow 34.3, dtc 23.6, isf 19.1, band 15.2, loopgain 6.8, bias_start 2.4, dtc_edge 2.2,
  logic 1.4), the supply deck about 21.3 (six runs of 199–227 s by file times), outbuf about
  0.6 and the four faults 39.2 (pd_window_absolute 30.4, lpf_c2_large 6.0, pulse_rc_long 1.6,
  dtc_code_sign 1.1). The same commit's benches took 177.8 CPU-min in the rehearsal on b9ec9a9:
  this machine runs the same decks 1.5–1.8 times slower (bias_start at tt 38.5 and 32.8 CPU-s
  alone here, 21.6 on the machine before; the model bench at tt 1421 CPU-s alone here against
  840.6). A separate flow run and two short test runs shared the machine for part of it.
- Cut 1, kept: the pump check's settling runs (`bench/check_pump.py`, `settled`) at a 5 ps
  step in place of 2 ps. Their end state only starts the 2 ps charge runs, which settle
  12 cycles more. At tt the model's pump figures agree to six digits (up 142.6307 uA in both,
  down 144.7333 against 144.7332 uA, offset −1.4695 ps in both, the mean current at 0.25 V
  147.2541 uA in both; `model.pump` and `model.pump_mean` run standalone), and the pump's CPU falls from 388 to 297 CPU-s a corner. The loop bench's start (`settled_charge`)
  reads its settling run as the charge at dt = 0 and keeps 2 ps: at 5 ps that charge moves by
  1 % (3.0255 against 2.9958 fC), and a charge run at 10 ps stops.
- Cut 2, kept: the MMD check at 2 ps in place of 1 ps at 10 GHz and below (`bench/check_mmd.py`;
  the 1.2 × fabs case at ff keeps 1 ps). `signoff sim signoff/krest.toml mmd` at every corner
  and both temperatures: no wrongly divided cycle, the delay 0.04–0.24 ps longer (tt 69.64 and
  80.52 ps at −40 and 125 °C against 69.50 and 80.45; ss 89.20 and 103.16 against 89.12 and
  103.12; ff 56.60 and 65.09 against 56.36 and 64.92), the same power and div high time, and
  the bench's CPU from 2123 to 1104 CPU-s.
- Attempt 3, not kept: the pump's charge runs at 5 ps (see cut 1): 1 % in the charge.
- What is left is the loop bench's two runs (the settling run at 4 ps, the ten-cycle check at
  3.3 ps; longer steps were tried in "The loop bench's CPU" above), the ISF (the isf bench and
  the model bench's own ring noise), the flow and its layout fault. With the cuts, the
  spread-spectrum runs and a fifth fault, the clean-clone rehearsal of CI on edf50fa took about
  367 CPU-min here (benches 299.2, the supply deck 19.0, outbuf 0.9, faults 48.0), with two
  model bench runs sharing its first minutes; listed as `dr32`.

## The run's CPU against the CPU reference (DR-32, DR-40)

- The frozen CPU reference (`reference_cpu_s`, the median of three runs of the 31-stage ring
  deck) gave 57.5 CPU-s (57.5, 56.4, 60.3) alone on the machine of the clean-clone rehearsal
  recorded in `doc/runs/cpu.md`, before any run of the project there. The review's machine gave about 64.
- Measured at tt on commit 8f19f2e, four benches at once on 8 cores (`signoff sim
  signoff/krest.toml loop model flow isf --corner tt -j 4`): loop 906.3 CPU-s (start state and
  step fit 120, settling run 491.6, transistor check 283.7), model 802.9 (ring table 60, pump
  168, ISF and device noise 205, supply decks 130, the model's runs about 200), isf 236.4.
- Cut 4, kept: the layout fault's flow stops after clock-tree synthesis. `flow/flow.sh` runs
  ORFS to `cts`, times `4_cts.odb` at the slow and fast corners with the platform's wire RC on
  the placement and the 5 % derate, and routes only if the setup slack there is positive. On
  the product (`flow/flow.sh` alone on commit b58f614): `cts_setup_slack_ps` 296.5 and 540.5,
  then the routed figures unchanged (setup 316.9 and 553.4 ps, hold 66 and 20 ps, 0
  violations, 0.449 mW), 1023.7 CPU-s. With `pd_window_absolute` applied to a copy:
  `setup_slack_ps` −2089.0 after the clock tree, not routed, 175.3 CPU-s against about
  21 CPU-min for the routed flow on the review's machine.
- Attempt 5, not kept: the loop's settling run shortened from 200 reference cycles. Cut from
  the tt run above after the fact, the last 0.3 µs then starts before the error has settled
  (388 ns): `phase_err_ps` 1.05 ps at 180 cycles and 2.77 at 150 against 0.43, `step_err_pct`
  unchanged. The window's figure would move, so the run keeps its 200 cycles.
- The clean-clone rehearsal of `.ci/run` on commit 29d83eb, with cut 4 and the loop bench's
  SSC check, took 189.4 CPU-min (`doc/runs/cpu.md`): benches 168.6 (loop 58.4, model 38.6,
  flow 19.3, dtc 13.2, isf 12.1, mmd 11.8, band 8.5), the supply deck 10.3, outbuf 0.3 and
  the faults 10.1 (pd_window_absolute 3.0). That is within 200 CPU-min but 197.6 times
  `reference_cpu_s` against 155, and `make test` took 2136 s; `dr32` stays on the pending list.
- Measured before cutting: each run folder now lists its ngspice runs' CPU in `runs_cpu.txt`
  (`sim.Sim.run`). `signoff sim signoff/krest.toml BENCH --corner tt`, four benches at once
  on commit 589688d (`reference_cpu_s` 79.0 alone on that machine that day): the model bench
  913 CPU-s (its ring table 93, the pump at three vctrl 207, the divider 37, the flop 35, the
  model's runs about 160, the ring's ISF 207, the supply decks 142, the design reviews' cases
  51); the loop bench 1180 (start and step fit 171, the settling run 505, the transistor check
  318 with two probe slices of 43 each, the SSC check 173); the isf bench 356 (ten kick runs
  of about 20, its search run and reference run at the first spacing about 40 each, the
  tuning 16); the flow 1380 by itself (detailed routing 805, pin access 122, global routing
  150, placement and clock tree about 130).
- The contention of the machine is small next to its drift: eight copies of the CPU
  reference's deck at once took 75.0-91.3 CPU-s (mean 80.6) against 76.8 alone, while the
  same settling run took 505 and 652 CPU-s in two runs an hour apart.
- Cut 6, kept: a result that several benches at a corner use is made once (`sim.shared`, kept
  in `build/shared` under a key of the corner's header, the cells it simulates and every file
  under `bench/`; a bench asking for a key being made waits for it). The ring's ISF and
  device noise (isf bench and model bench), the tuning to a frequency (isf, loop, loopgain)
  and the pump's mean current at a vctrl (model, loopgain). The model now takes the isf
  bench's ISF, made with its half-charge check (FIRST_SPACING search), where it made its own
  without it. At tt (`signoff sim … isf model --corner tt`, against the runs above): the isf
  bench's figures identical; the model's jitter_ps 0.957467 → 0.957417, jitter_ring_ps
  0.624655 → 0.624582, jitter_dtc_ps 0.0536192 → 0.0536126, jitter_divider_ps 0.114159 →
  0.114145, ring_pn1m_dbc −93.7054 → −93.7064, every other figure identical; the model
  bench 913 → 742 CPU-s.
- Cut 7, kept: the transistor check's early run reads the late run's probe slice (the same
  deck, logic registers and parameters, `loop.first_edges`); every loop figure identical at tt.
- Attempt 8, not kept: the pump's charge runs 5 cycles from the settled state before the three
  averaged, in place of 12 (`check_pump.N_SETTLE`). The pump's CPU falls by a quarter (tt 341
  → 248, ss 298 → 220 CPU-s for the model's and the loop's pump runs), but the dummy loop is
  still moving: at tt the currents move by +0.03 to −0.20 % and the offset by 0.75 %, at ss
  by −0.25 to −0.61 %, over the 0.5 % that a cut may move a figure (doc/design.md, CPU of the
  sign-off).
- Not tried: the flow's detailed routing (805 of its 1380 CPU-s) falls only with a sparser
  layout, a change to the logic's area that the run's cost alone does not justify.
- Attempt 9, not kept: the loop's settling run at a longer maximum step with a tighter
  truncation-error bound, so that the step shortens only at edges. Its 205 201 time points at
  tt are 802 ns at the 4 ps maximum, so the bound never shortened a step there. The deck of
  the tt run above, run alone with ngspice: 6 ps stops at 7.8 ns ("timestep too small",
  node bdiv#branch, the divider's edge source); 8 ps with trtol = 1 or 3 stops at 12.9 ns;
  12 ps with trtol = 1 at 4.1 ns. The run keeps 4 ps.
- The clean-clone rehearsal of `.ci/run` on commit 1ef53f8, with cuts 6 and 7, took
  230.1 CPU-min (`doc/runs/cpu.md`) with `reference_cpu_s` 77.9 alone just before it: ratio
  177.2 against 155, and 2447 s against 35 minutes; `dr32` stays on the pending list. Every row
  has the verdict it had on commit ee00bc5 (spec 47 of 49, the same two open; five faults
  caught); the one figure of the corners table that moved is jitter (its best, tt, 0.95747 →
  0.95742 ps, and its worst, ss, 1.1074 → 1.1037), from the model's ISF with the half-charge
  check. Against the reference, the model bench fell from 39.8 to 30.9 times
  `reference_cpu_s`, the loopgain bench from 3.0 to 1.5 and the loop filter's fault from 3.0 to
  0.2 (the fault's copy of the project carries `build/shared`); the loop bench from 54.0 to
  52.8. The benches that did not change rose from 1.4 to 1.6 times their CPU on the machine of
  ee00bc5, against 1.36 for the reference, which ate most of the cuts in the ratio.
  Its wall time, from the run folders' file times: signoff starts the benches in the order the
  locked limits file's rows name them (band, isf, dtc, model, then loop), so the loop bench
  started 5.5, 7.2 and 8.2 minutes in at tt, ss and ff; every other bench had ended by
  24.6 minutes, and the loop at ff (27.3 CPU-min, its checks on gear) ran alone until 37.1,
  before the faults' 3 minutes. The configuration has no key that orders the benches.

- The results that the benches shared at a corner (`build/shared`: the ring's ISF, the tuning
  and the pump's mean current) broke the rule that benches share nothing (DR-42), and were
  removed; each bench now runs them itself. Before and after the removal, `signoff sim
  signoff/krest.toml isf`, `band` and `loopgain` at tt printed the same figures digit for digit
  (isf: gamma_ratio 0.0855391, fom_db −159.501; band: fmin 2.6069 and 3.3454 GHz, fmax 8.5749
  and 9.8771 GHz; loopgain: bw_mhz 5.17164, 5.19819, 5.16124, 4.97033), on commit 6d65793 and
  with the change. The cost, estimated at the rehearsal's CPU: the model bench's ring ISF at
  every corner (4.9 to 5.5 CPU-min), the loop bench's tuning, and at tt the loopgain bench's and
  the loop filter's fault's tunings and pump runs, about 22 CPU-min in all.
- `.ci/run` with the operating system's Python first on PATH (Debian 13's Python 3.13, in the
  virtual environment that the make targets now create) failed two cases of the test that finds
  deck text in the benches' Python: from Python 3.12 on, the tokenizer splits an f-string into
  its literal parts, so "V at t = 0" and a string within a field ("code held at 0") stood alone
  and read as deck lines. Fix: the test joins an f-string's literal parts, with {} for its
  fields, as Python 3.11 gives it.

## The doubled wire loads (`make wires2`)

- With every wire load doubled, the isf and model benches stopped at ff: the operating point of
  the bias chain and ring (`isf_start`, from `bench/isf.py`) failed with "timestep too small"
  at node xbias.enb, through gmin and source stepping (`make wires2`, commit 730e4c0). A
  nodeset on xbias.enb alone, or gmin = 1e-10, did not help; rshunt = 1e9 let it converge.
  Fix: rshunt = 1e9 in that operating point, as in the loop deck. At wires = 1 the isf bench then gives gamma_ratio 0.08557 at tt
  and 0.07637 at ff against 0.08540 and 0.07617 before (`signoff sim signoff/krest.toml isf
  --corner tt,ff`, the rehearsal of CI on commit 730e4c0 for the figures before).

## The ISF at other words (`bench/isf.py`, `make model FREQ=…`)

- `make model FREQ=5.5` (`KREST_CORNER=tt python3 bench/model.py --freq 5.5`) stopped in
  `isf.ring_noise` with `IndexError: index 123 is out of bounds for axis 0 with size 121` in
  `kick_run`. Cause: the reference run (no kicks) and the kick placement took their length
  and start from the 6.0625 GHz period (`1 / F_TARGET`), not from the frequency asked for.
  At 5.5 GHz the reference run, sized for 136 cycles at 6.0625 GHz, held only 121 usable
  rising edges, while the first run's 32 kicks every 4 cycles needed edge 124. Fix: the
  setup carries the frequency it was trimmed to (`Setup.f_hz`), and the reference run's
  length, its settled-edge window and the first kick's cycle follow it. At 6.0625 GHz the
  decks are unchanged.
- The same slip could have shown as an IndexError again (too few edges). `reference` and
  `kick_run` now raise `meas.MeasError` that names the edges found and needed.
- Check after the fix: `KREST_CORNER=tt python3 bench/model.py --freq 5.5` and `--freq 4.0`
  (each run from a copy of the tree so that their `model_freq` folders stay apart) finished
  with exit 0: lock 7.378 µs both, spur −45.8 dBc (1.465 MHz) and −48.5 dBc (1.465 MHz),
  jitter 0.968 ps and 0.954 ps (model, ISF estimate). `signoff sim signoff/krest.toml isf
  --corner tt` printed the same figures as before the fix
  (gamma_ratio 0.0854, fom_db −159.5, pn1m_dbc −93.70, f1f3_khz 47.9).

## The crossings (`make crossings`)

Every signoff row of the five short benches held at all four crossings (`make crossings JOBS=2`
at f45d22e). The standalone checks ran to exit 0; two of their figures fall outside the plan.

- clk_out's duty cycle at 7 GHz is 57.0 % at ss −40 °C, 0.665 V, and 55.02 % at ss 125 °C
  with rfac = cfac = 0.8, against the plan's 45–55 % (`bench/check_outbuf.py` in that run). The
  ss corner itself gives 55.7 % (`KREST_CORNER=ss python3 bench/check_outbuf.py`, same commit),
  listed as duty_ss. Cause: at ss the fixed spine driver no longer swings clk_out to the rails
  at 7 GHz (0.17 to 0.53 V at ss −40 °C, 0.19 to 0.49 V at ss 125 °C, against 0.03 to 0.63 V at
  ff 125 °C and 0.665 V), so its slower rising edge moves the mid-rail crossing and the
  outbuf's fixed pre-skew no longer balances it. The duty then climbs with frequency, from
  49.6 % at 4 GHz to 57.0 % at 7 GHz at ss −40 °C. Not mended. A pre-skew about 2.5 points
  smaller would bring every case run to about 50–55 % at 7 GHz, but it would leave ss 125 °C
  at about 44 % at 4 GHz (estimate, not run). A duty trim would cover both. Through the ring's tap
  inverter the figure is within 45–55 % (see the output buffer under "PFD, pump, BBPD, output
  buffer").
- Preset leaves vctrl at 0.291 V at ss 125 °C with rfac = cfac = 0.8, 41 mV below vdd/2, and
  at 0.389 V at ff −40 °C with rfac = cfac = 1.2, 21 mV above (`cp_preset_v` of the pump check
  in that run). The ss and ff corners give 0.3075 V and 0.3786 V
  (`KREST_CORNER=ss|ff python3 bench/check_pump.py`, same commit). No row or number covers it;
  the plan asks for vdd/2. Cause: the divider's 650 Ω and 850 Ω scale with rfac, while its
  PMOS head and NMOS foot switches follow the transistors, and the weaker switch takes a larger
  share of the smaller resistors. Not mended. Larger divider resistors with the switches kept
  would shrink that share, at the cost of a slower fill of C1 (already 1.1–2.4 µs to within
  5 mV).

## Supply rejection (`bench/supply.sp`, DR-25, DR-31)

- The first supply deck stopped at its operating point ("timestep too small" in the transient
  operating point, tt −40 °C). Cause: the ring's tap drove the divider and the output buffer
  from its trip point, and the divider's TSPC nodes had no DC path. Fix: `.ic` on two ring
  nodes (n1 low, n2 high) as in the loop bench, and `rshunt = 1e9`.
- With the ring running, the bias took 80 ns to settle and the deck cost 8.6 CPU-min a point.
  Fix: the bias settles first in a run with vctrl and vbr at 0, so that the ring has no current
  and stands still, and the second run starts from vbr as it settled. The reference and divider
  paths moved to their own deck, `bench/supply_paths.sp`, which needs no ring. The supply deck's
  ck load became a capacitor for the MMD's first cell. With a divider cell there, the `.ac`
  found no operating point. The `.ac` also needs a `.nodeset` with the ring at its trip point,
  since `.ic` does not reach it.
- Without compensation the ring's pushing is −0.99 to −1.59 /V over the six points (ss −40 °C
  and ff 125 °C the ends), −1.46 /V at tt −40 °C. Figures from the supply deck run alone with
  ngspice on the tree of commit a3b3cf0 before its split was chosen, with the split edited into `vco_bias`:

  | Split k (both gates) | tt −40 | tt 125 | ss −40 | ss 125 | ff −40 | ff 125 |
  |---|---|---|---|---|---|---|
  | 0 | −1.457 | | −0.987 | | | −1.590 |
  | 0.10 | −0.034 | −0.391 | +0.268 | −0.131 | −0.209 | −0.567 |
  | 0.15 | | | +0.899 | +0.282 | +0.601 | −0.052 |
  | 0.20 | +1.401 | +0.522 | | | | |

  Attempt 1, a fixed capacitive split on both main gates. The split's gain per unit of k is
  12.4–16.2 /V at −40 °C and 8.3–10.3 /V at 125 °C, a ratio of 1.4–1.6. The k that cancels the
  pushing runs from 0.079 (ss −40 °C) to 0.155 (ff 125 °C), because the uncompensated pushing
  itself spreads 1.6:1 as well. The best single k, 0.113, leaves about ±0.43 /V at those two
  points. Kept at k = 0.115, because it cancels the pushing at each corner's own temperature
  (tt 25 °C, ss 125 °C, ff −40 °C), where the `supply_jitter` row is judged, and takes the added
  jitter from about 19 ps to under 1 ps there. `supply_pushing` at −40 and 125 °C is missed.
- Attempt 2, the split on one gate only. k = 0.2 on the footers' gate alone gives 7.9 /V per
  unit at ss −40 °C and 6.4 at ff 125 °C (ratio 1.23), and on the headers' gate alone 4.6 and
  3.8 (1.21). The two gates follow temperature alike, so no mix of them narrows the spread.
  Not kept.
- Attempt 3, switched segments of the split, each point with its own k from a 3-bit scale of
  0.075 … 0.1625 in steps of 0.0125: −0.034, −0.049, −0.046, −0.028, −0.007 and −0.052 /V at
  tt −40/125, ss −40/125 and ff −40/125 °C. Every point meets 0.14 /V when its code is right.
  The right code tracks the ring's speed at band 4 and vdd/2 (4.96 GHz at ss −40 °C for k 0.079,
  7.01 GHz at ff 125 °C for 0.155), so it could follow from the band search's result and the
  word. The switches and the code's selection are not built, so this is not kept. The
  alternative, a regulator for the ring with 20 dB of rejection at 60 mV of headroom, is not
  built either.
- Revision 4's candidate 1, not kept: the inverters' switches wider, so that the starvers alone
  set the current. The supply deck at the six points (`signoff sim signoff/krest.toml supply
  --corner tt,ss,ff` on copies of commit a1a9c24 with the edits below), with the split removed
  (its capacitors at 1 aF) and with it at k = 0.115, gives the uncompensated pushing P0 and the
  split's gain G per unit of k (tt −40/125, ss −40/125, ff −40/125 °C):

  | Switches (Npi, Nni) | P0 (/V) | G (/V per unit k) | k that cancels | best one k: worst |Kvdd/f| |
  |---|---|---|---|---|
  | 1920 fins (landed) | −1.46 −1.30 −0.99 −0.96 −1.81 −1.59 | 14.2 9.1 12.5 8.3 16.0 10.2 | 0.102 0.143 0.079 0.116 0.113 0.155 | 0.43 /V at k 0.113 |
  | 2880 fins | −1.74 −1.58 −1.37 −1.39 −1.97 −1.76 | 14.5 9.4 12.9 8.8 16.2 10.4 | 0.120 0.169 0.106 0.158 0.122 0.170 | 0.37 /V at k 0.134 |
  | 3840 fins | −1.89 −1.71 −1.59 −1.58 −2.04 −1.83 | 14.6 9.5 13.1 8.9 16.2 10.4 | 0.129 0.181 0.121 0.178 0.126 0.176 | 0.33 /V at k 0.146 |

  With switches twice as wide the residual r = P0 + 1/vdd is of one sign (−0.08 … −0.68 /V)
  and the k that cancels no longer depends on the corner (0.121 … 0.129 cold, 0.176 … 0.181
  hot), but G still falls 1.5 times from −40 to 125 °C while P0 falls only 1.1 times, so one k
  leaves ±0.33 /V. The wider switches' load on the ring's nodes (its range) was not measured.
  What it shows for candidate 2: with the switches wide, a split code would follow temperature
  alone, not the corner.
- Revision 4's candidate 2 on candidate 1's switches, measured but not built: with the
  switches at 3840 fins and the split's k set in the deck for each temperature end (k = 0.125
  at −40 °C, 0.178 at 125 °C; the same supply deck and copies as above), Kvdd/f is −0.077,
  +0.032 and −0.039 /V at tt, ss and ff −40 °C and −0.125, −0.089 and −0.082 /V at 125 °C: all
  six within 0.14 /V, with a code that follows temperature alone. The hot end sits 0.03 to
  0.12 /V off the straight line through k = 0 and 0.115 (the split's gain is not linear in
  k), and tt 125 °C keeps only 0.015 /V of margin. Not kept, because none of it is built: the
  split's segments and their switches, the plates moving through resistors over ≥ 260 µs
  (DR-38), the code's selection while locked, the model's temperature ramp with the code's
  steps. And the wider switches cost the range: the band bench with the switches at 3840 fins
  (`signoff sim signoff/krest.toml band --corner tt,ss,ff` on a copy of commit e26b049) gives
  fmax 5.48 … 6.68 GHz against the 7 GHz of `range_high` (landed: 7.58 … 10.44 GHz on commit
  1ef53f8), so the fixed node capacitance and the bank would have to shrink with them. Their
  ISF, power and jitter were not measured (the isf bench's noise deck names the landed
  switches' fins, so it stops on the copy).

- The split in segments (plan revision 5), built: a fixed 18 pF a gate and five binary
  segments of 36 pF in all, switched between `av` (300 pF to vdd, 1 MΩ to vss) and vss, code
  14 at reset. The supply bench's first try of its second code stopped after the `.ac`: the
  control section read `<` and `>` in `let` lines as redirections (a file named `31)` appeared
  in the run folder), and the vectors that `let` had made in the transient's plot were gone once
  the `.ac` had made its own. Fix: the comparisons written `lt`, `ge`, `le`, `gt` and `eq`, and
  the second code and the first pushing carried across the analyses in `set` variables.

- The same rehearsal failed `bias_settle` at tt and ss: the bias's current still drifted by
  0.136 % of its final value per µs at the end of the bias wait. Cause: while the gates settle
  at start-up, their segments move charge onto `av`, which then relaxes through 1 MΩ over
  144 µs and drags the gates with it. Fix: a switch holds `av` at vss while `fast` is high;
  bias_settle is then 0.013, 0.028 and 0.017 % at tt, ss and ff (`signoff sim
  signoff/krest.toml bias_start --corner tt,ss,ff` with the switch).

## The benches as decks (`bench/*.sp`)

The block benches became ngspice decks in `bench/`, and the Python that stays (model, loop,
ISF kicks, DTC mismatch copies, band searches) fills their `.param`s. Every figure was compared
with the clean-clone rehearsal of `.ci/run` on commit 1939c73 (`signoff sim` of each bench).
- bias_start stopped on "timestep too small" at ff at en's edge (10.01 ns, node xbias.enb), as
  before, when the gear retries went. Cause: enb rang in trap's sawtooth (±50 µV every 200 ps
  step), and en's edge got two time points; the kit's charges sit far below ngspice's default
  `chgtol` (1e-14 C), so the truncation-error control never shortened the step there. Fix:
  `chgtol=1e-18` in the deck; en's edge gets about 20 points, and 24 en times at each corner
  and 16 variants of the whole run at ff pass (8 of 24 and 6 of 16 stopped without it). The
  deck also wrote fast's fall with 4 digits, a step of zero width at 960 ns; it now falls over
  its 20 ps. bias_err_at_wait_pct moves 0.01263 → 0.01286 (tt), 0.02423 → 0.02428 (ss),
  0.0171 → 0.01674 (ff), the solver's time points at parts in 10⁻⁴ of the current; the run
  takes about 50,700 time points instead of 30,100. Not kept: gear alone (2 of 9 variants
  failed), rshunt, reltol = 1e-4.
- The band bench's retries (the bias run again with gear, then at half the step; a failed ring
  point alone with a finer step) never fired in the last runs and are gone; trap passes at ss
  with vdd ± 5 % at both temperatures and at all six bench points. A ring point whose run held
  too few periods for its guessed frequency still runs longer: that is the search, not a
  mend. Each ring point is now one run from its own operating point, which moves kvf figures by
  up to 2e-5 (kvf_lo 0.707339 → 0.707322 at tt −40 °C) and hold_margin_mv 78.7059 → 78.7075;
  band_table.txt is unchanged at every point. Not kept: source stepping for the operating point
  (a third less CPU, but it stops at the loose tolerance: tt 125 °C kvf_spread 3.433 → 3.499 %).
- The band bench as one deck (a `.control` search with `alterparam` for vdd and `option temp`
  for the other end) was drafted and not kept. With bias, track and ring in one netlist the
  operating point fails unless each block is off while another runs, and 12 of 78 analyses
  fell to source stepping; it took 240 CPU-s to reach the fifth of twelve stages against about
  90 s for the whole bench; and `meas avg` does not interpolate at the window's ends (vbr 1 µV
  off, every frequency 3e-5 off). The band bench stays a command bench over its four decks.
- The ISF's charge kicks from an XSPICE filesource through a G source were 3 % off in charge:
  the filesource sets no breakpoints, and the ~0.8 ps step sampled each 3 ps pulse. Fix: the
  file holds the charge kicked so far; a 1 pF capacitor takes it and an F source copies its
  current into the node, so each kick's whole charge has arrived at every time step.
  `set xtrtol=7` keeps the circuit's trtol, which a filesource would cut to 1. Γ agrees with a
  run at half the step within 0.05 % rms; the old breakpointed pulses read 0.16 % high against
  it, which is the whole change: isf_dc 0.0855651 → 0.0855391 (tt), 0.0730787 → 0.0730218 (ss),
  0.0763736 → 0.0763411 (ff); ring_fom −159.489 → −159.501 dB at tt.
- The DTC's mismatch copies are written in the deck, and each seed's threshold shifts (numpy's
  draws as before) are loaded from a raw file and set with `alter … delvtrand`, which the kit's
  BSIM-CMG takes as the instance line's `delvtrand=` did (37.06396 ps both ways on a test
  inverter). Every figure is unchanged at tt, ss and ff. The filesource that now drives the
  bits moves the `--steps` study's trials at 5 ps and longer (its time steps differ), not the
  bench's 2 ps runs; the study's figures under the DTC above come from the old decks.
- The MMD bench finds the fast corner from the kit's oxide thickness (`@nmos_rvt[eot]`), since
  signoff's header names no process; its post script checks it against SIGNOFF_PROCESS. fabs at
  ff moves by 3e-5 of itself (10.1271 → 10.12743 GHz at −40 °C, a held vbr 1 µV off); every
  other figure is unchanged at the six points.
- The loop bench's set-up burst as a `pulse` source with a pulse count placed its time points
  unlike the old piecewise-linear source and moved div's first edge by 0.11 ps;
  ssc_check_follow went 0.25 → 0.18 codes at tt and 0.83 → 0.36 at ff on that alone. Fix: the
  burst stays the piecewise-linear source (`bench/loop_burst.sp`, its pulses past the burst
  moved after the run), which gives the old time points (4839 at tt, edges within 0.06 fs). At
  tt every loop figure then matches to the fourth digit (ssc_check_follow 0.2535 → 0.2539
  codes). At ff, with gear, the step sequence still differs by a few points a run (7025 against
  7032 in the probe) and the PFD's initial levels are now `{0.95*vdd}` where a rounded number
  stood: phase_err_ps 0.382 → 0.393, step_err_pct 6.92 → 6.89, and ssc_check_follow
  0.83 → 1.00 codes. At ff that row reads integration noise of several tenths of a code, not a
  stable measurement; it stays on the pending list.
- The settling run left the pump's preset input undriven, held low only by rshunt; it is now
  held low by a source, as in locked operation.
- Values that reach ngspice through `.param` differ from literals in the last bit (`{vdd}` with
  `.param vdd=0.7` gives 0.69999999999999996, a literal 0.70000000000000007). The model's fitted
  parameters move by 1e-9 to 6e-6 of themselves, and the SSC runs, which are sensitive to them,
  move: ssc_jitter 0.640 → 0.601 ps at 5 GHz tt and 0.387 → 0.370 ps at 7 GHz ff (the pump
  currents ±6e-6 of themselves alone move the latter 0.372 … 0.419 ps), ssc_reduction by up to
  0.02 dB. The limits are 5 ps and 10 dB.
- The BBPD's skew list is written in its deck (`bench/bbpd.sp`) rather than read through a
  filesource, which moved the decision time by about 0.001 ps, close to the model's rounding.
- The pump check's standalone run (`make check-blocks`, the crossings) had stopped with a
  KeyError since commit 481e73e: its settled-cycle table's key gained the settling step, its
  lookup did not. Fix: the lookup uses the full key.

## Supply sense (`spice/supply_sense.sp`, `bench/supply_sense.sp`, Revision 5)

- Attempt 1, a StrongARM latch deciding between the second stage's output and its input (equal
  at DC through Rf2): a scratch deck of one copy at tt 25 °C stopped with "timestep too small"
  40 ps after the first ck edge, and with its inputs 2 mV apart the latch sat at its balance
  point for the whole 2 ns. Cause: the latch regenerates in about 10 ps, trapezoidal steps of
  50–100 ps hold it at its balance point, and its stack nodes carry only the kit's sub-fF device
  charge. Not kept: the decision became an inverter of the second stage's size and ratio and a
  flop, so no regenerating node sees a small input.
- Attempt 2, a static master-slave flop (transmission gates, ratioed keepers): the bench's
  operating point failed (NaN at every node after gmin and source stepping) at some of the six
  points, which ones changing with the number of copies. Cause: the decision inverter and the
  flop's first gate put a gain of about 10³ behind o2, which sits on 1.25 GΩ, so the DC solution
  is ill-conditioned. Fix: the bench holds each copy's d and q by `.ic` for the operating point
  only. The flop itself became a TSPC flop with an output keeper (11 devices against 16).
- The deck stopped with "timestep too small" 10 ps into the 19th rising ck edge (73 ns) at any
  largest step over 100 ps, with trap and with gear; two inverters on the clock alone did the
  same. Cause: at that edge the PULSE source gave no breakpoint for the rise's end (the first
  step there was 10 ps, against 2 ps at every earlier edge), a step spanned the edge, and no run
  came back from a rejected time point (none of the runs that finished had one). Fix: the clock
  is a PWL source whose corners the deck lists in `.control`.
- With that clock and a 500 ps or 1 ns largest step, ss −40 °C stopped 1.4 ns after the step
  (node xup1.x): the flop's input crossed its threshold in mid-cycle inside one long step. Fix:
  a breakpoint-only PWL source, a corner every 20 ps for 2 ns from the start (the held nodes'
  release) and every 200 ps up to 100 ns after the step.
- Those corners first fell on the clock's (1.00, 1.02 ns …) and ff stopped at 1.009 ns at both
  temperatures. Cause: two breakpoints a rounding error apart. Fix: the corners sit 10 and 50 ps
  off the clock's grid.
- `signoff sim` refused the deck's own seeds (`setseed`: a deck simulates one sample), and a
  row's `samples` found no mismatch models for this kit. Fix: the post draws the shifts from the
  seeds 1 … 5 into `bench/supply_sense_shifts.sp`, which the deck includes; at every run the post
  checks that file and the deck's device list against the cell, and fails the run if they differ.
- With a 6-fin first stage the chain's bandwidth was 5.6 MHz at ss −40 °C, 66° late at 10 MHz
  (an `.ac` of one nominal copy at the corner), where `supply_cal_code` puts a tone. Fix: 12 fins,
  10.5 MHz; the power at ff 125 °C rose from 69 to 96 µW at the balanced operating point.
- The bench takes 42–49 CPU-s a point (`signoff sim signoff/krest.toml supply_sense --corner
  tt`, `ss`, `ff` on commit 306b788; 44–57 in earlier runs on a busier machine), at or over the
  0.7 CPU-min aimed at. Cause: ten copies (five seeds, two steps) over
  500 clock cycles, and each clock edge costs about 15 time points of the run's 18,100 whatever
  the largest step, since ngspice doubles its step at most once a point. Not cut further.

## Design targets still missed

- The bias line of the noise budget stays over the plan's 0.5 ps. Three attempts: (1) the fine
  path's V-to-I drove the fine PMOS diode directly and its mirror ratio fell from 8 to 2 (0.98 to
  0.57 ps at tt with the loop of that time); (2) the main filter's capacitors went from 200 to
  300 pF a gate, for the filter resistors' noise; (3) an RC filter on vbr inside `vco_bias`
  (10 kΩ, then 3 kΩ, with 5 pF) added 0.13–0.32 ps of its own and was replaced by 15 pF on vbr.
  Best figures: 0.61, 0.58 and 0.70 ps at tt, ss and ff (`python3 bench/band.py --noise`),
  0.60, 0.60 and 0.64 ps in the model bench's `jitter_bias_ps`. The fine path's devices, near
  weak inversion for headroom, set most of it. Listed as `bias_line`.
- Kv/f spreads over the plan's 0.5–1.0 /V (DR-2; pending `dr2_kvf`). Figures at commit f46970f
  from `signoff sim signoff/krest.toml band --corner tt` (and `ss`, `ff`; both temperatures
  each), worst band's `kvf_lo`/`kvf_mid`/`kvf_hi` in 1/V:

  | Corner | −40 °C | 125 °C |
  |---|---|---|
  | tt | 0.707 / 0.833 / 0.908 | 0.661 / 0.678 / 0.684 |
  | ss | 0.524 / 0.670 / 0.778 | 0.574 / 0.606 / 0.628 |
  | ff | 1.012 / 1.101 / 1.124 | 0.845 / 0.810 / 0.775 |

  Over the bands that reach 4–7 GHz the centre spans 0.533–1.116 (2.09:1) and the window's ends
  with it 0.518–1.136 (2.19:1). Where it comes from: Kv/f = k · g / I, with g the fine starver
  current per volt of vctrl, I the stage's whole current and k = d ln f/d ln I. A DC sweep of
  vctrl over `vco_bias` with one stage's starvers (the deck of `band.py --noise`, vtr parked)
  gives at the centre, −40/125 °C: g 8.74/8.29 mS at tt, 6.87/6.54 at ss, 11.35/10.72 at ff;
  main footer current 8.89/10.98, 8.82/10.11 and 8.36/10.60 mA; and k (`kvf_mid` over that
  sweep's d ln I/d vctrl) 0.98/1.07, 0.95/1.07, 1.01/1.02. The span's ends, ff −40 °C over ss
  125 °C (1.82), split into the fine slope 1.74 (rfac alone 1.5 through Rv, the rest Nv's 1/gm),
  the current 1.11 (ss at 125 °C carries more) and k 0.95. Over temperature at one corner (tt,
  1.23) the current rises 25 % from −40 to 125 °C (the reference's vdd − vbr), the slope falls
  5 % and k rises 9 %. The supply moves Kv/f against itself: by the same deck (k as above), at
  tt vdd − 5 % raises it 6–7 % and vdd + 5 % lowers it 6–6.5 %, so ss's low and ff's high vdd
  narrow the corner span a little. Sizes alone do not help: by that deck's estimate, Rv of
  50–200 Ω and Nv of 100–1000 fins (slvt or lvt) leave the centre's span between 1.67 and 2.2:1.
  Both parts are what keep the loop's gain (DR-16): Icp follows the main current and R follows
  rfac, and I · rfac · Kv/f at the park (same deck) stays within ±2.1 % over the six points. A
  Kv/f that no longer falls with rfac and with the main current spreads Icp·R·Kv/f by the same
  factor, unless the lock points gain from it: the loop is slowest at ss, whose lock points sit
  low in the window (vctrl 0.28–0.33 V, Kv/f 0.55–0.64), and fastest at ff (`signoff sim
  signoff/krest.toml loopgain --corner tt,ss,ff -j 2`: 4.98–5.20 MHz and 60.3° at tt,
  4.16–4.78 MHz and 60.0–60.7° at ss, 5.60–5.68 MHz and 58.3° at ff). The bias line at f46970f
  (`KREST_CORNER=c python3 bench/band.py --noise --fc 3e6`): 0.604, 0.550 and 0.745 ps at tt, ss
  and ff.

  Attempt 2: a fine current that follows the main current. An lvt NMOS on `ivn`, the main
  footers' filtered gate, stands beside Rv from `vr` to vss (160 fins, Rv 250 Ω). In triode its
  conductance follows the main current's density and not rfac, so at ss it adds more slope than
  at ff. Band bench (same commands): the centre narrowed, but the device saturates as vr rises,
  so Kv/f falls by half across the window.

  | Corner | −40 °C | 125 °C |
  |---|---|---|
  | tt | 1.122 / 0.776 / 0.525 | 0.834 / 0.590 / 0.399 |
  | ss | 0.873 / 0.680 / 0.528 | 0.707 / 0.535 / 0.393 |
  | ff | 1.383 / 0.953 / 0.669 | 1.032 / 0.726 / 0.506 |

  Over the bands that reach 4–7 GHz: centre 0.571–0.972 (1.70:1), with the ends 0.425–1.393
  (3.28:1). The rows held: fmin at most 3.567 GHz (ff 125 °C), fmax at least 7.741 GHz (ss
  −40 °C), overlap at least 123.4 %, band_hold 62.6 mV. Loop and noise not run. Not kept: the
  window's ends miss DR-2 by more than before.

  Attempt 3: the same device smaller, so that its bend cancels the rise of Nv's slope at the
  window's bottom: 32 fins, Rv 200 Ω. Band bench:

  | Corner | −40 °C | 125 °C |
  |---|---|---|
  | tt | 0.704 / 0.724 / 0.731 | 0.573 / 0.528 / 0.490 |
  | ss | 0.553 / 0.603 / 0.639 | 0.481 / 0.452 / 0.427 |
  | ff | 0.968 / 0.939 / 0.902 | 0.768 / 0.707 / 0.655 |

  Over the bands that reach 4–7 GHz: centre 0.482–0.957 (1.99:1), with the ends 0.459–0.971
  (2.12:1). The rows held: fmin at most 3.523 GHz (ff 125 °C), fmax at least 7.472 GHz (ss
  −40 °C), overlap at least 79.9 % (ss −40 °C), band_hold 62.6 mV. The linear loop (`loopgain`
  at tt; at ss and ff in a copy of the tree with this `vco_bias`): Kv/f at the lock points
  0.513–1.014 /V (before 0.549–1.196), bandwidth 4.14–4.56 MHz at tt, 3.88–4.35 at ss and
  4.61–4.90 at ff (before 4.16–5.68 over all three), phase margin 56.6–60.9° (58.3–60.7°). Bias
  line 0.614, 0.553 and 0.751 ps at tt, ss and ff (+1.7, +0.5, +0.8 %). Not kept: the span
  hardly narrowed (the worst band's centre 0.452–0.939, 2.08:1 against 1.82; the lock points
  1.98:1 against 2.18), the level fell under 0.5 /V at ss 125 °C, and the loop lost 0.28 MHz of
  its margin over 3 MHz at ss and 1.6° of phase margin at ff. A scratch deck outside the
  repository (the band bench's ring deck, bands 1 and 9 only, at the window's ends and centre;
  0.532–1.111 at the centre for the design as it is, as the band bench) tried seven more sizes:
  Nv of 100–300 fins, Rv 200–250 Ω and 48–160 fins beside it. Their centres spanned 1.71–1.92:1
  and their ends 2.16–2.79:1; none was taken further. The DC sweep above had predicted
  1.26–1.63:1 at the centre for the sizes it was run on: it misses how the ring takes the fine
  current, so only ring runs judge Kv/f. The device cannot take rfac out without bending the
  slope. What is left is the resistor (rfac alone 1.5:1) and the starver current's rise with
  temperature (1.25:1 at tt). A fine slope that follows the main current over a constant voltage
  scale (a current multiplier, or a transconductance held to the switched-capacitor reference)
  would remove both, and the pump would then have to follow that slope to keep DR-16; neither
  fits in `vco_bias` alone. Listed as `dr2_kvf`.
- The plan's 512 codes a seed in one transient stay out of CI (pending `dtc_codes`). Attempt 1
  (commit 0619c1b, `KREST_CORNER=tt python3 bench/dtc.py --steps 2 0 16` and `--steps 2 248
  264`: make dtc-sweep's deck, nominal copy and seed 2, codes 0–15 and 248–263). Why 2 ps:
  ngspice's truncation-error control never acts on the kit's devices, whose charges (a fF at
  0.7 V holds 0.7e-15 C) sit below its default chgtol of 1e-14 C, so a run takes about one
  point a maximum step and rejects none or one (34613 points in 68.8 ns at 2 ps), and the step
  alone sets the accuracy; with chgtol lowered the control acts. Against the 2 ps deck,
  code-to-code delays move by at most 0.004–0.037 ps at 1 ps, 0.072–0.181 ps at 5 ps and
  0.42–0.75 ps at 10 ps. With chgtol = 1e-18 and trap at 20 ps, ngspice rejects 1176–
  1262 points and the delays move by up to 2.0 ps. With gear (maxord 2) and chgtol = 1e-19 the
  step follows the edges: at 20, 50 and 100 ps about 10000–11900 points and 37302–41381 Newton
  iterations against 74448–75076, half the work, but the delays move by 0.019–0.036 ps over
  codes 248–263 and 0.056–0.061 ps over codes 0–15 (and the first code by −0.13 to −0.38 ps),
  over the 0.02 ps the bench's figures may move. Half the work would still leave the 17 copies'
  512 codes near 1 CPU-h a corner. Not kept; the bench's deck is unchanged.
  Attempt 2 (commit 91e8db5, `KREST_CORNER=tt python3 bench/dtc.py --window 2 0 16` and
  `--window 2 248 264`): less time a code, the reference's 2 ns high phase and the code's launch
  15 ps after it kept and the low phase cut. At 3.5 ns a code, 30363 points and 65929–66579
  Newton iterations against 34613 and 74448–75076 at 4 ns (−12 %), 31.9 and 29.9 CPU s against
  31.6 and 41.5 (two runs at once on a shared machine: CPU seconds scatter by about 20 %, the
  counts do not); code-to-code delays moved by up to 0.057 and 0.046 ps over codes 0–15
  (nominal, seed 2) and 0.011 and 0.007 ps over 248–263. At 3 ns, 26113 points (−25 %), 22.6 and
  24.2 CPU s, moves of 0.145, 0.083, 0.075 and 0.060 ps. The DTC keeps no memory of the shorter
  cycle: at the reference edge its nodes sit within 10 µV of the 4 ns run's, and at a 1 ps step
  3.5 ns moves the delays by 0.004–0.006 ps. The pulse's RC does: it recovers through the whole
  low phase (r 7.6 mV low at 3.5 ns, 44 mV at 3 ns), so dref comes 0.5 and 2.7 ps early, and an
  edge moved against the 2 ps grid changes the grid's own error, which alternates with the
  code's parity (0.023–0.037 ps against 1 ps over codes 0–15). So any change that moves the
  edges by part of a step fails the 0.02 ps bar. A scratch driver outside the repository, at 2
  ps on the same codes: the five load gates as 0.512 fF (their charge over the swing at tt)
  moved the delays by 0.018–0.046 ps; the reference inverters replaced by the ideal source by
  0.008–0.018 ps, with 7.6–8.1 % more iterations; `bypass=1` changed nothing (the kit's OSDI
  devices are never bypassed); gear with chgtol = 1e-19 and trtol = 1 at 20 ps rejected
  5825–5969 points, took 73150–75483 iterations and moved 0.002–0.039 ps. Newton takes 2.15
  iterations a point and ngspice at least 2, so looser tolerances could save at most 7 %. Not
  kept; the sweep's deck is unchanged.
  Attempt 3 (commit 13a70ec, make dtc-sweep's command `KREST_CORNER=tt python3 bench/dtc.py
  --sweep 2`): the code bits' sources. Each was the sum of one tanh step an edge of its bit,
  1022 terms over the nine bits at 512 codes, all evaluated at every Newton iteration: 13.7 CPU
  s for the nine sources alone over 34409 points, about 0.2 ms an iteration, near a third of the
  two-copy deck. Each source is now a tree of time tests down to the edge nearest in time; the
  other edges are at least half a period away, where tanh is exactly ±1, so the waveforms are
  the same to the bit (written out for both forms) and the sources alone take 0.7 s. The
  two-copy deck through all 512 codes, cut after 16: 38.3 and 42.1 CPU s before, 27.3 and 30.5
  after, the same 74452 iterations and 34613 points. Codes 0–15 and 248–263 (nominal, seed 2):
  the same iterations and points as the 2 ps deck and delays moved by 0.000 ps, the first code's
  too. make dtc-sweep: 1032565 points, 2244685 iterations and 789.7 CPU s against the 990.9
  recorded before, every other figure of `doc/runs/dtc_sweep_tt.txt` the same. The 17 copies
  share the sources, so there the cut is about 5 %: 17 copies through 512 codes, cut after 16,
  take 8.54 ms a point (295.7 CPU s, the scratch driver on 13a70ec), so the plan's 512 codes a
  seed take about 1.03 million points and 2.45 CPU-h a corner (2.6 with the sum), against the
  plan's 10 CPU-min. Kept; the plan's 512 codes a seed stay out of CI.
- The track's centring loop still spreads over the corners (pending `track_unity`; plan about
  1 kHz). Attempts 1 and 2 are under revision 2 above: 80 pF with an 8 nA tail (1.11, 0.44 and
  1.90 kHz at tt, ss and ff), then a PTAT-squared tail (1.14, 0.84 and 1.25 kHz), not kept.
  Attempt 3, not kept (see its last point): the OTA's pair is degenerated by Rdg = 12 MΩ
  between its two sources, each
  fed by its own 40 nA tail from Rb = 10 MΩ (lvt pair, gm about 1.6 µS, so 2/gm is about 10 %
  of Rdg). Gm = 2/(Rdg + 2/gm) then follows 1/rfac and holds within 2.2 % from −40 to 125 °C:
  0.172, 0.170 and 0.169 µS at tt −40, 25 and 125 °C (0.179 and 0.151 µS before at −40 and
  125 °C), 0.141 and 0.138 at ss, 0.218 and 0.214 at ff. Commit 12bba3a (the file f19b15d
  keeps).
  - Unity-gain frequency in kHz, `KREST_CORNER=… KREST_TEMP=… python3 bench/band.py --noise`
    (`track_f_unity_khz`); before, at f46970f, from `band.track_gain` at the same settings (the
    function that figure comes from):

    | Corner | −40 °C before | −40 °C after | 25 °C after | 125 °C before | 125 °C after |
    |---|---|---|---|---|---|
    | tt | 1.294 | 1.243 | 1.164 | 0.928 | 1.037 |
    | ss | 0.952 | 1.025 | 0.838 | 0.438 | 0.537 |
    | ff | 1.900 | 1.652 | 1.583 | 1.482 | 1.553 |

    At the sign-off points (tt 25, ss 125, ff −40 °C) 1.16, 0.54 and 1.65 kHz (before 1.11,
    0.44 and 1.90); over every corner and temperature 0.54 to 1.65 kHz, 3.1:1 (before 4.3:1).
    What is left: Gm follows 1/rfac and Ct follows cfac (2.25:1 between ss and ff at one
    temperature), and the ring side's (d ln f/d vtr)/(Kv/f) at ss falls from 4.39 at −40 °C to
    2.34 at 125 °C. The bias line is unchanged (0.605, 0.551 and 0.746 ps at tt, ss and ff,
    same command).
  - Band bench, `signoff sim signoff/krest.toml band --corner tt,ss,ff -j 2`: range_low
    3.530 GHz (ff 125 °C), range_high 7.585 GHz (ss −40 °C), band_overlap 99.4 % (ss −40 °C),
    all as before; band_hold 57.6 mV (ss −40 °C; 62.6 before), and hold_room_pct at ss 125 °C
    4.1 % (3.5). The held band loses 5 mV because the track's centre sits 8 to 19 mV above
    vdd/2 at 125 °C (the bench's `hold:` lines; 3 to 4 mV before, `band.track_state`): the
    output mirrors' drains sit at other voltages than their diodes, and that error now scales
    with 40 nA a side, five times the old tail, while Gm stayed about the same.
  - `signoff sim signoff/krest.toml bias_start --corner tt,ss,ff -j 2`: bias_settle 0.0126,
    0.0242 and 0.0171 % (before 0.0126, 0.0242 and 0.0165), no capacitor added. At ff trap
    stopped at en's edge (10.01 ns, node xbias.enb) and gear passed (step_retries 1; 0 before,
    `KREST_CORNER=ff python3 bench/check_bias.py` at f46970f).
  - `signoff sim signoff/krest.toml model --corner ss`, then `--corner ff`: every row met.
    release_peak_ps 1.230 and 0.631 ps (1.23 and 0.62 in the CI rehearsal), dr17_margin_mv
    52.65 and 113.1 mV (50.06 and 114.0), relock_us 9.82 and 8.604 µs, jitter_bias_ps 0.601
    and 0.642.
  - `signoff sim signoff/krest.toml loop --corner ff`: the settling run ran to its end with
    trap (gear_integration 0): settle_ns 336, phase_err_ps 0.197, step_err_pct 6.705, power
    12.17 mW; the check run used gear as the bench sets at ff; every row met (cpu_s 1070).
  - Tried and not kept (commit ffc0cf9): the six output-mirror devices at 400 nm. The centre's
    offset at 125 °C halved (8.2 to 4.1 mV at ss, vdd − 5 %) and band_hold came back to
    61.7 mV, but bias_start at ff needed gear at half the step (step_retries 2), and the loop
    bench's settling run at ff stopped on "timestep too small" at 404 ns. The model bench at ss
    met every row (release_peak_ps 1.231). The deck's numerical edge (see bias_start above) is
    still not found at its cause, so any later change to `track` may stop it again.
  - Not kept for the release: the worst point gains little (ss 125 °C 0.44 to 0.54 kHz), while
    band_hold loses 5 mV and bias_start at ff comes to rest on its gear retry; the model and
    loop benches at tt were not run with it. `spice/track.sp` stays as released (8 nA tail).
    The analysis above shows what is left beyond the OTA, so the row stays printed with the
    released figures.

## The SSC check's own scatter (DR-49, `bench/loop.py`, `ssc_check`)

- Before: `KREST_CORNER=ff python3 bench/loop.py --ssc-check` (the transistor check and the SSC
  check alone, from the start state; new option, the loop bench runs as before) on the bench as
  it stood: ssc_check_follow_codes 0.9974 at ff, as in the rehearsal on commit 1ef53f8, cpu_s
  826.2 (transistor check 562.9, SSC check 224.3); at tt 0.2539, cpu_s 350.0. `signoff sim
  signoff/krest.toml loop --corner ff`: 0.9974, cpu_s 1240.5.
- The scatter, measured by hand on the run folder's decks at ff: the late run and the SSC run
  again with the reference 1.65 ps (half the 3.3 ps maximum step) later in both moved the
  4-cycle means by up to 0.29 codes (follow 0.86); with the logic's start (reset and set-up
  burst) 1.65 ps later and the reference where it was, which leaves the circuit alone, by up to
  0.27 codes (follow 0.83). Each run about 160-270 CPU-s.
- The cause is the step control, not the edges' reading. Linear against cubic interpolation of
  the crossings moves dref and div by 0.01 to 0.04 ps. With gear and the truncation error
  setting the step (median 2.2 ps, 29 % of the time points rejected), the divider's delay after
  its last ck edge takes 56.85 or 57.3 ps in some cycles by where the steps fall (cycles 1, 4,
  5, 8 of the late run; the others agree within 0.01 ps), dref's delay moves by up to 0.17 ps,
  and the ring's phase wanders by 0.07 ps over the ten cycles. ngspice bounds the truncation
  error of each charge by reltol·max(|q|, chgtol)/Δt with chgtol 1e-14 C, about a hundred times
  the charge of a few-fin node, so the bound holds loosely on the small devices and each run
  takes its own steps at their edges. The two runs of the difference also had their own
  reference start (each its probe slice, 3.1 ps apart at ff) and set-up bursts.
- Attempt 1, not kept: trap at ff for the check's runs stops with "timestep too small" at 8 and
  20 ns (dr9).
- Attempt 2, not kept: reltol 1e-4. Scatter 0.15 codes with the reference moved, 0.095 with the
  logic's start moved; follow 0.31 and 0.36 codes (against the early run of the loose bound);
  290-375 CPU-s a run (1.8 times). The ring runs 1.1e-3 faster than with the loose bound, so the
  late run's error grows from 26 to 69 ps over the ten cycles.
- Attempt 3, not kept: chgtol 1e-16. Each edge agrees within 0.03 ps between the two starts, but
  the ring's phase still wanders and the scatter is 0.14 codes (follow 0.50 and 0.64); 466-480
  CPU-s a run (3 times).
- Attempt 4, kept: the checks' runs on one fixed grid. Every step 1 ps with the truncation bound
  off (`option trtol=1e6` where `grid` is 1 in `bench/loop_tx.sp`; 1e12 gives the same time
  points), so that the steps after each of the reference's breakpoints (0.1, 0.3, 0.7, 1.5 ps,
  then 1 ps) fall the same way in every run, and the SSC run takes the late run's reference
  start in place of its own probe slice. By hand at ff: the late and SSC runs share their time
  points from each reference edge until a step cut once a ring cycle, about 15 ps after ck's
  rising edge (not the truncation bound: trtol 1e12 gives the same points); on a 0.5 ps grid
  there is no such cut, and the runs share 69 % of their points, from each rising reference edge
  until the logic's words change. Scatter 0.036 codes with the reference and the logic's start
  0.5 ps later, 0.024 with the reference alone; about 215 CPU-s a run at ff.
- Not kept: the start's vctrl retuned on the checks' grid. The loaded ring on the 1 ps gear grid
  runs 7.8e-4 fast at ff; with vctrl 0.65 mV lower it runs at 6.0625 GHz, the late run's error
  then grows 24 to 47 ps in place of 27 to 72 ps, and the follow moved by 0.01 codes.
- Attempt 4 in the bench (commit 219cd78): the transistor check's runs and their probe slice on
  the grid too, the SSC run on the late run's reference start, and the late and SSC runs again
  with the reference half a step (0.5 ps) later; the bench prints the largest change of the
  4-cycle means (`ssc_check_scatter_codes`, new row ssc_check_scatter, at most 0.1 code).
  `signoff sim signoff/krest.toml loop --corner ff`: ssc_check_follow_codes 1.017 (shifted
  1.018), ssc_check_scatter_codes 0.01736, cpu_s 1503.6 (transistor check 459.3, SSC run 199.1,
  the two shifted runs 374.6; the settling run 370.7 against 482.9 in the run before, by the
  machine's load). `--corner tt`: follow 0.7527 (shifted 0.7585), scatter 0.006111, cpu_s 1412.9
  (check 428.5, SSC run 173.7, shifted runs 340.4). The same figures came from `python3
  bench/loop.py --ssc-check` at both corners (cpu_s 1160.9 and 1079.4). Every other loop figure
  is the settling run's and unchanged (ff phase_err_ps 0.37602, step_err_pct 6.888); at tt
  power_mw 11.712 → 11.705, check_gap_last_ps 25.54 → 25.52. On the grid the late run's error
  grows over the ten cycles (ff 20.0 → 64.0 ps, tt 20.0 → 36.6; before 20.2 → 21.1 and 19.8 →
  2.2): the ring integrated in 1 ps steps runs about 1e-3 faster than in the truncation error's
  steps, which the two-run form's difference drops.
- How far the grid's own size moves the follow figure: the same late, early (ff) and SSC runs on
  a 0.5 ps grid, by hand from the bench's reference start. tt (trap): 0.750 against 0.753 codes.
  ff (gear): 0.910 against 1.018, 330-390 CPU-s a run. Both miss half a code; at ff a 0.5 ps
  grid would cost the checks about 1.7 times the 1 ps grid's CPU.
- So the 0.25 codes that tt read before and the 0.36 … 1.00 at ff were the step control's; on
  one grid the row misses at tt and at ff. What is left is in every window the same sign: the
  cycles where the SSC run carries a cycle later than the late run (3 and 7) leave the codes'
  phase by −1.3 to −2.0 codes, the others by −0.9 to +0.6; the 0.5 ps grid shows the same, so
  the miss does not come from the grid. `ssc_check_follow` stays on the pending list with the
  limit at half a code.

## Supply calibration (`rtl/supply_cal.sv`, `model/supply_cal.py`, Revision 5)

- The sign of the high-passed bb is bb itself. A first form of the model (NumPy, at the
  reference rate, with the same filters as the logic) took sgn(HP(bb))·sgn(HP(regressor)): since
  the high-pass's low part stays under 1 in size, sgn(bb − lp) = bb, so bb kept its low
  frequencies while the regressor lost them, 69° apart at 30 kHz, and 100 kHz tones steered the
  code two to seven codes low. The sign of the filtered regressor also bent its phase (a
  sinusoid's sense bit is a square wave, and its harmonics pass E(s)/s at equal weight). Fix: the
  product of the two high-passed signals, both multi-bit, after the only two nonlinear steps, the
  sense bit and the bb bit.
- The step threshold counted the block's products as independent: against Σ|p|/√L, 3.5 let a
  quiet supply move the code by 3 to 9 codes in 1 ms in that first form. bb and the regressor are
  each correlated over tens of cycles, and the quiet sums spread 3.8 times as wide (Icarus, the
  real logic on a quiet supply at thresholds 4, 6 and 8: 144, 46 and 17 steps in 4 ms, none at
  10). Fix: threshold 16, 4.2 σ.
- Decisions only at the block's end took 16.4 µs a step, and ten steps take 164 µs against
  `supply_cal_rewake`'s 100 µs. A look at a quarter of the block at 1.5 times the odds almost never
  stepped: far from the zero the normalised correlation saturates near 0.8 and the quarter needed
  0.75. At the same odds as the block's end (twice the ratio), the quarter steps from about two
  codes off: ten steps in 36 to 73 µs at tt.
- The 30 kHz tone is not followed within 1 ms (`supply_cal_code`): three corners of the
  high-pass on both signals, in the logic through Icarus on tt −40 °C's line (P0 taken as −1.2 /V) from
  codes 0 and 31: 2^-9 (78 kHz) ends at codes 1 and 24, 2^-10 (39 kHz, kept) at 1 and 22, 2^-11 (19.5
  kHz) at 2 and 23, against the zero at 9.9. The loop passes a 30 kHz residue into the phase
  error by E ≈ (f/f_n)², about 0.04 ps for one code's pushing against the loop's own 1 ps at the
  phase detector, so the correlation over 1 ms stays within its random walk. At 100 kHz the code
  ends within one or two codes; a threshold of 12 in place of 16 brings it within one at tt but
  makes a quiet supply step about 0.2 times a millisecond.
- The split's segments stopped acting below about 1 MHz when hot. The supply bench's complex
  `.ac` at tt 125 °C, code 19: the gates' transfer fitted below 1 MHz gave m_hf 0.1325 against
  0.142 at 10 MHz, a split gain G of 31.6 /V and P0 −4.70 /V (from the 10 MHz values 8.0 /V and
  −1.32). Cause: the plates' off switches (nmos_slvt, about 1900 fins beside `av` at Vgs = 0 and
  Vds near 0) are a channel conductance, about 570 nS a fin at ff 125 °C, which moved `av`'s
  corner from 1.1 kHz to about 500 kHz; with the ring or `Nav` removed nothing changed, with the
  plate switches as nmos_rvt `av` reached 0.81 of vdd's ripple at 126 kHz against 0.22. Fix:
  the plate switches as nmos_sram (about 0.8 nS a fin) at l = 30 nm, 30 fins a unit, `Nav` rvt
  at l = 40 nm and `Rav` 4 MΩ: `av` follows vdd to 0.95 or more of its 10 MHz value from 10 kHz
  up at all six points.
- With the nmos_sram plate switches the operating point of the band bench's ring deck failed at
  tt and ff −40 °C (gmin and source stepping failed, "timestep too small" at the initial time
  point; `make supply-jitter` on commit e5e674b); with either set of switches (to `av` or to vss)
  as rvt it converged. Cause: cold, the high-Vt switches leave a plate all but floating while the
  solver has not yet settled the code's complements. Fix: a 1 GΩ bleed from each plate to `av`,
  both at 0 V. A bleed to vss first mended the ring deck but lost the second code's `.ac`
  operating point of the supply deck at ss 125 °C; to `av` both converge (the model bench's
  decks at tt −40 °C and the ring deck at ff −40 °C by hand).
- The loop bench's probe slice of the settling deck stopped at ff on "timestep too small" at
  12.25 ns, just after the reference's first edge (the clean-clone rehearsal on commit aca74a6,
  with the sense and the high-Vt split switches in the deck). Run by hand from that folder the
  same slice stops at 4 and 3.5 ps of maximum step and runs at 3 ps. Fix: the probe slice takes
  the settling run's retries (3.5, then 3 ps) on that error only.
- The settling run at ff then stopped at 3 ps too, at 33.07 ns (the rehearsal on commit
  302715f). By hand from that folder, to 45 ns: the same stop with the sense taken out of the
  deck, with the split's code on fixed sources, with the split of commit 5dec768 and without the
  plate bleeds, and with gear; at 2.5 ps it ran. Fix (not yet through a clean-clone rehearsal):
  a third retry at 2.5 ps. `signoff sim signoff/krest.toml loop --corner ff` on commit 00fb90d:
  the settling run got through at 2.5 ps (phase_err_ps 0.339, step_err_pct 7.64); its
  transistor checks had not finished when this note was written. The cause at 33.07 ns is not
  found.
- `model_match` read 32.71 % at tt in the rehearsal on commit 302715f (4.93 % before): the loaded
  ring's start ran at 6.06644 GHz against 6.0625. By hand from that run's folder, the same vctrl:
  the tuning deck (band_ring, no rshunt) gives 6.06205 GHz with the split of commit 568b556 and
  6.06624 with the split of commit 5dec768; the loaded ring deck (rshunt 1 GΩ) gives 6.06644 with
  either. In the tuning deck with the new split and one change at a time the ring stays at
  6.0617 to 6.0621 GHz: the plate bleeds removed, Rav at 1 MΩ, Nav slvt, the plate switches
  slvt at the old sizes, rshunt 1 GΩ added; all four reverted together give the old 6.06624.
  The tuning deck's run is 1.28 ns with five edges measured, so its start transient, which the
  split's changes move, may set the 0.07 %, as the loaded ring's 3 ns run once did. Not so: the
  loaded ring at four vctrl 0.38582 … 0.38670 V at tt gave 6.0620, 6.0583, 6.0627 and 6.0623 GHz,
  the same at 1.65 ps of maximum step, while Kv/f is +0.87 /V. The operating point put the
  300 pF gates (ivn, ivp) in one of two places 50 to 80 µV apart from one vctrl to the next, all
  within reltol 1e-3 of 0.35 V; with their 16 µs pole the ring keeps that 0.06 % for the run, so
  the start's three corrections of vctrl chased it and stopped 0.065 % off, and the settling
  run's behavioural ring starts at that loaded frequency, while the model's ring started at
  6.0625 GHz. The new split's nodes moved where the operating point lands, not the ring. First
  fix: the loaded ring's deck at reltol 1e-4 (the four points then run monotonic, 6.0577 …
  6.0621 GHz; `signoff sim signoff/krest.toml loop --corner tt,ff` on commit c46d503:
  start_f_loaded_ghz 6.06231 and 6.06249, step_err_pct 3.67 and 6.98). It failed at ss in the
  clean-clone rehearsal on commit 8386aba: there the operating point at reltol 1e-4 (and 2e-4)
  does not converge, gmin and source stepping included ("trouble with node xtrack.vmid").
  Fix: the deck back at reltol 1e-3; the model's start band runs at the loaded ring's measured
  frequency at the start vctrl, as the settling run's behavioural ring does, so both start
  from one frequency and the row compares the loops, not the operating point's scatter; the
  loaded ring's frequency is taken over its last whole divider cycle (ck's periods alternate
  0.8 ps with the MMD's load). Standalone `KREST_CORNER=tt python3 bench/model.py --loop` (and
  ss) after it, stopped after the settling run: start_f_loaded_ghz 6.06263 and 6.06236,
  step_err_pct 5.04 (tt) and 4.98 (ss).
- The loop bench at ff did not finish within its 45-minute time-out (`signoff sim
  signoff/krest.toml loop --corner tt,ff` on commit c46d503, other runs on the machine): it had
  reached the second SSC check at 1963 CPU-s, and tt took 2481 CPU-s in all. Cause: since the
  checks moved to their fixed 1 ps grid with the two shifted runs (DR-49) each of the five
  check runs takes 250 to 320 CPU-s at tt (about 100 before, on a free grid), and at ff the
  settling run fails at 4, 3.5 and 3 ps before it gets through at 2.5 ps. Fix: the bench's
  time-out at 90 minutes, a guard against a hang; the run's cost is the run's-cost budget's
  matter (dr32 on the pending list).
- The loop bench at ff gave no figures in the clean-clone rehearsal on commit 2ee6fe5 although
  it ran through: its settling run stopped on "timestep too small" at 4 ps (at 396 ns) and at
  3.5 ps (at 4.09 ns), its probe slice at 4 ps (at 12.25 ns), and the retries printed those
  errors, and signoff voids a run whose simulator printed an error. The retry at 3 ps stopped at
  33.07 ns; at 2.5 ps the settling run went through (phase_err_ps 0.343, step_err_pct 6.74,
  transistor check 18 of 18, the SSC check's rows as before). Fix: the settling deck runs at
  2.5 ps at ff from the start (`SETTLE_MAX_STEP_AT`), 4 ps elsewhere, and the retries are gone.
- The isf bench did not finish within its 10-minute time-out at any corner in the clean-clone
  rehearsal on commit eab1085, while other runs loaded the machine (load average about 19 on 8
  cores for its first 20 minutes); it takes about 5 CPU-min a corner (275 to 294 CPU-s in the
  rehearsal on commit 2ee6fe5). Fix: its time-out at 20 minutes, and the flow's at 80 (about 36
  CPU-min with the supply calibration, against 40). `signoff sim signoff/krest.toml isf --corner
  tt,ss,ff` after it, run alone: all three corners finished in 278 to 280 CPU-s each,
  isf_dc 0.073 … 0.086 and ring_fom −159.62 … −158.35 dB, both met.

