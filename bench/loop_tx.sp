* KREST whole transistor loop at 6.0625 GHz
.include $ROOT/spice/mmd.sp
.include $ROOT/spice/krest_top.sp
.include kit_cells.sp

* dref's first edge: the reference source's edge (s)
.param tref=3.7e-9
* set-up burst: edges of 40 ps before the reference (at most 57, loop_burst.sp)
.param burst=16
* start: vctrl and C1, the ring reference, the parked track (V)
.param vctrl0=0.3857
.param vbr0=0.2006
.param vtr0=0.315
* run: stop time, maximum step (s), gear integration (0 trap, 1 gear), time grid (0 the
* truncation error sets the step, 1 every step the maximum step)
.param tstop=4.2e-8
.param maxstep=3.3e-12
.param gear=0
.param grid=0
* table: 0 dref div vctrl i(vdd); 1 and ck, p; 2 and ref_in, d, trim
.param waves=0
.csparam gear={gear}
.csparam grid={grid}
.csparam waves={waves}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 {vdd}
vrst rstv 0 pwl(0 {vdd} 4p {vdd} 6p 0 10p 0 12p {vdd})

xtop ref_in clk_out en bfast hold p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7 d8
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 trim5 preset sc0 sc1 sc2 sc3 sc4
+ dref div bb sense vctrl ck vdd 0 krest_top

* reference: a square wave through two of the kit's inverters
vsrc refs 0 pulse(0 {vdd} {tref} 20p 20p 1.98n 4n)
xref1 refs vddl 0 refb INVx2_ASAP7_75t_R
xref2 refb vddl 0 ref_in INVx4_ASAP7_75t_R

* the logic, clocked by ref_in after a burst of 40 ps edges in which it writes its resume
* state (DR-5); the burst comes from this deck so that ngspice sets its times
.include $ROOT/bench/loop_burst.sp
aadc [ref_in cfgclk rstv bb div sense] [lref lcfg lrst lbb ldiv lsense] adcb
aor [lref lcfg] lclk dor
.model dor d_or(rise_delay=1e-12 fall_delay=1e-12)
* d_cosim: krest_cosim's ports, inputs then outputs, vectors MSB first; 10 ps output delay,
* as the words move 2 ns before they are used (its default, 1 ns, is far too long)
alogic [lclk lrst lbb ldiv lsense] [lp3 lp2 lp1 lp0 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ lb3 lb2 lb1 lb0 ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsc4 lsc3 lsc2 lsc1 lsc0
+ lpreset lbfast lhold
+ llock lcal_done lcal_fail lout] krest_logic_cosim
.model krest_logic_cosim d_cosim simulation="ivlng" sim_args=["logic_tx.vvp"] delay=1e-11
* the logic's output cells; the bridges invert, the cells restore the level
adac [lp0 lp1 lp2 lp3 ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 lb0 lb1 lb2 lb3
+ ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5 lsc0 lsc1 lsc2 lsc3 lsc4 lpreset lbfast lhold]
+ [np0 np1 np2 np3 nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 nd8 nb0 nb1 nb2 nb3
+ ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5 nsc0 nsc1 nsc2 nsc3 nsc4 npreset nbfast nhold] dacb
xo_p0 np0 vddl 0 p0 INVx1_ASAP7_75t_R
xo_p1 np1 vddl 0 p1 INVx1_ASAP7_75t_R
xo_p2 np2 vddl 0 p2 INVx1_ASAP7_75t_R
xo_p3 np3 vddl 0 p3 INVx1_ASAP7_75t_R
xo_d0 nd0 vddl 0 d0 INVx1_ASAP7_75t_R
xo_d1 nd1 vddl 0 d1 INVx1_ASAP7_75t_R
xo_d2 nd2 vddl 0 d2 INVx1_ASAP7_75t_R
xo_d3 nd3 vddl 0 d3 INVx1_ASAP7_75t_R
xo_d4 nd4 vddl 0 d4 INVx1_ASAP7_75t_R
xo_d5 nd5 vddl 0 d5 INVx1_ASAP7_75t_R
* the DTC's widest switches: 32 to 128 fins
xo_d6 nd6 vddl 0 d6 INVx2_ASAP7_75t_R
xo_d7 nd7 vddl 0 d7 INVx2_ASAP7_75t_R
xo_d8 nd8 vddl 0 d8 INVx3_ASAP7_75t_R
xo_b0 nb0 vddl 0 b0 INVx1_ASAP7_75t_R
xo_b1 nb1 vddl 0 b1 INVx1_ASAP7_75t_R
xo_b2 nb2 vddl 0 b2 INVx1_ASAP7_75t_R
xo_b3 nb3 vddl 0 b3 INVx1_ASAP7_75t_R
xo_trim0 ntrim0 vddl 0 trim0 INVx1_ASAP7_75t_R
xo_trim1 ntrim1 vddl 0 trim1 INVx1_ASAP7_75t_R
xo_trim2 ntrim2 vddl 0 trim2 INVx1_ASAP7_75t_R
xo_trim3 ntrim3 vddl 0 trim3 INVx1_ASAP7_75t_R
xo_trim4 ntrim4 vddl 0 trim4 INVx1_ASAP7_75t_R
xo_trim5 ntrim5 vddl 0 trim5 INVx1_ASAP7_75t_R
* the split's code: the logic's reset code 14 (k 0.115) through these runs
xo_sc0 nsc0 vddl 0 sc0 INVx1_ASAP7_75t_R
xo_sc1 nsc1 vddl 0 sc1 INVx1_ASAP7_75t_R
xo_sc2 nsc2 vddl 0 sc2 INVx1_ASAP7_75t_R
xo_sc3 nsc3 vddl 0 sc3 INVx1_ASAP7_75t_R
xo_sc4 nsc4 vddl 0 sc4 INVx1_ASAP7_75t_R
xo_preset npreset vddl 0 preset INVx1_ASAP7_75t_R
xo_bfast nbfast vddl 0 bfast INVx1_ASAP7_75t_R
xo_hold nhold vddl 0 hold INVx1_ASAP7_75t_R
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)

