* KREST loop settling run at 6.0625 GHz: behavioural ring and divider
.include kit_cells.sp

* dref's first edge: the reference source's edge (s)
.param tref=3.77e-9
* set-up burst: edges of 40 ps before the reference (at most 57, loop_burst.sp)
.param burst=16
* start: vctrl and C1, the ring reference, the parked track (V)
.param vctrl0=0.3857
.param vbr0=0.2006
.param vtr0=0.315
* ring: f0 (Hz) at v0 (V), the loaded ring's; Kv/f (1/V)
.param f0=6.0625e9
.param v0=0.3857
.param kvf=0.87
* run: stop time, maximum step (s)
.param tstop=8.02e-7
.param maxstep=4e-12

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 {vdd}
vrst rstv 0 pwl(0 {vdd} 4p {vdd} 6p 0 10p 0 12p {vdd})
vbfast bfast 0 0
vpreset preset 0 0
* the analog top's transistor blocks
xbias  en ref_in vbr vdd 0 bias
xpulse ref_in refp vdd 0 pulse
xdtc   refp d0 d1 d2 d3 d4 d5 d6 d7 d8 dref vdd 0 dtc
xpfd   dref div up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb vbc trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd 0 cp
xlpf   vctrl vdd 0 lpf
xtrack vctrl hold vtr vdd 0 track
xvb    vctrl vbr vtr ivn ivp fvn fvp vbc bfast sc0 sc1 sc2 sc3 sc4 vdd 0 vco_bias
xbbpd  div dref bb vdd 0 bbpd
Nsckp  sck ref_in vdd vdd pmos_lvt nfin=2 l=20n
Nsckn  sck ref_in 0 0 nmos_lvt nfin=2 l=20n
xss    sck sense vdd 0 supply_sense

* ring: phase in cycles, f0 at v0 plus phx
cphx phx 0 1n
rphx phx 0 1e15
bphx 0 phx i={1e-9*f0*kvf*(v(vctrl)-v0)}

* divider: div rises (a tanh edge, smooth for Newton) where the ring's phase reaches the
* target, which the logic's image moves on by 16 + p 1 ns after each edge; the edge's rise
* 0.15 ring cycles (25 ps); div high for the first 0.5 ns, as the MMD starts
adly ldiv ddivl dhigh
.model dhigh d_buffer(rise_delay=1e-09 fall_delay=1e-09)
adact [t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [at13 at12 at11 at10 at9 at8 at7 at6 at5 at4 at3 at2 at1 at0] dac1
btgt tgt 0 v={1*v(at0)+2*v(at1)+4*v(at2)+8*v(at3)+16*v(at4)+32*v(at5)+64*v(at6)+128*v(at7)
+ +256*v(at8)+512*v(at9)+1024*v(at10)+2048*v(at11)+4096*v(at12)+8192*v(at13)}
vstart dstart 0 pwl(0 1 0.5n 1 0.52n 0)
bup up01 0 v={0.5*(1 + tanh(4*((f0*time + v(phx) - v(tgt))/0.15 - 0.5)))}
bdiv div 0 v={vdd*(v(dstart) + v(up01) - v(dstart)*v(up01))}
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=2e-12 t_fall=2e-12)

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
* d_cosim: krest_settle's ports, inputs then outputs, vectors MSB first (the divider's target
* t last); 10 ps output delay
alogic [lclk lrst lbb ldiv lsense ddivl] [lp3 lp2 lp1 lp0 ld8 ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0
+ lb3 lb2 lb1 lb0 ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lsc4 lsc3 lsc2 lsc1 lsc0
+ lpreset lbfast lhold
+ llock lcal_done lcal_fail lout t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] krest_logic_cosim
.model krest_logic_cosim d_cosim simulation="ivlng" sim_args=["logic_settle.vvp"] delay=1e-11
* the logic's output cells; the bridges invert, the cells restore the level; preset and
* bfast are held low (locked operation)
adac [ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7 ld8 ltrim0 ltrim1 ltrim2 ltrim3 ltrim4 ltrim5
+ lsc0 lsc1 lsc2 lsc3 lsc4 lhold]
+ [nd0 nd1 nd2 nd3 nd4 nd5 nd6 nd7 nd8 ntrim0 ntrim1 ntrim2 ntrim3 ntrim4 ntrim5
+ nsc0 nsc1 nsc2 nsc3 nsc4 nhold] dacb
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
xo_trim0 ntrim0 vddl 0 trim0 INVx1_ASAP7_75t_R
xo_trim1 ntrim1 vddl 0 trim1 INVx1_ASAP7_75t_R
xo_trim2 ntrim2 vddl 0 trim2 INVx1_ASAP7_75t_R
xo_trim3 ntrim3 vddl 0 trim3 INVx1_ASAP7_75t_R
xo_trim4 ntrim4 vddl 0 trim4 INVx1_ASAP7_75t_R
xo_trim5 ntrim5 vddl 0 trim5 INVx1_ASAP7_75t_R
* the split's code: the logic's reset code 14 (k 0.115) through the run
xo_sc0 nsc0 vddl 0 sc0 INVx1_ASAP7_75t_R
xo_sc1 nsc1 vddl 0 sc1 INVx1_ASAP7_75t_R
xo_sc2 nsc2 vddl 0 sc2 INVx1_ASAP7_75t_R
xo_sc3 nsc3 vddl 0 sc3 INVx1_ASAP7_75t_R
xo_sc4 nsc4 vddl 0 sc4 INVx1_ASAP7_75t_R
xo_hold nhold vddl 0 hold INVx1_ASAP7_75t_R
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=10e-12 t_fall=10e-12)

