* KREST output buffer
.subckt outbuf in out vdd vss
* taper: slicer, duty-adjust stage, driver
Nob1 b in vdd vdd pmos_rvt nfin=2 l=20n   ; slicer: 2 fins, light load on the ring's tap
Nob2 b in vss vss nmos_rvt nfin=2 l=20n
Nob3 c b vdd vdd pmos_rvt nfin=4 l=20n    ; fixed part, pmos-strong: vc settles
Nob4 c b vss vss nmos_rvt nfin=2 l=20n    ; near mid-rail at every corner
Nob7 c b h vdd pmos_rvt nfin=12 l=20n     ; adjusted part, most of the stage: vc high
Nob8 c b f vss nmos_rvt nfin=12 l=20n     ; weakens the pull-up, strengthens the pull-down
Nobh h vc vdd vdd pmos_lvt nfin=12 l=20n  ; header on vc
Nobf f vc vss vss nmos_lvt nfin=12 l=20n  ; footer on vc
Nob5 out c vdd vdd pmos_rvt nfin=12 l=20n ; x3 to the spine's 64 fins
Nob6 out c vss vss nmos_rvt nfin=20 l=20n

* replica of the spine at 1/16: the same edge into 1/16 of its load
Nrp r out vdd vdd pmos_rvt nfin=2 l=20n
Nrn r out vss vss nmos_rvt nfin=2 l=20n
Cr r vss {6.25e-15*cfac}
Rf r va {50e3*rfac}                       ; 0.5 ns
Cf va vss {10e-15*cfac}
Rd1 vdd vm {200e3*rfac}                   ; vdd/2 reference
Rd2 vm vss {200e3*rfac}
Cm vm vss {10e-15*cfac}

* integrator: vc rises while the replica's mean is above vdd/2
* (its output rests near the diode's 0.31-0.36 V, where vc settles: little offset)
Nt  t vss vdd vdd pmos_rvt nfin=1 l=200n  ; tail 2.2-5.2 uA over the corners
Na  d va t vdd pmos_slvt nfin=4 l=40n
Nb  vc vm t vdd pmos_slvt nfin=4 l=40n
Nd  d d vss vss nmos_rvt nfin=2 l=40n
Ne  vc d vss vss nmos_rvt nfin=2 l=40n
Ci  vc vss {100e-15*cfac}                 ; settles from cold in ~40 ns

* local nets
Cb b vss {0.15e-15*wires}
Cc c vss {0.15e-15*wires}
Ch h vss {0.15e-15*wires}
Cf2 f vss {0.15e-15*wires}
Cw_t t vss {0.15e-15*wires}
Cw_d d vss {0.15e-15*wires}
.ends outbuf
