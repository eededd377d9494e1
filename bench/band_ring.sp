* KREST band: the ring in one band with vctrl, vbr and vtr held, started by a kick
.param vsup={vdd}
.param tc=25
.param band=0
.param vc={vsup/2}
.param vbias=0.2
.param vt={0.45*vsup}
.param tstop=2e-9
.param tmax=2e-12
.temp {tc}

Vdd vdd 0 {vsup}
Vss vss 0 0
Vvbr vbr 0 {vbias}
Vctrl vctrl 0 {vc}
Vvtr vtr 0 {vt}
* the band code's bits
Vb0 b0 0 {vsup*(floor(band/1) - 2*floor(band/2))}
Vb1 b1 0 {vsup*(floor(band/2) - 2*floor(band/4))}
Vb2 b2 0 {vsup*(floor(band/4) - 2*floor(band/8))}
Vb3 b3 0 {vsup*(floor(band/8) - 2*floor(band/16))}

* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc vss vss vdd vdd vdd vss vdd vss vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vdd vss ring_vco
Cck ck vss 1f                                  $ the MMD's input
* 20 ps kick: a symmetric ring has a DC solution
Ikick xring.n1 vss pwl(0 0 2p 20m 20p 20m 22p 0)
* the bank's open plates at vdd/2: they otherwise charge through the off switches
.ic v(xring.x10)={vsup/2} v(xring.x11)={vsup/2} v(xring.x12)={vsup/2} v(xring.x13)={vsup/2}
.ic v(xring.x20)={vsup/2} v(xring.x21)={vsup/2} v(xring.x22)={vsup/2} v(xring.x23)={vsup/2}
.ic v(xring.x30)={vsup/2} v(xring.x31)={vsup/2} v(xring.x32)={vsup/2} v(xring.x33)={vsup/2}

* tstop a whole number of maximum steps: a last step of attoseconds stops the run
.tran {tmax} {tstop} 0 {tmax}
.options method=trap
.control
run
set wr_singlescale
set wr_vecnames
wrdata band_ring.txt v(ck) i(Vdd)
.endc
.end
