* KREST dtc under mismatch: the nominal copy and 16 seeds, driven and loaded as in the loop
* copies after the nominal one (16, or 1 for one seed against the nominal)
.param seeds=16
* reference period, first rising edge and high phase; transient stop and largest step
.param period=4n
.param t_first=1n
.param t_high=2n
.param tstop=84.8n
.param step=2p
* integration: trapezoidal (gear=0) or second-order Gear (gear=1); charge tolerance
.param gear=0
.param chgtol=1e-14
.csparam seeds={seeds}
.csparam tstop={tstop}
.csparam step={step}
.csparam gear={gear}
.csparam chgtol={chgtol}

* one copy: the reference through the kit's two inverters, pulse and DTC, the PFD's ref input
* and the BBPD's ck input as dref's load, each code bit through the logic's 1 kohm driver
.subckt dtc_copy refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref vdd
xra refs vdd 0 refb INVx2_ASAP7_75t_R
xrb refb vdd 0 ref INVx4_ASAP7_75t_R
xp ref refp vdd 0 pulse
xd refp d0 d1 d2 d3 d4 d5 d6 d7 d8 dref vdd 0 dtc
* dref's load: gates of the PFD's ref input and the BBPD's ck input, fins as in those cells
Nl0 vdd dref vdd vdd pmos_rvt nfin=2 l=20n
Nl1 0 dref 0 0 nmos_rvt nfin=4 l=20n
Nl2 vdd dref vdd vdd pmos_rvt nfin=2 l=20n
Nl3 0 dref 0 0 nmos_rvt nfin=2 l=20n
Nl4 0 dref 0 0 nmos_rvt nfin=2 l=20n
Rd0 s0 d0 {1e3*rfac}
Rd1 s1 d1 {1e3*rfac}
Rd2 s2 d2 {1e3*rfac}
Rd3 s3 d3 {1e3*rfac}
Rd4 s4 d4 {1e3*rfac}
Rd5 s5 d5 {1e3*rfac}
Rd6 s6 d6 {1e3*rfac}
Rd7 s7 d7 {1e3*rfac}
Rd8 s8 d8 {1e3*rfac}
Cw_refb refb 0 {0.15e-15*wires}
Cw_ref ref 0 {0.15e-15*wires}
Cw_refp refp 0 {0.15e-15*wires}
Cw_dref dref 0 {0.15e-15*wires}
Cw_d0 d0 0 {0.15e-15*wires}
Cw_d1 d1 0 {0.15e-15*wires}
Cw_d2 d2 0 {0.15e-15*wires}
Cw_d3 d3 0 {0.15e-15*wires}
Cw_d4 d4 0 {0.15e-15*wires}
Cw_d5 d5 0 {0.15e-15*wires}
Cw_d6 d6 0 {0.15e-15*wires}
Cw_d7 d7 0 {0.15e-15*wires}
Cw_d8 d8 0 {0.15e-15*wires}
.ends dtc_copy
.include kit_cells.sp

Vdd vdd 0 {vdd}
* reference: 20 ps edges
Vref refs 0 pulse(0 {vdd} {t_first-10p} 20p 20p {t_high-20p} {period})
* code bits, launched 15 ps after each falling reference edge: dtc_bits.txt holds the time,
* then d0 to d8 as shares of vdd (a filesource sets no breakpoints)
abits %v([s0 s1 s2 s3 s4 s5 s6 s7 s8]) bits
.model bits filesource (file="dtc_bits.txt" amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[{vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd} {vdd}]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)

* the nominal copy and the seeds; each seed's threshold shifts are set in .control
xs0 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_0 vdd dtc_copy
xs1 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_1 vdd dtc_copy
.if (seeds > 1)
xs2 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_2 vdd dtc_copy
xs3 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_3 vdd dtc_copy
xs4 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_4 vdd dtc_copy
xs5 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_5 vdd dtc_copy
xs6 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_6 vdd dtc_copy
xs7 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_7 vdd dtc_copy
xs8 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_8 vdd dtc_copy
xs9 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_9 vdd dtc_copy
xs10 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_10 vdd dtc_copy
xs11 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_11 vdd dtc_copy
xs12 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_12 vdd dtc_copy
xs13 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_13 vdd dtc_copy
xs14 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_14 vdd dtc_copy
xs15 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_15 vdd dtc_copy
xs16 refs s0 s1 s2 s3 s4 s5 s6 s7 s8 dref_16 vdd dtc_copy
.endif

* rshunt: the load gates' inner nodes have no DC path at the operating point
.options method=trap rshunt=1e9
.control
* threshold shifts (V) from dtc_shifts.raw: a vector a device, p_NAME in pulse and d_NAME in
* the DTC, one point a copy (the nominal first)
load dtc_shifts.raw
set in_pulse = .xp.
set in_dtc = .xd.
let s = 1
while s le seeds
  set k = "$&s"
  foreach dev nmpa nmna nmpr nmpb nmnb nmp1 nmp2 nmn1 nmn2
    let dv = p_$dev
    alter n.xs$k$in_pulse$dev delvtrand = dv[s]
  end
  foreach dev nmp0 nmn0 nmp1 nmn1 ns0 ns1 ns2 ns3 ns4 ns5 ns6 ns7 ns8 nmp2 nmn2 nmp3 nmn3
    let dv = d_$dev
    alter n.xs$k$in_dtc$dev delvtrand = dv[s]
  end
  let s = s + 1
end
if gear = 1
  option method=gear maxord=2
end
option chgtol=$&chgtol
if seeds = 1
  save v(dref_0) v(dref_1)
else
  save v(dref_0) v(dref_1) v(dref_2) v(dref_3) v(dref_4) v(dref_5) v(dref_6) v(dref_7)
  + v(dref_8) v(dref_9) v(dref_10) v(dref_11) v(dref_12) v(dref_13) v(dref_14) v(dref_15)
  + v(dref_16)
end
tran 1p $&tstop 0 $&step
set wr_singlescale
set wr_vecnames
if seeds = 1
  wrdata dtc_dref.txt v(dref_0) v(dref_1)
else
  wrdata dtc_dref.txt v(dref_0) v(dref_1) v(dref_2) v(dref_3) v(dref_4) v(dref_5) v(dref_6)
  + v(dref_7) v(dref_8) v(dref_9) v(dref_10) v(dref_11) v(dref_12) v(dref_13) v(dref_14)
  + v(dref_15) v(dref_16)
end
rusage all
quit
.endc
.end
