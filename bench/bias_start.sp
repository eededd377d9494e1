* KREST bias_start: bias, vco_bias and track from en rising, the filter bypassed for the bias wait
.param tref=4n
.param tedge=20p
.param tref0=2n
.param ten=10n
.param tfast=950n
.param trun=3u
.param tstep=200p
.csparam tstop={ten+trun}
.csparam tstep={tstep}

* en rises at ten; fast is high from en for the bias wait (1 us) less 50 ns, so the bypass
* opens before the wait ends
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
Vfast fast 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {ten+tfast} {vdd} {ten+tfast+tedge} 0)
Vhold hold 0 {vdd}
Vref ref 0 pulse(0 {vdd} {tref0} {tedge} {tedge} {tref/2-tedge} {tref})
Vctrl vctrl 0 {vdd/2}
Xbias en ref vbr vdd vss bias
Xtrack vctrl hold vtr vdd vss track
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc fast vss vdd vdd vdd vss vdd vss vco_bias

* ring stand-in: one stage's main and fine starvers, drains held at vdd/2
Vmid mid 0 {vdd/2}
Vfn mid dn 0
Nfoot dn ivn vss vss nmos_lvt nfin=2448 l=40n
Nfine dn fvn vss vss nmos_lvt nfin=432 l=40n
Vfp dp mid 0
Nhead dp ivp vdd vdd pmos_lvt nfin=2652 l=40n
Nhfin dp fvp vdd vdd pmos_slvt nfin=1200 l=40n

.save i(vfn) i(vfp) v(en) v(fast) v(vbr) v(ivn) v(ivp) v(vtr)
* chgtol: the kit's charges sit far below ngspice's default of 1e-14 C, which leaves the
* truncation-error control off; without it trap stops at en's edge at ff (xbias.enb)
.options method=trap chgtol=1e-18
.control
* max step 200 ps: over the first us the same currents as 20 ps to 1e-6, at 1/5 of the CPU
tran $&tstep $&tstop 0 $&tstep
set wr_singlescale
set wr_vecnames
wrdata bias_tran.txt i(vfn) i(vfp) v(en) v(fast) v(vbr) v(ivn) v(ivp) v(vtr)
.endc
.end
