* KREST isf: the ring and its bias chain at their operating point, vbr held at its settled mean
.param vctrl=0.35
.param vbr=0.2
.param band=4
.param fref=250e6

Vdd vdd 0 {vdd}
Vring vddr 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vref refs 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})
Rref refs ref 200
Vctrl vctrl 0 {vctrl}
Vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
Xbias en ref vbr vdd vss bias
* split code sc[4:0] = 14, the reset code (k 0.115)
Xvb vctrl vbr vtr ivn ivp fvn fvp vbc vss vss vdd vdd vdd vss vdd vss vco_bias
Xring ivn ivp fvn fvp b0 b1 b2 b3 ck vddr vss ring_vco
* the MMD's first cell and the output buffer's slicer
Cck ck vss 2f
* hold high parks vtr at its reference level, as during band search
Vhold hold 0 {vdd}
Xtrack vctrl hold vtr vdd vss track
Vhold_vbr vbr 0 {vbr}

* rshunt: with the wire loads doubled the operating point fails at ff -40 C (node xbias.enb)
.options rshunt=1e9
.control
op
* the node voltages as .ic lines, the ring transients' start
wrnodev isf_start.ic
quit
.endc
.end
