* KREST loop bench: the ring loaded as in the loop
.include $ROOT/spice/mmd.sp

* the ring's bias: vbr at the bias's settled level, vctrl (V); band 0 ... 15
.param vbr0=0.2006
.param vctrl0=0.3857
.param band=4
* run: stop time and maximum step (s)
.param tstop=3e-9
.param maxstep=3.3e-12

vdd vdd 0 {vdd}
vvbr vbr 0 {vbr0}
vctrl vctrl 0 {vctrl0}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*floor(band/8)}
* the divider at 24
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
* the track parked (hold high), vtr from the operating point
xtrack vctrl vdd vtr vdd 0 track
* split code sc[4:0] = 14, the reset code (k 0.115)
xvb vctrl vbr vtr ivn ivp fvn fvp vbc 0 0 vdd vdd vdd 0 vdd 0 vco_bias
xring ivn ivp fvn fvp b0 b1 b2 b3 ck vdd 0 ring_vco
* ck's loads in the loop: the MMD, the output buffer and the spine driver
xmmd ck p0 p1 p2 p3 div vdd 0 mmd
xob ck ob vdd 0 outbuf
xspine ob clk_out vdd 0 spine_drv
Cw_ck ck 0 {0.15e-15*wires}
Cw_ob ob 0 {0.15e-15*wires}
* the ring kicked (n1 low), the band bank's switched plates at vdd/2
.ic v(xring.n1)=0 v(xring.n2)={vdd}
+ v(xring.x10)={vdd/2} v(xring.x11)={vdd/2} v(xring.x12)={vdd/2} v(xring.x13)={vdd/2}
+ v(xring.x20)={vdd/2} v(xring.x21)={vdd/2} v(xring.x22)={vdd/2} v(xring.x23)={vdd/2}
+ v(xring.x30)={vdd/2} v(xring.x31)={vdd/2} v(xring.x32)={vdd/2} v(xring.x33)={vdd/2}
.options method=trap rshunt=1e9
.tran 1p {tstop} 0 {maxstep}

.control
save v(ck) v(vtr)
run
set wr_singlescale
set wr_vecnames
wrdata loop_ring.txt v(ck) v(vtr)
quit
.endc
.end
