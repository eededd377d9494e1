* KREST output buffer
.subckt outbuf in out vdd vss
Nob1 b in vdd vdd pmos_rvt nfin=2 l=20n   ; slicer: 2 fins, light load on the ring's tap
Nob2 b in vss vss nmos_rvt nfin=2 l=20n
Nob3 c b vdd vdd pmos_rvt nfin=8 l=20n    ; x3 taper, pmos-strong: c rises fast
Nob4 c b vss vss nmos_rvt nfin=4 l=20n
Nob5 out c vdd vdd pmos_rvt nfin=12 l=20n ; x3 taper to the spine's 64 fins, nmos-strong:
Nob6 out c vss vss nmos_rvt nfin=20 l=20n ; out falls fast (the spine's slow rising edge)
Cb b vss {0.15e-15*wires}
Cc c vss {0.15e-15*wires}
.ends outbuf
