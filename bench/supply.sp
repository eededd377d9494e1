* KREST supply: ring pushing and path delays for a 10 mV step on vdd
.param tstep=15n
.param ttone=80n
.param ftone=1e8
.param tstop=180n
* split code of the first run (the reset code) and whether a second run goes to the zero;
* kvdd_rel, the pushing at the nearest code to the zero, only with the second run
.param code=14
.param twocodes=1
* the pushing's slope per code step for the second run's guess (/V): G about 9 ... 16 /V per
* unit of k, 0.0035 of k a code
.param slope=0.045
.csparam tstep={tstep}
.csparam ttone={ttone}
.csparam tstop={tstop}
.csparam vnom={vdd}
.csparam code={code}
.csparam twocodes={twocodes}
.csparam slope={slope}

* supply: 10 mV step, then a 10 mV tone, both off while the bias settles; the tone off in
* the second code's run
Vson son 0 dc 0
Vsstep sstep 0 pwl(0 0 {tstep} 0 {tstep+10p} 1)
Vstone stone 0 sin(0 1 {ftone} {ttone})
Vtoneon toneon 0 dc 1
Bsup vb 0 v = {vdd} + 0.01*v(son)*(v(sstep) + v(toneon)*v(stone))
Vdd vdd vb dc 0 ac 1

