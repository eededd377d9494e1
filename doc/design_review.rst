KREST design review table
=========================

This table keeps the result of the design reviews of the plan and of the first transistor loop:
DR-1 to DR-14 (the plan), R2-1 to R2-4 (the second review's cases), DR-15 to DR-19 (the first
loop), DR-20 to DR-24 (revision 2 of the plan), DR-25 to DR-32 (revision 3: supply rejection,
spread spectrum and the loop bench's records), DR-33 to DR-40 (revision 4) and DR-41 to DR-49
(revision 5: the split's code found by the loop, benches that share nothing). Each row gives
the failing case, its severity, the fix or the reason for none, the test or run that covers it, and where it stands
in this release. Severity is high where the case stops lock, calibration or a binding row, and
medium where it costs margin or run time. A status of "open" means the part that answers the
case is not built or the row is missed; such a case stands on ``signoff/pending``.
A figure from "the clean-clone rehearsal of ``.ci/run``" comes from the rehearsal on commit
843f9e7 unless another commit is named.

.. list-table::
   :header-rows: 1
   :widths: 6 7 27 27 33

   * - Case
     - Severity
     - Failing case and fix
     - Test or run
     - Status
   * - DR-1
     - high
     - The DTC code had the wrong sign: d = r·g doubles the error (82–247 ps at 6.0625 GHz) and the LMS drives g to 0. Fix: d = round((1 − r)·g) for a DTC on the reference.
     - ``tests/test_rtl.py`` (pairing of d with its divider cycle); ``make dtc-off`` (transistor loop with the code held at 0); the logic bench's fault ``dtc_code_sign``.
     - Met. ``make dtc-off`` at tt: 4.77 ps rms with the DTC on against 46.7 ps with the code held at 0 (150 cycles each, ``doc/runs/dtc_off_tt.txt``); the fault makes the logic bench report 25 failures.
   * - DR-2
     - high
     - A ring starved straight from vctrl had Kv/f of 5–30 /V, moving several-fold over corners. Fix: a fixed main current plus a degenerated fine part.
     - Band bench (``kvf_lo``, ``kvf_mid``, ``kvf_hi`` at every corner and temperature); rows bandwidth and phase_margin.
     - Met in effect: Kv/f at the window's centre spans 0.61–1.10 /V in the band bench and 0.55–1.20 /V at the loop's lock points, over the plan's 0.5–1.0, but Icp follows the main current so the loop gain holds; see the bandwidth rows. Three attempts recorded and none kept (Rv 180 Ω; an lvt device beside Rv, at 160 and 32 fins): the spread is rfac through Rv and the starver current's rise with temperature, and flattening it in ``vco_bias`` alone would spread the loop gain (DR-16); ``dr2_kvf`` on the pending list.
   * - DR-3
     - high
     - The PFD/pump lock point and the BBPD threshold differ by 2–5 ps; bb-run lock detection fails and the sign-LMS stops on the offset. Fix: a 6-bit trim integrated from bb; lock by divider count; LMS correlates bb with sgn(r − ½).
     - ``rtl/offset.sv``, ``rtl/lock_det.sv``; model bench case ``dr3`` (measured pump mismatch and leakage, flop offset + 5 ps), rows offset_trim and offset_lock; pump check.
     - Met: the model's DR-3 case settles the trim (code 40 to 41) and holds lock at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``); pump mismatch within 1.5 % over the window at every corner, the dummy loop settled at each point (``bench/check_pump.py``); the flop decides ±0.05 ps right after ±2 ps of either sign at tt, ss and ff, its memory of the last decision mended (``bench/check_bbpd.py``).
   * - DR-4
     - high
     - The plain DTC passed ref's falling edge (an extra dref edge); the MMD could read p half old, half new. Fix: a 1 ns one-shot feeds the DTC; the MMD latches p on div; d one cycle behind p.
     - Rows dtc_one_edge and dtc_quiet_at_launch (bench ``dtc_edge``) and mmd_divides (bench ``mmd``) at every corner.
     - Met: ``dtc_extra_edges`` 0 at tt, ss and ff; ``mmd_cycles_bad`` 0 at all six corner and temperature points (the clean-clone rehearsal of ``.ci/run``); ``dtc_late_cycles`` 0 at tt, ss and ff (``signoff sim signoff/krest.toml dtc_edge``, commit 15dbd53).
   * - DR-5
     - medium
     - The loop bench started from band and vctrl only, with g read-only. Fix: g writable, a ``resume`` entry, the bench starts from the full measured state.
     - Loop bench start (``loop.start_state``); rows lock_transistors and model_match.
     - Met: ``lock_transistors`` 0.43, 1.20 and 0.38 ps at tt, ss and ff (the specification's two-run form: the settling run, with the transistor check counting 18 of 18 divider intervals right and the late run's error gap shrinking, 40.0 to 25.5, 40.1 to 28.0 and 39.8 to 25.3 ps) (the clean-clone rehearsal of ``.ci/run`` on commit eb48c49); the whole transistor loop at tt, 0.86 ps (``make loop-whole`` on commit fb6c3eb). ``model_match``: see DR-18.
   * - DR-6
     - high
     - A one-sided binary search leaves the target a whole step away; acquire had no exit at the range ends. Fix: count both bracketing bands and keep the nearer; on acquire timeout, step the band by the count's sign.
     - ``rtl/band_search.sv``, ``rtl/seq.sv``; logic bench case ``band_boundary``; model cold starts at 4.0 and 7.0 GHz at every corner (``lock_us``).
     - Met: the logic bench's band-boundary case passes; the model's cold starts at 4.0, 5.0, 6.0625 and 7.0 GHz lock within 8.0, 9.2 and 8.2 µs (worst word) at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``).
   * - DR-7
     - medium
     - Power, jitter and FoM targets disagreed. Fix: ring and vco_bias ≈ 12 mW at ≤ −156 dB; jitter target 1.2 ps RSS.
     - ISF bench ``fom_db``; model bench ``jitter_ps`` and its split by source; loop bench ``power_mw``.
     - Met: ``fom_db`` −159.5, −158.3, −159.6 dB (ISF estimate); ``jitter_ps`` 0.96, 1.10, 0.96 ps at tt, ss, ff (model, ISF estimate), split by source; loop power 11.7 mW at tt (the clean-clone rehearsal of ``.ci/run``).
   * - DR-8
     - medium
     - Resistor noise is set by Icp; 50–100 µA was too little at ss. Fix: Icp ≈ 100–200 µA.
     - Model bench ``jitter_r_ps`` at every corner.
     - Met: ``jitter_r_ps`` 0.32, 0.30, 0.35 ps at tt, ss, ff (the clean-clone rehearsal of ``.ci/run``), against the plan's 0.3 ps share.
   * - DR-9
     - medium
     - Two µs of the whole transistor loop at 200 steps a cycle exceed CI's time. Fix: 50 steps a cycle, about 1 µs from the model's state, every bench prints ``cpu_s``.
     - ``cpu_s`` of every bench; ``.ci/run``'s wall time.
     - Open, see DR-19.
   * - DR-10
     - high
     - At integer words the LMS has no gradient, so cal_done never comes. Fix: F = 0 holds d and g and raises cal_done with lock.
     - Logic bench cases ``cold_4g0``, ``cold_5g0``, ``cold_7g0``; model ``lock_us`` at the four planned frequencies.
     - Met: the logic bench's integer-word cases lock with cal_done; the model's ``lock_us`` covers 4.0, 5.0 and 7.0 GHz (F = 0) at every corner (the clean-clone rehearsal of ``.ci/run``).
   * - DR-11
     - low
     - The range rows' window ends were stated opposite to the ring's sense. Fix: sense-neutral wording; the plan fixes the senses.
     - Band bench prints ``fmin_vctrl_v`` and ``fmax_vctrl_v``.
     - Met: 0.20 V and vdd − 0.20 V at every corner.
   * - DR-12
     - high
     - The ring could outrun the first divider cell, giving a false lock at the rail. Fix: the first cell sized for 1.2 × the ring's absolute maximum.
     - Band bench ``fabs_ghz``; bench ``mmd`` divides at 1.2 × fabs at ff (row mmd_divides).
     - Met: ``fabs_ghz`` 10.13 GHz at ff −40 °C and 11.44 GHz at ff 125 °C; the MMD divides at 1.2 × fabs at both (the clean-clone rehearsal of ``.ci/run``).
   * - DR-13
     - medium
     - 0.8 ps DTC INL puts the near-integer spur at −29 dBc. Fix: INL ≤ 0.5 ps, its fundamental ≤ 0.4 ps; static offset ≤ 0.2 ps.
     - The ``dtc`` bench under mismatch (rows dtc_inl and dtc_fundamental); model ``spur_dbc`` by word; ``make dtc-spur`` (the spur words with the worst seed's table).
     - Met: worst-seed INL 0.56, 0.53 and 0.48 ps and INL fundamental 0.05, 0.13 and 0.07 ps at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``); the model's worst spur −44.6, −44.4 and −44.0 dBc there with the nominal table, and −37.5 dBc at tt with the worst seed's table (``doc/runs/dtc_spur_tt.txt``). The bench measures 20 codes a seed and fits the rest (``dtc_codes`` on the pending list).
   * - DR-14
     - high
     - An R-referenced ring current put the ring at 0.69–1.56× of tt. Fix: a switched-capacitor ring reference of the bank's capacitor type.
     - Band bench ``fslow_mid_ghz``, ``ffast_mid_ghz``, ``fabs_ghz``.
     - Met: rows range_low, range_high and band_overlap hold at every corner and temperature (band bench).
   * - R2-1
     - medium
     - Sign-LMS at words within 1/64 of an integer steps g the wrong way after each wrap. Fix: calibrate at a quarter word, scale g by the period ratio, hold.
     - Logic bench cases ``near_int_24p1_1024`` and ``near_int_23p255_256`` from a cold g 20 % high; model ``spur_dbc`` at the near-integer words from a cold g.
     - Met: the logic bench's near-integer cases from a cold g 20 % high pass; the model's spur words from a cold g give −43.4 dBc worst (ss) (the clean-clone rehearsal of ``.ci/run``).
   * - R2-2
     - medium
     - Bias noise moves the frequency directly and is invisible to a ring-node ISF. Fix: a bias line in the jitter budget.
     - ``band.starver_noise`` and the model bench's ``jitter_bias_ps``.
     - Answered: ``jitter_bias_ps`` 0.60, 0.60, 0.64 ps at tt, ss, ff (the clean-clone rehearsal of ``.ci/run``); over the plan's 0.5 ps line (``bias_line`` on the pending list).
   * - R2-3
     - high
     - The filtered ring current may still settle when band search starts. Fix: ``fast`` bypasses the filter during a 1 µs bias wait.
     - Row bias_settle (bench ``bias_start``); ``rtl/seq.sv`` drives bfast; the model's bias settling.
     - Met from en rising with vdd settled (after a fast supply ramp, see en in the datasheet's Ports table): ``bias_settle`` 0.013, 0.024 and 0.017 % at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``); ``seq`` drives bfast for the 1 µs wait; the model starts the ring's main current unsettled.
   * - R2-4
     - high
     - A band chosen at one temperature may not hold the target after the die heats. Fix: the track (DR-17).
     - Row band_hold (band bench), see DR-17.
     - Met, see DR-17.
   * - DR-15
     - high
     - The mirror chain after vco_bias's summing node reached the starvers unfiltered: 5.1–6.8 ps rms from this source alone. Fix: main starvers on RC-filtered gates, a separate wideband fine pair, a 0.5 ps bias line.
     - ``band.starver_noise`` (``python3 bench/band.py --noise``); model bench ``jitter_bias_ps`` at every corner.
     - Answered: the bias line is 0.60–0.64 ps (model bench) (the clean-clone rehearsal of ``.ci/run``), from 5.1–6.8 ps; 0.1 ps over the plan's 0.5 ps after three attempts (``bias_line``).
   * - DR-16
     - high
     - Kv/f at the lock point spread 0.55–1.58 /V and the bandwidth passed 8 MHz near ff. Fix: Icp from a copy of the ring's main current (vbc), R and Rv of one type, f_c re-centred at 3 MHz.
     - Model bench ``bw_mhz`` and ``pm_deg`` at the four planned frequencies and every corner (rows bandwidth, phase_margin).
     - Met: ``bw_mhz`` 4.98–5.20, 4.17–4.79 and 5.62–5.70 MHz and ``pm_deg`` 60.2–60.3, 59.9–60.6 and 58.2–58.3° over the four planned frequencies at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``).
   * - DR-17
     - high
     - With the band held, vctrl left its window by up to 477 mV over temperature and supply. Fix: ``track``, a slow integrator that re-centres vctrl through the main current.
     - Row band_hold (band bench, the track path, both temperature ends, ±5 % supply, every corner); model case ``temp_ramp`` (rows temp_ramp_lock, temp_ramp_window).
     - Met: ``band_hold`` 78.7, 62.6 and 95.0 mV inside the window at tt, ss and ff (worst over both temperature ends and ±5 % supply); the model's ramp from −40 to 125 °C holds lock with vctrl 88, 50 and 114 mV inside 0.25 … vdd − 0.25 V (the clean-clone rehearsal of ``.ci/run``).
   * - DR-18
     - medium
     - The loop bench trimmed its start until aligned, so it showed lock held, never reached. Fix: start from the measured state with dref's first edge 100 ps late.
     - Loop bench ``settle_ns``, ``phase_err_ps`` over the last 0.3 µs, ``step_err_pct`` (row model_match).
     - Met: ``settle_ns`` 388, 424 and 340 and ``step_err_pct`` 5.01, 5.09 and 6.92 % at tt, ss and ff (the two-run form's settling run; the clean-clone rehearsal of ``.ci/run`` on commit eb48c49); the whole transistor loop at tt settles in 436 ns (``make loop-whole`` on commit fb6c3eb), and gave ``step_err_pct`` 8.95 % in the rehearsal on 843f9e7. The whole transistor loop at ss had given 24.6 %; the attempts are in ``notes/failures.md``.
   * - DR-19
     - medium
     - CI took 74 min; the ff loop alone 72 CPU-min because trap failed and gear ran again. Fix: the loop ≤ 30 CPU-min a corner; DTC-off comparison moved to a make target; the step failure fixed at its cause.
     - ``cpu_s`` of the loop bench; ``make dtc-off``; CI wall time.
     - Partly met: the DTC-off comparison is ``make dtc-off`` (``doc/runs/dtc_off_tt.txt``); every corner takes the specification's two-run form, 14.2, 13.8 and 18.9 CPU-min at tt, ss and ff, and ``.ci/run`` took 2453 s on 8 cores (the clean-clone rehearsal on commit eb48c49); the whole transistor loop at tt, 34.9 CPU-min in CI on commit e7248d2, runs as ``make loop-whole``; the ff stop was traced to Newton failing at the bias's enable node, not fixed at its cause (``dr9`` on the pending list).
   * - DR-20
     - high
     - A track of ±20 % cannot re-centre a 24 % drift plus half a band step. Fix: the track moves the main current −30 % to +40 %.
     - Row band_hold from both temperature ends with the target half a band step off-centre.
     - Met: the track spans about −40 % to +40 … 60 % at every corner; band_hold margin 62.6 mV worst (ss), with 3.5 % of the track's range left at ss 125 °C, vdd − 5 %.
   * - DR-21
     - medium
     - A filter pole at f_c/20 still passes 0.77 ps of chain flicker and the filter R adds 0.65–0.92 ps. Fix: pole near 10 kHz, ≥ 200 pF a gate, the R counted in the bias line.
     - ``band.starver_noise`` and the model's ``jitter_bias_ps``.
     - Answered with DR-15: the filter resistors are in the bias line.
   * - DR-22
     - high
     - A new word after the die warmed: the ring steps 14.5 % and the search, counting a settling ring, lands on a wrong band. Fix: bfast with hold on every entry to band search, and the settling wait there too.
     - ``rtl/seq.sv``; logic bench cases ``new_word_warm`` and ``loss_warm``; model ``relock_us`` (row relock_time).
     - Met: the logic bench's new-word and loss-of-lock cases after the track moved pass; the model relocks in 8.2, 9.8 and 8.7 µs at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``).
   * - DR-23
     - medium
     - Releasing the track at lock ramps the ring current; with the centring loop at f_c/100 the PFD error peaks at 90 ps. Fix: centring loop's unity gain about 1 kHz; the offset loop keeps running; spur runs hold the track.
     - ``band.track_gain``; model case ``release`` (``release_peak_ps``, row release_error).
     - Met: ``release_peak_ps`` 0.97, 1.23 and 0.62 ps at tt, ss and ff (the clean-clone rehearsal of ``.ci/run``); the centring loop crosses at 0.44–1.9 kHz (``track_unity`` on the pending list; three attempts recorded, none kept: a PTAT-squared tail, then a pair degenerated by 12 MΩ).
   * - DR-24
     - medium
     - The benches' CPU added to 213 CPU-min before the block cases; on 2 cores over CI's 120 minutes. Fix: runs × CPU stated per bench, ≤ 200 CPU-min in all.
     - ``cpu_s`` of every bench; the CI wall time in ``.ci/run``'s last line.
     - Met: 189.4 CPU-min in all in the clean-clone rehearsal of ``.ci/run`` on commit 29d83eb (``doc/runs/cpu.md``, 2136 s in ``make test`` on 8 cores); it was over on the machine of the rehearsal on edf50fa (see DR-32). Before that, 149.6 CPU-min by the benches' ``cpu_s``, about 0.35 more for the outbuf deck and 21.9 for the four fault runs (16.2 of them the layout fault's flow) in the clean-clone rehearsal of ``.ci/run`` on commit eb48c49 (2453 s on 8 cores), about 172 CPU-min in all; the rehearsal on e7248d2, before the two-run form at tt, took about 206; every command bench prints ``cpu_s`` (the outbuf deck was timed apart).
   * - DR-25
     - high
     - A 10 mV supply step moves the landed ring −1.45 % (Kvdd/f −1.45 /V, 1.7 × Kv/f); 1 mV rms of white supply noise adds 19 ps rms through the loop. Fix: supply rejection (revision 3): a supply bench, a compensation that holds over temperature, the budget's supply line.
     - Rows supply_pushing and supply_jitter; the supply bench at every corner and both temperatures.
     - Partly met. The supply bench and a capacitive split of the main gates' filter capacitors (11.5 %) are built. At each corner's own temperature Kvdd/f is −0.058, −0.007 and +0.033 /V (tt, ss, ff; the model bench's step), and ``supply_jitter`` is 0.79, 0.20 and 0.40 ps against 2.0, met (the clean-clone rehearsal of ``.ci/run`` on commit b9ec9a9). ``supply_pushing`` is missed at four of the six temperature ends (worst +0.457 /V at ss −40 °C and −0.413 /V at ff 125 °C) and stands on ``signoff/pending``.
   * - DR-26
     - high
     - SSC at an integer word leaves g at its reset (206.25 codes against 145), a (1 − r)·60 ps sawtooth of 7–17 ps rms; the LMS's sign threshold under SSC is wrong. Fix: integer and near-integer words calibrate at the quarter word and scale g before the ramp; the tracking LMS runs whenever SSC is on, threshold at ½.
     - Row ssc_jitter at 5.0, 6.0625 and 7.0 GHz at every corner; logic bench case "SSC at F = 0".
     - Met. Integer and near-integer words calibrate at the quarter word of the same N and scale g (``seq``, ``lms``); under SSC the tracking LMS runs at every word with its sign about ½. ``ssc_jitter`` is 0.59–0.64, 1.04–1.26 and 0.35–0.39 ps at tt, ss and ff over 5.0, 6.0625 and 7.0 GHz; the logic bench's "SSC at F = 0" case at 28 + 0 calibrates at 28.25 and starts the ramp with g 0.993 of true.
   * - DR-27
     - high
     - N = 16 with 0.5 % down-spread dips to 15.94 and the divider runs at ÷31; a new word under SSC kept the old step. Fix: refuse such words with SSC off and a status bit; recompute the step on every new word; a new word or loss of lock returns the ramp to 0.
     - Logic bench: SSC on at 24.25, then 16.0625 (refused, relocked) and 28.0625.
     - Met. ``ssc`` refuses a word whose spread takes N below 16, at the write of SSC and at every new word, and a g past the DTC's last code at the lowest frequency, whenever the ramp would start, with SSC off and STATUS[7] set; the step is recomputed on every new word, and a new word or a loss of lock returns the ramp to 0. The logic bench's cases pass: 16.0625 refused and relocked in 9.33 µs, then 28.0625 relocked in 8.05 µs and spread 0.500 %; code 3 refused; ``tests/test_ssc.py`` checks the step against its exact value over N = 16 … 28.
   * - DR-28
     - medium
     - ``f_locked_ghz`` reads 6.0609 GHz for a 6.0625 GHz word: it averages div edges over a window that is not a whole number of residue patterns. Fix: measure over whole patterns or from ck.
     - A measurement-code test on a synthetic fractional divider sequence.
     - Met. ``f_locked_ghz`` averages div's edges over the last whole number of residue patterns (``meas.locked_frequency``), checked by ``tests/test_meas.py`` on a synthetic accumulator divider. The loop bench prints 6.062529, 6.062582 and 6.062479 GHz at tt, ss and ff (the clean-clone rehearsal of ``.ci/run`` on commit b9ec9a9), and the fb6c3eb waveform of ``make loop-whole`` reads 6.062551 GHz this way.
   * - DR-29
     - medium
     - The transistor loop settles at +7.4 ps mean PFD error with the trim at its preset, the model near 0: the model's pump does not carry the transistors' static offset. Fix: find its cause; the model's pump reproduces it before trim; the datasheet shows the offset loop taking it out.
     - The loop bench prints the model's static offset beside the transistors'.
     - Met. Most of the +7.4 ps is the ring's drift at a held vctrl while the band bank's floating plates settle from the bench's start at vdd/2 (about 5 MHz/µs in an open-loop run of the loop-whole ring): the loop follows it with vctrl falling 1.0 mV/µs. The pump's own offset is about +0.6 ps (0.5 % more down current over the 49.6 ps reset, 31 nA of trim-DAC leakage), which the model's pump carries. The loop bench prints ``static_offset_model_ps`` (0.60, 1.56 and 1.09 ps at tt, ss and ff) and ``phase_err_mean_model_ps`` beside the transistors' ``phase_err_mean_ps``, and ``vctrl_slope_mv_us`` (the clean-clone rehearsal of ``.ci/run`` on commit b9ec9a9). The design notes' section "The transistor loop" explains it.
   * - DR-30
     - high
     - Under SSC the loop follows the ramp with a constant PFD error (2.8 ps at tt, 5 ps at ss for 0.5 %) that flips at every turn; the offset loop chases it and the trim swings ±14 … 23 of ±32 LSB. Fix: a slope term in the offset loop learned from bb against the ramp's direction; the 1.0 % setting dropped.
     - Row ssc_jitter ≤ 5 ps at every corner; the trim never at a rail.
     - Met. ``offset`` adds a slope term learned from bb against the ramp's direction (128 bb a step), applied with the half's sign; only the 0.25 and 0.5 % settings exist. ``ssc_jitter`` is at most 1.26 ps (ss, 7.0 GHz) and the trim stays 18 or more codes from its rails (row ``ssc_trim_rail``).
   * - DR-31
     - high
     - The capacitive split's gain follows gm/I, which moves about ±22 % from −40 to 125 °C; a fixed k leaves ±0.3 /V at the ends, and the fine path is not compensated. Fix: the bench runs both temperature ends first; a gain that follows temperature or a regulator; supply_pushing ≤ 0.14 /V.
     - Supply bench at −40 and 125 °C at every corner; row supply_jitter at every corner.
     - Open. The supply bench runs both ends at every corner. The fixed split leaves +0.457 … −0.413 /V (``supply_pushing`` on ``signoff/pending``), because the split's gain per unit falls 1.4–1.6 times from −40 to 125 °C and the uncompensated pushing itself spreads −0.99 … −1.59 /V. Switched segments with a code per point bring all six points within 0.06 /V in runs outside CI, but their switches and the code's selection are not built, nor is a regulator (``notes/failures.md``). Since revision 5 the segments are built, with a code of 32 steps; the code's selection by the loop is not (DR-41).
   * - DR-32
     - medium
     - Five supply tones of one period each cost 10 … 40 CPU-min a point, 60 … 240 CPU-min on a CI of 168. Fix: kvdd from the 60 ns step, the frequency dependence from an ``.ac`` of vco_bias alone, one 100 MHz tone; the slower tones a make target.
     - The supply bench's ``cpu_s`` ≤ 3 min a point; the whole run ≤ 200 CPU-min.
     - Met for these bounds, open for the run's cost of revision 4. The tones at 1, 3, 10 and 30 MHz are ``make supply-tones`` (924.6 CPU-s at tt on commit a3b3cf0, ``doc/runs/supply_tones_tt.txt``), and agree with the step and the ``.ac`` within 0.018 /V. In the clean-clone rehearsal of ``.ci/run`` on commit 29d83eb the supply deck took 10.3 CPU-min for its six points (1.7 a point, by its files' times) and the whole run 189.4 CPU-min: the benches' ``cpu_s`` 168.6, the supply and outbuf decks 10.6 and the five faults 10.1 (``doc/runs/cpu.md``). The layout fault's flow stops after clock-tree synthesis (3.0 CPU-min against about 21 routed), and the pump check's settling runs at 5 ps and the MMD check at 2 ps below 10 GHz took about 20 CPU-min off an earlier run (``notes/failures.md``). Against the frozen CPU reference (57.5 CPU-s alone on the same machine) the run is 197.6 times ``reference_cpu_s``, over the 155 that revision 4 asks, and ``make test`` took 2136 s against 35 minutes: listed as ``dr32`` on ``signoff/pending``.
   * - DR-33
     - high
     - The fixed capacitive split (k = 0.115) cancels the ring's supply pushing only at each corner's own temperature: +0.46 /V at ss −40 °C, −0.39 /V at ff 125 °C, about 11 to 27 ps rms per mV rms near the loop's bandwidth. Fix: revision 4's candidates in order (starvers that alone set the current, switched split segments with a temperature-following code, a regulator).
     - Row supply_pushing at every corner and both temperatures; the supply-induced jitter at the six points.
     - Open. The clean-clone rehearsal of ``.ci/run`` on commit 29d83eb gives +0.457 … −0.413 /V; ``supply_pushing`` stands on ``signoff/pending``. Revision 4's candidate 1 (the inverters' switches 1.5 and 2 times wider) was tried outside CI: one k then leaves 0.37 and 0.33 /V, since the split's gain still falls 1.5 times from −40 to 125 °C; with those switches a k set per temperature end (0.125 cold, 0.178 hot) meets all six points, so candidate 2 would need a code of temperature alone (``notes/failures.md``); but the wider switches cost ``range_high`` (fmax 5.48 … 6.68 GHz against 7 GHz) unless the node capacitance shrinks with them, the segments and code are not built, nor is candidate 3. The supply-induced jitter at the six points is ``make supply-jitter`` (commit a1a9c24, ``doc/runs/supply_jitter_*.txt``): 0.20 and 0.40 ps for 1 mV rms where the split cancels the pushing (ss 125 °C, ff −40 °C), 2.29 to 6.27 ps at the other four, against the 2 ps that ``supply_jitter`` holds at each corner's own temperature.
   * - DR-34
     - high
     - If the reference stops, the logic stops with it: lock stays high while the PFD holds dn and clk_out falls. Fix: a monitor clocked by div drops lock and raises ``ref_lost`` after 8 div edges without a reference edge; relock from band search.
     - Model rows ref_loss_detect, ref_loss_frequency and ref_loss_relock at every corner.
     - Open: not built (``ref_loss`` on ``signoff/pending``).
   * - DR-35
     - medium
     - Cold lock grew from 8.11 to 10.09 µs at tt (10.53 at ss) with the quarter-word calibration of integer words, past the budget's 10 µs target. Fix: the model prints each step's time; shorten the step that grew or explain it.
     - lock_time by step at every corner.
     - Explained in the datasheet (start-up, cold lock by step). The model bench prints each step's time (``step_wait_us``, ``step_search_us``, ``step_acquire_us``, ``step_offset_us``, ``step_lms_us``) at every corner; in the clean-clone rehearsal of ``.ci/run`` on commit 1ef53f8 the last step (calibrate, scale, settle) takes 1.67 … 2.57 µs at 6.0625 GHz and 2.42 … 4.02 µs at the integer words, which calibrate at a quarter word and then scale g and settle for 311 cycles; the others are fixed. Cold lock 7.72 … 10.53 µs, within the 20 µs row; the 10 µs target is missed by up to 0.53 µs (ss, 7.0 GHz). Not shortened.
   * - DR-36
     - high
     - Raising hold on reference loss parks vtr in 0.14 µs, and after a lock at −40 °C warmed to 125 °C clk_out settles 1.8 … 5.4 % above the locked frequency. Fix: the monitor never touches hold; the row runs from the states after the DR-17 ramp in both directions.
     - Row ref_loss_frequency from both ramp states.
     - Open: not built (``ref_loss`` on ``signoff/pending``).
   * - DR-37
     - medium
     - A main-current share set by a resistor from vdd does nothing within the bench's 60 ns behind the gate filter, and ahead of it brings back DR-15's bias noise. Fix: dropped as a candidate; a vdd-referenced share only on a wideband branch after its ``.noise`` fits the bias line.
     - Supply bench at six points; jitter_bias_ps ≤ 0.6 at every corner.
     - Open with DR-33: no such share is built. jitter_bias_ps is 0.60 ps at tt in the rehearsal on 29d83eb.
   * - DR-38
     - high
     - Switched split segments moved while locked kick the ring 6 … 11 %. Fix: each segment's plate moves through a resistor over ≥ 260 µs before its switch closes; the DR-17 ramp carries the code steps.
     - A transistor run of one code step; the model's ramp with code steps.
     - Answered by DR-45 and DR-47: the segments are built and switch without moving charge, so no plate moves slowly; a code step moves the ring by at most 0.017 % (``supply_cal_step``). The model's ramp with code steps comes with the calibration logic (DR-41).
   * - DR-39
     - medium
     - An output divider after outbuf strips outbuf's pre-skew at ÷1, and outdiv's supply-driven delay is outside supply_jitter. Fix: outdiv between the ring's tap and outbuf; outbuf_duty through outdiv at ÷1, ÷2 and ÷4; outdiv's delay per mV in supply_jitter.
     - The outbuf deck with outdiv at every corner and both temperatures.
     - Open: outdiv is not built (``outdiv`` on ``signoff/pending``).
   * - DR-40
     - medium
     - The places listed for the run's cost saved too little, and the layout fault's routed flow (about 21 CPU-min) was not listed. Fix: budget as a ratio ≤ 155 to the frozen CPU reference; the layout fault caught before routing.
     - ``doc/runs/cpu.md`` from a clean-clone rehearsal: the ratio and the wall time.
     - Open. The layout fault is caught after clock-tree synthesis (3.6 CPU-min). The transistor check's early run reads the late run's probe slice (``notes/failures.md``); since DR-42 every bench runs the ring's ISF, the tuning and the pump's mean current that it needs itself, an estimated 22 CPU-min more than the rehearsal below. The clean-clone rehearsal of ``.ci/run`` on commit 1ef53f8 took 230.1 CPU-min, 177.2 times ``reference_cpu_s`` (77.9 CPU-s alone on the same machine) against 155, and 2447 s on 8 cores against 35 minutes (``doc/runs/cpu.md``; ``dr32`` on ``signoff/pending``).
   * - DR-41
     - high
     - The k that cancels the ring's supply pushing runs from 0.079 to 0.155 over the six points and depends on both corner and temperature, which the logic can't read; nothing the logic reads gives a fixed split's code. Fix: the split in segments with one code ``sc[4:0]``, found while locked by a sign-sign LMS of the supply's ripple against the phase error (plan revision 5).
     - ``supply_pushing`` at the calibrated code at the six points; ``supply_cal_code`` at every corner and both temperatures.
     - Met for ``supply_pushing``; ``supply_cal_code`` open. The logic's calibration (``rtl/supply_cal.sv``) finds the code while locked, and ``supply_pushing`` is judged at the code it reaches, the nearest code to the zero of the pushing: −0.016 … +0.013 /V at the six points (the rehearsal on commit 302715f). Under white noise the code reaches that code from both ends of its range at all six points; ``supply_cal_code`` misses through its 30 and 100 kHz tones (DR-44).
   * - DR-42
     - high
     - Benches at a corner kept the ring's ISF, the tuning and the pump's mean current in ``build/shared`` for each other, so a bench's figure came from another bench's run. Fix: no result kept between benches; where two rows need one measurement, one bench prints both figures.
     - No ``build/shared`` or shared-result code in ``bench/``; every figure unchanged within its tolerance.
     - Met. ``sim.shared``, ``build/shared`` and their test are gone, and each bench runs the ring's ISF, the tuning and the pump's mean current that it needs in its own folder. The isf, band and loopgain benches at tt print the same figures digit for digit before and after (commit 6d65793 and with the change, ``notes/failures.md``). The cost is in DR-48.
   * - DR-43
     - high
     - With the operating system's Python first on PATH (Debian 13's Python 3.13, externally managed) pip refuses to install and ``.ci/run`` stops at once. Fix: the make targets create a virtual environment in ``build/venv``, install ``requirements.txt`` there and put it first on PATH for every target and bench.
     - ``.ci/run`` on a clean clone with PATH holding only the system's directories.
     - Met. ``.ci/run`` passed on a clean clone with PATH holding only the system's directories, so that Debian 13's Python 3.13 made the environment (commit 20b453b, 1925 s, SIGNOFF OPEN), and with the usual PATH (commit 80e0ba2, with the SSC check's grid added: 2370 s, SIGNOFF OPEN). Under Python 3.13 the test that finds deck text in the benches' Python failed twice, since the tokenizer splits f-strings from Python 3.12 on; the test now joins them (``notes/failures.md``).
   * - DR-44
     - high
     - Near the split's 10 kHz pole a supply tone leaves a quadrature pushing that no code cancels, and a regressor in phase with the supply drives the code to its top for tones of 12 to 100 kHz; a sense offset makes the regressor constant on a quiet supply. Fix: the gradient regressor (the sense through a replica of the gate filter's high-pass and a digital copy of E(s)/s), the same high-pass near 100 kHz on regressor and BBPD bit, one-sided blocks discarded; the model keeps the split's phase and the measured uncompensated pushing.
     - ``supply_cal_code`` with tones from 30 kHz to 10 MHz and white noise; ``supply_cal_steps`` at ±10 and ±30 mV.
     - Built; ``supply_cal_code`` open. The regressor is the gradient, the sense bit through the gate filter's replica and a copy of E(s)/s, with the same 39 kHz high-pass on it and on bb, both multi-bit before their product, and one-sided blocks discarded; the model keeps the split's phase and the measured P0. In the rehearsal on commit 302715f the code ends within one code under white noise and tones of 300 kHz, 1 and 10 MHz at all six points and steps of ±10 and ±30 mV move it by 0 codes (``supply_cal_steps``), but a 30 kHz tone leaves it 13 to 22 codes off after 1 ms and 100 kHz one to four (``krest:spec:supply_cal_code`` on ``signoff/pending``). The planted fault that takes the sense bit as the regressor is caught by the logic bench's 100 kHz case.
   * - DR-45
     - high
     - Plates that ramp over 350 µs a step take 8.4 … 9.1 ms from the range's ends against the 1 ms row, and overlapping ramps offset the ring. Fix: charge-free switching, each plate between two nodes at one DC level, one tied to vdd and one to vss for AC.
     - ``supply_cal_step`` at the carry; ``supply_cal_code`` within 1 ms.
     - Met. Each plate switches between ``av`` (100 pF to vdd, 4 MΩ to vss, 0 V DC) and vss through the kit's highest-Vt switches. Across the carry from code 15 to 16 the ring's frequency moves by 0.004 to 0.014 % at the six points (``supply_cal_step``, the rehearsal on commit 302715f), and the calibration takes a code every 4.1 to 16.4 µs.
   * - DR-46
     - high
     - A code held on a quiet supply while the die moves leaves +0.55 /V after cooling from 125 to −40 °C (6.9 ps per mV rms at tt) when the ripple returns. Fix: fast charge-free steps bound the catch-up; a temperature input is an option, not required.
     - ``supply_cal_rewake``: from ten steps off its zero with 1 mV rms white, within one step in 100 µs.
     - Met: from ten codes off its zero's nearest code (clipped to the range), a quiet supply, then 1 mV rms of white noise, the code is within one code for good 40 to 61 µs after the ripple returns (``supply_cal_rewake``, the rehearsal on commit 302715f).
   * - DR-47
     - high
     - A slow plate transfer needs 2.3 pA or 322 MΩ a unit, off switches leak 0.66 … 1.59 nA at 125 °C, so the plate stalls short and kicks 0.7 … 2.0 %, and the resistors take 0.52 mm². Fix: charge-free switching (DR-45), no slow transfer.
     - ``supply_cal_step`` at ff 125 °C with the switches' leakage.
     - Met: no plate moves slowly. Both of a plate's nodes sit at 0 V, but an off switch at Vds near 0 still conducts: with slvt switches ``av``'s corner moved to about 500 kHz at 125 °C, and the plate switches are now ``nmos_sram`` (``notes/failures.md``). ``supply_cal_step`` reads 0.004 to 0.014 % at the six points.
   * - DR-48
     - medium
     - A transistor run across a 350 µs ramp costs about 54 CPU-h a point, and with the cache gone and three supply codes a point the run would grow to about 250 times the reference. Fix: instantaneous code steps (a run of about 100 ns), two codes a point, the calibration's model in the supply bench's own post; the new runs add at most 30 CPU-min, recorded; ``dr32`` records the ratio.
     - ``doc/runs/cpu.md`` from the clean-clone rehearsal.
     - Open for the whole run's budget. The new runs of revision 5 in the rehearsal on commit 302715f: not recorded: that rehearsal did not finish cleanly (the loop bench stopped at ff), so its CPU record is not kept; the calibration's model takes about 70 CPU-s a point in the supply bench's post (420 CPU-s for six points), and the flow bench 1924.8 CPU-s against 967.2 with the larger logic. The whole run's ratio stands as ``dr32`` records it.
   * - DR-49
     - medium
     - ``ssc_check_follow`` reads 1.00 code at ff against 0.5, and time-point changes of the decks alone moved it between 0.36 and 1.00: the row reads its own numerical scatter. Fix: both runs of the difference on one time grid; the scatter, shown by a rerun from a shifted start, ≤ 0.1 code before the row judges; the limit stays.
     - The SSC transistor check at every corner with its scatter printed.
     - Met for the scatter, open for the row. The check's runs share a fixed 1 ps grid, and a rerun of both with the reference half a step later gives the scatter (row ``ssc_check_scatter``, ≤ 0.1 code): 0.006 codes at tt and 0.007 at ss in the rehearsal on commit 80e0ba2 (ff: see the pending reason; 0.017 by `signoff sim` on commit 219cd78). On that grid ``ssc_check_follow`` misses at ff and at tt; the 0.25 codes read at tt before were the step control's scatter. It stands on ``signoff/pending`` with its attempts (``notes/failures.md``).
