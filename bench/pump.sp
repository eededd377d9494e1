* KREST pump: PFD and charge pump into a held vctrl, div dt after ref
* dt (s), vctrl (V), trim code; the run's length and step; the unit's current and its gate
* voltage there (bench/pump_vbn.sp)
.param dt=0
.param vc=0.35
.param code=32
.param tstop=60n
.param step=2p
.param iunit=25u
.param vbn=0.458
* the dummy loop's start (a settled run's end state when one is given)
.param ic_vbq={vbn}
.param ic_cz=0
.param ic_vd={vc}
.param ic_sp={vc}
.param ic_sn={vc}
.param ic_pb1={vdd-0.3}
.param ic_vbl={vbn}
.param ic_tp={vdd-0.25}
.param ic_at=0
.param ic_ad=0

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn {iunit}
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n       $ the pump's unit diode

* 250 MHz reference, div dt later
Vr ref 0 PULSE(0 {vdd} 1n 15p 15p 1n 4n)
Vd div 0 PULSE(0 {vdd} {1n+dt} 15p 15p 1n 4n)
X1 ref div up upb dn dnb vdd vss pfd

* trim code, bit k on trimk
Vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vp preset 0 0
Vc vctrl 0 {vc}
X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp

.ic v(vdd)={vdd} v(vbn)={vbn}
.ic v(x2.vbq)={ic_vbq} v(x2.cz)={ic_cz} v(x2.vd)={ic_vd} v(x2.sp)={ic_sp} v(x2.sn)={ic_sn}
.ic v(x2.pb1)={ic_pb1} v(x2.vbl)={ic_vbl} v(x2.tp)={ic_tp} v(x2.at)={ic_at} v(x2.ad)={ic_ad}
.options method=trap rshunt=1e12
.tran {step} {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump.txt v(up) v(dn) i(Vc) i(Vdd) v(x2.vbq) v(x2.cz) v(x2.vd) v(x2.sp) v(x2.sn) v(x2.pb1) v(x2.vbl) v(x2.tp) v(x2.at) v(x2.ad)
quit
.endc
.end