* the logic's input pins
xi_ref_in ref_in vddl 0 iref_in INVx1_ASAP7_75t_R
xi_bb bb vddl 0 ibb INVx1_ASAP7_75t_R
xi_div div vddl 0 idiv INVx1_ASAP7_75t_R
xi_sense sense vddl 0 isense INVx1_ASAP7_75t_R

* local nets of the bench
Cw_refb refb 0 {0.15e-15*wires}
Cw_ref_in ref_in 0 {0.15e-15*wires}
Cw_p0 p0 0 {0.15e-15*wires}
Cw_p1 p1 0 {0.15e-15*wires}
Cw_p2 p2 0 {0.15e-15*wires}
Cw_p3 p3 0 {0.15e-15*wires}
Cw_d0 d0 0 {0.15e-15*wires}
Cw_d1 d1 0 {0.15e-15*wires}
Cw_d2 d2 0 {0.15e-15*wires}
Cw_d3 d3 0 {0.15e-15*wires}
Cw_d4 d4 0 {0.15e-15*wires}
Cw_d5 d5 0 {0.15e-15*wires}
Cw_d6 d6 0 {0.15e-15*wires}
Cw_d7 d7 0 {0.15e-15*wires}
Cw_d8 d8 0 {0.15e-15*wires}
Cw_b0 b0 0 {0.15e-15*wires}
Cw_b1 b1 0 {0.15e-15*wires}
Cw_b2 b2 0 {0.15e-15*wires}
Cw_b3 b3 0 {0.15e-15*wires}
Cw_trim0 trim0 0 {0.15e-15*wires}
Cw_trim1 trim1 0 {0.15e-15*wires}
Cw_trim2 trim2 0 {0.15e-15*wires}
Cw_trim3 trim3 0 {0.15e-15*wires}
Cw_trim4 trim4 0 {0.15e-15*wires}
Cw_trim5 trim5 0 {0.15e-15*wires}
Cw_sc0 sc0 0 {0.15e-15*wires}
Cw_sc1 sc1 0 {0.15e-15*wires}
Cw_sc2 sc2 0 {0.15e-15*wires}
Cw_sc3 sc3 0 {0.15e-15*wires}
Cw_sc4 sc4 0 {0.15e-15*wires}
Cw_preset preset 0 {0.15e-15*wires}
Cw_bfast bfast 0 {0.15e-15*wires}
Cw_hold hold 0 {0.15e-15*wires}
Cw_iref_in iref_in 0 {0.15e-15*wires}
Cw_ibb ibb 0 {0.15e-15*wires}
Cw_idiv idiv 0 {0.15e-15*wires}
Cw_sense sense 0 {0.15e-15*wires}
Cw_isense isense 0 {0.15e-15*wires}

