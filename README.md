# KREST: core clock synthesiser

KREST is the core clock synthesiser of a many-core accelerator die: a fractional-N ring PLL on
the ASAP7 predictive FinFET kit (`asap7` under `$PDK_ROOT`). It makes 4.0 to 7.0 GHz from a
250 MHz reference at 0.7 V ±5 % and −40 to 125 °C, with an optional 0.25 or 0.5 % down-spread.
The compute tiles budget their timing margin from this datasheet, so the jitter it quotes
against power must hold. Its analog blocks are pre-layout, on predictive models: every figure
says whether it comes from the schematic (transistor simulation), from the real-number model
fitted to the schematic, or is an ISF estimate. Only the logic is laid out, by the kit's
OpenROAD flow, and its timing comes from that extracted layout.

KREST starts cold by itself. After reset it waits for its bias, searches its band, acquires
lock, trims the pump's offset, calibrates the DTC gain and re-centres its control voltage with
temperature, all from its own logic. The reasons for each block's sizes, the logic, the models
and the benches are in the [design notes](doc/design.md); the design review's cases and their
statuses are in the [design review table](doc/design_review.rst).

## Block diagram

```
ref_in ─► PULSE ─► DTC ──dref──┬──► PFD ──up/dn──► CP ──► LPF ──vctrl──┬──────────► VCO_BIAS ══ivn/ivp (filtered)══► RING ──ck──► OUTBUF ─► SPINE_DRV ─► clk_out
250 MHz  ~1 ns     ▲ d[8:0]    │     ▲       trim[5:0] ▲ ▲  ▲ preset   │              ▲ vbr ▲ vtr  ──fvn/fvp (fine)───►  ▲ b[3:0] │
                   │           │     │ div             │ └─ vbc ◄──────┼──────────────┘     │                             │         │
                   │           └► BBPD(d=div, ck=dref) │               └► TRACK ──vtr──────┘ (slow re-centring)          │         │
                   │                 │ bb    div ◄── MMD ÷16…31 (latches p on div) ◄────────────────────────────────────────────────┘
                   │                 ▼                     ▲ p[3:0]          BIAS: vbr (switched-capacitor ring reference)
                   └──────────── LOGIC (ref clock): accumulator, d = (1−r)·g, sign-LMS, offset loop,
                                 band search, lock detect, sequencer (bfast, preset, hold), registers
```

