* KREST dtc_edge: pulse and DTC, one clean edge a cycle with all nine bits moved at the launch (DR-4), delay per code
.param tref=4n
.param tfirst=1n
.param tlaunch=15p
.param tau=5p
.param seq=0
.csparam tref={tref}
.csparam tfirst={tfirst}

* the reference: 250 MHz, 50 %, rising at tfirst + k*tref, ~20 ps edges (no breakpoints)
Bin in 0 V = {vdd/2}*(1+tanh(70*sin(2*pi*{1/tref}*(time-{tfirst}))))

* the code bits: cycle k's code is launched tlaunch after the midpoint of cycle k-1's falling
* edge (the logic's clock-to-q), a ~20 ps tanh edge; launch(k) steps 0 to 2 there.
* B-sources set no breakpoints (with PWL or PULSE ngspice stops at one of them, step too small)
.func launch(k) {1+tanh((time-tfirst-(k-0.5)*tref-tlaunch)/tau)}
* seq 0, the edge case: a warm-up cycle at 0, then 0 511 0 511 0 511 0 511 0 511,
*   255 256 255 256 255 256 255 256 255 256
* seq 1, the characterisation: a warm-up cycle at 0, then
*   0 1 2 3 4 8 16 32 64 127 128 255 256 383 384 510 511
Bd0 s0 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)
+ -launch(15)+launch(17)))
Bd1 s1 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(3)-launch(5)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd2 s2 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(5)-launch(6)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd3 s3 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(6)-launch(7)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd4 s4 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(7)-launch(8)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd5 s5 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(8)-launch(9)+launch(10)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd6 s6 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(9)-launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)))
Bd7 s7 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(12)+launch(13)-launch(14)+launch(15)-launch(16)+launch(17)-launch(18)+launch(19)-launch(20)) :
+ (launch(11)-launch(13)+launch(15)))
Bd8 s8 0 V = {vdd/2}*(seq < 0.5 ?
+ (launch(2)-launch(3)+launch(4)-launch(5)+launch(6)-launch(7)+launch(8)-launch(9)+launch(10)
+ -launch(11)+launch(12)-launch(13)+launch(14)-launch(15)+launch(16)-launch(17)+launch(18)-launch(19)+launch(20)) :
+ (launch(13)))

* each bit through 1 kohm, the logic's output driver, onto its switch gate (up to ~8 fF)
Rd0 s0 d0 {1e3*rfac}
Rd1 s1 d1 {1e3*rfac}
Rd2 s2 d2 {1e3*rfac}
Rd3 s3 d3 {1e3*rfac}
Rd4 s4 d4 {1e3*rfac}
Rd5 s5 d5 {1e3*rfac}
Rd6 s6 d6 {1e3*rfac}
Rd7 s7 d7 {1e3*rfac}
Rd8 s8 d8 {1e3*rfac}

* the block: pulse into the DTC, each on its own supply, dref's load
Vdp vddp 0 {vdd}
Vdd vddd 0 {vdd}
Xp in pin vddp 0 pulse
Xd pin d0 d1 d2 d3 d4 d5 d6 d7 d8 out vddd 0 dtc
Cload out 0 {2e-15*cfac}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
* the edge case: 20 cycles after the warm-up
let tstop = 21*$&tref + $&tfirst - 0.2n
tran 1p $&tstop 0 2p
wrdata dtc_edges.txt v(in) v(pin) v(out) v(xd.x) i(vdp) i(vdd)
* the characterisation: 17 codes after the warm-up
alterparam seq=1
reset
let tstop = 18*$&tref + $&tfirst - 0.2n
tran 1p $&tstop 0 2p
wrdata dtc_char.txt v(in) v(pin) v(out) v(xd.x) i(vdp) i(vdd)
.endc
.end
