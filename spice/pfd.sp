* KREST tri-state PFD
.subckt pfd ref div up upb dn dnb vdd vss
* --- ref flop (up) --- 2 fins where a node stays inside the pfd
Nru1 xu1 rst vdd vdd pmos_rvt nfin=2 l=20n   ; precharge x while rst low
Nru2 xu ref xu1 vdd pmos_rvt nfin=2 l=20n    ; ... and ref low
Nru3 xu rst vss vss nmos_rvt nfin=2 l=20n    ; reset discharges x
Nru4 upb xu vdd vdd pmos_rvt nfin=4 l=20n   ; y = upb drives the pump's 24-fin up switch: 4 fins
Nru5 upb ref yu1 vss nmos_rvt nfin=4 l=20n  ; ref rising with x high -> y low
Nru6 yu1 xu vss vss nmos_rvt nfin=4 l=20n
Nru7 up upb vdd vdd pmos_rvt nfin=4 l=20n   ; up = not upb: the pump's dummy-side switch
Nru8 up upb vss vss nmos_rvt nfin=3 l=20n
* --- div flop (dn) --- mirror of the ref flop
Nrd1 xd1 rst vdd vdd pmos_rvt nfin=2 l=20n
Nrd2 xd div xd1 vdd pmos_rvt nfin=2 l=20n
Nrd3 xd rst vss vss nmos_rvt nfin=2 l=20n
Nrd4 yd xd vdd vdd pmos_rvt nfin=2 l=20n
Nrd5 yd div yd1 vss nmos_rvt nfin=2 l=20n
Nrd6 yd1 xd vss vss nmos_rvt nfin=2 l=20n
Nrd7 dn yd vdd vdd pmos_rvt nfin=4 l=20n    ; dn: drives the pump's 16-fin output switch and dnb
Nrd8 dn yd vss vss nmos_rvt nfin=3 l=20n
Nrd9 dnb dn vdd vdd pmos_rvt nfin=4 l=20n   ; dnb: drives the pump's dummy-side switch
Nrd10 dnb dn vss vss nmos_rvt nfin=3 l=20n
* --- reset: a = NOR(upb, yd) = up AND dn, then two slow inverters (the anti-dead-zone delay)
Nra1 a1 upb vdd vdd pmos_rvt nfin=2 l=20n
Nra2 a yd a1 vdd pmos_rvt nfin=2 l=20n
Nra3 a upb vss vss nmos_rvt nfin=1 l=20n
Nra4 a yd vss vss nmos_rvt nfin=1 l=20n
Nrb1 b a vdd vdd pmos_rvt nfin=1 l=40n       ; long, 1 fin: the delay, ~2x an FO1 stage each
Nrb2 b a vss vss nmos_rvt nfin=1 l=40n
Nrc1 rst b vdd vdd pmos_rvt nfin=1 l=40n
Nrc2 rst b vss vss nmos_rvt nfin=1 l=40n
* local nets
Cxu1 xu1 vss {0.15e-15*wires}
Cxu xu vss {0.15e-15*wires}
Cyu1 yu1 vss {0.15e-15*wires}
Cxd1 xd1 vss {0.15e-15*wires}
Cxd xd vss {0.15e-15*wires}
Cyd yd vss {0.15e-15*wires}
Cyd1 yd1 vss {0.15e-15*wires}
Ca1 a1 vss {0.15e-15*wires}
Ca a vss {0.15e-15*wires}
Cb b vss {0.15e-15*wires}
Crst rst vss {0.15e-15*wires}
.ends pfd
