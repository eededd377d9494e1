* KREST mmd: p stepping 0111 <-> 1000 every cycle at 7 GHz, and at the fast process at 1.2 x fabs
.include $ROOT/spice/mmd.sp
* the first case's clock and checked cycles; fabs_case 1: the fast process's second case;
* part: the circuit of the run (below)
.param fck=7e9
.param ncheck=20
.param fabs_case=1
.param part=0
.csparam fck={fck}
.csparam ncheck={ncheck}
.csparam fabs_case={fabs_case}
.csparam vnom={vdd}

Vdd vdd 0 {vdd}
Vss vss 0 0

* part 0: the MMD from an ideal clock at fck, its word toggled by behavioural logic
* part 1: the bias cell alone, its reference settling
* part 2: the ring at band 0 and vctrl = vdd, the settled vbr held
.if (part == 0)
Vck ck 0 pulse(0 {vdd} {0.5/fck} 10p 10p {0.5/fck-10p} {1/fck})
Xmmd ck p0 p1 p2 p3 div vdd vss mmd
* the PFD's and BBPD's inputs
Cdiv div 0 {1e-15*cfac}
* a digital copy of div clocks a T flop whose output moves half a mean div period
* (at most 2 ns) after each rising div edge; out -> p3, its complement -> p2..p0
Adiv [div] [divd] adcdiv
.model adcdiv adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
Aone one pullup
.model pullup d_pullup(load=1e-15)
Azero zero pulldown
.model pulldown d_pulldown(load=1e-15)
Atff one divd zero zero tq tqb tff
.model tff d_tff(clk_delay={min(2n, 11.75/fck)} set_delay=1e-12 reset_delay=1e-12 ic=0
+ rise_delay=1e-12 fall_delay=1e-12)
Adac [tq tqb] [pq pqb] dacp
.model dacp dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)
* the logic's drivers
Rp3 pq p3 1k
Rp2 pqb p2 1k
Rp1 pqb p1 1k
Rp0 pqb p0 1k
.elseif (part == 1)
Ven en 0 {vdd}
Vref ref 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Xbias en ref vbr vdd vss bias
.ic v(vbr)=0.2
.else
* vbr set to the bias cell's settled level before the run
Vvbr vbr 0 0.15
Vctrl vctrl 0 {vdd}
Vvtr vtr 0 {0.45*vdd}
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc vss vss vdd vdd vdd vss vdd vss vco_bias
* band 0: every bank bit low
Xring ivn ivp fvn fvp vss vss vss vss ckr vdd vss ring_vco
Cckr ckr vss 1f
* a kick on n1 starts the ring; the bank's open plates at vdd/2
Ikick xring.n1 vss pwl(0 0 2p 20m 20p 20m 22p 0)
.ic v(xring.x10)={vdd/2} v(xring.x11)={vdd/2} v(xring.x12)={vdd/2} v(xring.x13)={vdd/2}
.ic v(xring.x20)={vdd/2} v(xring.x21)={vdd/2} v(xring.x22)={vdd/2} v(xring.x23)={vdd/2}
.ic v(xring.x30)={vdd/2} v(xring.x31)={vdd/2} v(xring.x32)={vdd/2} v(xring.x33)={vdd/2}
.endif

.options method=trap
.control
set wr_singlescale
set wr_vecnames
let vh = vnom/2

* the case at fck from all nodes at 0: 2 div cycles of start-up, ncheck checked, mean ratio 23.5;
* 70 steps a cycle at 7 GHz, ASAP7 needs 1 ps steps above 10 GHz
let tstop = (2 + ncheck + 1.5)*23.5/fck + 1n
let step = 2p
if fck gt 10e9
  let step = 1p
end
tran 1p $&tstop 0 $&step uic
wrdata mmd_case.txt v(ck) v(xmmd.o0) v(xmmd.o1) v(xmmd.o2) v(div) v(p3) v(p0) i(vdd)

* the fast process (its oxide 0.75 nm, against 1 nm typical and 1.25 nm slow): the ring's
* absolute maximum at this corner, and the case at 1.2 x that
let eot = @nmos_rvt[eot]
if fabs_case eq 1
if eot lt 0.9n
  alterparam part=1
  reset
  tran 10p 64n 0 10p
  * vbr's mean over the last four reference cycles and the four before
  meas tran vbr_last avg v(vbr) from=48n to=64n
  meas tran vbr_before avg v(vbr) from=32n to=48n
  if abs(vbr_last - vbr_before) gt 1m
    echo "Error: the ring's reference vbr did not settle in 64 ns"
  end
  let vbr_held = vbr_last

  alterparam part=2
  reset
  alter vvbr dc = $&vbr_held
  tran 1p 0.9n 0 1p
  * rising edges 5 to the last: their count from the period over edges 5 to 9
  meas tran t5 when v(ckr)=$&vh rise=5
  meas tran t9 when v(ckr)=$&vh rise=9
  meas tran tl when v(ckr)=$&vh rise=last
  let periods = floor(4*(tl - t5)/(t9 - t5) + 0.5)
  let fabs_ghz = periods/(tl - t5)/1e9
  print fabs_ghz
  let fmax = 1.2e9*fabs_ghz

  alterparam part=0
  alterparam fck = $&fmax
  reset
  let tstop = (2 + ncheck + 1.5)*23.5/fck + 1n
  let step = 2p
  if fck gt 10e9
    let step = 1p
  end
  tran 1p $&tstop 0 $&step uic
  wrdata mmd_fmax.txt v(ck) v(xmmd.o0) v(xmmd.o1) v(xmmd.o2) v(div) v(p3) v(p0) i(vdd)
end
end
.endc
.end
