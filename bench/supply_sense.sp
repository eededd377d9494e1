* KREST supply_sense: the sign after a +1 mV and a -1 mV step on vdd, five mismatch seeds
* the step (3 ns before a ck edge), the window counted after it, the run's end and largest step
.param tstep=22n
.param twin=2u
.param tstop=2.026u
.param maxstep=1n
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam vnom={vdd}

* threshold shifts of the five seeds, s<seed><device>, drawn from the seeds listed there
.include $ROOT/bench/supply_sense_shifts.sp

* supplies from one settled point: one steps up by 1 mV, the other down
Vup vup 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd+1m})
Vdn vdn 0 pwl(0 {vdd} {tstep} {vdd} {tstep+100p} {vdd-1m})

* the reference-rate clock, 250 MHz, its corners set in .control
Vck ck 0 pwl(0 0 1n 0)
Cw_ck ck 0 {0.15e-15*wires}

* breakpoints only: a corner every 20 ps while the held nodes settle after their release,
* then every 200 ps up to 100 ns after the step while the chain answers it, so that no time
* step spans an edge of a flop's input (one that does stops the run); none falls on another
* source's corner, since two a rounding error apart stop it too
Vmark mark 0 pwl(0 0 1n 0)
Rmark mark 0 {1e3*rfac}

* a copy for each seed on each supply, each output into the logic's flop
Xup1 ck up1 vup 0 supply_sense
Xup2 ck up2 vup 0 supply_sense
Xup3 ck up3 vup 0 supply_sense
Xup4 ck up4 vup 0 supply_sense
Xup5 ck up5 vup 0 supply_sense
Xdn1 ck dn1 vdn 0 supply_sense
Xdn2 ck dn2 vdn 0 supply_sense
Xdn3 ck dn3 vdn 0 supply_sense
Xdn4 ck dn4 vdn 0 supply_sense
Xdn5 ck dn5 vdn 0 supply_sense
Cl_up1 up1 0 {1e-15*cfac}
Cl_up2 up2 0 {1e-15*cfac}
Cl_up3 up3 0 {1e-15*cfac}
Cl_up4 up4 0 {1e-15*cfac}
Cl_up5 up5 0 {1e-15*cfac}
Cl_dn1 dn1 0 {1e-15*cfac}
Cl_dn2 dn2 0 {1e-15*cfac}
Cl_dn3 dn3 0 {1e-15*cfac}
Cl_dn4 dn4 0 {1e-15*cfac}
Cl_dn5 dn5 0 {1e-15*cfac}

* the flop's input and state held for the operating point: with the chain's gain ahead of
* them its solution is too ill-conditioned to find; released when the transient starts
.ic v(xup1.d)=0 v(xup1.q)=0 v(xup2.d)=0 v(xup2.q)=0 v(xup3.d)=0 v(xup3.q)=0
.ic v(xup4.d)=0 v(xup4.q)=0 v(xup5.d)=0 v(xup5.q)=0
.ic v(xdn1.d)=0 v(xdn1.q)=0 v(xdn2.d)=0 v(xdn2.q)=0 v(xdn3.d)=0 v(xdn3.q)=0
.ic v(xdn4.d)=0 v(xdn4.q)=0 v(xdn5.d)=0 v(xdn5.q)=0

.options method=trap
.control
* clock corners listed one by one: a PULSE source drops some of its breakpoints after
* many periods, and a step across a clock edge then stops the run
let n = 510
let ck_pts = vector(8*n)
let k = 0
while k < n
  let t0 = 1n + 4n*k
  let ck_pts[8*k] = t0
  let ck_pts[8*k+1] = 0
  let ck_pts[8*k+2] = t0 + 20p
  let ck_pts[8*k+3] = vnom
  let ck_pts[8*k+4] = t0 + 2n
  let ck_pts[8*k+5] = vnom
  let ck_pts[8*k+6] = t0 + 2.02n
  let ck_pts[8*k+7] = 0
  let k = k + 1
end
alter @vck[pwl] = ck_pts
let m1 = 100
let m = m1 + floor((tstep + 100n - 20p*m1)/200p)
let mark_pts = vector(2*m)
let k = 0
while k < m
  if k < m1
    let mark_pts[2*k] = 10p + 20p*k
  else
    let mark_pts[2*k] = 20p*m1 + 50p + 200p*(k - m1)
  end
  let k = k + 1
end
alter @vmark[pwl] = mark_pts

* mismatch: every device of every copy shifted by its seed's draw, the same draw for the
* seed's up and down copies (sigma 15 mV/sqrt(nfin*l/20n), in the shifts' file)
set devices = ( np1 nn1 np2 nn2 np3 nn3 nf1 nf2 nf3 nf4 nf5 nf6 nf7 nf8 nf9 nop non nkp nkn )
foreach c 1 2 3 4 5
  foreach dev $devices
    let dv = s$c$dev
    alter n.xup{$c}.$dev delvtrand = dv
    alter n.xdn{$c}.$dev delvtrand = dv
  end
end

save v(ck) v(up1) v(up2) v(up3) v(up4) v(up5) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5)
+ v(xup1.o2) v(xdn1.o2) i(vup) i(vdn) i(vck)
tran 5p $&tstop 0 $&maxstep
set wr_singlescale
set wr_vecnames
wrdata sense_tran.txt v(ck) v(up1) v(up2) v(up3) v(up4) v(up5) v(dn1) v(dn2) v(dn3) v(dn4)
+ v(dn5) v(xup1.o2) v(xdn1.o2) i(vup) i(vdn) i(vck)
* this run's CPU, for the post
shell cp /proc/$$/stat sense_cpu.txt
.endc
.end
