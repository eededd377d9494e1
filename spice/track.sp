* track: slow re-centring integrator of vctrl
.subckt track vctrl hold vtr vdd vss

* vmid = vdd/2, vpk = 0.45 vdd: ratios free of rfac
Rt1  vdd vmid {3e3*rfac}
Rt2  vmid vpk {0.3e3*rfac}
Rt3  vpk vss {2.7e3*rfac}                       $ park source 1.5 kOhm: vtr parks within the bias wait

* bias: ~8 nA tail
Rb   vdd nb {60e6*rfac}
Nb   nb nb vss vss nmos_rvt nfin=2 l=200n       $ long: low leakage at 125 C
Nt   tl nb vss vss nmos_rvt nfin=2 l=200n       $ tail, 1:1

* symmetrical OTA: out = I(vctrl side) - I(vmid side)
Nn1  d1 vctrl tl vss nmos_rvt nfin=8 l=200n     $ weak inversion: Gm ~ I/(2 n Vt), 0.16 uS at tt
Nn2  d2 vmid tl vss nmos_rvt nfin=8 l=200n
Np1  d1 d1 vdd vdd pmos_rvt nfin=4 l=200n
Np3  vtr d1 vdd vdd pmos_rvt nfin=4 l=200n      $ sources I(vctrl side)
Np2  d2 d2 vdd vdd pmos_rvt nfin=4 l=200n
Np4  d3 d2 vdd vdd pmos_rvt nfin=4 l=200n
Nn3  d3 d3 vss vss nmos_rvt nfin=2 l=200n
Nn4  vtr d3 vss vss nmos_rvt nfin=2 l=200n      $ sinks I(vmid side)
Ct   vtr vss {80e-12*cfac}                      $ with Gm: centring loop ~1 kHz

* hold: vtr parked at vpk, vco_bias's balance point
Nhi  holdb hold vdd vdd pmos_lvt nfin=2 l=20n
Nhj  holdb hold vss vss nmos_lvt nfin=2 l=20n
Nhn  vtr hold vpk vss nmos_slvt nfin=16 l=20n   $ transmission gate, ~0.3 kOhm
Nhp  vtr holdb vpk vdd pmos_slvt nfin=16 l=20n

* local-net wire loads
Cw_vmid vmid vss {0.15e-15*wires}
Cw_vpk  vpk  vss {0.15e-15*wires}
Cw_nb   nb   vss {0.15e-15*wires}
Cw_tl   tl   vss {0.15e-15*wires}
Cw_d1   d1   vss {0.15e-15*wires}
Cw_d2   d2   vss {0.15e-15*wires}
Cw_d3   d3   vss {0.15e-15*wires}
Cw_hb   holdb vss {0.15e-15*wires}
.ends track
