# KREST design notes

The reasons behind the [datasheet](../README.md), block by block, in the order of the cells in
`spice/` (the `[library]` cells of `signoff/krest.toml`), then the logic, the models and the
benches. Every figure names its run; the rows are those of the datasheet's tables.

Each analog block is one hand-written SPICE subcircuit in `spice/`, with the reason for each
size beside its device. Every resistor is `{R*rfac}`, every capacitor `{C*cfac}` (ideal, ±20 %
with the corner, since the kit has none), and every local net carries `{0.15e-15*wires}` of
estimated wire load.

| Folder | What |
|---|---|
| `spice/` | one leaf block a file; `mmd.sp` and `krest_top.sp` are the levels above |
| `rtl/` | the logic, one module a file |
| `flow/` | the logic's place-and-route flow: ORFS configuration, constraints, pin sides, the timing and power report, the activity run |
| `model/` | the real-number models, `krest_rnm`, the runner `rnm.py`, the noise budget `budget.py` |
| `bench/` | the benches, the measurement code (`meas.py`), the ngspice runner (`sim.py`), the `d_cosim` wrapper (`cosim/`) |
| `signoff/` | the configuration, the locked limits (a copy of the specification's), the pending list |
| `tests/` | tests of the measurement code, the model, the budget and the logic; `faults/` holds the planted faults |
| `doc/` | the [design review table](design_review.rst), these notes, the generators of the tables and plots, `runs/` and `img/` |
| `notes/failures.md` | each design failure met: what failed, its cause, its fix |

## Ring (`ring_vco`)

Three single-ended inverters, each starved at both rails by two starver pairs in parallel. The
main pair, on the filtered gates `ivn` and `ivp`, carries about 85 % of the current and sets the
band's centre. The fine pair, on `fvn` and `fvp`, carries the rest and follows vctrl with the
loop's full bandwidth, so Kv/f is the fine path's slope over the whole current (DR-2, DR-15).

- The main starvers are at 2·Lmin for flicker. The headers are 8 % wider than the footers, so
  that rise and fall run at equal speed and the ISF's DC term stays small.
- The inverter switches are slvt with 2/3 of the starvers' fins, so the starvers, not the
  switches, set the edges down to ss, 125 °C and 0.665 V.
- Each node carries a fixed 330 fF and a binary bank of 70 fF units, ideal capacitors of the
  type of the switched-capacitor reference in `bias`, so cfac cancels in the ring's I/C
  (DR-14). The 70 fF unit keeps the band step within 9 %.
- An identical tap inverter sits on every node for equal loading; the one on n1 drives `ck`.

Figures: range_low, range_high, band_overlap and band_hold (band bench), isf_dc and ring_fom
(isf bench, [ISF estimate](#phase-noise-of-the-ring-isf-estimate)), in the datasheet's tables.

## Ring bias (`vco_bias`)

`vco_bias` makes the four starver gates and the pump's reference from `bias`'s `vbr` and the
track's `vtr`. In the main path the summing diode takes a fixed copy of vbr and the output of a
degenerated pair that compares vtr with its park level; over vtr's range the main current moves
from about −40 % to +40 … 60 % of its parked value (DR-20). The summing diode is mirrored into
the main diodes, and each reaches its starver gate through 53 kΩ with 300 pF on the gate: a
10 kHz pole, below f_c/300, so the mirror chain's noise stays under the bias line (DR-15,
DR-21). While `fast` is high, switches short the filter resistors and switch in extra diode
units, so that from en rising with vdd settled the gates settle within the 1 µs bias wait
(second review, case 3).

**Supply split.** The starver currents are held against their own rails, so without help a
supply step leaves them alone and the ring slows as its swing grows: −1.46 /V at tt −40 °C, 1.7
times Kv/f. Above the filter's pole a share k of each gate's 300 pF therefore sits on the
opposite rail (from ivn to vdd, and from ivp to vss): a step on vdd moves the footers' gate up
and the headers' gate down by k of it, and the starvers' current rises with the supply about as
fast as the swing does. The split costs no current, adds no noise, and leaves the DC operating
point, the tuning and the loop unchanged. Its gain follows the starvers' gm/I, which falls with
temperature, and the pushing it has to cancel spreads with the corner, so the k that cancels runs
from about 0.08 (ss −40 °C) to 0.16 (ff 125 °C) and no fixed k holds at both temperature ends.

The split is therefore switched, with one code `sc[4:0]` for both gates. A fixed 16.4 pF sits
on the opposite rail of each gate, and five binary segments of 1.43 to 22.9 pF (31 units,
44.3 pF) move between two plates' nodes: `av`, which a 100 pF capacitor ties to vdd, and vss.
On the footers' gate a set bit puts its segment on `av`; on the headers' gate a set bit puts it
on vss. Each gate's total capacitance, and so its filter's pole, stays the same at every code,
and `av` carries 44.3 pF at every code. A 4 MΩ resistor holds `av` at 0 V, the DC level of vss,
with a corner of 0.28 kHz; above it `av` follows about 0.85 of vdd's ripple. The share that `av` misses adds to the headers' split, so the headers' gate
sees a larger k than the footers' (0.134 against 0.112 at the reset code, tt −40 °C, from the
supply bench's `.ac` at 1 MHz). A larger `av` capacitor would even them out, but 8 times the
segments would cost a fifth of the PLL's area. Because both of a plate's nodes sit at 0 V, a
code step moves no charge onto the gates. An off switch has no voltage across it, but it still
conducts: at Vgs = 0 and Vds near 0 a subthreshold channel is a conductance, and about 1900 fins
sit off beside `av`. With the kit's slvt devices that conductance (about 570 nS a fin at ff
125 °C) moved `av`'s corner to about 500 kHz when hot, so the segments acted only above about
1 MHz (failure notes, "Supply calibration"). The plate switches are therefore the kit's
highest-Vt NMOS (`nmos_sram`, about 0.8 nS a fin at ff 125 °C) at l = 30 nm, 30 fins a unit
for about 400 Ω and a plate RC of 0.69 ns at ss 125 °C, and `av`'s own clamp is an rvt device at
l = 40 nm; `av` then follows vdd's ripple to 0.95 or more of its 10 MHz value from 10 kHz up at
every corner and temperature, and the split's transfer is the gate filter's single pole.
Across the carry from code 15 to 16 the ring's frequency moves by 0.017 % at most
(`supply_cal_step`, 0.2 % allowed, ff 125 °C). The switches are NMOS only, since both nodes
sit at vss's level, and a plate follows its node to past 100 MHz. One code step
moves the gates' mean k by about 0.004 and the pushing by 0.03 to 0.07 /V. The reset code 14
cancels the pushing where the fixed split of k = 0.115 did, at ss 125 °C and ff −40 °C.

The supply bench measures the pushing at the reset code and at a second code guessed from it,
and prints the code where the pushing crosses zero on the line through both (`sc_zero`) and the
pushing at the nearest whole code. The zero lies between codes 4.8 (ss −40 °C) and 25.6 (ff
125 °C), so about five codes of the range are left at either end, and at the nearest code the
pushing is within 0.015 /V at all six points. The code is meant to be found by the loop itself
(plan revision 5). That calibration logic is not built yet, so the product holds the reset code
and `supply_pushing` stands on the pending list with these figures.

**Fine path.** A wide slvt device degenerated by Rv = 150 Ω drives the fine PMOS diode
directly, copied 1:1 into the fine NMOS diode, at a mirror ratio of 2. Its bandwidth is 5 to
10 GHz, and its slope 1/(Rv + 1/gm) with Rv of the loop filter's resistor type.

**Pump reference.** `vbc` carries a quarter of the main current into the pump's unit diode, so
the pump's current follows the ring's main current and Icp·R·Kv/f follows R/Rv (DR-16): over
the three corners at the park it holds within ±5 %.

**Noise of the ring's bias.** Noise on the ring's bias moves both edges together, so a
ring-node ISF does not see it (second review, case 2). The band bench's noise estimate takes
`.noise` of one stage's starver current from `bias`, `vco_bias` and `track` and turns it into
jitter through a type-2 loop crossing at f_c. These are small-signal estimates (run as
`python3 bench/band.py --noise --fc F_C`):

| Corner | bias line (ps rms, 10 kHz to 100 MHz) | largest parts (ps) |
|---|---|---|
| tt 25 °C | 0.61 | fine PMOS diode 0.29, Rv 0.17, main filter R 0.16 |
| ss 125 °C | 0.58 | fine PMOS diode 0.27, Rv 0.17, fine NMOS diode 0.14 |
| ff −40 °C | 0.70 | fine PMOS diode 0.34, main filter R 0.22, Rv 0.19 |

Run again at commit f46970f with `--fc 3e6`, the same bench gives 0.604, 0.550 and 0.745 ps.
The plan's line is 0.5 ps, so the bias line misses its target by 0.05 to 0.25 ps (pending
`bias_line`); the total jitter still meets its limit with a wide margin. The fine path's white
noise sets most of it: its devices run near weak inversion for headroom. The first landed chain
gave 5.1 to 6.8 ps by the review's calculation (DR-15).

## Supply sense (`supply_sense`)

The supply sense tells the logic once every reference cycle whether vdd stands above or below
its own average. Its first stage is a self-biased inverter whose gate is held to vss by 2 pF, so
the supply itself is its input: a step on vdd moves the stage's output by 5 to 7 times the step,
always in the step's direction. A second capacitive-feedback stage gains a further 10 through a
400 fF coupling capacitor, which keeps the first stage's offset away from the decision.
Capacitor ratios set both stages' gains, and Rf·Cf sets their 3.2 kHz corners, so the chain
gives 33 to 60 mV for each millivolt of step at every corner, with a high-pass corner of 3 to
8 kHz read from the step's decay. An inverter of the second stage's size and ratio trips at that
stage's own operating level, so only mismatch stands between the signal and the decision: about
5 mV one-sigma against at least 33 mV for each millivolt of step. A TSPC flop latches the result
on ck's rising edge, and out is high while vdd is above its average. Drive ck at the reference
rate, phased away from the pump's and divider's edges.