* the logic's input pins
xi_ref_in ref_in vddl 0 iref_in INVx1_ASAP7_75t_R
xi_bb bb vddl 0 ibb INVx1_ASAP7_75t_R
xi_div div vddl 0 idiv INVx1_ASAP7_75t_R
xi_sense sense vddl 0 isense INVx1_ASAP7_75t_R

* local nets of the bench: krest_top's, then the bench's own
Cw_refp refp 0 {0.15e-15*wires}
Cw_up up 0 {0.15e-15*wires}
Cw_upb upb 0 {0.15e-15*wires}
Cw_dn dn 0 {0.15e-15*wires}
Cw_dnb dnb 0 {0.15e-15*wires}
Cw_vbc vbc 0 {0.15e-15*wires}
Cw_vbr vbr 0 {0.15e-15*wires}
Cw_vtr vtr 0 {0.15e-15*wires}
Cw_ivn ivn 0 {0.15e-15*wires}
Cw_ivp ivp 0 {0.15e-15*wires}
Cw_fvn fvn 0 {0.15e-15*wires}
Cw_fvp fvp 0 {0.15e-15*wires}
Cw_dref dref 0 {0.15e-15*wires}
Cw_div div 0 {0.15e-15*wires}
Cw_bb bb 0 {0.15e-15*wires}
Cw_sck sck 0 {0.15e-15*wires}
Cw_refb refb 0 {0.15e-15*wires}
Cw_ref_in ref_in 0 {0.15e-15*wires}
Cw_d0 d0 0 {0.15e-15*wires}
Cw_d1 d1 0 {0.15e-15*wires}
Cw_d2 d2 0 {0.15e-15*wires}
Cw_d3 d3 0 {0.15e-15*wires}
Cw_d4 d4 0 {0.15e-15*wires}
Cw_d5 d5 0 {0.15e-15*wires}
Cw_d6 d6 0 {0.15e-15*wires}
Cw_d7 d7 0 {0.15e-15*wires}
Cw_d8 d8 0 {0.15e-15*wires}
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
Cw_hold hold 0 {0.15e-15*wires}
Cw_iref_in iref_in 0 {0.15e-15*wires}
Cw_ibb ibb 0 {0.15e-15*wires}
Cw_idiv idiv 0 {0.15e-15*wires}
Cw_sense sense 0 {0.15e-15*wires}
Cw_isense isense 0 {0.15e-15*wires}

.ic v(vctrl)={vctrl0} v(xlpf.vz)={vctrl0} v(vbr)={vbr0} v(vtr)={vtr0}
+ v(phx)=0 v(xpfd.xu)={vdd} v(upb)={0.95*vdd} v(xpfd.xd)=0 v(xpfd.yd)={0.95*vdd}
+ v(xss.d)=0 v(xss.q)=0
* trap at every corner: with gear at ff the time step collapsed at div's edges
.options method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

.control
save v(dref) v(div) v(vctrl) i(vdd) v(phx)
run
set wr_singlescale
set wr_vecnames
wrdata loop_settle.txt v(dref) v(div) v(vctrl) i(vdd) v(phx)
rusage all
quit
.endc
.end
