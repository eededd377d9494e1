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

The ring speeds up as vctrl rises, `up` raises vctrl, and band code 0 is the fastest.
f_out = (N + F/2^16) · 250 MHz with N = 16 … 28; the typical point is 6.0625 GHz
(N = 24, F = 16384).

## Results

Each figure names the run that made it and says what it comes from: the schematic (a
transistor simulation on the kit's models), the model (the real-number loop fitted to the
schematic's blocks at the same corner), or an ISF estimate. Every jitter figure is the model's
loop applied to ISF estimates and `.noise` spectra, not a measured random jitter. Rows are the
specification's, or the project's own rows for the design review's cases. The first table holds
the typical corner's figures; `make datasheet` writes it from its own runs:

<!-- results:begin -->
<!-- Written by doc/table.py from the typical-corner runs named below; the figures are also in doc/runs/. -->

Runs: the clean-clone rehearsal of `.ci/run` (`signoff run signoff/krest.toml`) on commit 29d83eb, 2026-12-24.

| Figure | Value | Limit | Row | Source | Run |
|---|---|---|---|---|---|
| fmin_ghz | 2.607 GHz | ≤ 4 | range_low | schematic | band, tt -40 °C |
| fmax_ghz | 8.575 GHz | ≥ 7 | range_high | schematic | band, tt -40 °C |
| overlap_pct | 180.7 % | ≥ 20 | band_overlap | schematic | band, tt -40 °C |
| hold_margin_mv | 78.71 mV | ≥ 0 | band_hold | schematic | band, tt -40 °C |
| kvf_lo | 0.7073 | — | — | schematic | band, tt -40 °C |
| kvf_mid | 0.8327 | — | — | schematic | band, tt -40 °C |
| kvf_hi | 0.9083 | — | — | schematic | band, tt -40 °C |
| fabs_ghz | 9.488 | — | — | schematic | band, tt -40 °C |
| band_step_max_pct | 9.004 | — | — | schematic | band, tt -40 °C |
| power_mw | 9.663 | — | — | schematic | band, tt -40 °C |
| cpu_s | 90.83 | — | — | schematic | band, tt -40 °C |
| fmin_ghz | 3.345 GHz | ≤ 4 | range_low | schematic | band, tt 125 °C |
| fmax_ghz | 9.877 GHz | ≥ 7 | range_high | schematic | band, tt 125 °C |
| overlap_pct | 162.4 % | ≥ 20 | band_overlap | schematic | band, tt 125 °C |
| hold_margin_mv | 78.71 mV | ≥ 0 | band_hold | schematic | band, tt 125 °C |
| kvf_lo | 0.6612 | — | — | schematic | band, tt 125 °C |
| kvf_mid | 0.6777 | — | — | schematic | band, tt 125 °C |
| kvf_hi | 0.6839 | — | — | schematic | band, tt 125 °C |
| fabs_ghz | 10.6 | — | — | schematic | band, tt 125 °C |
| band_step_max_pct | 7.369 | — | — | schematic | band, tt 125 °C |
| power_mw | 13.44 | — | — | schematic | band, tt 125 °C |
| cpu_s | 80.62 | — | — | schematic | band, tt 125 °C |
| setup_slack_ps | 316.9 … 553.4 ps | ≥ 0 | logic_setup | extracted layout | flow, tt |
| hold_slack_ps | 20 … 66 ps | ≥ 0 | logic_hold | extracted layout | flow, tt |
| drc_violations | 0  | ≤ 0 | logic_drc | extracted layout | flow, tt |
| power_mw | 0.449 mW | (stretch) | logic_power | extracted layout | flow, tt |
| cpu_s | 1157 | — | — | extracted layout | flow, tt |
| gamma_ratio | 0.08557  | ≤ 0.25 | isf_dc | ISF estimate | isf, tt |
| fom_db | -159.5 dB | ≤ -150 | ring_fom | ISF estimate | isf, tt |
| pn1m_dbc | -93.69 | — | — | ISF estimate | isf, tt |
| f1f3_khz | 47.94 | — | — | ISF estimate | isf, tt |
| cpu_s | 240.6 | — | — | ISF estimate | isf, tt |
| failures | 0  | ≤ 0 | logic | RTL on the model | logic, tt |
| short_range_flagged | 1  | ≥ 1 | cal_short_flagged | RTL on the model | logic, tt |
| cpu_s | 60.63 | — | — | RTL on the model | logic, tt |
| phase_err_ps | 0.4318 ps | ≤ 10 | lock_typical | schematic | loop, tt |
| phase_err_ps | 0.4318 ps | ≤ 10 | lock_transistors | schematic | loop, tt |
| step_err_pct | 5.007 % | ≤ 20 | model_match | schematic | loop, tt |
| power_mw | 11.71 mW | ≤ 32 | power | schematic | loop, tt |
| ssc_check_bad_intervals | 0  | ≤ 0 | ssc_check_divides | schematic | loop, tt |
| ssc_check_code_mismatch | 0  | ≤ 0 | ssc_check_codes | schematic | loop, tt |
| ssc_check_swept_cycles | 10  | ≥ 1 | ssc_check_swept | schematic | loop, tt |
| ssc_check_follow_codes | 0.2535  | ≤ 0.5 | ssc_check_follow | schematic | loop, tt |
| settle_ns | 388 | — | — | schematic | loop, tt |
| phase_err_mean_ps | 0.6171 | — | — | schematic | loop, tt |
| phase_err_mean_model_ps | 0.3049 | — | — | schematic | loop, tt |
| static_offset_model_ps | 0.5957 | — | — | schematic | loop, tt |
| vctrl_slope_mv_us | -0.04927 | — | — | schematic | loop, tt |
| f_locked_ghz | 6.063 | — | — | schematic | loop, tt |
| cpu_s | 1067 | — | — | schematic | loop, tt |
| jitter_ps | 0.96 ps | ≤ 5 | jitter | model, ISF estimate | model, tt |
| spur_dbc | -44.64 dBc | ≤ -28 | spur | model | model, tt |
| lock_us | 10.09 us | ≤ 20 | lock_time | model | model, tt |
| bw_mhz | 4.978 … 5.324 MHz | ≥ 3 and ≤ 8 | bandwidth | model | model, tt |
| pm_deg | 60.19 … 60.26 deg | ≥ 50 | phase_margin | model | model, tt |
| supply_jitter_ps | 0.7857 ps | ≤ 2 | supply_jitter | model | model, tt |
| ssc_depth_pct | 0.495 … 0.4956 % | ≥ 0.45 and ≤ 0.55 | ssc_depth | model | model, tt |
| ssc_rate_khz | 31.25 … 31.25 kHz | ≥ 30 and ≤ 33 | ssc_rate | model | model, tt |
| ssc_reduction_db | 13.45 … 14.63 dB | ≥ 10 | ssc_reduction | model | model, tt |
| ssc_lock_held | 1  | ≥ 1 | ssc_lock_held | model | model, tt |
| ssc_jitter_ps | 0.5929 … 0.6402 ps | ≤ 5 | ssc_jitter | model | model, tt |
| model_failures | 0  | ≤ 0 | model_asserts | model | model, tt |
| dr3_trim_settled | 1  | ≥ 1 | offset_trim | model | model, tt |
| dr3_lock_held | 1  | ≥ 1 | offset_lock | model | model, tt |
| dr17_lock_held | 1  | ≥ 1 | temp_ramp_lock | model | model, tt |
| dr17_margin_mv | 88.39 mV | ≥ 0 | temp_ramp_window | model | model, tt |
| relock_us | 8.156 us | ≤ 20 | relock_time | model | model, tt |
| release_peak_ps | 0.9673 ps | ≤ 12 | release_error | model | model, tt |
| ssc_trim_margin | 19 … 21  | ≥ 1 | ssc_trim_rail | model | model, tt |
| jitter_ring_ps | 0.6202 | — | — | model, ISF estimate | model, tt |
| jitter_bias_ps | 0.5999 | — | — | model, ISF estimate | model, tt |
| jitter_r_ps | 0.3179 | — | — | model, ISF estimate | model, tt |
| jitter_pump_ps | 0.1257 | — | — | model, ISF estimate | model, tt |
| jitter_dtc_ps | 0.05417 | — | — | model, ISF estimate | model, tt |
| jitter_divider_ps | 0.1153 | — | — | model, ISF estimate | model, tt |
| jitter_lms_ps | 0.05068 | — | — | model, ISF estimate | model, tt |
| cpu_s | 785.9 | — | — | model | model, tt |
| kvdd_rel | 0.1806 /V | ≥ -0.14 and ≤ 0.14 | supply_pushing | schematic | supply, tt -40 °C |
| f_ring_ghz | 5.464 | — | — | schematic | supply, tt -40 °C |
| kvdd_tone_100m | 0.1703 | — | — | schematic | supply, tt -40 °C |
| main_n_1m | 0.1153 | — | — | schematic | supply, tt -40 °C |
| main_p_1m | 0.1154 | — | — | schematic | supply, tt -40 °C |
| kvdd_rel | -0.2545 /V | ≥ -0.14 and ≤ 0.14 | supply_pushing | schematic | supply, tt 125 °C |
| f_ring_ghz | 6.811 | — | — | schematic | supply, tt 125 °C |
| kvdd_tone_100m | -0.2602 | — | — | schematic | supply, tt 125 °C |
| main_n_1m | 0.1153 | — | — | schematic | supply, tt 125 °C |
| main_p_1m | 0.1155 | — | — | schematic | supply, tt 125 °C |

<!-- results:end -->

The corners are tt (0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C at 1.2×) and ff (0.735 V,
−40 °C, R and C at 0.8×); the band and divider rows are also judged at −40 and 125 °C at each.
The second table holds every row over the three corners, from a whole `signoff run`, the test
command of a clean clone with an empty HOME (`.ci/run` on commit 29d83eb, 2136 s in `make test`
on 8 cores). That run ended **SIGNOFF OPEN**: every row is met but `supply_pushing` and
`ssc_check_follow` (at ff), which stand on the pending list with their figures and attempts,
the goal is met, and all five faults are caught. The pending list (`make pending`) also holds
the plan's targets that are still missed, and two parts not built yet: the reference-loss
monitor and the output divider. lock_transistors, model_match and power come from the
specification's two-run form at every corner: phase error and step from the settling run (the
transistor blocks around a behavioural ring and divider), power from the transistor check's
ten cycles of the whole transistor loop, which counted right and corrected with the right sign
(see [the transistor loop](doc/design.md#the-transistor-loop)).

The whole run took 189.4 CPU-min in that rehearsal, within CI's 200 CPU-min but 197.6 times
`reference_cpu_s` against the 155 the run's cost asks, on the pending list as `dr32`
([doc/runs/cpu.md](doc/runs/cpu.md); [the breakdown](doc/design.md#cpu-of-the-sign-off)).

<!-- corners:begin -->
<!-- Written by doc/table.py from the report of a whole `signoff run`. -->

From the clean-clone rehearsal of `.ci/run` (`signoff run signoff/krest.toml`) on commit 29d83eb, 2026-12-24; verdict of that run: OPEN.

| Row | Limit | Source | Result |
|---|---|---|---|
| range_low | ≤ 4 GHz | schematic | pass: 3.53041 GHz (at most 4) at ff temp=125; 6 values from 2.3236 to 3.5304 |
| range_high | ≥ 7 GHz | schematic | pass: 7.58455 GHz (at least 7) at ss temp=-40; 6 values from 7.5846 to 10.441 |
| band_overlap | ≥ 20 % | schematic | pass: 99.3625 % (at least 20) at ss temp=-40; 6 values from 99.362 to 366.25 |
| isf_dc | ≤ 0.25  | ISF estimate | pass: 0.0855651 (at most 0.25) at tt; 3 values from 0.073079 to 0.085565 |
| dtc_inl | ≤ 1.5 ps | schematic | pass: 0.5606 ps (at most 1.5) at tt; 3 values from 0.4798 to 0.5606 |
| dtc_range | ≥ 250 ps | schematic | pass: 304.193 ps (at least 250) at ff; 3 values from 304.19 to 806.45 |
| jitter | ≤ 5 ps | model | pass: 1.10467 ps (at most 5) at ss; 3 values from 0.95844 to 1.1047 |
| spur | ≤ -28 dBc | model | pass: -43.9728 dBc (at most -28) at ff; 3 values from -44.644 to -43.973 |
| lock_time | ≤ 20 us | model | pass: 10.534 us (at most 20) at ss; 3 values from 10.086 to 10.534 |
| bandwidth | ≥ 3 and ≤ 8 MHz | model | pass: 4.16393 MHz (at least 3, at most 8) at ss; 12 values from 4.1639 to 5.7678 |
| phase_margin | ≥ 50 deg | model | pass: 58.1954 deg (at least 50) at ff; 12 values from 58.195 to 60.615 |
| lock_typical | ≤ 10 ps | schematic | pass: 0.4318 ps (at most 10) at tt |
| lock_transistors | ≤ 10 ps | schematic | pass: 1.1983 ps (at most 10) at ss; 3 values from 0.38192 to 1.1983 |
| model_match | ≤ 20 % | schematic | pass: 6.92 % (at most 20) at ff; 3 values from 5.007 to 6.92 |
| power | ≤ 32 mW | schematic | pass: 11.712 mW (at most 32) at tt |
| logic | ≤ 0  | RTL on the model | pass: 0 (at most 0) at tt |
| cal_short_flagged | ≥ 1  | RTL on the model | pass: 1 (at least 1) at tt |
| logic_setup | ≥ 0 ps | extracted layout | pass: 316.9 ps (at least 0) at tt; 2 values from 316.9 to 553.4 |
| logic_hold | ≥ 0 ps | extracted layout | pass: 20 ps (at least 0) at tt; 2 values from 20 to 66 |
| logic_drc | ≤ 0  | extracted layout | pass: 0 (at most 0) at tt |
| supply_jitter | ≤ 2 ps | model | pass: 0.785672 ps (at most 2) at tt; 3 values from 0.20023 to 0.78567 |
| supply_pushing | ≥ -0.14 and ≤ 0.14 /V | schematic | fail: 0.4572565 /V (at least -0.14, at most 0.14) at ss temp=-40; 6 values from -0.41263 to 0.45726, 4 outside |
| ssc_depth | ≥ 0.45 and ≤ 0.55 % | model | pass: 0.494205 % (at least 0.45, at most 0.55) at ff; 9 values from 0.49421 to 0.49563 |
| ssc_rate | ≥ 30 and ≤ 33 kHz | model | pass: 31.2457 kHz (at least 30, at most 33) at tt; 9 values from 31.246 to 31.256 |
| ssc_reduction | ≥ 10 dB | model | pass: 13.4211 dB (at least 10) at ff; 9 values from 13.421 to 14.63 |
| ssc_lock_held | ≥ 1  | model | pass: 1 (at least 1) at tt; 3 values from 1 to 1 |
| ssc_jitter | ≤ 5 ps | model | pass: 1.2614 ps (at most 5) at ss; 9 values from 0.34518 to 1.2614 |
| model_asserts | ≤ 0  | model | pass: 0 (at most 0) at tt; 3 values from 0 to 0 |
| offset_trim | ≥ 1  | model | pass: 1 (at least 1) at tt; 3 values from 1 to 1 |
| offset_lock | ≥ 1  | model | pass: 1 (at least 1) at tt; 3 values from 1 to 1 |
| temp_ramp_lock | ≥ 1  | model | pass: 1 (at least 1) at tt; 3 values from 1 to 1 |
| temp_ramp_window | ≥ 0 mV | model | pass: 50.0552 mV (at least 0) at ss; 3 values from 50.055 to 114.04 |
| relock_time | ≤ 20 us | model | pass: 9.82 us (at most 20) at ss; 3 values from 8.156 to 9.82 |
| release_error | ≤ 12 ps | model | pass: 1.23326 ps (at most 12) at ss; 3 values from 0.61959 to 1.2333 |
| loopgain_bandwidth | ≥ 3 and ≤ 8 MHz | model | pass: 4.97674 MHz (at least 3, at most 8) at tt; 4 values from 4.9767 to 5.1982 |
| loopgain_margin | ≥ 50 deg | model | pass: 60.3063 deg (at least 50) at tt; 4 values from 60.306 to 60.341 |
| mmd_divides | ≤ 0  | schematic | pass: 0 (at most 0) at tt temp=-40; 6 values from 0 to 0 |
| band_hold | ≥ 0 mV | schematic | pass: 62.565 mV (at least 0) at ss temp=-40; 6 values from 62.565 to 94.966 |
| dtc_one_edge | ≤ 0  | schematic | pass: 0 (at most 0) at tt; 3 values from 0 to 0 |
| dtc_quiet_at_launch | ≤ 0  | schematic | pass: 0 (at most 0) at tt; 3 values from 0 to 0 |
| dtc_fundamental | ≤ 0.4 ps | schematic | pass: 0.125 ps (at most 0.4) at ss; 3 values from 0.0505 to 0.125 |
| dtc_table_fit | ≤ 0.25 ps | schematic | pass: 0.151 ps (at most 0.25) at ss; 3 values from 0.0278 to 0.151 |
| bias_settle | ≤ 1 % | schematic | pass: 0.02423 % (at most 1) at ss; 3 values from 0.01263 to 0.02423 |
| outbuf_duty | ≥ 45 and ≤ 55 % | schematic | pass: 51.79923 % (at least 45, at most 55) at ff temp=125; 6 values from 48.403 to 51.799 |
| ssc_trim_rail | ≥ 1  | model | pass: 18 (at least 1) at ss; 6 values from 18 to 24 |
| ssc_check_divides | ≤ 0  | schematic | pass: 0 (at most 0) at tt; 3 values from 0 to 0 |
| ssc_check_codes | ≤ 0  | schematic | pass: 0 (at most 0) at tt; 3 values from 0 to 0 |
| ssc_check_swept | ≥ 1  | schematic | pass: 10 (at least 1) at tt; 3 values from 10 to 10 |
| ssc_check_follow | ≤ 0.5  | schematic | fail: 0.8285 (at most 0.5) at ff; 3 values from 0.2535 to 0.8285, 1 outside |

CPU of each bench in that run (`cpu_s`, CPU-minutes), by corner and temperature:

| Bench | Runs | CPU-min each | CPU-min in all |
|---|---|---|---|
| band | 6 | ff -40 1.4, ff 125 1.4, ss -40 1.4, ss 125 1.4, tt -40 1.5, tt 125 1.3 | 8.5 |
| bias_start | 3 | ff 0.5, ss 0.4, tt 0.4 | 1.4 |
| dtc | 3 | ff 4.3, ss 4.4, tt 4.5 | 13.2 |
| dtc_edge | 3 | ff 0.4, ss 0.4, tt 0.4 | 1.2 |
| flow | 1 | tt 19.3 | 19.3 |
| isf | 3 | ff 4.2, ss 3.9, tt 4.0 | 12.1 |
| logic | 1 | tt 1.0 | 1.0 |
| loop | 3 | ff 24.0, ss 16.6, tt 17.8 | 58.4 |
| loopgain | 1 | tt 3.2 | 3.2 |
| mmd | 6 | ff -40 3.2, ff 125 3.1, ss -40 1.4, ss 125 1.5, tt -40 1.3, tt 125 1.3 | 11.8 |
| model | 3 | ff 13.0, ss 12.6, tt 13.1 | 38.6 |
| outbuf | 6 | a deck, no cpu_s printed | — |
| supply | 6 | a deck, no cpu_s printed | — |
| all | | | 168.6 |

<!-- corners:end -->

### Supply rejection

Through the loop, 1 mV rms of white noise on vdd from 10 kHz to 100 MHz adds the
`supply_jitter` figure at 6.0625 GHz, beside the random jitter (`jitter`, model, ISF estimate).
Both are integrated over 10 kHz to 100 MHz and add in quadrature. The reference and divider
paths are the delay per mV of the pulse and DTC at mid code and of ck to div
([how the line is made](doc/design.md#loop-model-and-noise-budget)).

| Corner | Random jitter (`jitter`) | Added by 1 mV rms on vdd (`supply_jitter`) | Kvdd/f at the corner's temperature | Reference path | Divider path |
|---|---|---|---|---|---|
| tt, 25 °C | 0.96 ps | 0.79 ps | −0.058 /V | −0.413 ps/mV | −0.167 ps/mV |
| ss, 125 °C | 1.10 ps | 0.20 ps | −0.007 /V | −0.760 ps/mV | −0.248 ps/mV |
| ff, −40 °C | 0.96 ps | 0.40 ps | +0.033 /V | −0.217 ps/mV | −0.103 ps/mV |

The figures come from the clean-clone rehearsal of `.ci/run` on commit b9ec9a9, and the
rehearsal on edf50fa gave the same. The ring's pushing Kvdd/f, from the supply bench at both
temperature ends (same run):

| Corner | −40 °C | 125 °C | Ring at band 4, vdd/2 | 100 MHz tone (−40 / 125 °C) |
|---|---|---|---|---|
| tt | +0.181 /V | −0.255 /V | 5.46 / 6.81 GHz | +0.170 / −0.260 /V |
| ss | +0.457 /V | −0.007 /V | 4.96 / 5.80 GHz | +0.436 / −0.014 /V |
| ff | +0.033 /V | −0.413 /V | 5.55 / 7.01 GHz | +0.038 / −0.419 /V |

Without the ring bias's capacitive split the pushing is −0.99 to −1.59 /V over these points
(`notes/failures.md`). The split cancels it near each corner's own temperature, but the row
`supply_pushing` (|Kvdd/f| ≤ 0.14 /V at −40 and 125 °C) is missed at four of the six points and
stands on the pending list with its three attempts. A switched split with a code per point
meets it by hand; its switches and the choice of its code are not built. The 100 MHz tone
agrees with the step, so the ring itself is flat with frequency (tones from 1 to 30 MHz:
[the supply line](doc/design.md#loop-model-and-noise-budget)).

![Jitter added at 6.0625 GHz by a supply sinusoid of 1 mV rms against its frequency, tt (model, supply decks)](doc/img/supply_tt.png)

A sinusoid near the loop's bandwidth costs the most: at tt a 1 mV rms tone at 2 MHz adds about
3.3 ps rms.

### Spread spectrum

SSC spreads the output down by 0.5 % (or 0.25 %) in a triangle of 31.25 kHz, for the die's EMI
budget. The model runs it at every corner at 5.0, 6.0625 and 7.0 GHz
([how](doc/design.md#loop-model-and-noise-budget)). Worst of the three words at each corner:

| Corner | Depth (`ssc_depth`, 0.45 … 0.55 %) | Rate (`ssc_rate`, 30 … 33 kHz) | Peak in 1 MHz, off against on (`ssc_reduction`, ≥ 10 dB) | Jitter about the profile (`ssc_jitter`, ≤ 5 ps) | Trim from a rail (`ssc_trim_rail`, ≥ 1) |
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
clean-clone rehearsal of `.ci/run` on commit 29d83eb:

| Corner | Intervals that did not count 16 + p (`ssc_check_divides`, 0) | p and d not the swept word's (`ssc_check_codes`, 0) | Cycles that differ from the unswept word (`ssc_check_swept`, ≥ 1) | 4-cycle mean against the codes' phase (`ssc_check_follow`, ≤ 0.5 code) | The same, worst single cycle | CPU of the run |
|---|---|---|---|---|---|---|
| tt | 0 of 9 | 0 of 19 | 10 of 10 | 0.25 codes (0.26 ps) | 1.11 ps | 162.6 CPU-s |
| ss | 0 of 9 | 0 of 19 | 10 of 10 | 0.39 codes (0.63 ps) | 2.85 ps | 124.3 CPU-s |
| ff | 0 of 9 | 0 of 19 | 10 of 10 | 0.83 codes (0.50 ps) | 1.07 ps | 292.0 CPU-s (gear) |

ff misses `ssc_check_follow`, which stands on the pending list.

### Release verdict

`signoff run signoff/krest.toml --release -j 8` ran once for this release, on commit fb6c3eb in
a clean clone beside a copy of the specification's folder, on 2026-12-23 (2037 s wall on 8
cores, with `make loop-whole` running beside it). Its last line was **SIGNOFF PASS**, with
nothing left open: lock 2 of 2 (the limits file equals the specification's locked copy, and the
configuration includes it), spec 37 of 37 rows (1495 s), goals 1 of 1 (total_power_mw
12.084 mW, within 32), faults 4 of 4 caught (541 s). The logic, liberty, arcs and reference
checks do not apply (KREST has no Liberty view; its rows are judged by the project's benches),
nor does rebuilt (no committed view is rebuilt).

The release judges the rows of the locked limits file. The specification's revision-3 rows are
not in that file and were built after the release: supply_pushing, missed at the temperature
ends, and the spread-spectrum transistor check (`ssc_check_*`), whose follow row misses at ff
in the later run above, both on the pending list; supply_jitter and the ssc rows are met.

### Wire loads

No analog block is drawn on this kit, so every local net carries an estimated wire load of
0.15 fF. The table holds every row's worst figure over the corners with that load (wires = 1)
and with every wire load doubled (wires = 2, `make wires2`, [doc/runs/wires2.txt](doc/runs/wires2.txt)).
No row misses at wires = 2; outbuf_duty was not run there. The DTC moves most: its INL stays
within the 1.5 ps limit but passes the plan's 0.5 ps ([what moves and why](doc/design.md#wire-loads)).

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
| en | analog | in | bias enable, high in operation |
| vdd, vss | analog | supply | 0.7 V ±5 % |
| clk | logic | in | the 250 MHz reference |
| rst_n | logic | in | asynchronous reset, active low, released through two flops |
| addr[3:0], wdata[15:0], we, rdata[15:0] | logic | in, out | register port: a write is taken on the rising clk edge with `we` high; `rdata` is combinational |
| p[3:0], d[8:0] | logic to analog | out | divider word and DTC code, launched on the falling clk edge, d one cycle behind p |
| b[3:0], trim[5:0] | logic to analog | out | ring band (0 fastest), pump trim (offset binary) |
| preset, bfast, hold | logic to analog | out | pump off and vctrl to vdd/2; vco_bias filter bypass; track parked |
| bb, div | analog to logic | in | bang-bang decision (1: div rose first), divider output |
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

The CTRL bits act on their rising edges. With run = 1 at reset, releasing reset starts a cold
start at the reset word, 6.0625 GHz. To start at another word, write N and F after releasing
reset: a write of N or F while the loop runs is a new word, and the sequencer starts again from
the bias wait. Clearing run and resume stops the loop. Resume enters locked operation directly
with the BAND, G, TRIM and GEAR values written last, which is how a test bench starts the loop
near lock (DR-5).

SSC spreads the output down by 0.25 or 0.5 % in a triangle of 8000 reference cycles
(31.25 kHz): 4000 cycles down, 4000 up. It starts from the word asked for in locked operation
(lock and cal_done), so enabling it moves the frequency without a step; written during band
search or calibration, it waits for lock. Writing 0 lets the period end at the word asked for.
A new word or a loss of lock returns the ramp to 0 at once, and a new word recomputes its step.
A word whose spread would take N below 16 is refused at the write of SSC and at every new word,
and a g that would pass the DTC's last code at the lowest frequency is refused whenever the ramp
would start from 0: SSC stays off and ssc_refused is set, until a word that fits (the register
keeps its code). Code 3 is refused the same way.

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

### Choosing a word

Run `make model FREQ=5.5` (GHz) before you choose a word. It fits the model to the blocks at
the typical corner and prints the cold-start lock time, the fractional spur and the integrated
jitter at the word nearest that frequency, in about 11 CPU-minutes. Integer words and words
within 1/64 of an integer calibrate the DTC at a quarter word of the same N and scale g to the
word (second review, case 1; DR-26), so g is right when SSC is enabled later; g then holds,
and under SSC the LMS tracks it. A word to be spread must keep N·(1 − depth) at 16 or above.

### Area estimate

ASAP7 is a predictive kit that draws neither capacitors nor resistors, and nothing analog is
laid out, so the area is an estimate from the netlists (`make area`,
[doc/runs/area.md](doc/runs/area.md), which holds the table by block). It assumes a thin-oxide
MOS capacitor of 10 fF/µm², a 500 Ω/sq high-resistance layer 0.2 µm wide, and a fin of
54 nm × 27 nm × 3 for contacts and spacing. The logic's routed die comes from the flow. On these
assumptions KREST takes about 0.112 mm² (112,089 µm²: analog 109,924 µm², logic 2,165 µm²), and
the capacitors alone take 90 % of it. Four elements dominate: the ring bias's gate filter
capacitors, 2 × 300 pF with their splits (54 %), the loop filter's C1, 270 pF (24 %), the
track's 60 MΩ bias resistor, 120,000 squares (9 %), and the track's 80 pF capacitor (7 %); how
each would shrink is in the [design notes](doc/design.md#area).

The figures are `make area` on commit edf50fa's tree, with the logic's die from the flow record
of the rehearsal of `.ci/run` on that commit ([doc/runs/flow_tt.txt](doc/runs/flow_tt.txt),
whose die of 2165.1 µm² the rehearsal on 29d83eb repeats).

## Commands

On a fresh machine of this project's kind (Debian with the tools below on PATH):

- `make datasheet` installs the packages in `requirements.txt`, runs the band, isf, model, loop,
  logic, flow, supply and supply_paths benches at the typical corner through `signoff sim` (the
  model bench fits the real-number model and runs it), then draws the plots in `doc/img/` and
  writes the results table above and `doc/runs/`.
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
- Python 3.11 with numpy, scipy, matplotlib and pytest, installed by the make targets and by
  `.ci/run` from `requirements.txt`.