The `supply_sense` bench runs ten copies, five mismatch seeds on a supply that steps up by 1 mV
and five on one that steps down. The threshold shifts (σ = 15 mV/√(nfin·L/Lmin)) are drawn from
seeds 1 to 5 by `bench/supply_sense_post.py --shifts` into `bench/supply_sense_shifts.sp`, and
the post checks that file against the cell at every run, since a deck simulates one sample. The
sign is right in at least 99.8 % of the 500 cycles of the first 2 µs at every corner and at −40
and 125 °C, and the sense draws 14 to 86 µW (`signoff sim signoff/krest.toml supply_sense` at
each corner on commit 306b788). The bias resistors (500 MΩ and 1.25 GΩ) are ideal here and would
be pseudo-resistors on silicon. By estimate the bit means nothing for about 1 ms after power-up,
while 500 MΩ charges the first stage's 2 pF. `krest_top` places the sense with
its clock from an inverter on ref_in (2 fins each side, edges of 4 to 9 ps), so it latches on
the reference's falling edge, and the logic samples its bit on the next rising edge. In the
transistor loop's decks the simulator's 1 GΩ shunt to ground on every node (the divider's
dynamic nodes need it for the operating point) sits against the sense's 500 MΩ and 1.25 GΩ bias
resistors, so there the sense rests off its trip points: its bit is stuck and it draws about
two thirds of its own bench's current (41.6 against 61.4 µA at tt). Its share of `power` is
therefore about 0.02 mW short; the supply calibration's figures come from its own model.

## Reference (`bias`)

`bias` makes `vbr`, the diode voltage of a switched-capacitor current: with ref low a 160 fF
capacitor of the ring bank's type charges to vdd, with ref high it dumps into the diode. The
current is Cs·(vdd − vbr)·f_ref, 20 µA at tt, free of cfac. Figure: bias_settle (bias_start
bench).

## Track (`track`)

`track` re-centres vctrl slowly by moving the main current (DR-17). A symmetrical OTA with an
8 nA tail compares vctrl with vdd/2 from a divider of two equal resistors and charges 80 pF at
`vtr`. With `hold` high a transmission gate parks vtr at 0.45·vdd, where the OTA can still
drive both ways at 125 °C. The centring loop crosses at 1.11 kHz at tt, 0.44 kHz at ss and
1.90 kHz at ff (`band.track_gain`), well under the main filter's 10 kHz pole, so its release at
lock moves the phase error slowly (DR-23). Its spread follows the OTA's weak-inversion gm; the
plan's target of about 1 kHz stands on the pending list (`track_unity`). Figures: band_hold,
temp_ramp_lock, temp_ramp_window.

## Pulse (`pulse`)

The DTC delays the reference edge that meets each divider edge by (1 − r)·Tvco, where r is the
accumulator's residue, so that the phase detector sees the same time error every cycle. `pulse`
feeds it: each rising reference edge becomes a high pulse of about 1 ns, `in` AND NOT (`in`
delayed by an RC of 0.91 ns). A PMOS resets the RC while `in` is low, so the width does not
depend on the previous cycle. The width follows rfac·cfac (1.00 ns at tt, 0.64 ns at ff,
1.41 ns at ss), as the resistor-set DTC delay does, so the DTC's longest transit (0.72, 0.44
and 1.14 ns) keeps 0.2 to 0.3 ns of margin inside the pulse at every corner. The DTC is then
quiet when the logic moves its code on the falling reference edge at 2 ns (DR-4). Figures:
dtc_one_edge, dtc_quiet_at_launch (dtc_edge bench).

## Divider cell (`mmd23`) and divider (`mmd`)

`mmd` divides the ring's clock by 16 + p with four `mmd23` cells of the Vaucher type and a
4-bit register that latches p on the divider's own output edge (DR-4). Each cell holds two
true-single-phase flops on the one clock, each with its logic folded into its precharged stage:

| Flop | Clock edge | Next state | Effect |
|---|---|---|---|
| A | rising | o = !o + p·mo | o toggles; with mo and p high it stays high one more period (divide by 3) |
| B | falling | mo = !mo·o·mi | a one-period pulse once in each output period in which mi is high |

`o` clocks the next cell and `mo` goes to the previous cell's `mi`; the last cell's `mi` is tied
high. Every signal a precharged stage reads is still while it evaluates. The first cell is sized
to toggle at 1.2 × the ring's absolute maximum at ff (DR-12); one file serves all four cells.

`div` is the last cell's `mo`, buffered. Its rising edge is the cycle boundary and always comes
through the same path, four flop delays after a rising ck edge, so its delay does not depend on
p. The register's master follows p while div is low and its slave passes the word while div is
high: the word present at div's rising edge k governs the cycle from edge k to edge k + 1. The
cells read it 4 to 11 ck periods later, and the register output moves 4 ck periods before the
first read, so the logic's word may move at any time except across a rising div edge. The
dynamic nodes have no DC path: a deck starts with `uic` or finds its operating point with
`.options rshunt=1e9`. Figure: mmd_divides (mmd bench).

## DTC (`dtc`)

`dtc` charges a node x through a PMOS switch and a 1.1 kΩ resistor. The node carries a fixed
128 fF and nine binary switched capacitors (LSB 1 fF), each from x to a bottom plate that an
NMOS switch holds at vss when its bit is set. A 24-fin restoring inverter and an output inverter
follow. The delay to the restoring inverter's threshold is R·(C0 + code·Clsb)·ln(vdd/(vdd − Vm)),
linear in the code. The resistor makes the delay follow rfac·cfac, as the pulse width does,
rather than the PMOS drive, which moves 2.7× from ss to ff.

- x idles low, so an off capacitor's plate rises with x and returns, and its RVT switch never
  conducts. The delay has no memory of past codes, and a code moved while `in` is low cannot
  make an edge.
