* KREST pump: preset from an empty loop filter, the PFD idle
.param tstop=3u
.param iunit=25u

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn {iunit}
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n       $ the pump's unit diode

* PFD idle, trim at mid code 32, preset on
Vr ref 0 0
Vd div 0 0
X1 ref div up upb dn dnb vdd vss pfd
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}
Vp preset 0 {vdd}
X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
X3 vctrl vdd vss lpf

.ic v(vdd)={vdd} v(vbn)=0.45 v(vctrl)=0 v(x3.vz)=0
.options method=trap rshunt=1e12
.tran 10p {tstop} 0 2n uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata pump_preset.txt v(vctrl) i(Vdd)
quit
.endc
.end
