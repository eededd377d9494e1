* KREST model bench: the fine path's bandwidth, vctrl to the fine starvers' gates, ring attached
.param vbr=0.2
.param vctrl=0.35
.param band=4

Vdd vdd 0 {vdd}
Vss vss 0 0
Vvbr vbr 0 {vbr}
Vctrl vctrl 0 dc {vctrl} ac 1
Vvtr vtr 0 {vdd/2}                               $ the track parked
Vfast fast 0 0

* band code, bit k on bk
Vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc fast vss vdd vdd vdd vss vdd vss vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vdd vss ring_vco
Cck ck vss 1f

.options sparse
.control
ac dec 20 1e4 1e11
set wr_singlescale
set wr_vecnames
wrdata model_fine.txt vm(fvn) vm(fvp)
quit
.endc
.end