- Each capacitor is drawn so that its on-off step C²/(C + Cp), with the plate's wire load and
  switch, is exactly 2^k fF at the nominal wire load. Doubling that load shifts every bit's step
  by about 0.1 fF, so the DTC moves most of all blocks at wires = 2 (datasheet,
  [Wire loads](../README.md#wire-loads)).
- The fixed 128 fF narrows the span of x's slope from 25:1 to 5:1, so the restoring inverter's
  delay bends little over the codes, and the switches' RC lag (about 12 ps) cancels most of the
  rest. Over all 512 codes the INL about the best-fit line is 0.43 ps at tt, 0.39 ps at ff and
  0.45 ps at ss (`bench/check_dtc.py --inl`, nominal devices, first release).

**Under mismatch.** The dtc bench gives every device of `pulse` and `dtc` its own threshold
offset (`delvtrand`, σ = 15 mV/√(nfin·L/Lmin)) and runs the nominal copy and 16 fixed seeds side
by side in one transient, each from its own pair of the kit's reference inverters, as in the
loop. dref drives the five gates it drives in the loop, those of the PFD's ref input and the
BBPD's clock; the codes come from the logic's launch time through 1 kΩ. ngspice needs a 2 ps
step with the kit's devices, so all 512 codes a seed would take about 2.45 CPU-h a corner (three
ways to cut it are recorded in the failure notes; pending `dtc_codes`). The bench therefore
measures 20 codes a seed (each bit alone, the carries into bits 7 and 8, both ends and a spread)
and fits each seed's 512-entry table to them, as each bit's weight and a bow in the code. It
prints the shortest range, the largest INL after gain trim (about the table's best-fit line) and
the largest INL fundamental over the codes one 6.0 GHz period spans, which the near-integer spur
words sweep (DR-13), each with its seed. In the clean-clone rehearsal of CI the worst seed's
range is 503.7, 806.4 and 304.2 ps and its INL 0.56, 0.53 and 0.48 ps at tt, ss and ff (the
nominal copy's 0.53, 0.45 and 0.42 ps), and the fundamental is at most 0.13 ps.

`make dtc-sweep` checks the fit against all 512 codes at tt
([doc/runs/dtc_sweep_tt.txt](runs/dtc_sweep_tt.txt)): the fitted tables read the INL 0.05 to
0.06 ps high (0.534 against 0.481 ps for the nominal copy, 0.557 against 0.495 ps for seed 2),
the fundamental within 0.004 ps, and miss no code by more than 0.09 ps. `make dtc-spur` runs the
model's spur words at tt with the table of the dtc bench's worst-INL seed there, seed 14
([doc/runs/dtc_spur_tt.txt](runs/dtc_spur_tt.txt)): the worst spur is −37.5 dBc at
23 + 255/256, against −44.6 dBc at tt with the model's own nominal table in the clean-clone
rehearsal of CI. That is within the −28 dBc limit and the plan's −36 dBc; which part of the
seed's table sets the 7.1 dB was not analysed. `make dtc-off` runs the transistor loop at tt
with the code held at 0 against the DTC on (DR-1, [doc/runs/dtc_off_tt.txt](runs/dtc_off_tt.txt)).

## Phase detector (`pfd`)

A tri-state detector of two dynamic flip-flops set by the rising edges of dref and div. When
both outputs are high, a NOR and two slow inverters reset them; the delay keeps the shortest
pulse longer than the pump's switch turn-on, so there is no dead zone. On the up side upb falls
before up rises, and on the down side dn rises before dnb falls, so both of the pump's switch
pairs make before they break and its current sources' drains never float. The extra inverter
on dn delays both of its edges equally and does not move the lock point.

## Charge pump (`cp`)

The pump steers a source and a sink between vctrl and a dummy node that a 5-transistor
amplifier holds at vctrl through the sink's gate, so up and down match over the window and the
current sources see the same drain voltage on either side of their switches. Its unit comes from
`vbc` through a local 100 kΩ, 1 pF filter, mirrored ×6: Icp is about 134 µA at the park at tt.
The trim (6 bits, offset binary, ±0.3 % of Icp, DR-3) is a constant sink against a binary PMOS
array whose sources are the trim lines. Preset turns the pump off and drives vctrl to about
vdd/2 through a switched divider. The pump has no enable of its own.

| Pump check (run as `KREST_CORNER=c python3 bench/check_pump.py`) | tt | ss | ff |
|---|---|---|---|
| up/down at vdd/2, 25 µA unit (µA) | 142.6 / 144.7 | 133.5 / 135.0 | 148.8 / 149.4 |
| mismatch at 0.20 V, vdd/2, vdd − 0.20 V (%) | −1.25, −1.46, −0.82 | −1.09, −1.11, −0.86 | −1.04, −0.40, +0.11 |
| settling cycles at those points | 120, 80, 80 | 240, 80, 120 | 80, 80, 80 |
| trim LSB (nA) | 14.3 | 15.0 | 14.3 |

Before each point the check settles the pump's dummy loop by chained 40-cycle runs until no
node of the loop moves by 0.1 mV in one. At ss and 0.20 V that takes 240 cycles: the loop's
amplifier has little headroom there, and a single 40-cycle run left the mismatch at +0.15 %.
The check feeds a 25 µA unit; in the loop the unit is vbc's 23.3 µA at tt, 26.7 µA at ss and
20.2 µA at ff.

## Loop filter (`lpf`)

R1 = 710 Ω in series with C1 = 270 pF, and C2 = 16.9 pF in shunt, sized from the measured Kv/f
at the window's centre and Icp: f_c = Icp·R·(Kv/f)·f_ref/2π ≈ 3.1 MHz, the zero at f_c/4 and
C1/C2 = 16. The model bench measures the final bandwidth and phase margin at every corner
(rows bandwidth, phase_margin; loopgain_bandwidth and loopgain_margin from the loopgain bench).
C1 is 24 % of the area estimate.

## Bang-bang flop (`bbpd`)

q = 1 when div's rising edge came before dref's. A symmetric arbiter of two cross-coupled NAND2
gates is followed by a gated latch, so both inputs see the same circuit and the threshold sits
at zero skew by construction; only device mismatch offsets it. Between the arbiter and the
latch's write stacks, a filter (an inverter a side, its PMOS sourced from the other arbiter
output) holds both stacks off until the arbiter has decided, so the latch's write cannot kick
back into an undecided arbiter and the flop keeps no memory of its last decision. The latch is
written only while both inputs are high, so the loser's fall cannot rewrite it. An edge pair
with no overlap, which happens only during acquisition, writes nothing. Its block check
(`KREST_CORNER=C python3 bench/check_bbpd.py`, commit 8144749) decides all 23 skews right at tt,
ss and ff, down to ±0.05 ps, alternating and after ±2 ps of the same sign; the longest decision
is 94.6, 128.7 and 70.8 ps, and the power 0.30, 0.26 and 0.36 µW.

## Output buffer (`outbuf`)

`outbuf` restores the ring's tap edge through three DC-coupled inverters tapering up by about 3
each to the fixed 32-fin spine driver, which drives 100 fF. The spine driver's PMOS is weaker
than its NMOS, so alone it would leave clk_out at about 44 % duty; the last two stages pre-skew
the edge to compensate.

The `outbuf` bench (`bench/outbuf.sp`, row `outbuf_duty`) feeds a ring-node ramp at 7 GHz, each
edge a third of the period, to a copy of the ring's tap inverter, which also drives the MMD's
first cell as in the ring, and measures clk_out over the last 20 of 41 cycles.
`signoff sim signoff/krest.toml outbuf --corner tt,ss,ff` gives:

| Corner | duty −40 °C (%) | duty 125 °C (%) | outbuf power −40 / 125 °C (µW) |
|---|---|---|---|
| tt | 49.95 | 48.99 | 23.8 / 24.2 |
| ss | 48.92 | 48.40 | 18.1 / 18.6 |
| ff | 51.56 | 51.80 | 31.7 / 32.3 |
| ss, rfac = cfac = 0.8 | 51.02 | 50.86 | 18.8 / 19.1 |

The last line is `--corner ss --at rfac=0.8 --at cfac=0.8`, and ff at 125 °C and 0.665 V with
rfac = cfac = 0.8 gives 51.77 %. The first release's block check fed outbuf an ideal 18 ps edge
with no tap inverter and read 55.7 % at ss; through the tap inverter the pre-skew fits every
corner. clk_out's duty follows the ring node's: at ss −40 °C it moves 3.6 times as far as its
input's ([doc/runs/crossing_ss_cold.txt](runs/crossing_ss_cold.txt)). A duty loop on a 1/16
replica of the spine driver held 50.4 to 53.9 % for a ring node high 45 to 55 % of the period,
but it was not kept for this release (see the failure notes).

## Clock-spine driver (`spine_drv`)

`spine_drv` is the die's clock-spine driver, the load KREST drives (32 fins into 100 fF). It is
fixed and not tuned.

## Logic (`rtl/`)

The logic runs on the 250 MHz reference. It holds the fractional accumulator and the DTC code,
and closes four slow loops around the analog blocks: band search, the pump's offset trim,
sign-LMS calibration of the DTC gain and lock detection, all started and watched by the
sequencer `seq`, the spread-spectrum ramp `ssc` and, in locked operation, the supply
calibration `supply_cal`. Each module is one synthesisable SystemVerilog file: `krest_logic`
(the top), `regs`, `seq`, `band_search`, `div_count`, `lock_det`, `offset`, `lms`, `acc`,
`dtc_code`, `ssc` and `supply_cal`.

**DTC code and its timing.** The DTC sits on the reference and can only delay it, so the code
is d = round((1 − r)·g), saturating at 511 (DR-1), where r is the accumulator's residue and g
the DTC's codes per VCO period. The divider edge that ends a cycle governed by a carry is early
by r·Tvco, r being the sum of the same addition; delaying the reference edge that meets it by
(1 − r)·Tvco makes the phase detector see the same error every cycle. p = N − 16 + c launches on
the falling edge after the addition and is latched by the divider on its own next edge; d is
registered a cycle later and launches on the following falling edge, so it is stable through
the DTC's transit after the reference edge that meets that divider edge. Both words move 2 ns
after a reference edge, while the pulse-fed DTC is quiet (DR-4).

**Band search.** The divider's edges are counted in the div domain by a 12-bit counter with a
Gray-coded copy, synchronised into clk. With vctrl preset, four binary steps each wait 8 cycles
and count over 64 cycles; then both bands that bracket the result are counted over 256 cycles
and the nearer is kept (DR-6). The fourth step's band brackets the result whichever way its
64-cycle count decides, so its count runs on to 256 cycles as one of the pair, and only the
other band waits and counts anew. The search takes 746 cycles (2.98 µs), within its 3 µs share
of the plan's budget; each band still waits 8 cycles after its switch.

**Lock detection.** Windows of 256 cycles; a window is exact when it holds 256 divider edges.
From calibrate on, lock rises at the end of an exact window in which bb was 1 in 32 to 224 of
the cycles, and falls on a window that is not exact. Lock is counted, not read from bb runs
(DR-3).

**Offset loop.** `offset` integrates bb: a div edge early (bb = 1) counts down, and when the
count reaches the integrator length trim steps by one and the count clears, so the pump's
smaller current slows the ring. The length starts at 8 and doubles at each change of direction
up to 64; it stays at 64 in locked operation, where the loop keeps running (DR-3, DR-23).

**Sign-LMS.** Each update moves g by one step, up when bb equals the sign of the residue (taken
about the mean of the residues the word visits), down otherwise: with g too small, high residues
see div early. bb of a reference edge belongs to the code computed two cycles earlier, and the
LMS delays the residue to meet it. The step is 128 >> (MU + 2·gear) LSBs of g. Updates are
summed in blocks that span whole residue patterns, so a steady bb from an untrimmed offset adds
nothing; a change of the blocks' sign raises the gear, and the second at gear 3 marks
convergence. cal_fail rises when an update would take g above 511 codes (the DTC's range is
short of a period) or below 0. Integer words and words within 1/64 of an integer calibrate at
F = 16384 or 49152 with the same N, then g is scaled by the period ratio,
g·(N·2^16 + F_cal)/(N·2^16 + F), and held (second review, case 1; DR-10, DR-26). Under SSC the
tracking LMS runs at every word, its sign taken about ½, since the swept residues no longer step
by F's lowest set bit.

**Spread spectrum.** `ssc` carries the ramp R in units of 2^-24 of a ring period (8 bits below
F's LSB), and `acc` sums the word {N, F, 8'h00} − R with its borrow into N: p = N − 16 + carry −
borrow, and the residue's top 16 bits go to the DTC code and the LMS. The step per cycle,
round(W·2^8·depth/4000) with W = N·2^16 + F, is round(W/3125) at 0.5 % and round(W/6250) at
0.25 %, worked out as W·K/2^34 or /2^35 with K = ⌈2^34/3125⌉ by a 21-cycle shift-and-add on
every write of SSC or the word; over N = 16 … 28 it rounds the depth by under 0.001 %. A type-2
loop follows a frequency ramp with a constant PFD error that flips at each turn (DR-30), so
`offset` adds a slope term s: a second integrator of bb taken against the ramp's direction,
128 bb a step, and the trim applied is base + s in the down half and base − s in the up half.
s clears when SSC is off; with SSC off the trim is the base alone. It holds the trim 18 or more
codes from its rails (`ssc_trim_rail`).

**Supply calibration.** `supply_cal` finds the split's code `sc` in the background, from
cal_done on, while the loop is locked; it holds the code while lock is low, through band search
and the settling wait, and whenever hold or preset is high. The sign of the correlation between
the supply's ripple and the phase error is the sign of the ring's residual pushing at any corner
and temperature, so a sign-sign LMS on the supply sense bit and the BBPD bit drives the code to
where the supply no longer moves the phase. The regressor is the gradient of the phase error with
respect to the code, not the sense bit itself (DR-44). The code acts through the split, whose
transfer from vdd to the gates is a high-pass at the gate filter's pole, and through the loop,
whose phase error is E(s)/s times the ring's frequency error. Near the pole the split also
leaves a quadrature pushing of about P0·fp/f that no code can cancel, and a regressor in phase
with the supply steers the code to a rail against it. So the sense bit (±1) passes through a
replica of the gate filter's high-pass (a first-order section of 2^-12 a cycle, 9.7 kHz) and a
digital copy of E(s)/s, x' = u − x/16 − i/256 and i' = x (4.6 MHz, 48°, against the loop's 5.1
to 5.2 MHz at tt). For a first-order high-pass h, Re(h) = |h|², so the correlation of that
gradient with the phase error is zero exactly where the pushing above the pole is zero, whatever
the supply's spectrum; the quadrature part drops out. The same high-pass of 2^-10 (39 kHz) is
taken on the regressor and on the bb bit, both multi-bit, before their product, so the slow
band, where a small error in the replica's pole would weigh most, drops out, and both keep the
same phase. The only nonlinear steps are the two bits themselves: the sign of a filtered signal
would bend its phase (a sinusoid's sense bit is a square wave whose harmonics pass E(s)/s at
equal weight).

The products are summed over a block of 4096 cycles (16.4 µs, SCAL's block field), together
with their magnitudes. At the block's end the code steps by one against the sum's sign when the
sum passes the threshold, 16 times Σ|p|/√L (SCAL's threshold field): on a quiet supply the block
sums spread by 3.8 Σ|p|/√L, since bb and the regressor are each correlated over tens of cycles,
so the threshold sits at 4.2 σ. A look at a quarter of the block at the same odds lets a code far
from its zero step every 4.1 µs. A block in which the sense bit is one-sided (fewer than an
eighth of its cycles on one side: a supply step, or a sense offset, not ripple) is discarded.
The filters start from rest and settle for 8192 cycles whenever the calibration starts. A
positive sum (the ring still speeds up with vdd) steps the code down; the DTC's LMS reads the
same bb with its own sign and step, and the two work at rates and bands far apart.

The code's figures come from the real logic in Icarus around a reference-rate phase model of
the loop (`model/supply_cal.py`, `model/supply_cal_tb.sv`). Each reference cycle the model takes
the supply, the ring's relative frequency error P0·lp(v) + (a + b·sc)·(v − lp(v)) with lp the
split's pole, a type-2 loop x' = T·y − 0.087·x − 0.005·i (5.65 MHz, 56°), the loop's own time
error at the phase detector (1 ps rms through the same loop) and the flop's white 0.3 ps into
bb, and the sense as the sign of vdd against its 3.2 kHz average with 0.1 mV rms of input
noise. The supply bench's post runs it at each of its six points on the pushing it has just
measured at its two codes (P0, a, b and fp from `SplitLine`), so no supply deck runs twice.

The cases are the rows of the specification's "Beyond this release": from codes 0 and 31,
1 mV rms of white noise and 1 mV tones at 30 kHz, 100 kHz, 300 kHz, 1 MHz and 10 MHz for 1 ms
(`supply_cal_code`); from ten codes off the zero's nearest code, clipped to the range, a quiet
supply for 50 µs and then 1 mV rms of white noise (`supply_cal_rewake`, timed from the ripple's
return); steps of ±10 and ±30 mV on a quiet supply at the converged code, 300 µs after each
(`supply_cal_steps`); and 1 ms of a quiet supply, the sense's own noise alone
(`supply_cal_quiet`). In the rehearsal on commit 302715f the code ends within one code of the
zero's nearest code under white noise and the tones from 300 kHz up at all six points, returns
from ten codes off in 40 to 61 µs, and neither a step nor a quiet supply moves it. It does
not follow a 30 kHz tone within 1 ms (from either end it hardly moves) and ends one to four codes
off under 100 kHz, so `supply_cal_code` stays on the pending list with those figures: the loop
passes a 30 kHz residue into the phase error by E ≈ (f/f_n)², about 0.04 ps for one code's
pushing against the loop's own 1 ps at the phase detector, and 1 ms of correlation stays within
its random walk. A supply ripple that low costs little jitter for the same reason.

On a quiet supply the sense's own noise makes the regressor random, and the block sums a random
walk with the spread above. At 4.2 σ each look passes the threshold with odds of about 2.7·10⁻⁵,
and with two looks a block and 61 blocks a millisecond the code takes a random step about 3 times
a second, a random walk of about √(3·t) codes; when the ripple returns, `supply_cal_rewake`
bounds the catch-up. A threshold of 20 (5.3 σ) would hold the code for minutes at the cost of a
wider dead band near the zero.

![Supply calibration: the split's code against time from cal_done under 1 mV rms of white noise and a 1 mV tone at 100 kHz, from both ends of the range, tt −40 °C (model around the logic, supply bench)](img/supply_cal_tt.png)

**Checks.** The reset test (`tests/test_reset.py`, Icarus) samples every output every 250 ps
from reset through 2000 cycles after a second, mid-run reset with the clock, div, bb and the
register port running: no sample is x or z. Yosys (`read_slang rtl/*.sv; synth -top
krest_logic`) maps the logic with no latch, and Verilator's lint is clean.

### Logic layout (`flow/`)

With the supply calibration the logic grows: the flow bench (`signoff sim signoff/krest.toml flow` on the tree of commit 9690af6, and the same figures in the clean-clone rehearsal on commit 302715f) gives a die of 3,654 µm² at 43.2 % utilisation, setup slack 254.8 ps and hold slack 19.7 ps at the slow and fast corners, no DRC violation and 0.808 mW at tt (0.449 mW before); the calibration's sums and filters toggle every cycle in locked operation. Its first datapath, with the product and the sums in one cycle, missed setup by 543 ps; the product and the comparison now each take a register stage. The figures below are of the logic before the calibration.

The logic is placed and routed by the kit's stock OpenROAD flow (ORFS, platform asap7, RVT
cells), run by `flow/flow.sh` as the `flow` bench. Synthesis maps to the slow corner's
libraries, and timing repair works at the slow and fast corners together. The routed block has
611 flip-flops and 612 tie cells of their unused set pins (6,911 instances in the flow's count,
fill and tap cells included), on a die 46.5 µm square at 43.6 % utilisation. The pins of the
loop's nets face the analog top on the left edge, and the register port and status face the die
on the right (`flow/pins.tcl`).

The constraints (`flow/krest_logic.sdc`, in ps and fF) follow the analog blocks' timing:

| Path | Constraint | Why |
|---|---|---|
| clk | 4000 ps, 20 ps uncertainty | the 250 MHz reference |
| div | 1250 ps | the divider clocks the Gray counter at up to 0.8 GHz while band search runs the ring fastest |
| Gray count, div to clk | at most 1000 ps, no hold check | every bit must arrive within one div period |
| rst_n, bb | false paths | asynchronous, synchronised inside |
| p, d (falling-edge launch) | land 1.8 ns after the reference edge at the earliest, 300 ps before the next at the latest | the MMD latches p on div's edge and the DTC transits until 1.8 ns; both must be quiet across those |
| register port | 30 % of the cycle on each side | the die's register bus |
| b, trim, preset, bfast, hold, status | settle within the cycle, 800 ps before its end | static controls |

The flow runs in two steps. After clock-tree synthesis, `flow/report.tcl` times the block at
the slow and fast corners with the platform's wire RC on the placement and the same derate, and
prints `cts_setup_slack_ps`. A block with negative setup slack there is not routed: that slack
stands as `setup_slack_ps`, and the hold, design-rule and power figures are not printed, so
their rows fail as unmeasured. This takes about 3 CPU-min where the routed flow takes about 20,
which is what the layout fault `pd_window_absolute` needs. Otherwise the flow routes, and
`flow/report.tcl` times the routed block with its extracted parasitics, one corner loaded at a
time, with a 5 % derate (early 0.95, late 1.05), and reports power at the typical corner. The
power uses switching activity from a simulation of the routed netlist itself: the loop model
closes around `6_final.v` with the kit's cell models, cold-starts at 6.0625 GHz and dumps 407
reference cycles of locked operation (`flow/activity.py`). The same run checks that the netlist
locks and calibrates at the same times as the RTL. The cell models have no delays, so glitches
are not counted and the combinational share is a lower bound.

| Figure | Value | Limit | Row | Run |
|---|---|---|---|---|
| setup slack, slow corner (SS, 0.63 V, 100 °C) | 316.9 ps | ≥ 0 | logic_setup | flow bench |
| setup slack, fast corner (FF, 0.77 V, 25 °C) | 553.4 ps | ≥ 0 | logic_setup | flow bench |
| hold slack, slow corner | 66 ps | ≥ 0 | logic_hold | flow bench |
| hold slack, fast corner | 20 ps | ≥ 0 | logic_hold | flow bench |
| design-rule violations after routing | 0 | ≤ 0 | logic_drc | flow bench |
| power at tt (TT, 0.7 V), locked at 6.0625 GHz | 0.449 mW | stretch | logic_power | flow bench |

These figures come from the clean-clone rehearsal of `.ci/run` on commit 29d83eb, with the
spread-spectrum logic, where the flow bench took 19.3 CPU-min (40.6 on edf50fa on a slower
machine). The slack after clock-tree synthesis there was 296.5 ps at the slow corner and
540.5 ps at the fast one. The worst setup path in the rehearsal on eb48c49 ran from bfast,
launched on the falling edge, to the register port's rdata. The worst hold path ends at the
sequencer's hold flop at the fast corner, repaired to a 30 ps margin before the derate.
Vectorless activity (0.1 a cycle at the inputs, propagated) gives 3.7 mW for the same block,
nearly all in the adders; the simulated figure replaces it. With the loop's 11.7 mW at tt the
goal total_power_mw is 12.2 mW, within 32 mW (rehearsal on edf50fa). The flow bench uses 2
threads: with 4 its run took 1079 CPU-s in a `signoff run --release` on commit 504ed3d and 1143
in `signoff sim signoff/krest.toml flow --corner tt` on f1bfdc2, against 890 to 1014 with 2, on
an earlier machine.

What the flow does not check:

- The design-rule count is the detailed router's, over the routing layers and the cells' pins.
  KLayout's asap7 deck is not run: it had not finished its front-end rules after 5.5 CPU-min on
  this block. The cells' own front-end layers are the kit's, unchanged.
- `make lvs` is not run, because it fails as installed. It would have compared the layout
  extracted from the GDS with the flow's netlist, device by device and net by net, and found an
  open or a short introduced by routing, fill or the GDS merge. The router reports shorts as
  violations, and the flow stops if any net is left unrouted; nothing here checks the merged
  GDS against the netlist.

![The logic after routing (flow bench)](img/logic_layout.png)

## Models

### Real-number models (`model/`)

The models describe the loop's analog blocks by their equations, one block a file, and
`krest_rnm` closes them around the real logic of `rtl/`. They run under Icarus with a 1 fs
resolution and are event-driven in the phase domain, so a 20 µs cold start takes about 1.5
CPU-s:

| Model | Equations and behaviour |
|---|---|
| `vco` | f = f_band(vctrl)·(1 + s·(m − 1))·(1 + k_T·(T − T0)); f_band is the band's tuning table, m the main current over its parked value, which settles to 1 + track with the bias filter's time constant (fast while `bfast` is high); the phase is integrated in closed form between events |
| `track` | d(track)/dt = k·(vctrl − vdd/2), clamped to its span; with hold high it returns to park |
| `lpf` | the filter's state updated exactly at each change of the pump current; preset pins vctrl and C1 at vdd/2 |
| `pfd_cp` | tri-state PFD with its reset delay; up and down currents, trim and leakage, all following m |
| `mmd` | div rises a delay after the ring completes 16 + p cycles, found by Newton's method on the closed-form phase; p latched on div |
| `dtc` | dref rises the table's delay for the code after the reference edge |
| `bbpd` | bb = 1 when div rose at least the offset before dref |

`krest_rnm` counts as failures any unknown logic output after reset, vctrl outside the rails,
and, once lock and cal_done are high in a steady case, either falling, vctrl leaving
0.20 … vdd − 0.20 V or the code saturating without cal_fail. `model/params_nominal.svh` holds
every parameter at the plan's design targets, used by the logic bench; the model bench writes
the same names measured at its corner. `tests/test_rnm.py` checks the model on a 100 ps phase
step: its response lies within 2.7 ps of a continuous-time linear loop with the same Icp, R,
C1, C2 and Kv/f over 1 µs.

### Loop model and noise budget

The figures that no transistor run can reach, cold-start lock, spurs after calibration, the
bandwidth and phase margin at every planned frequency, and integrated jitter, come from the
`model` bench. At its corner it measures every block through the corner's netlist, writes the
measurements as a parameter file of the real-number model, runs the model around the real
logic, and adds the noise budget of `model/budget.py`.

| Block | Measured by the model bench | Model parameter |
|---|---|---|
| ring, vco_bias, bias | all 16 bands at mid-window and four bands at seven points from 0 to vdd, track parked | tuning table `vco_f_hz` |
| ring over temperature | the band nearest 6.0625 GHz at −40 °C, the corner and 125 °C | `vco_temp_coef` |
| vco_bias, track | the pump's reference over vtr; the track's centre, span and gain | `track_*`, `vco_main_share` |
| pfd, cp | up and down currents and the reset width at vdd/2, leakage, trim span, scaled to vbc's current | `cp_*`, `pfd_reset_delay_s` |
| lpf | R, C1, C2 from the netlist at the corner's spread | `lpf_*` |
| mmd | ck edge to div edge at 6.0625 GHz | `mmd_delay_s` |
| pulse, dtc | 18 codes in one transient, the 512-entry table from each bit's weight and a cubic bow | `dtc_delay_s` |
| bbpd | the last four skews of the block check, down to 0.05 ps: every decision right, the longest decision time | `bbpd_offset_s`, `bbpd_delay_s` |

The linear loop is G(s) = Icp·Z(s)·(Kv/f)·f_ref/s · e^(−sτ)/(1 + s/ω_fine), with
Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRCs)), Cs = C1·C2/(C1 + C2). τ is the divider's delay plus
half a reference period, and ω_fine the fine path's pole. Each planned frequency is evaluated at
the lock point the model's own cold start reaches, with Kv/f measured there on the transistor
ring. The bandwidth is the closed loop's −3 dB frequency and the phase margin 180° plus the
phase of G where |G| = 1.

The noise budget shapes each source to the output and integrates from 10 kHz to 100 MHz at
6.0625 GHz. The ring-side sources pass 1/(1 + G), the reference-side ones G/(1 + G):

| Source | Input |
|---|---|
| ring | L(f) of the ISF estimate below, recomputed at the corner |
| bias | `.noise` of a stage's starver current from bias, vco_bias (filter resistors included) and track, times f_out·d ln f/d ln I |
| r | the filter resistor's 4kTR divided onto vctrl |
| pump | `.noise` of the pump's output current, on for the reset width each cycle, off otherwise |
| dtc | rounding of (1 − r)·g, the table's nonlinearity, and the DTC's thermal jitter scaled from the ring |
| divider | the divider's thermal jitter scaled from the ring |
| offset | the offset loop's trim toggling between two codes |
| lms | the wander of the live g after cal_done |

Every jitter figure is the model's loop applied to ISF estimates and `.noise` spectra: none is
a measured random jitter. The datasheet's phase-noise plot is drawn by `model/budget.py` from
the budget inputs that the model bench at tt writes into its run folder.

**Supply line.** The model bench makes the datasheet's supply line from two short runs at the
corner (`model/budget.py`, classes `SplitLine` and `Supply`). The supply deck runs its step at
the reset code and at a second code, so the pushing above the gate filter's pole is a line in the
code, P_hf(c) = a + b·c, and the line's zero, rounded, is the code the calibration reaches; the
jitter is taken there. Its `.ac` at both codes gives the split's transfer m(f) to the main gates
with its phase, fitted as m_lf + (m_hf − m_lf)·h(f), h = (jf/fp)/(1 + jf/fp), below 1 MHz, and the
split's gain G = ΔP_hf/Δm_hf between the codes. The pushing below the pole is measured, not
−1/vdd: P0 = P_hf(c1) − G·(m_hf − m_lf), −2.84 to +0.28 /V over the six points (the ss 125 °C
point's bias has a DC transfer of its own from vdd, m_lf about +0.15). The ring moves by
k(f, c) = P0 + (P_hf(c) − P0)·h(f), whose quadrature part near fp no code cancels, so at the
calibrated code the line keeps about −j·P0·fp/f. The paths
deck gives the delay per mV of the reference path (pulse and DTC at mid code) and of the divider
path (ck to div). The ring's part passes the loop's high-pass, and the two paths' difference
passes its low-pass; the three are correlated, so they add as phasors. A sinusoid near the
loop's bandwidth costs the most, because the loop neither tracks nor filters the ring's pushing
there. `make supply-tones` at tt (commit a3b3cf0,
[doc/runs/supply_tones_tt.txt](runs/supply_tones_tt.txt)) gives −0.071, −0.067, −0.065 and
−0.064 /V at 1, 3, 10 and 30 MHz against −0.053 … −0.058 /V from the step and the `.ac`.

**SSC runs.** The model runs SSC at every corner at 5.0, 6.0625 and 7.0 GHz: locked, a period
unspread, then SSC enabled for 2.25 periods, disabled, and the ramp's return to the word. The
depth is read through a 64-cycle (256 ns) frequency gate, which rounds each turn by at most half
a gate, so 0.5 % reads 0.494 … 0.496 %. The jitter is 10 kHz … 100 MHz of the output phase less
the phase the swept word adds, three reference cycles earlier (the logic's latency, searched
over 0 … 4 cycles and the same at every run). The spread is flat over 30 MHz, so 1 MHz holds
about 1/30 of the power (14.8 dB); the 5 GHz word's narrower spread gives the least reduction.

### Phase noise of the ring (ISF estimate)

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
ring's phase noise is an estimate by the Hajimiri–Lee impulse sensitivity function (ISF) method
("VCO Phase Noise", ECEN620 Lecture 16, Texas A&M). The isf bench runs the ring at 6.0625 GHz
biased as in the loop (the switched-capacitor `bias`, `vco_bias`, `track` with hold high), with
trap integration at 200 steps a cycle.

- **ISF.** Each ring node is kicked at 64 phases of the cycle, and each starved inner node at
  16, by 3 ps current pulses of 1 % of q_max, 32 kicks a transient with alternating signs, two
  cycles apart. The first transient kicks the first node at every other phase (every fourth in
  the model bench, which leaves out the half-charge check), four cycles apart, and looks for a
  slow mode; with one, every run keeps four cycles and fits it out. The phase shift of each
  kick comes from the edge times against a run without kicks: Δφ = Γ(x)·Δq/q_max. Every run
  repeats the first node at half the charge, and Γ must agree within 5 % of Γrms; it agrees
  within 0.5 to 0.6 %.
- **Device noise.** At each of the 64 phases, each ring transistor is held at its terminal
  voltages of the unkicked run and `.noise` of its drain current (sparse solver) is fitted to
  S(f) = W + K/f. Its ISF is Γ(drain) − Γ(source).
- **Combination.** L(Δf) = a_w/Δf² + a_f/Δf³, with a_w = Σ⟨Γ²·W⟩/(2·q_max²·(2π)²) and
  a_f = Σ⟨Γ·√K⟩²/(2·q_max²·(2π)²); the 1/f³ corner is a_f/a_w, and
  FoM = L(1 MHz) − 20·log10(f0/1 MHz) + 10·log10(P/1 mW) with P the ring's own power.

The three ring nodes agree within 0.002 in |Γdc|/Γrms at every corner. Γdc is negative: a node
is more sensitive while it falls than while it rises. The main footers carry the largest share
of both noise terms. The bias chain's noise reaches the ring through the starvers' gates and is
left to the budget's bias line.

## Benches

`signoff run signoff/krest.toml` judges every row at the typical, slow and fast corners (tt
0.70 V 25 °C, ss 0.665 V 125 °C with R and C at 1.2×, ff 0.735 V −40 °C with R and C at 0.8×),
and the band and divider rows at −40 and 125 °C at each. Every bench runs ngspice on one thread
with fixed seeds and judges counts rather than seconds. Each bench measures what it needs in its
own run folder, and benches share no results (DR-42): the ring's ISF and device noise are run
by both the isf and the model bench, the tuning to a frequency by the isf, loop and loopgain
benches, and the pump's mean current at a vctrl by the model and loopgain benches, each in its
own folder. Each run folder lists its ngspice runs and their CPU seconds in `runs_cpu.txt`.

Every deck is a file in `bench/`. The block benches mmd, dtc_edge, bias_start, outbuf and supply
are decks that `signoff sim` runs as they stand, each with a post script where a figure needs
numpy (`bench/NAME_post.py`). The supply paths' deck (`bench/supply_paths.sp`: the pulse and DTC
at mid code and the MMD from an ideal clock under the supply bench's step) is not a bench of its
own, since no row reads it alone: the model bench runs it at every corner for its supply line and
prints its two figures (`ref_ps_per_mv`, `div_ps_per_mv`), and `make supply-jitter` runs it at
the six points. The band, isf, dtc, model, loop and loopgain benches
are Python drivers, for the searches, the ISF's kick placement, the DTC's mismatch seeds, the
model's fit and the co-simulation; they run their decks from `bench/` with `.param`s filled
(`bench/sim.py`), and write numbers, never deck text, for a deck to read (the ISF's kicks, the
DTC's bits and threshold shifts). The band bench stays a driver over its four decks: as one deck
its searches over supply and temperature would not converge or match (the benches as decks in
the failure notes). The kit's standard cells that the loop and DTC decks use are copied from the
kit into each run folder (`kit_cells.sp`).

| Bench | What it measures | Rows |
|---|---|---|
| `band` | the ring's frequency per band over the control window; the band held after lock with the track running, from both temperature ends, over −40 … 125 °C and ±5 % supply | range_low, range_high, band_overlap, band_hold |
| `isf` | the ring's ISF by charge kicks and its device noise along the cycle | isf_dc, ring_fom |
| `model` | the block fit and the real-number model: cold starts at 4.0, 5.0, 6.0625 and 7.0 GHz, the spur words from a cold g with the track held, SSC at 0.5 % at 5.0, 6.0625 and 7.0 GHz, the review cases, the noise budget | jitter, spur, lock_time, bandwidth, phase_margin, supply_jitter, the ssc rows and the review cases' rows |
| `loop` | the block fit, then the loop with the logic in it, from the measured state with dref's first edge 100 ps late, in the specification's two-run form (200 reference cycles of the transistor blocks around a behavioural ring and divider, then ten cycles of the whole transistor loop, dref late, early, and late again with SSC at 0.5 % stepping the word every cycle); the model's response to the same step | lock_typical, lock_transistors, power, model_match, the ssc_check rows |
| `logic` | the real logic around the models at nominal parameters, fourteen self-checking cases, four of them SSC's | logic, cal_short_flagged |
| `loopgain` | the linear loop at the band bench's lock points, at tt (the short bench of the loop filter's fault) | loopgain_bandwidth, loopgain_margin |
| `dtc` | the pulse and DTC under mismatch, driven as in the loop: the nominal copy and 16 fixed seeds in one transient of 20 codes, each seed's 512-entry table fitted to them | dtc_range, dtc_inl, dtc_fundamental, dtc_table_fit |
| `mmd`, `dtc_edge`, `bias_start` | decks (`bench/mmd.sp`, `bench/dtc_edge.sp`, `bench/bias_start.sp`): the design review's block cases | mmd_divides, dtc_one_edge, dtc_quiet_at_launch, bias_settle |
| `outbuf` | a deck (`bench/outbuf.sp`): clk_out's duty at 7 GHz through the ring's tap inverter | outbuf_duty |
| `supply` | a deck (`bench/supply.sp`): the ring and its bias with vctrl, vbr and vtr held, a 10 mV step on vdd at the reset code, then a 10 mV 100 MHz tone; the `.ac` from vdd to the ring's four gates; the step again without the tone at a second code guessed from the first pushing, and the code where the pushing crosses zero; its post script fits the tone | supply_pushing |
| `supply_step` | a deck (`bench/supply_step.sp`): the same ring and bias across the split's carry, code 15 to 16, with vctrl, vbr and vtr held | supply_cal_step |
| `supply_sense` | a deck (`bench/supply_sense.sp`): ten copies of the supply sense under the five seeds of `bench/supply_sense_shifts.sp`, half after a +1 mV and half after a −1 mV step on vdd | supply_sense_sign, supply_sense_power |
| `flow` | the logic through the stock OpenROAD flow: timed after the clock tree and routed only with positive setup slack there, then timed at the slow and fast corners with a 5 % derate, power at tt from simulated activity | logic_setup, logic_hold, logic_drc, logic_power |

### The transistor loop

The loop bench measures its start at its corner: band and vctrl from the band bench's tuning,
corrected until the ring, loaded as in the loop, runs within 5e-5 of 6.0625 GHz (three
corrections at most: the operating point places the ring's 300 pF gates only to reltol, so the
loaded ring scatters about 0.06 % from one vctrl to the next, and its last frequency over a
whole divider cycle is the start's); C1 and C2 at
vctrl; the switched-capacitor reference and the parked track at their operating points; g from
the DTC's delay per code; the logic written to `resume` with the track parked and the LMS
frozen. A probe slice finds div's first edge, and the reference is placed so that dref's first
edge comes 100 ps after it. ref_in comes through two of the kit's inverters, and the logic's
outputs drive the analog inputs through the kit's inverters sized as output cells.
`phase_err_ps` is the rms about its mean of the PFD time error (dref rising − div rising, one
value a reference cycle) over the last 0.3 µs; `settle_ns` is the time after which its 4-cycle
mean stays within 5 ps of its final mean; `step_err_pct` compares the transistors' and the
model's 4-cycle means cycle by cycle. For the model's run the bench fits only what a step from
lock reads: the start band's tuning as a line through the loaded ring's frequency at the start
vctrl with the measured Kv/f (as the settling run's ring has it), the pump at the start vctrl scaled to vbc's current, the filter, and the DTC
codes the word uses; the rest stays at the nominal parameters.

**The two-run form.** The whole transistor loop takes over 30 CPU-min at every corner in CI
(34.9 at tt in the clean-clone rehearsal of `.ci/run` on commit e7248d2, 34.4 at ss in an
earlier one; at ff it did not finish within 45 minutes with gear, and trap stops at 16 ns), so
the specification's two runs serve in its place, and the bench prints `two_run = 1`:

- The settling run keeps every transistor block of the loop but the ring, the divider and the
  output buffer. The ring becomes a phase integrator fitted at the corner (the loaded ring's
  frequency at the start vctrl and the measured Kv/f), and the divider a model that counts
  16 + p with p latched on div's edge, compiled into the logic's Icarus image
  (`bench/cosim/krest_settle.sv`), so that the deck holds one `d_cosim` instance. The bench
  checks that the ring's phase moves a whole 16 … 31 cycles from each div edge to the next
  (`settle_div_whole` of `settle_div_intervals`). The run takes the same 100 ps step for 200
  cycles, with a 4 ps maximum step (2.5 ps at ff, where trap stops on "timestep too small" at 4, 3.5
  and 3 ps), and gives `phase_err_ps`, `settle_ns` and `step_err_pct` at
  that corner.
- The transistor check runs ten reference cycles of the whole transistor loop from the same
  start, once with dref 20 ps late and once 20 ps early. It prints the divider intervals that
  counted 16 + p (`check_counted` of `check_intervals`, both runs), each run's first error and
  the mean of its last three, the gap between the two runs at both ends (`check_gap_first_ps`,
  `check_gap_last_ps`), the late run's vctrl move less the early run's (`check_dvctrl_mv`), and
  the late run's supply power over its last five cycles (`power_mw`; the row power holds tt
  only). The difference of the two runs is the loop's correction: what they share, the start's
  own settling and the integration's frequency error, drops out. (The loop bench's loaded-ring
  deck at ff, from `signoff sim signoff/krest.toml loop --corner ff` and rerun alone with each
  method, gives 6.0625 GHz with trap and 6.0420 GHz with gear.) The bench fails unless every
  interval counts right, the gap shrinks and vctrl moves down in the late run against the early
  one.
- The SSC check runs the late run again with SSC at 0.5 %, so that the word steps every
  reference cycle. The co-simulation wrapper writes SSC = 2 before CTRL and holds the lock
  detector's flag (its LOCK parameter, a `force` in the wrapper only), so that go, lock and
  cal_done, comes at resume; its set-up burst of 57 edges lets the step's multiply finish and
  the ramp run 24 steps before the reference. The bench reads p at each div edge and d at each
  reference edge on the transistor nets and compares them with the accumulator's for the word
  less the ramp (`meas.swept_codes`, the ramp from its step round(W/3125) = 509 and its first
  edge; `tests/test_ssc_check.py` holds the reference to sequences of known answer and to the
  wrapper's codes). It prints the intervals that did not count 16 + p
  (`ssc_check_bad_intervals`), the codes that are not the swept word's
  (`ssc_check_code_mismatch`), the cycles whose codes differ from the unswept word's
  (`ssc_check_swept_cycles`), and the PFD error less the late run's against the phase of the two
  runs' codes (the ideal profile T_vco·ΣR with their rounding) through the loop's measured step
  response (the late run less the early one), in 4-cycle means and DTC codes
  (`ssc_check_follow_codes`, at most half a code). Single cycles differ by 1 to 3 ps: the SSC
  run carries a cycle later than the late run, and the divider's edge comes 0.6 to 0.9 ps later
  after a count of 25 than of 24 (`notes/failures.md`). The ideal profile T_vco·ΣR adds 1.22 ps
  over the ten cycles; the swept word's first wrap in the run trades a count of 25 and a code
  near g for a code near 0 a cycle later, which the divider and the DTC take within the same
  cycle. The bench fails on any wrong count or code, on no swept cycle or on the trim moving.
  The SSC run starts the reference where the late run does (the late run's probe slice), and
  the bench runs both again with the reference half a step later and prints the largest
  change of the 4-cycle means (`ssc_check_scatter_codes`, row ssc_check_scatter, at most 0.1
  code): what the follow figure reads of the integration rather than of the loop. The means
  leave the codes' phase by 1.02 of ff's 0.61 ps code and 0.75 of tt's 1.01 ps code, a miss
  on the pending list (`ssc_check_follow`).
- The checks' time grid (DR-49). The transistor check's and the SSC check's runs and their
  probe slice take every step at 1 ps with the truncation bound off (`grid` in
  `bench/loop_tx.sp`), so that the steps after each of the reference's breakpoints fall the
  same way in every run that shares the reference. With the truncation error setting the step
  each run took its own steps at the ring's and the divider's edges (the charge tolerance
  chgtol, 1e-14 C, is about a hundred times a few-fin node's charge, so the bound holds
  loosely on the small devices): at ff the divider's delay after its last ck edge moved by up
  to 0.45 ps in some cycles with where the steps fell, and the SSC check's follow figure moved
  by 0.27 to 0.29 codes when the runs started a fraction of a step later (0.36 to 1.00 codes
  over earlier changes of the decks' time points). On the grid the scatter is 0.017 codes at
  ff and 0.006 at tt; a 0.5 ps grid gives the same follow figure within 0.003 codes at tt and
  0.11 at ff (0.91 against 1.02, with gear). With `signoff sim signoff/krest.toml loop` on
  commit 219cd78 the transistor check took 459 CPU-s at ff and 429 at tt (374 and 313 before),
  the SSC run 199 and 174 (227 and 176 with its own probe slice), and the two shifted runs 375
  and 340 (notes/failures.md).

**The whole transistor loop** at tt, 200 cycles with trap integration, runs outside CI as
`make loop-whole` ([doc/runs/loop_whole_tt.txt](runs/loop_whole_tt.txt)). On commit fb6c3eb it
settled in 436 ns to 0.86 ps rms about its mean, locked at 11.74 mW, in 28.8 CPU-min (run beside
the release's sign-off). The settling run uses trap at every corner (with gear at ff its time
step collapsed at div's edges). The transistor check at ff runs gear: with trap, Newton fails at
the bias block's enable node, which rests within 1 µV of vss, at some divider edges. A looser
voltage tolerance would move the tt figures, so it is not used (`notes/failures.md`; pending
`dr9`).

**Locked frequency and static offset (DR-28, DR-29).** `f_locked_ghz` averages div's edges over
the last whole number of the word's residue patterns in the window (2^16/gcd(F, 2^16) reference
cycles, 4 at 6.0625 GHz), so a fractional word reads its own frequency. A window cut inside a
pattern read 6.0609 GHz before. Read this way, the fb6c3eb waveform of `make loop-whole` gives
6.062551 GHz, and `tests/test_meas.py` checks the reader on a synthetic accumulator divider.

The whole transistor loop at tt ends its 200 cycles at +7.4 ps mean PFD error (`make
loop-whole` on fb6c3eb), but little of that is an offset of the pump. The off bits of the ring's
band bank leave their capacitors' plates floating. The bench starts them at vdd/2, far from
where they settle, so at a held vctrl the ring speeds up by about 5 MHz/µs while they settle (an
open-loop run of the loop-whole ring from the same start, 0.8 µs). The loop follows that drift
with vctrl falling 1.0 mV/µs, which needs about 7 to 8 ps of steady error. The pump's own static
offset is small. At the lock point the down current is 0.5 % above the up current, −0.26 ps over
the 49.6 ps reset overlap, and the trim DAC's zero code leaks 31 nA into vctrl, +0.86 ps, so
about +0.6 ps in all (the model bench's pump measurement at the lock vctrl, tt). The model's
pump carries this offset. The loop bench prints it as `static_offset_model_ps` and the model's
mean error over the transistors' window as `phase_err_mean_model_ps`, beside the transistors'
`phase_err_mean_ps`, and it prints `vctrl_slope_mv_us`, whose steady error is
−Ctot·slope·Tref/Icp. The offset loop takes the offset out after calibration. It moves the trim
one step per 64 bang-bang decisions until the mean error sits at the flop's threshold. In a
400-cycle settling run at tt (the loop bench's settling form run longer, not part of CI)
the error held +0.76 to +0.82 ps from 1.0 to 1.2 µs, and the trim had moved from 32 to 30 by
1.43 µs.

### The logic bench

Each case checks that lock and cal_done come and stay, that the frequency is within 20 ppm of
the word, that cal_fail stays low and vctrl ends inside the window, and that g ends within 3 %
of the DTC's true codes per period:

| Case | Word | What it adds |
|---|---|---|
| cold starts | 16, 20, 24 + 1/4, 28 | integer words calibrate at the quarter word and scale g (DR-10, DR-26); 6.0625 GHz calibrates from the reset g, 25 % high |
| band boundary | 24 + 18041/65536 | the target midway between two bands (DR-6) |
| new word, warm | 24.25, then 22.5 | the die warmed to 125 °C with the track moved, then a new word (DR-22) |
| loss of lock, warm | 24.25 | the same, then vctrl pulled low: lock falls and comes back (DR-22) |
| near-integer words | 24 + 1/1024, 23 + 255/256 | from a cold g 20 % high (second review, case 1) |
| short DTC range | 24.25 | a DTC step of 0.3 ps, 153 ps of range against a 165 ps period: cal_fail must rise |
| SSC refused | 16 + 1/16 at 0.5 %, code 3 | SSC stays off, ssc_refused set, lock and cal_done held (DR-27) |
| new word under SSC | 24.25, then 16.0625, then 28.0625 | 16.0625 refused and relocked; 28.0625 relocked and spread 0.50 % (DR-27) |
| SSC at F = 0 | 28, 20 | the quarter-word calibration, g within 3 % of true, then the ramp (DR-26) |
| SSC during calibration | 24.25 | SSC written in calibration starts at lock |

The reset test (`tests/test_reset.py`) fails on any unknown logic output after reset, and
`tests/test_rtl.py` closes the logic around a behavioural loop of its own.

### Crossings

`make crossings` runs every block's shortest bench once, outside CI, at the four crossings of
the ranges: ss at −40 °C and 0.665 V, ff at 125 °C and 0.665 V, ss with rfac = cfac = 0.8 and ff
with rfac = cfac = 1.2. The signoff benches are band, bias_start, mmd, dtc_edge, loopgain and
now outbuf, and the standalone checks are those of the pump and the bang-bang flop (the records
also hold the retired output-buffer check). Each crossing is one point: temperature, supply,
rfac and cfac are all set, so the rows that hold two temperatures at a corner hold the
crossing's one. The records are `doc/runs/crossing_*.txt`
([ss cold](runs/crossing_ss_cold.txt), [ff hot, low supply](runs/crossing_ff_hot_low_supply.txt),
[ss, low passives](runs/crossing_ss_passives_low.txt),
[ff, high passives](runs/crossing_ff_passives_high.txt)). Every signoff row is met at every
crossing. The closest are the loop's bandwidth and phase margin at ss with low passives,
3.79 MHz and 54.1°, and range_high at ss −40 °C, 7.58 GHz. Two standalone figures missed the
plan's targets in those records:

- clk_out's duty cycle at 7 GHz was 57.0 % at ss −40 °C and 55.0 % at ss with low passives, as
  it was 55.7 % at ss itself, from the retired check's ideal input edge. Through the ring's tap
  inverter the outbuf bench gives 48.92 % at ss −40 °C, 50.86 % at ss 125 °C with low passives
  and 51.77 % at ff 125 °C, 0.665 V with low passives (`signoff sim signoff/krest.toml outbuf`
  with the crossing's `--corner` and `--at` settings; see [Output buffer](#output-buffer-outbuf)).
  The ff −40 °C crossing with high passives was not run through it, and `make crossings` has not
  been run again since.
- Preset leaves vctrl 41 mV below vdd/2 at ss with low passives and 21 mV above it at ff with
  high passives, because the divider's resistors follow rfac and its switches the transistors.
  Band search and acquisition start from it. The model's cold starts run at the plain corners
  only, so no run here starts from these crossings' preset.

### Faults

Each fault is a patch applied to a copy of the project, and `signoff run` checks that it turns a
passing row into a failing one. The spread-spectrum fault is aimed at the logic bench, the
model's shortest SSC runs at nominal parameters: a fault on the model rows reruns the whole
model bench at three corners, about 70 CPU-min on this machine.

| Fault | The slip | Caught by |
|---|---|---|
| `dtc_code_sign` | the DTC code from the residue itself, round(r·g), the sign error of DR-1 | row logic (64 failures against 0 in the clean-clone rehearsal of `.ci/run` on commit 29d83eb) |
| `lpf_c2_large` | the loop filter's C2 at C1/4 instead of C1/16, its pole near the crossover | row loopgain_margin (39° against 60°) |
| `pulse_rc_long` | the one-shot's C1 at 1 pF instead of 100 fF, its RC a decade long: the DTC passes the whole high phase, the plain DTC of DR-4 | row dtc_quiet_at_launch (21 late cycles of 21 against 0, at tt, ss and ff) |
| `ssc_step_shift` | the SSC ramp's step for 0.5 % shifted by one bit too few, so the 0.5 % code spreads 1.0 % | row logic: the logic bench's depth cases read 1.000, 0.9997 and 1.000 % against 0.45 … 0.55 % (3 failures against 0), in the clean-clone rehearsal of `.ci/run` on commit edf50fa |
| `pd_window_absolute` | in the flow's constraints, the latest landing of p and d written as the time they must land by (3.7 ns) instead of the margin before the next reference edge (300 ps) | row logic_setup: −2089.0 ps after clock-tree synthesis, where the flow stops without routing (177.4 CPU-s), against 316.9 ps routed, in the clean-clone rehearsal of `.ci/run` on commit 29d83eb |

The figures of `pulse_rc_long` come from `signoff sim signoff/krest.toml dtc_edge --corner
tt,ss,ff -j 1` at commit 15dbd53, once on a copy with the patch applied and once without. With
the fault the DTC's latest output fall comes 2.09 to 2.20 ns after the reference edge, against
0.73 to 1.62 ns without it, and its edge count stays 0: only the new row sees it. The fault's
three runs take 1.85 CPU-min (cpu_s 34.7, 33.3 and 42.8 s at tt, ss and ff).

### Wire loads

The datasheet's wire-load table compares wires = 1 with every local wire load doubled
(`make wires2` on commit 730e4c0). The doubled load costs little where the nodes are large. The
ring's gain hardly moves: the band bench's Kv/f at the window's centre is 0.606 to 1.098 /V over
the corners and temperatures at wires = 2, as at wires = 1 within 0.3 %, so the loop needed no
re-centring, and no row misses at wires = 2. The loop bench's tt figures at wires = 1 come from
the two-run form and those at wires = 2 from the whole transistor loop, so their moves at tt
(lock_typical, model_match, power) mix the two runs. The DTC moves most. Its capacitors are
drawn so that each bit's on-off step is binary with the nominal load on its plate, and doubling
that load shifts every bit's step by about 0.1 fF. Its INL under mismatch rises to 1.02, 1.09
and 0.80 ps at tt, ss and ff (0.97, 1.02 and 0.77 ps for the nominal copy), within the 1.5 ps
limit but over the plan's 0.5 ps, and the model's worst spur rises to −40.1 dBc at tt and ss
and −44.4 dBc at ff.

In the doubled-load run the isf and model benches first stopped at ff: the operating point of
the bias chain and ring would not converge. That operating point now carries rshunt = 1e9, as
the loop deck does, and the ff figures of those two benches in the table come from their rerun
with it ([doc/runs/wires2.txt](runs/wires2.txt) names both runs). outbuf_duty was not run at
wires = 2.

<!-- wires:begin -->
<!-- Written by doc/table.py from a whole `signoff run` and doc/runs/wires2.txt. -->

Wires = 1: the clean-clone rehearsal of `.ci/run` on commit eb48c49, verdict PASS. Wires = 2: `make wires2` (signoff run signoff/krest.toml -D wires=2) on commit 730e4c0; verdict FAIL.

| Row | Limit | Wires = 1 (worst corner) | Margin | Wires = 2 (worst corner) | Margin | Moved |
|---|---|---|---|---|---|---|
| range_low | ≤ 4 GHz | 3.53 GHz (ff temp=125) | 0.4696 | 3.534 GHz (ff temp=125) | 0.4664 | -0.00323 |
| range_high | ≥ 7 GHz | 7.585 GHz (ss temp=-40) | 0.5846 | 7.58 GHz (ss temp=-40) | 0.5798 | -0.00471 |
| band_overlap | ≥ 20 % | 99.36 % (ss temp=-40) | 79.36 | 99.85 % (ss temp=-40) | 79.85 | +0.488 |
| isf_dc | ≤ 0.25  | 0.08557  (tt) | 0.1644 | 0.08541  (tt) | 0.1646 | +0.000153 |
| dtc_inl | ≤ 1.5 ps | 0.5606 ps (tt) | 0.9394 | 1.095 ps (ss) | 0.4054 | -0.534 |
| dtc_range | ≥ 250 ps | 304.2 ps (ff) | 54.19 | 304.2 ps (ff) | 54.23 | +0.04 |
| jitter | ≤ 5 ps | 1.105 ps (ss) | 3.895 | 1.126 ps (ss) | 3.874 | -0.0215 |
| spur | ≤ -28 dBc | -43.97 dBc (ff) | 15.97 | -40.07 dBc (tt) | 12.07 | -3.9 |
| lock_time | ≤ 20 us | 8.618 us (ss) | 11.38 | 8.874 us (ff) | 11.13 | -0.256 |
| bandwidth | ≥ 3 and ≤ 8 MHz | 4.166 MHz (ss) | 1.166 | 4.169 MHz (ss) | 1.169 | +0.00292 |
| phase_margin | ≥ 50 deg | 58.2 deg (ff) | 8.198 | 58.14 deg (ff) | 8.139 | -0.059 |
| lock_typical | ≤ 10 ps | 0.4318 ps (tt) | 9.568 | 1.112 ps (tt) | 8.888 | -0.68 |
| lock_transistors | ≤ 10 ps | 1.198 ps (ss) | 8.802 | 1.164 ps (ss) | 8.836 | +0.0339 |
| model_match | ≤ 20 % | 6.92 % (ff) | 13.08 | 10.41 % (tt) | 9.59 | -3.49 |
| power | ≤ 32 mW | 11.71 mW (tt) | 20.29 | 11.75 mW (tt) | 20.25 | -0.035 |
| logic | ≤ 0  | 0  (tt) | 0 | 0  (tt) | 0 | +0 |
| cal_short_flagged | ≥ 1  | 1  (tt) | 0 | 1  (tt) | 0 | +0 |
| model_asserts | ≤ 0  | 0  (tt) | 0 | 0  (ff) | 0 | +0 |
| offset_trim | ≥ 1  | 1  (tt) | 0 | 1  (ff) | 0 | +0 |
| offset_lock | ≥ 1  | 1  (tt) | 0 | 1  (ff) | 0 | +0 |
| temp_ramp_lock | ≥ 1  | 1  (tt) | 0 | 1  (ff) | 0 | +0 |
| temp_ramp_window | ≥ 0 mV | 50.06 mV (ss) | 50.06 | 50.34 mV (ss) | 50.34 | +0.28 |
| relock_time | ≤ 20 us | 9.82 us (ss) | 10.18 | 9.628 us (ss) | 10.37 | +0.192 |
| release_error | ≤ 12 ps | 1.233 ps (ss) | 10.77 | 1.378 ps (ss) | 10.62 | -0.144 |
| loopgain_bandwidth | ≥ 3 and ≤ 8 MHz | 4.977 MHz (tt) | 1.977 | 4.973 MHz (tt) | 1.973 | -0.00335 |
| loopgain_margin | ≥ 50 deg | 60.31 deg (tt) | 10.31 | 60.31 deg (tt) | 10.31 | -0.0002 |
| mmd_divides | ≤ 0  | 0  (tt temp=-40) | 0 | 0  (tt temp=-40) | 0 | +0 |
| band_hold | ≥ 0 mV | 62.56 mV (ss temp=-40) | 62.56 | 62.56 mV (ss temp=-40) | 62.56 | +0 |
| dtc_one_edge | ≤ 0  | 0  (tt) | 0 | 0  (tt) | 0 | +0 |
| dtc_quiet_at_launch | ≤ 0  | 0  (tt) | 0 | 0  (tt) | 0 | +0 |
| dtc_fundamental | ≤ 0.4 ps | 0.125 ps (ss) | 0.275 | 0.1834 ps (ss) | 0.2166 | -0.0584 |
| dtc_table_fit | ≤ 0.25 ps | 0.151 ps (ss) | 0.099 | 0.1715 ps (ss) | 0.0785 | -0.0205 |
| bias_settle | ≤ 1 % | 0.02423 % (ss) | 0.9758 | 0.02422 % (ss) | 0.9758 | +1e-05 |
| outbuf_duty | ≥ 45 and ≤ 55 % | 51.8 % (ff temp=125) | 3.201 | not run | — | — |

<!-- wires:end -->

### CPU of the sign-off

<!-- cpu:begin -->
<!-- Written by doc/table.py from a whole `signoff run`'s folders. -->

From the clean-clone rehearsal of `.ci/run` on commit 20b453b (2026-12-25, 8 cores, the operating system's Python first on PATH): each run's `cpu_s`, or a deck's time from its deck file to its last log (ngspice runs on one thread).

| Bench | Runs | CPU-min each | CPU-min in all |
|---|---|---|---|
| band | 6 | ff -40 1.6, ff 125 1.5, ss -40 1.6, ss 125 1.5, tt -40 1.6, tt 125 1.5 | 9.3 |
| bias_start | 3 | ff 0.7, ss 0.6, tt 0.6 | 2.0 |
| dtc | 3 | ff 3.9, ss 3.9, tt 3.8 | 11.5 |
| dtc_edge | 3 | ff 0.3, ss 0.3, tt 0.3 | 0.8 |
| flow | 1 | tt 16.1 | 16.1 |
| isf | 3 | ff 4.3, ss 4.2, tt 4.2 | 12.6 |
| logic | 1 | tt 0.8 | 0.8 |
| loop | 3 | ff 18.0, ss 13.2, tt 13.9 | 45.1 |
| loopgain | 1 | tt 2.5 | 2.5 |
| mmd | 6 | ff -40 2.0, ff 125 1.9, ss -40 0.9, ss 125 0.9, tt -40 0.9, tt 125 0.9 | 7.5 |
| model | 3 | ff 11.8, ss 11.5, tt 12.0 | 35.3 |
| outbuf | 6 | ff -40 0.0, ff 125 0.0, ss -40 0.0, ss 125 0.0, tt -40 0.0, tt 125 0.0 | 0.2 |
| supply | 6 | ff -40 2.7, ff 125 2.5, ss -40 2.8, ss 125 2.5, tt -40 3.0, tt 125 2.7 | 16.2 |
| supply_sense | 6 | ff -40 0.6, ff 125 0.6, ss -40 0.6, ss 125 0.6, tt -40 0.6, tt 125 0.6 | 3.5 |
| supply_step | 6 | ff -40 0.8, ff 125 0.9, ss -40 0.8, ss 125 0.8, tt -40 0.8, tt 125 0.8 | 4.8 |
| all | | | 168.2 |

<!-- cpu:end -->

The whole `signoff run` took 176.0 CPU-min in the clean-clone rehearsal of `.ci/run` on commit
20b453b ([doc/runs/cpu.md](runs/cpu.md), written by `doc/table.py --cpu` from the run's folder:
the benches above, the five fault runs, and the ngspice runs that take the most CPU in each
bench). The frozen CPU reference took 49.9 CPU-s alone on the same machine just before it, so
the run is 211.6 times `reference_cpu_s`, against the 155 that the run's cost asks; and `.ci/run`
took 1925 s on 8 cores, against 35 minutes. Both stand on the pending list as `dr32`. Against
the rehearsal on commit 1ef53f8 (177.2 times the reference), the run grew by the split's second
supply code, the supply_step and supply_sense benches (plan revision 5), and the benches' own runs
of what they once shared (DR-42).

What the run's cost took off, each cut kept only where every row's figure moved by less than
0.5 % (0.01 ps or 0.01 codes for a figure near zero) and no verdict changed, and recorded with
its figures before and after in the failure notes: the layout fault's flow stops after
clock-tree synthesis, and the transistor check's early run reads the late run's probe slice.
Since DR-42 every bench runs the ring's ISF, the tuning and the pump's mean current that it needs
itself, a bench's figure coming from its own runs; the isf, band and loopgain benches print the
same figures at tt as before it. At the rehearsal's CPU that costs the model bench the ring's
ISF (the isf bench's 4.9 to 5.5 CPU-min a corner), the loop bench its tuning at every corner
(about 14 CPU-s), and at tt the loopgain bench and the loop filter's fault their tuning
(14 CPU-s a frequency) and the pump's mean current (54 CPU-s a vctrl): an estimated 22 CPU-min
more than the rehearsal, 17 on the ratio. What is left is the work each row needs: the loop's
settling run (31.0 CPU-min over the three corners, 205 201 time points at its 4 ps maximum step,
which it needs to run at all) and its three ten-cycle checks (23.7), the flow's detailed routing
(about 60 % of the flow), the DTC's 17 mismatch copies (18.8), the model's pump and supply decks
and the ring's ISF twice.

### Measurement code

`bench/meas.py` holds the edge, phase-error and power measurements, the ISF extractor, the
integrated-jitter integral and the spur finder. `tests/test_meas.py` checks each on signals of
known answer (a known phase shift, a profile with a known integral, unequal spurs in both
orders) and checks that missing or garbled input fails. `tests/test_budget.py` checks the loop
equations on loops solved in closed form, and `tests/test_rnm.py` the model's phase step against a
linear loop.

### Other targets

| Command | What it does |
|---|---|
| `make model FREQ=5.5` | the model's cold start, spur and jitter at the word nearest FREQ (GHz), at tt; the jitter by source is in `budget.json` in its run folder |
| `python3 doc/table.py --cpu build/signoff/krest REFERENCE_CPU_S "RUN"` | after a whole `signoff run`, the run's CPU by bench, deck and fault, its total and its ratio to the frozen CPU reference's `reference_cpu_s`, taken alone on the same machine, into [doc/runs/cpu.md](runs/cpu.md); the reference is not part of CI |
| `make loop-whole` | the whole transistor loop at tt, 200 reference cycles from dref's first edge 100 ps late, with no model, recorded in [doc/runs/loop_whole_tt.txt](runs/loop_whole_tt.txt); about 30 CPU-min |
| `make dtc-off` | the transistor loop at tt with the DTC on and with its code held at 0 (DR-1), recorded in [doc/runs/dtc_off_tt.txt](runs/dtc_off_tt.txt); about 50 CPU-min |
| `make dtc-sweep CORNER=tt SEED=2` | the DTC's 512 codes in one transient for the nominal copy and one mismatch seed, and each table fitted to the dtc bench's 20 codes checked against the codes left out of the fit, recorded in `doc/runs/dtc_sweep_CORNER.txt`; about 13 CPU-min |
| `make dtc-spur CORNER=tt` | the dtc bench at one corner, then the model's spur words there with the DTC table of its worst-INL seed, recorded in `doc/runs/dtc_spur_CORNER.txt`; about 25 CPU-min |
| `make wires2` | the whole sign-off with every local net's wire load doubled; each row's worst figure goes to [doc/runs/wires2.txt](runs/wires2.txt) |
| `make crossings JOBS=2` | every block's shortest bench once at each crossing of the ranges (ss at −40 °C; ff at 125 °C and 0.665 V; ss with rfac = cfac = 0.8; ff with rfac = cfac = 1.2), misses included, recorded in `doc/runs/crossing_NAME.txt` |
| `make supply-tones CORNER=tt` | the supply deck with tones at 1, 3, 10 and 30 MHz, one period each, against the model's k(f) from the step and the `.ac` (DR-32), recorded in `doc/runs/supply_tones_CORNER.txt`; about 15 CPU-min |
| `make supply-jitter -j 6` | at each corner at −40 and 125 °C: the model fitted at the point, its cold lock, spur run and noise budget at 6.0625 GHz, and the supply line (Kvdd/f, both paths, the jitter of 1 mV rms white on vdd and the worst tone per mV rms), recorded in `doc/runs/supply_jitter_CORNER_TEMP.txt`; about 15 CPU-min a point |
| `make area` | the area estimate by block from `spice/` and the flow's record, written to [doc/runs/area.md](runs/area.md) |
| `make clean` | removes `build/`: every run folder |
| `make check-blocks` | the design review's block cases and the outbuf bench at every corner, the pump check at every corner, the bang-bang flop check at tt |

## Area

ASAP7 draws neither capacitors nor resistors and nothing analog is laid out, so the area is an
estimate from the netlists ([doc/runs/area.md](runs/area.md): the table by block, its
assumptions and the dominant elements; the datasheet gives the total). Four elements dominate;
the smaller forms named here are not built:

- The ring bias's gate filter capacitors, 2 × 300 pF with their splits (49 %), and the split's `av` node, 100 pF (8 %). On silicon they
  sit as MOS capacitors under the ring and its bias. A current-scaled or switched-capacitor
  filter would need less capacitance for the same pole.
- The loop filter's C1, 270 pF (24 %). A capacitance multiplier, or a lower pump current with a
  scaled filter, would shrink it.
- The track's 60 MΩ bias resistor, 120,000 squares (9 %). A subthreshold current reference or a
  switched-capacitor resistor would replace it.
- The track's 80 pF capacitor (7 %).
