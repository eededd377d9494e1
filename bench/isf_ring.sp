* KREST isf: the ring in its bias chain, charge kicks into its nodes
.param vctrl=0.35
.param band=4
.param tstep=0.8p
.param tstop=10n
.param kicks="isf_kicks.txt"
.param bias_nets=0
.param fref=250e6
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam bias_nets={bias_nets}

Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vref refs 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref 200
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Xbias en ref vbr vdd vss bias
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc vss vss vdd vdd vdd vss vdd vss vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vddr vss ring_vco
* the MMD's first cell and the output buffer's slicer
Cck ck vss 2f
* hold high parks vtr at its reference level, as during band search
Vhold hold 0 {vdd}
Xtrack vctrl hold vtr vdd vss track

* start: 0.4 pC drawn from n1
Istart xring.n1 vss pwl(0 0 2p 20m 20p 20m 22p 0)

* kicks: the kicks file holds, after the time (s), the charge (C) kicked so far into each node;
* that charge on Cq (1 V a pC), whose current F copies into the node, lands whole by every time
* step the simulator takes (a current read from the file would be sampled at the steps)
Akick [%v(q_n1) %v(q_n2) %v(q_n3) %v(q_a0) %v(q_a1) %v(q_a2) %v(q_c0) %v(q_c1) %v(q_c2)] kicks
.model kicks filesource (file=kicks amploffset=[0 0 0 0 0 0 0 0 0]
+ amplscale=[1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12 1e12]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
Cq_n1 q_n1 s_n1 1p
Vq_n1 s_n1 0 0
Fk_n1 vss xring.n1 Vq_n1 1
Cq_n2 q_n2 s_n2 1p
Vq_n2 s_n2 0 0
Fk_n2 vss xring.n2 Vq_n2 1
Cq_n3 q_n3 s_n3 1p
Vq_n3 s_n3 0 0
Fk_n3 vss xring.n3 Vq_n3 1
Cq_a0 q_a0 s_a0 1p
Vq_a0 s_a0 0 0
Fk_a0 vss xring.a0 Vq_a0 1
Cq_a1 q_a1 s_a1 1p
Vq_a1 s_a1 0 0
Fk_a1 vss xring.a1 Vq_a1 1
Cq_a2 q_a2 s_a2 1p
Vq_a2 s_a2 0 0
Fk_a2 vss xring.a2 Vq_a2 1
Cq_c0 q_c0 s_c0 1p
Vq_c0 s_c0 0 0
Fk_c0 vss xring.c0 Vq_c0 1
Cq_c1 q_c1 s_c1 1p
Vq_c1 s_c1 0 0
Fk_c1 vss xring.c1 Vq_c1 1
Cq_c2 q_c2 s_c2 1p
Vq_c2 s_c2 0 0
Fk_c2 vss xring.c2 Vq_c2 1

* the bias chain from its operating point (isf_start), the bank's open plates at vdd/2
.include isf_start.ic
.ic v(xring.x10)={vdd/2} v(xring.x11)={vdd/2} v(xring.x12)={vdd/2} v(xring.x13)={vdd/2}
.ic v(xring.x20)={vdd/2} v(xring.x21)={vdd/2} v(xring.x22)={vdd/2} v(xring.x23)={vdd/2}
.ic v(xring.x30)={vdd/2} v(xring.x31)={vdd/2} v(xring.x32)={vdd/2} v(xring.x33)={vdd/2}

.options method=trap
.control
* trtol at its default: the filesource would lower it to 1 for the whole circuit
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(xring.n1) v(xring.n2) v(xring.n3) i(Vring)
if $&bias_nets
  save v(xring.a0) v(xring.a1) v(xring.a2) v(xring.c0) v(xring.c1) v(xring.c2) v(ivn) v(ivp) v(fvn) v(fvp)
end
tran $&tstep $&tstop 0 $&tstep
wrdata isf_ring.txt v(xring.n1) v(xring.n2) v(xring.n3) i(Vring)
if $&bias_nets
  * the noise devices' other terminals, for the bias along the cycle
  wrdata isf_bias_nets.txt v(xring.a0) v(xring.a1) v(xring.a2) v(xring.c0) v(xring.c1) v(xring.c2) v(ivn) v(ivp) v(fvn) v(fvp)
end
quit
.endc
.end
