* KREST supply paths: reference and divider delays for a 10 mV step on vdd
.include spice/mmd.sp
.param tstep=20n
.param tstop=60n
.param fck=6.0625e9
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam vnom={vdd}
.csparam tck={1/fck}

* supply: 10 mV step
Vdd vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10p} {vdd+0.01})

* reference path: pulse and DTC at mid code 256, from an ideal 250 MHz reference
Vref ref 0 pulse(0 {vdd} 1n 20p 20p {2n-20p} 4n)
Xpulse ref refp vdd 0 pulse
Vd8 d8 0 {vdd}
Xdtc refp 0 0 0 0 0 0 0 0 d8 dref vdd 0 dtc
Cdref dref 0 4f

* divider path: an ideal ring clock swinging to vdd, the MMD at 24
Vph ph 0 pulse(0 1 0.5n 15p 15p {0.5/fck-15p} {1/fck})
Bck ck 0 v = v(vdd)*v(ph)
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 {vdd}
Xmmd ck p0 p1 p2 p3 div vdd 0 mmd
Cdiv div 0 4f

* the divider just past an output edge: at 125 C its operating point has no solution without
.ic v(xmmd.m3)={vdd} v(xmmd.o0)=0 v(xmmd.o1)={vdd} v(xmmd.o2)={vdd} v(xmmd.o3)=0

* rshunt: the divider's TSPC nodes have no DC path at the operating point
.options method=trap rshunt=1e9
.control
tran 2p $&tstop 0 2p
let vh0 = $&vnom/2
let vh1 = ($&vnom + 0.01)/2

* reference path delay: ref edges at 5 ... 17 ns before, 25 ... 57 ns after
let k = 0
let dsum = 0
while k lt 4
  let tk = 4.9n + 4n*k
  meas tran dk trig v(ref) val=$&vh0 rise=1 td=$&tk targ v(dref) val=$&vh0 rise=1 td=$&tk
  let dsum = dsum + dk
  let k = k + 1
end
let dref_before = dsum/4
let k = 0
let dsum = 0
while k lt 9
  let tk = 24.9n + 4n*k
  meas tran dk trig v(ref) val=$&vh0 rise=1 td=$&tk targ v(dref) val=$&vh1 rise=1 td=$&tk
  let dsum = dsum + dk
  let k = k + 1
end
let dref_after = dsum/9
let ref_ps_per_mv = (dref_after - dref_before)/10*1e12

* divider path: div edges against the ideal clock's grid, 24 periods apart
let tdiv = 24*$&tck
meas tran tf0 when v(div)=$&vh0 rise=1 td=5n
let k = 1
let lsum = 0
let nsum = 0
while k lt 40
  let tk = tf0 + (k - 0.5)*tdiv
  let tn = tf0 + k*tdiv
  if tn lt $&tstep
    meas tran tdk when v(div)=$&vh0 rise=1 td=$&tk
    let lsum = lsum + tdk - tn
    let nsum = nsum + 1
  end
  let k = k + 1
end
let div_before = lsum/nsum
let k = 1
let lsum = 0
let nsum = 0
while k lt 40
  let tk = tf0 + (k - 0.5)*tdiv
  let tn = tf0 + k*tdiv
  if tn gt $&tstep + 5n
    if tn lt $&tstop - 2n
      meas tran tdk when v(div)=$&vh1 rise=1 td=$&tk
      let lsum = lsum + tdk - tn
      let nsum = nsum + 1
    end
  end
  let k = k + 1
end
let div_after = lsum/nsum
let div_ps_per_mv = (div_after - div_before)/10*1e12
print ref_ps_per_mv div_ps_per_mv dref_before
.endc
.end
