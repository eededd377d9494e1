* KREST pump: the trim DAC's current into a held vctrl, up and dn idle
* vctrl (V), trim code; the unit's current and its gate voltage there (bench/pump_vbn.sp)
.param vc=0.35
.param code=32
.param iunit=25u
.param vbn=0.458

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn {iunit}
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n       $ the pump's unit diode

* both switches off
Vu up 0 0
Vub upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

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

.ic v(vdd)={vdd} v(vbn)={vbn} v(x2.vbl)={vbn} v(x2.vbq)={vbn} v(x2.pb1)={vdd-0.3}
.ic v(x2.vd)={vc} v(x2.tp)={vdd-0.25}
.options method=trap rshunt=1e12
.tran 5p 60n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump_trim.txt i(Vc)
quit
.endc
.end
