* KREST supply_cal_step: the ring across the split's carry, code 15 to 16
.param tcode=30n
.param tstop=80n
.csparam tcode={tcode}
.csparam tstop={tstop}
.csparam vnom={vdd}

* supply and held references: vctrl, vbr and vtr as in the supply bench
Vdd vdd 0 {vdd}
Vctrl vctrl 0 0
Vvbr vbr 0 0
Vvtr vtr 0 {0.45*vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0

* split code 15 (01111), then 16 (10000) at tcode: all five bits switch at once
Vsc0 sc0 0 pwl(0 {vdd} {tcode} {vdd} {tcode+20p} 0)
Vsc1 sc1 0 pwl(0 {vdd} {tcode} {vdd} {tcode+20p} 0)
Vsc2 sc2 0 pwl(0 {vdd} {tcode} {vdd} {tcode+20p} 0)
Vsc3 sc3 0 pwl(0 {vdd} {tcode} {vdd} {tcode+20p} 0)
Vsc4 sc4 0 pwl(0 0 {tcode} 0 {tcode+20p} {vdd})

* ring reference: the bias cell on its own node, read by the first run
Vref ref 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Ven en 0 {vdd}
Xbias en ref vbb vdd 0 bias

* ring and its bias, band 4
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc 0 sc0 sc1 sc2 sc3 sc4 vdd 0 vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vdd 0 ring_vco
Xob ck ob vdd 0 outbuf
Cob ob 0 2f
Cmmd ck 0 {2e-15*cfac}

.ic v(vbb)=0.2
* the ring started with n1 low, the band bank's open plates at vdd/2
.ic v(xring.n1)=0 v(xring.n2)={vdd}
.ic v(xring.x10)={vdd/2} v(xring.x11)={vdd/2} v(xring.x12)={vdd/2} v(xring.x13)={vdd/2} v(xring.x20)={vdd/2} v(xring.x21)={vdd/2} v(xring.x22)={vdd/2} v(xring.x23)={vdd/2} v(xring.x30)={vdd/2} v(xring.x31)={vdd/2} v(xring.x32)={vdd/2} v(xring.x33)={vdd/2}
.options method=trap rshunt=1e9
.control
* settle the bias with the ring's currents off
tran 5p 80n 0 5p
meas tran vbias avg v(vbb) from=64n to=80n
alter vvbr dc = $&vbias
let vc = $&vnom/2
alter vctrl dc = $&vc

* the code step
tran 3p $&tstop 0 3p
set wr_singlescale
set wr_vecnames
wrdata supply_step.txt v(ck)
.endc
.end