* start: vctrl, C1, the ring reference and the parked track (vtr, so that the main current's
* filter starts settled) at their measured levels, the ring kicked (n1 low);
* the divider just past an output edge with div still high, so its first rising edge comes a
* whole division later; the PFD idle: the ref flop precharged, the div flop reset with div
* high, both outputs (upb, yd) high; the band bank's switched plates at vdd/2; the sense's
* flop input and state held low, as in its own bench
.ic v(vctrl)={vctrl0} v(xtop.xlpf.vz)={vctrl0} v(xtop.vbr)={vbr0}
+ v(xtop.vtr)={vtr0} v(xtop.xring.n1)=0 v(xtop.xring.n2)={vdd}
+ v(xtop.xmmd.m3)={vdd} v(xtop.xmmd.o0)=0 v(xtop.xmmd.o1)={vdd} v(xtop.xmmd.o2)={vdd} v(xtop.xmmd.o3)=0
+ v(xtop.xpfd.xu)={vdd} v(xtop.upb)={0.95*vdd} v(xtop.xpfd.xd)=0 v(xtop.xpfd.yd)={0.95*vdd}
+ v(xtop.xring.x10)={vdd/2} v(xtop.xring.x11)={vdd/2} v(xtop.xring.x12)={vdd/2} v(xtop.xring.x13)={vdd/2}
+ v(xtop.xring.x20)={vdd/2} v(xtop.xring.x21)={vdd/2} v(xtop.xring.x22)={vdd/2} v(xtop.xring.x23)={vdd/2}
+ v(xtop.xring.x30)={vdd/2} v(xtop.xring.x31)={vdd/2} v(xtop.xring.x32)={vdd/2} v(xtop.xring.x33)={vdd/2}
+ v(xtop.xss.d)=0 v(xtop.xss.q)=0
* rshunt: the divider's TSPC nodes have no DC path at the operating point; against the
* sense's bias resistors (500 M, 1.25 G) it holds the sense's stages off their trip points,
* so the sense's bit and current here are not its own bench's (the loaded ring's deck, which
* sets the start, runs with the same rshunt)
.options method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

.control
* gear at ff -40 C, where trap stops with "timestep too small" at some div edges
if $&gear
  option method=gear
end
* the checks' grid: a truncation bound that never binds, so that each step after a breakpoint
* of the reference grows to the maximum step, and runs that share the reference share the grid
if $&grid
  option trtol=1e6
end
save v(dref) v(div) v(vctrl) i(vdd)
if $&waves ge 1
  save v(ck) v(p0) v(p1) v(p2) v(p3)
end
if $&waves ge 2
  save v(ref_in) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
  save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
end
run
set wr_singlescale
set wr_vecnames
if $&waves eq 0
  wrdata loop_tx.txt v(dref) v(div) v(vctrl) i(vdd)
end
if $&waves eq 1
  wrdata loop_tx.txt v(dref) v(div) v(vctrl) i(vdd) v(ck) v(p0) v(p1) v(p2) v(p3)
end
if $&waves eq 2
  wrdata loop_tx.txt v(dref) v(div) v(vctrl) i(vdd) v(ck) v(ref_in) v(p0) v(p1) v(p2) v(p3)
  + v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8)
  + v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
end
rusage all
quit
.endc
.end
