* KREST model bench: the pump's reference current against vtr, vctrl at mid-window
.param vbr=0.2

Vdd vdd 0 {vdd}
Vss vss 0 0
Vvbr vbr 0 {vbr}
Vctrl vctrl 0 {vdd/2}
Vvtr vtr 0 {vdd/2}
Vfast fast 0 0
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc fast vss vdd vdd vdd vss vdd vss vco_bias

* vtr over its whole range
.dc Vvtr 0 {vdd} 0.005
.control
save @n.xvb.nbd[ids]
run
set wr_singlescale
set wr_vecnames
wrdata model_main.txt @n.xvb.nbd[ids]
quit
.endc
.end
