* krest_top: the analog top of KREST
.subckt krest_top ref_in clk_out en bfast hold
+ p0 p1 p2 p3 d0 d1 d2 d3 d4 d5 d6 d7 d8 b0 b1 b2 b3
+ trim0 trim1 trim2 trim3 trim4 trim5 preset sc0 sc1 sc2 sc3 sc4
+ dref div bb sense vctrl ck vdd vss
xbias  en ref_in vbr vdd vss bias
xpulse ref_in refp vdd vss pulse
xdtc   refp d0 d1 d2 d3 d4 d5 d6 d7 d8 dref vdd vss dtc
xpfd   dref div up upb dn dnb vdd vss pfd
xcp    up upb dn dnb vbc trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss cp
xlpf   vctrl vdd vss lpf
xtrack vctrl hold vtr vdd vss track
xvb    vctrl vbr vtr ivn ivp fvn fvp vbc bfast sc0 sc1 sc2 sc3 sc4 vdd vss vco_bias
xring  ivn ivp fvn fvp b0 b1 b2 b3 ck vdd vss ring_vco
xmmd   ck p0 p1 p2 p3 div vdd vss mmd
xbbpd  div dref bb vdd vss bbpd
xob    ck ob vdd vss outbuf
xspine ob clk_out vdd vss spine_drv

* supply sense, latched on ref's falling edge, away from the pump's and divider's edges
Nsckp  sck ref_in vdd vdd pmos_lvt nfin=2 l=20n  $ sck = not ref_in; 2 fins: an edge as fast
Nsckn  sck ref_in vss vss nmos_lvt nfin=2 l=20n  $ as ref_in's into the TSPC flop's 7 fins of ck
xss    sck sense vdd vss supply_sense

* local nets of this level
Cw_refp refp vss {0.15e-15*wires}
Cw_up   up   vss {0.15e-15*wires}
Cw_upb  upb  vss {0.15e-15*wires}
Cw_dn   dn   vss {0.15e-15*wires}
Cw_dnb  dnb  vss {0.15e-15*wires}
Cw_vbc  vbc  vss {0.15e-15*wires}
Cw_vbr  vbr  vss {0.15e-15*wires}
Cw_vtr  vtr  vss {0.15e-15*wires}
Cw_ivn  ivn  vss {0.15e-15*wires}
Cw_ivp  ivp  vss {0.15e-15*wires}
Cw_fvn  fvn  vss {0.15e-15*wires}
Cw_fvp  fvp  vss {0.15e-15*wires}
Cw_ob   ob   vss {0.15e-15*wires}
Cw_ck   ck   vss {0.15e-15*wires}
Cw_dref dref vss {0.15e-15*wires}
Cw_div  div  vss {0.15e-15*wires}
Cw_bb   bb   vss {0.15e-15*wires}
Cw_sck  sck  vss {0.15e-15*wires}
.ends krest_top