* held references: vctrl, vbr and vtr on their capacitors to vss, set after the bias settles
Vctrl vctrl 0 0
Vvbr vbr 0 0
Vvtr vtr 0 {0.45*vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vsc0 sc0 0 0
Vsc1 sc1 0 0
Vsc2 sc2 0 0
Vsc3 sc3 0 0
Vsc4 sc4 0 0

* ring reference: the bias cell on its own node, read by the first run
Vref ref 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Ven en 0 {vdd}
Xbias en ref vbb vdd 0 bias

* ring and its bias, band 4
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc 0 sc0 sc1 sc2 sc3 sc4 vdd 0 vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vdd 0 ring_vco
Xob ck ob vdd 0 outbuf
Cob ob 0 2f


* the MMD's first cell, the tap's other load, as its input capacitance: a divider here
* leaves the operating point of the .ac without a solution
Cmmd ck 0 {2e-15*cfac}
.ic v(vbb)=0.2
* the ring started with n1 low, the band bank's open plates at vdd/2
.ic v(xring.n1)=0 v(xring.n2)={vdd}
.ic v(xring.x10)={vdd/2} v(xring.x11)={vdd/2} v(xring.x12)={vdd/2} v(xring.x13)={vdd/2} v(xring.x20)={vdd/2} v(xring.x21)={vdd/2} v(xring.x22)={vdd/2} v(xring.x23)={vdd/2} v(xring.x30)={vdd/2} v(xring.x31)={vdd/2} v(xring.x32)={vdd/2} v(xring.x33)={vdd/2}

* rshunt: the divider's TSPC nodes have no DC path at the operating point
* the ring near its trip point for the .ac's operating point; the .ic starts the transients
.nodeset v(xring.n1)={vdd/2} v(xring.n2)={vdd/2} v(xring.n3)={vdd/2} v(ck)={vdd/2}
.options method=trap rshunt=1e9
.control
* settle the bias with the ring's currents off
tran 5p 80n 0 5p
meas tran vbias avg v(vbb) from=64n to=80n
alter vvbr dc = $&vbias
let vc = $&vnom/2
alter vctrl dc = $&vc

* split code of the first run
let c1 = $&code
let b0 = $&vnom*(c1 - 2*floor(c1/2))
let b1 = $&vnom*(floor(c1/2) - 2*floor(c1/4))
let b2 = $&vnom*(floor(c1/4) - 2*floor(c1/8))
let b3 = $&vnom*(floor(c1/8) - 2*floor(c1/16))
let b4 = $&vnom*(floor(c1/16) - 2*floor(c1/32))
alter vsc0 dc = $&b0
alter vsc1 dc = $&b1
alter vsc2 dc = $&b2
alter vsc3 dc = $&b3
alter vsc4 dc = $&b4

* step and tone
set vbias_v = $&vbias
alter vson dc = 1
tran 3p $&tstop 0 3p
let vh0 = $&vnom/2
let vh1 = ($&vnom + 0.01)/2

* mean ring frequency before the step, 5 ns to the step
meas tran tb0 when v(ck)=$&vh0 rise=1 td=5n
meas tran tb1 when v(ck)=$&vh0 rise=11 td=5n
let nb = floor(($&tstep - tb0)/((tb1 - tb0)/10)) - 1
let kb = nb + 1
meas tran tbn when v(ck)=$&vh0 rise=$&kb td=5n
let f_before = nb/(tbn - tb0)

* mean ring frequency 5 to 60 ns after the step
let ta = $&tstep + 5n
let te = $&tstep + 60n
meas tran ta0 when v(ck)=$&vh1 rise=1 td=$&ta
meas tran ta1 when v(ck)=$&vh1 rise=11 td=$&ta
let na = floor((te - ta0)/((ta1 - ta0)/10)) - 1
let ka = na + 1
meas tran tan when v(ck)=$&vh1 rise=$&ka td=$&ta
let f_after = na/(tan - ta0)
let kvdd_rel_first = (f_after/f_before - 1)/0.01
let f_ring_ghz = f_before/1e9
print kvdd_rel_first f_ring_ghz
echo "vbr_held = $vbias_v"

* second code: the first's pushing over the slope guess, a step at least, within 0 ... 31
let c2 = floor($&code - kvdd_rel_first/$&slope + 0.5)
if c2 eq $&code
  let c2 = $&code - 1 + 2*(kvdd_rel_first lt 0)
end
let c2 = c2*(c2 ge 0)*(c2 le 31) + 31*(c2 gt 31)
set code_2 = "$&c2"
set kvdd_1 = "$&kvdd_rel_first"
set wr_singlescale
set wr_vecnames
wrdata supply_tran.txt v(ck) v(vdd)

* the bias's transfers from vdd to the ring's four gates, the main gates' also complex
ac dec 10 1k 1g
let gate_n = mag(v(ivn))
let gate_p = mag(v(vdd) - v(ivp))
let gate_fn = mag(v(fvn))
let gate_fp = mag(v(vdd) - v(fvp))
let gate_n_re = real(v(ivn))
let gate_n_im = imag(v(ivn))
let gate_p_re = real(v(vdd) - v(ivp))
let gate_p_im = imag(v(vdd) - v(ivp))
meas ac main_n_10k find gate_n at=1e4
meas ac main_n_100k find gate_n at=1e5
meas ac main_n_1m find gate_n at=1e6
meas ac main_n_100m find gate_n at=1e8
meas ac main_p_10k find gate_p at=1e4
meas ac main_p_100k find gate_p at=1e5
meas ac main_p_1m find gate_p at=1e6
meas ac main_p_100m find gate_p at=1e8
meas ac fine_n_1m find gate_fn at=1e6
meas ac fine_p_1m find gate_fp at=1e6
wrdata supply_ac.txt gate_n gate_p gate_fn gate_fp gate_n_re gate_n_im gate_p_re gate_p_im

* second code, no tone
if twocodes eq 1
let c2 = $code_2
let b0 = $&vnom*(c2 - 2*floor(c2/2))
let b1 = $&vnom*(floor(c2/2) - 2*floor(c2/4))
let b2 = $&vnom*(floor(c2/4) - 2*floor(c2/8))
let b3 = $&vnom*(floor(c2/8) - 2*floor(c2/16))
let b4 = $&vnom*(floor(c2/16) - 2*floor(c2/32))
alter vsc0 dc = $&b0
alter vsc1 dc = $&b1
alter vsc2 dc = $&b2
alter vsc3 dc = $&b3
alter vsc4 dc = $&b4
alter vtoneon dc = 0
let tstop2 = $&tstep + 65n
tran 3p $&tstop2 0 3p

* mean ring frequency before and after the step, as in the first run
let vh0 = $&vnom/2
let vh1 = ($&vnom + 0.01)/2
let ta = $&tstep + 5n
let te = $&tstep + 60n
meas tran sb0 when v(ck)=$&vh0 rise=1 td=5n
meas tran sb1 when v(ck)=$&vh0 rise=11 td=5n
let mb = floor(($&tstep - sb0)/((sb1 - sb0)/10)) - 1
let jb = mb + 1
meas tran sbn when v(ck)=$&vh0 rise=$&jb td=5n
let g_before = mb/(sbn - sb0)
meas tran sa0 when v(ck)=$&vh1 rise=1 td=$&ta
meas tran sa1 when v(ck)=$&vh1 rise=11 td=$&ta
let ma = floor((te - sa0)/((sa1 - sa0)/10)) - 1
let ja = ma + 1
meas tran san when v(ck)=$&vh1 rise=$&ja td=$&ta
let g_after = ma/(san - sa0)
let kvdd_rel_2 = (g_after/g_before - 1)/0.01
set kvdd_2 = "$&kvdd_rel_2"

* the main gates' transfers at the second code, as at the first
ac dec 10 1k 1g
let gate_n = mag(v(ivn))
let gate_p = mag(v(vdd) - v(ivp))
let gate_fn = mag(v(fvn))
let gate_fp = mag(v(vdd) - v(fvp))
let gate_n_re = real(v(ivn))
let gate_n_im = imag(v(ivn))
let gate_p_re = real(v(vdd) - v(ivp))
let gate_p_im = imag(v(vdd) - v(ivp))
wrdata supply_ac_2.txt gate_n gate_p gate_fn gate_fp gate_n_re gate_n_im gate_p_re gate_p_im

* zero of the pushing on the line through both codes; kvdd_rel at the nearest code
let c1 = $&code
let c2 = $code_2
let k1 = $kvdd_1
let kvdd_rel_2 = $kvdd_2
let sc_first = c1
let sc_second = c2
let sc_zero = c1 - k1*(c2 - c1)/(kvdd_rel_2 - k1)
let sc_nearest = floor(sc_zero + 0.5)
let sc_nearest = sc_nearest*(sc_nearest ge 0)*(sc_nearest le 31) + 31*(sc_nearest gt 31)
let kvdd_rel = k1 + (kvdd_rel_2 - k1)*(sc_nearest - c1)/(c2 - c1)
let sc_measured = (sc_nearest eq c1) + (sc_nearest eq c2)
print kvdd_rel_2 sc_first sc_second sc_zero sc_nearest kvdd_rel sc_measured
end
.endc
.end
