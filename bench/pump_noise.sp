* KREST pump: output current noise into a held vctrl, both switches on or both off
* vctrl (V), switches on (1) or off (0); the unit's current and its gate voltage there
.param vc=0.35
.param on=1
.param iunit=25u
.param vbn=0.458
.csparam on={on}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd vbn {iunit}
Nbu vbn vbn vss vss nmos_rvt nfin=4 l=40n       $ the pump's unit diode

* up and dn held on (the reset width) or off
Vu up 0 {vdd*on}
Vub upb 0 {vdd*(1-on)}
Vdn dn 0 {vdd*on}
Vdnb dnb 0 {vdd*(1-on)}

* trim at mid code 32
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}
Vp preset 0 0

* vctrl held; the pump's current sensed into out (1 V/A)
Vc vc 0 {vc}
Vsense vc vctrl 0
X2 up upb dn dnb vbn trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
Hout out 0 Vsense 1
Vin nin 0 dc 0 ac 1
Rin nin 0 1k

.nodeset v(vbn)={vbn} v(x2.vbl)={vbn} v(x2.vd)={vc}
.options sparse
.noise v(out) Vin dec 10 1e3 1e9
.control
run
setplot noise1
set wr_singlescale
set wr_vecnames
if $&on > 0
  wrdata pump_noise_on.txt onoise_spectrum
else
  wrdata pump_noise_off.txt onoise_spectrum
end
quit
.endc
.end