VCO_BIAS also takes the supply split's code `sc[4:0]`, which sets how much of the ring's supply
pushing its gate filters cancel. SUPPLY_SENSE latches the sign of vdd against its own average
once a reference cycle, on the reference's falling edge, and the logic's supply calibration
correlates that bit, through a replica of the split's and the loop's transfers, with the BBPD
bit to find the code while locked, at any corner and temperature
([supply calibration](doc/design.md#logic-rtl)).

The ring speeds up as vctrl rises, `up` raises vctrl, and band code 0 is the fastest.
f_out = (N + F/2^16) · 250 MHz with N = 16 … 28; the typical point is 6.0625 GHz
(N = 24, F = 16384).

## Results

Each figure says what it comes from: the schematic (transistor simulation on the kit's models),
the model (the real-number loop fitted to the schematic's blocks at the same corner), or an ISF
estimate; every jitter figure is the model's loop on ISF estimates and `.noise` spectra.
Corners: tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C at 1.2×), ff (0.735 V, −40 °C, R and
C at 0.8×); band, divider, output and supply rows also at −40 and 125 °C at each. The table is
each row's worst figure over the corners from a whole `signoff run` in a clean clone with an
empty HOME and only the system's directories on PATH (`.ci/run` on commit 20b453b, 1925 s on 8 cores against 35 minutes,
176.0 CPU-min, 211.6 times `reference_cpu_s` against the 155 asked: `dr32`,
[doc/runs/cpu.md](doc/runs/cpu.md)). It ended
**SIGNOFF OPEN**: all is met but `supply_pushing` (the split holds its reset code until the
calibration logic is built) and `ssc_check_follow`, both on the pending list (`make pending`)
with their attempts; the goal is met and all five faults are caught. The pending list also
holds the plan's targets still missed and the parts not built yet: the supply calibration
logic, the reference-loss monitor and the output divider. The same run's typical-corner figures,
with all the benches printed, are in [doc/runs/results_tt.md](doc/runs/results_tt.md).

Since that run the supply calibration logic, its model and the sense's place in the analog top
are built, and the split's switches were changed for a leak found when hot ([supply
rejection](#supply-rejection)). The clean-clone rehearsal of `.ci/run` on commit eab1085 (8
cores, with other runs on the machine for its first 20 minutes) did not pass, and the table
below is not yet redone from it: there 286 unit tests passed, the spec item passed 54 of 57 in
4558 s, with every row met but `supply_cal_code` and `ssc_check_follow` (both on the pending
list) and `isf_dc`, whose bench did not finish within its 10-minute time-out on the loaded
machine (about 5 CPU-min a corner; its time-out is 20 minutes since). In it `model_match` read
5.04, 4.98 and 6.75 % at tt, ss and ff, and the loop bench ran at every corner, the settling
run at ff at 2.5 ps from the start.

<!-- corners:begin -->
<!-- Written by doc/table.py from the report of a whole `signoff run`. -->

From the clean-clone rehearsal of `.ci/run` on commit 20b453b (2026-12-25, 8 cores, the operating system's Python first on PATH); verdict of that run: OPEN.

| Row | Limit | Source | Verdict | Worst | At | Range (runs) |
|---|---|---|---|---|---|---|
| range_low | ≤ 4 GHz | schematic | pass | 3.53 GHz | ff 125 °C | 2.3237 … 3.5304 (6) |
| range_high | ≥ 7 GHz | schematic | pass | 7.585 GHz | ss -40 °C | 7.5846 … 10.441 (6) |
| band_overlap | ≥ 20 % | schematic | pass | 99.36 % | ss -40 °C | 99.362 … 366.25 (6) |
| isf_dc | ≤ 0.25 | ISF estimate | pass | 0.08559  | tt | 0.073018 … 0.085594 (3) |
| dtc_inl | ≤ 1.5 ps | schematic | pass | 0.5606 ps | tt | 0.4798 … 0.5606 (3) |
| dtc_range | ≥ 250 ps | schematic | pass | 304.2 ps | ff | 304.19 … 806.45 (3) |
| jitter | ≤ 5 ps | model | pass | 1.106 ps | ss | 0.96017 … 1.1063 (3) |
| spur | ≤ -28 dBc | model | pass | -43.97 dBc | ff | -44.644 … -43.973 (3) |
| lock_time | ≤ 20 us | model | pass | 10.53 us | ss | 10.086 … 10.534 (3) |
| bandwidth | ≥ 3 and ≤ 8 MHz | model | pass | 4.164 MHz | ss | 4.164 … 5.7675 (12) |
| phase_margin | ≥ 50 deg | model | pass | 58.2 deg | ff | 58.195 … 60.615 (12) |
| lock_typical | ≤ 10 ps | schematic | pass | 0.4806 ps | tt | one run |
| lock_transistors | ≤ 10 ps | schematic | pass | 1.224 ps | ss | 0.37098 … 1.224 (3) |
| model_match | ≤ 20 % | schematic | pass | 7.801 % | ff | 4.926 … 7.801 (3) |
| power | ≤ 32 mW | schematic | pass | 11.71 mW | tt | one run |
| logic | ≤ 0 | RTL on the model | pass | 0  | tt | one run |
| cal_short_flagged | ≥ 1 | RTL on the model | pass | 1  | tt | one run |
| logic_setup | ≥ 0 ps | extracted layout | pass | 316.9 ps | tt | 316.9 … 553.4 (2) |
| logic_hold | ≥ 0 ps | extracted layout | pass | 20 ps | tt | 20 … 66 (2) |
| logic_drc | ≤ 0 | extracted layout | pass | 0  | tt | one run |
| supply_jitter | ≤ 2 ps | model | pass | 1.451 ps | ff | 0.11859 … 1.451 (3) |
| supply_pushing | ≥ -0.14 and ≤ 0.14 /V | schematic | fail | 0.5145 /V | ss -40 °C | -0.38151 … 0.51448 (6), 4 outside |
| ssc_depth | ≥ 0.45 and ≤ 0.55 % | model | pass | 0.4942 % | ff | 0.49424 … 0.49562 (9) |
| ssc_rate | ≥ 30 and ≤ 33 kHz | model | pass | 31.24 kHz | tt | 31.239 … 31.256 (9) |
| ssc_reduction | ≥ 10 dB | model | pass | 13.42 dB | ff | 13.425 … 14.615 (9) |
| ssc_lock_held | ≥ 1 | model | pass | 1  | tt | 1 … 1 (3) |
| ssc_jitter | ≤ 5 ps | model | pass | 1.252 ps | ss | 0.34505 … 1.2517 (9) |
| model_asserts | ≤ 0 | model | pass | 0  | tt | 0 … 0 (3) |
| offset_trim | ≥ 1 | model | pass | 1  | tt | 1 … 1 (3) |
| offset_lock | ≥ 1 | model | pass | 1  | tt | 1 … 1 (3) |
| temp_ramp_lock | ≥ 1 | model | pass | 1  | tt | 1 … 1 (3) |
| temp_ramp_window | ≥ 0 mV | model | pass | 50.05 mV | ss | 50.05 … 114.04 (3) |
| relock_time | ≤ 20 us | model | pass | 9.82 us | ss | 8.156 … 9.82 (3) |
| release_error | ≤ 12 ps | model | pass | 1.233 ps | ss | 0.62058 … 1.2333 (3) |
| loopgain_bandwidth | ≥ 3 and ≤ 8 MHz | model | pass | 4.949 MHz | tt | 4.9485 … 5.198 (4) |
| loopgain_margin | ≥ 50 deg | model | pass | 60.31 deg | tt | 60.306 … 60.342 (4) |
| mmd_divides | ≤ 0 | schematic | pass | 0  | tt -40 °C | 0 … 0 (6) |
| band_hold | ≥ 0 mV | schematic | pass | 62.56 mV | ss -40 °C | 62.565 … 94.968 (6) |
| dtc_one_edge | ≤ 0 | schematic | pass | 0  | tt | 0 … 0 (3) |
| dtc_quiet_at_launch | ≤ 0 | schematic | pass | 0  | tt | 0 … 0 (3) |
| dtc_fundamental | ≤ 0.4 ps | schematic | pass | 0.125 ps | ss | 0.0505 … 0.125 (3) |
| dtc_table_fit | ≤ 0.25 ps | schematic | pass | 0.151 ps | ss | 0.0278 … 0.151 (3) |
| bias_settle | ≤ 1 % | schematic | pass | 0.02812 % | ss | 0.01348 … 0.02812 (3) |
| outbuf_duty | ≥ 45 and ≤ 55 % | schematic | pass | 51.8 % | ff 125 °C | 48.403 … 51.799 (6) |
| supply_cal_step | ≤ 0.2 % | schematic | pass | 0.0167 % | ff 125 °C | 0.0032 … 0.0167 (6) |
| supply_sense_sign | ≥ 90 % | schematic | pass | 99.8 % | ss 125 °C | 99.8 … 100 (6) |
| supply_sense_power | ≤ 200 uW | schematic | pass | 86.36 uW | ff 125 °C | 14.04 … 86.36 (6) |
| ssc_trim_rail | ≥ 1 | model | pass | 18  | ss | 18 … 24 (6) |
| ssc_check_divides | ≤ 0 | schematic | pass | 0  | tt | 0 … 0 (3) |
| ssc_check_codes | ≤ 0 | schematic | pass | 0  | tt | 0 … 0 (3) |
| ssc_check_swept | ≥ 1 | schematic | pass | 10  | tt | 10 … 10 (3) |
| ssc_check_follow | ≤ 0.5 | schematic | fail | 0.9748  | ff | 0.3418 … 0.9748 (3), 1 outside |

<!-- corners:end -->

`bias_settle` holds from en rising with vdd settled (en in [Ports](#ports)).

### Supply rejection

`supply_jitter` is the jitter at 6.0625 GHz that 1 mV rms of white noise on vdd (10 kHz to
100 MHz) adds through the loop, beside the random jitter; both integrate over 10 kHz to 100 MHz
and add in quadrature ([the supply line](doc/design.md#loop-model-and-noise-budget)).

The ring bias's capacitive split cancels the ring's supply pushing above the gate filter's pole,
in 32 codes (`sc[4:0]`, [the split](doc/design.md#ring-bias-vco_bias)), because the code that
cancels it depends on both the corner and the temperature. The logic's supply calibration finds
that code while locked, by correlating the supply sense's bit, through a replica of the split's
and the loop's transfers, with the BBPD bit ([supply calibration](doc/design.md#logic-rtl)). The
supply bench measures the pushing at the reset code 14 and at a second code, and judges
`supply_pushing` at the nearest code to the zero of the pushing, which the calibration reaches
(the rehearsal on commit 302715f):

| Point | Kvdd/f at code 14 | Zero at code | `supply_pushing` at the calibrated code | P0 below the pole | The split's pole | Ring at band 4, vdd/2 |
|---|---|---|---|---|---|---|
| tt, −40 °C | +0.249 /V | 9.87 | +0.008 /V (10) | −2.20 /V | 9.9 kHz | 5.46 GHz |
| tt, 125 °C | −0.221 /V | 20.46 | −0.016 /V (20) | −1.40 /V | 10.0 kHz | 6.81 GHz |
| ss, −40 °C | +0.514 /V | 4.76 | +0.013 /V (5) | −1.24 /V | 6.9 kHz | 4.96 GHz |
| ss, 125 °C | +0.020 /V | 13.40 | −0.013 /V (13) | +0.28 /V | 7.1 kHz | 5.80 GHz |
| ff, −40 °C | +0.119 /V | 12.21 | −0.014 /V (12) | −2.84 /V | 15.4 kHz | 5.55 GHz |
| ff, 125 °C | −0.369 /V | 23.70 | +0.011 /V (24) | −2.25 /V | 15.8 kHz | 7.01 GHz |

The calibration's rows run the real logic in Icarus around a reference-rate phase model of the
loop on the pushing that the bench has just measured (same run). Under 1 mV rms of white noise,
and under 1 mV tones at 300 kHz, 1 MHz and 10 MHz, the code ends within one code of the zero's
nearest code within 1 ms from both ends of its range at all six points. From ten codes off it is
back within one code 40 to 61 µs after the ripple returns (`supply_cal_rewake`, 100 µs allowed);
steps of ±10 and ±30 mV and a quiet supply do not move it (`supply_cal_steps`,
`supply_cal_quiet`). It does not follow a 1 mV tone at 30 kHz within 1 ms (13 to 22 codes off),
and a 100 kHz tone leaves it one to four codes off, so `supply_cal_code` is on the pending list:
the loop passes so slow a ripple into the phase error by only (f/f_n)², and the correlation
stays within its own random walk. Across a code step the ring's frequency moves by at most
0.014 % (`supply_cal_step`, ff 125 °C; 0.2 % allowed), since no code step moves charge onto the
ring's gates.

The supply-induced jitter at the six points at the calibrated codes (`make supply-jitter`,
outside CI, on commit 82a67f9 with the plate bleeds of commit 568b556;
[doc/runs/supply_jitter_tt_-40.txt](doc/runs/supply_jitter_tt_-40.txt) and its five
neighbours):

| Point | Code | Random jitter | Added by 1 mV rms white on vdd | Worst tone, per mV rms | Kvdd/f at the code |
|---|---|---|---|---|---|
| tt, −40 °C | 10 | 0.92 ps | 0.20 ps | 1.53 ps at 100 kHz | +0.008 /V |
| tt, 125 °C | 20 | 1.04 ps | 0.29 ps | 1.31 ps at 1.26 MHz | −0.016 /V |
| ss, −40 °C | 5 | 0.94 ps | 0.19 ps | 1.41 ps at 63 kHz | +0.013 /V |
| ss, 125 °C | 13 | 1.11 ps | 0.28 ps | 1.32 ps at 1.58 MHz | −0.013 /V |
| ff, −40 °C | 12 | 0.96 ps | 0.32 ps | 1.66 ps at 316 kHz | −0.014 /V |
| ff, 125 °C | 24 | 1.01 ps | 0.25 ps | 1.42 ps at 251 kHz | +0.011 /V |

At the calibrated codes 1 mV rms adds 0.19 to 0.32 ps at every point, where the fixed split
left 2.3 to 6.3 ps at four of them. What is left is the split's quadrature pushing near its pole
(about P0·fp/f, which no code cancels), the reference and divider paths' delays, and the step's
residue within half a code; the worst tone per mV rms sits between 63 kHz and 1.6 MHz.

![Jitter added at 6.0625 GHz by a supply sinusoid of 1 mV rms against its frequency, tt (model, supply decks)](doc/img/supply_tt.png)

A sinusoid near the loop's bandwidth costs the most: at tt a 1 mV rms tone at 2 MHz adds about
3.3 ps rms.

### Spread spectrum

SSC spreads the output down by 0.5 % (or 0.25 %) in a triangle of 31.25 kHz, for the die's EMI
budget. The model runs it at every corner at 5.0, 6.0625 and 7.0 GHz
([how](doc/design.md#loop-model-and-noise-budget)). Worst of the three words at each corner:

| Corner | `ssc_depth` (0.45 … 0.55 %) | `ssc_rate` (30 … 33 kHz) | `ssc_reduction`, peak in 1 MHz (≥ 10 dB) | `ssc_jitter` about the profile (≤ 5 ps) | `ssc_trim_rail` (≥ 1) |
|---|---|---|---|---|---|
| tt | 0.495 % | 31.25 kHz | 13.5 dB | 0.64 ps | 19 codes |
| ss | 0.495 % | 31.25 kHz | 13.5 dB | 1.26 ps | 18 codes |
| ff | 0.494 % | 31.25 kHz | 13.4 dB | 0.39 ps | 22 codes |

Lock and cal_done stay high throughout at every word and corner (`ssc_lock_held`). The depth's
64-cycle frequency gate reads 0.5 % as 0.494 … 0.496 %, and the jitter is that about the swept
word's own phase. The figures come from the clean-clone rehearsal of `.ci/run` on commit edf50fa.

![Output spectrum at 6.0625 GHz in a 1 MHz resolution bandwidth with SSC off and on, tt (model)](doc/img/ssc_tt.png)

The loop bench's SSC check is the specification's ten-cycle transistor form with the word moving
every cycle ([the SSC check](doc/design.md#the-transistor-loop)). Its figures from the
clean-clone rehearsal of `.ci/run` on commit 1ef53f8:

| Corner | Wrong intervals (`ssc_check_divides`, 0) | p, d not the swept word's (`ssc_check_codes`, 0) | Swept cycles (`ssc_check_swept`, ≥ 1) | Follow, 4-cycle means (`ssc_check_follow`, ≤ 0.5 code) | Worst single cycle | CPU |
|---|---|---|---|---|---|---|
| tt | 0 of 9 | 0 of 19 | 10 of 10 | 0.25 codes (0.26 ps) | 1.12 ps | 175.7 CPU-s |
| ss | 0 of 9 | 0 of 19 | 10 of 10 | 0.39 codes (0.63 ps) | 2.85 ps | 146.0 CPU-s |
| ff | 0 of 9 | 0 of 19 | 10 of 10 | 1.00 codes (0.61 ps) | 1.16 ps | 319.6 CPU-s (gear) |

ff misses `ssc_check_follow`, which stands on the pending list (1.00 codes on commit ee00bc5 too, 0.83 on commit 29d83eb). These figures read the integration's scatter ([the SSC check's own scatter](notes/failures.md)). Since commit 219cd78 the checks' runs share one fixed 1 ps grid and the bench prints the scatter from both runs with the reference half a step later (`ssc_check_scatter`, ≤ 0.1 code): `signoff sim signoff/krest.toml loop` gives a follow of 1.02 codes at ff and 0.75 at tt, both misses, with a scatter of 0.017 and 0.006 codes.

### Release verdict

`signoff run signoff/krest.toml --release -j 8` ran once for this release, on commit fb6c3eb in
a clean clone beside a copy of the specification's folder, on 2026-12-23 (2037 s on 8 cores).
Its last line was **SIGNOFF PASS** with nothing open: lock 2 of 2, spec 37 of 37 rows, goals
1 of 1 (total_power_mw 12.084 mW), faults 4 of 4 caught. The rows of the specification's later
revisions (supply_pushing, the SSC transistor check) were built after it and are in the table
above.

### Wire loads

Nothing analog is drawn, so every local net carries an estimated 0.15 fF; with every wire load
doubled (`make wires2`) no row misses (outbuf_duty was not run there), and the DTC's INL moves most, within its 1.5 ps limit
([the table and why](doc/design.md#wire-loads)).

### Plots

![Ring tuning per band at tt, −40 and 125 °C](doc/img/tuning_tt.png)

![The loop bench's settling run (transistor blocks, behavioural ring and divider) and the model from a 100 ps phase step at 6.0625 GHz, tt](doc/img/lock_tt.png)

![Output phase noise by source at 6.0625 GHz, tt (model, ISF estimate)](doc/img/noise_tt.png)

`doc/plots.py` draws these plots, the supply and SSC plots above and the
[routed logic](doc/design.md#logic-layout-flow) from the typical-corner runs of
`make datasheet`, or of a whole `signoff run`.

## Using KREST

### Ports

The analog top `krest_top` (`spice/krest_top.sp`) and the logic top `krest_logic`
(`rtl/krest_logic.sv`) are joined by the logic's nets.

| Port | Block | Direction | Function |
|---|---|---|---|
| ref_in | analog | in | 250 MHz reference, rail to rail |
| clk_out | analog | out | output clock into the die's clock spine (100 fF) |
| en | analog | in | bias enable, high in operation; raise it with vdd settled: after a fast supply ramp with en already high the ring bias has not settled when bfast falls, and settles with the gate filters' time constant (53 kΩ · 300 pF, about 16 µs at nominal R and C), so the ring starts off its final frequency |
| vdd, vss | analog | supply | 0.7 V ±5 % |
| clk | logic | in | the 250 MHz reference |
| rst_n | logic | in | asynchronous reset, active low, released through two flops |
| addr[3:0], wdata[15:0], we, rdata[15:0] | logic | in, out | register port: a write is taken on the rising clk edge with `we` high; `rdata` is combinational |
| p[3:0], d[8:0] | logic to analog | out | divider word and DTC code, launched on the falling clk edge, d one cycle behind p |
| b[3:0], trim[5:0] | logic to analog | out | ring band (0 fastest), pump trim (offset binary) |
| preset, bfast, hold | logic to analog | out | pump off and vctrl to vdd/2; vco_bias filter bypass; track parked |
| sc[4:0] | logic to analog | out | the supply split's code, as in SCAL[12:8]; reset 14 (01110) |
| bb, div | analog to logic | in | bang-bang decision (1: div rose first), divider output |
| sense | analog to logic | in | supply sense (1: vdd above its own average), moving on the falling clk edge; taken on the rising edge |
| lock, cal_done, cal_fail, out | logic | out | status; `out` enables the output clock while locked |

### Registers

| Address | Name | Bits | Reset |
|---|---|---|---|
| 0x0 | N | [4:0] integer word, 16 … 28 | 24 |
| 0x1 | F | [15:0] fractional word | 16384 |
| 0x2 | BAND | [3:0] band; [4] override (band search skipped); read: live band | 0 |
| 0x3 | G | [15:0] DTC codes per VCO period, unsigned 9.7; a write sets the LMS's g; read: live g | 26400 (206.25 codes) |
| 0x4 | TRIM | [5:0] pump trim; a write sets the offset loop; read: the trim applied, with SSC's slope term | 32 (no trim current) |
| 0x5 | MU | [3:0] gear 0's LMS step as a right shift: 128 >> (MU + 2·gear) LSBs of g | 1 (0.5 code) |
| 0x6 | GEAR | [1:0] LMS gear, read live; [2] freeze: g held and calibration skipped | gear 3, freeze 0 |
| 0x7 | CTRL | [0] run, [1] resume, [2] park (hold stays high in locked operation) | run = 1 |
| 0x8 | STATUS | read only: [0] lock, [1] cal_done, [2] cal_fail, [3] hold, [4] bfast, [5] preset, [6] ssc_on (the ramp runs or returns), [7] ssc_refused, [11:8] sequencer state | — |
| 0x9 | SSC | [1:0] spread spectrum: 0 off, 1 0.25 % down-spread, 2 0.5 % down-spread, 3 refused | 0 |
| 0xA | SCAL | [0] supply calibration enable; [2:1] block of 2^(10 + 2·block) reference cycles; [7:3] step threshold; [12:8] the supply split's code sc, read live, loaded by a write with [0] = 0 | enable 1, block 1 (4096 cycles), threshold 16, code 14 |

The CTRL bits act on their rising edges. With run = 1 at reset, releasing reset starts a cold
start at the reset word, 6.0625 GHz. To start at another word, write N and F after releasing
reset: a write of N or F while the loop runs is a new word, and the sequencer starts again from
the bias wait. Clearing run and resume stops the loop. Resume enters locked operation directly
with the BAND, G, TRIM and GEAR values written last, which is how a test bench starts the loop
near lock (DR-5).

SSC spreads the output down by 0.25 or 0.5 % in a triangle of 8000 reference cycles
(31.25 kHz). It starts from the word asked for once locked (written earlier, it waits for
lock), and writing 0 lets the period end at that word. A new word or a loss of lock returns the
ramp to 0 at once. A word whose spread would take N below 16, a g that would pass the DTC's last
code at the lowest frequency, and code 3 are refused: SSC stays off and ssc_refused is set until
a word that fits.

### Start-up

| State (STATUS[11:8]) | preset | hold | bfast | What runs | Length |
|---|---|---|---|---|---|
| 0 idle | 1 | 1 | 1 | nothing | until CTRL is written |
| 1 bias wait | 1 | 1 | 1, then 0 | bias settling; bfast falls on the falling edge 50 ns before the end | 250 cycles (1 µs) |
| 2 band search | 1 | 1 | 0 | binary search over 4 steps, then the nearer of the two bracketing bands | 746 cycles (2.98 µs) |
| 3 acquire | 0 | 1 | 0 | pump on; 256-cycle count windows | to the first exact window |
| 4 offset | 0 | 1 | 0 | offset loop alone | 256 cycles (1 µs) |
| 5 calibrate | 0 | 1 | 0 | sign-LMS and offset loop; lock may rise | 1.7 to 2.3 µs |
| 6 scale, 7 settle | 0 | 1 | 0 | integer words and words within 1/64 of one: g scaled to the word asked for | 55 and 256 cycles |
| 8 locked | 0 | park | 0 | track released; offset loop and LMS keep running slowly; SSC's ramp | — |

A loss of lock (a 256-cycle window whose divider count is not exact) or a new word sends the
sequencer back to the bias wait with hold and bfast high (DR-22). In acquire, three windows in a
row that miss the count step the band by the count's sign (DR-6). cal_done rises with lock in
locked operation; after a failed calibration it stays low and cal_fail is high.

Cold lock by step (the model bench's cold starts, clean-clone rehearsal of `.ci/run` on commit
1ef53f8; `step_*_us` in each corner's model log):

| Corner | Word | Bias wait | Band search | Acquire | Offset | Calibrate, scale, settle | Cold lock |
|---|---|---|---|---|---|---|---|
| tt | 6.0625 GHz | 1.00 µs | 2.98 µs | 1.03 µs | 1.02 µs | 1.67 µs | 7.72 µs |
| tt | 4.0, 5.0, 7.0 GHz | 1.02 µs | 2.98 µs | 1.03 … 2.06 µs | 1.02 µs | 2.42 … 4.02 µs | 9.19 … 10.09 µs |
| ss | 6.0625 GHz | 1.00 µs | 2.98 µs | 1.03 µs | 1.02 µs | 2.57 µs | 8.62 µs |
| ss | 4.0, 5.0, 7.0 GHz | 1.02 µs | 2.98 µs | 1.03 … 2.06 µs | 1.02 µs | 3.12 … 3.44 µs | 9.19 … 10.53 µs |
| ff | 6.0625 GHz | 1.00 µs | 2.98 µs | 1.03 µs | 1.02 µs | 2.12 µs | 8.17 µs |
| ff | 4.0, 5.0, 7.0 GHz | 1.02 µs | 2.98 µs | 1.03 … 2.06 µs | 1.02 µs | 2.74 … 4.02 µs | 9.83 … 10.09 µs |

The first four steps are fixed lengths (acquire takes a second 256-cycle window where the first
count misses). The last step sets the spread: an integer word calibrates g at a quarter word,
then scales it and lets the loop settle from the code step (55 and 256 cycles, 1.24 µs), so it
takes 0.6 to 2.4 µs more than the fractional word. That is where cold lock grew from 8.11 to
10.09 µs at tt when integer words began calibrating at the quarter word; every cold lock stays
within the 20 µs of `lock_time`, and the plan's 10 µs target is missed by up to 0.53 µs (ss,
7.0 GHz).

### Choosing a word

Run `make model FREQ=5.5` (GHz) before you choose a word. It fits the model to the blocks at
the typical corner and prints the cold-start lock time, the fractional spur and the integrated
jitter at the word nearest that frequency, in about 11 CPU-minutes. Integer words and words
within 1/64 of an integer calibrate the DTC at a quarter word of the same N and scale g to the
word (second review, case 1; DR-26), so g is right when SSC is enabled later; g then holds,
and under SSC the LMS tracks it. A word to be spread must keep N·(1 − depth) at 16 or above.

### Area estimate

About 0.122 mm² (analog 120,099 µm², logic 2,165 µm²), an estimate from the netlists since the
kit draws neither capacitors nor resistors and nothing analog is laid out: a thin-oxide MOS
capacitor of 10 fF/µm², a 500 Ω/sq resistor layer 0.2 µm wide, a fin of 54 × 27 nm × 3, and the
logic's routed die from the flow. The capacitors take 90 %: the ring bias's gate filters
(2 × 300 pF, 49 %) and the split's `av` node (100 pF, 8 %), the loop filter's C1 (270 pF,
22 %); the track's 60 MΩ resistor takes 8 % and its 80 pF 7 %. `make area` on commit 92b3565's tree, with the die of the flow record
[doc/runs/flow_tt.txt](doc/runs/flow_tt.txt); the table by block is in
[doc/runs/area.md](doc/runs/area.md), and how each element would shrink in the
[design notes](doc/design.md#area).

## Commands

On a fresh machine of this project's kind (Debian with the tools below on PATH):

- `make datasheet` installs the packages in `requirements.txt` into `build/venv`, runs the
  band, isf, model, loop, logic, flow and supply benches at the typical corner through `signoff sim` (the
  model bench fits the real-number model and runs it), then draws the plots in `doc/img/` and
  writes the typical corner's figures in `doc/runs/` (results_tt.md and one file a run).
- `make test` runs the tests of the measurement code, the model and the logic, then
  `signoff run signoff/krest.toml` over every corner, then prints the pending list.

The other targets (the whole transistor loop, the DTC sweeps, the crossings, doubled wire loads,
supply tones, the area) are listed with the [benches](doc/design.md#other-targets).

### Tools the project needs

- `signoff`, the project's sign-off. Its verdict is its last line, and only **SIGNOFF PASS** is
  signed off. A failing row that stands on `signoff/pending` makes it end **SIGNOFF OPEN**.
- ngspice 45 with OSDI (the kit's BSIM-CMG model) and XSPICE `d_cosim`, with Icarus Verilog's
  `ivlng` library for the logic in the loop.
- Icarus Verilog 13 (the logic, the models, the RTL tests), Verilator (lint), Yosys.
- OpenROAD flow scripts (ORFS) in `$FLOW_HOME` with its asap7 platform, OpenROAD and Yosys with
  `read_slang`, for the logic's layout (`flow/`).
- Python 3.11 or later with its `venv` module. The make targets create a virtual environment in
  `build/venv`, install numpy, scipy, matplotlib and pytest there from `requirements.txt`, and
  put it first on PATH for every target and bench, so the operating system's own Python (which
  refuses pip) can stand first on your PATH.
