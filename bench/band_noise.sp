* KREST band: relative noise of one ring stage's starver current from bias, vco_bias and track
.param vsup={vdd}
.param tc=25
.param vc={vsup/2}
.param vt={0.45*vsup}
.param fstart=1e3
.param fstop=1e9
.param pts=20
.csparam vlo={vc - 0.005}
.csparam vhi={vc + 0.005}
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam pts={pts}
.temp {tc}

Vdd vdd 0 {vsup}
Vss vss 0 0
Vfast fast 0 0
Vhold hold 0 0
Vctrl vctrl 0 dc {vc} ac 1
* the switched-capacitor reference as its small-signal equivalent: R = 1/(Cs f_ref)
Rsc vdd vbr {1/(160e-15*cfac*250e6)}
Cd vbr vss {5e-12*cfac}
Nbr vbr vbr vss vss nmos_slvt nfin=32 l=40n      $ bias's diode
Xtrack vctrl hold vtr vdd vss track
* vtr's DC held, free above ~0.7 kHz where the centring loop no longer acts
Vtr vtrs 0 {vt}
Ltr vtrs vtr 1e9
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc fast vss vdd vdd vdd vss vdd vss vco_bias
* one ring stage's starvers (ring_vco), drains at vdd/2
Vmid mid 0 {vsup/2}
Vfn mid dn 0
Nfoot dn ivn vss vss nmos_lvt nfin=2448 l=40n
Nfine dn fvn vss vss nmos_lvt nfin=432 l=40n
Vfp dp mid 0
Nhead dp ivp vdd vdd pmos_lvt nfin=2652 l=40n
Nhfin dp fvp vdd vdd pmos_slvt nfin=1200 l=40n
* out = (dIn/In + dIp/Ip)/2: the gains are set from the operating point
Hn on 0 Vfn 1
Hp op 0 Vfp 1
Eo out sum on 0 1
Ep sum 0 op 0 1
Ro out 0 1

.options sparse
.control
op
print i(Vfn) i(Vfp)
let gn = 0.5/i(Vfn)
let gp = 0.5/i(Vfp)
set gnv = "$&gn"
set gpv = "$&gp"
dc Vctrl $&vlo $&vhi 0.005
print i(Vfn) i(Vfp)
alter @hn[gain] = $gnv
alter @hp[gain] = $gpv
* one point a summary: ngspice then keeps every device's contribution
noise v(out) Vctrl dec $&pts $&fstart $&fstop 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata band_noise.txt all
.endc
.end
