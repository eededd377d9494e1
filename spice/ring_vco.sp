* ring_vco: three-stage current-starved ring with a 4-bit band bank
.subckt ring_vco ivn ivp fvn fvp b0 b1 b2 b3 ck vdd vss

* stage 0: n1 -> n2
Nph0 a0 ivp vdd vdd pmos_lvt nfin=2652 l=40n   $ main header, 55.25x the ivp diode: 85 % of the PMOS side
Npf0 a0 fvp vdd vdd pmos_slvt nfin=1200 l=40n  $ fine header, 2x the fvp diode: 15 %, 2 Lmin
Npi0 n2 n1 a0 vdd pmos_slvt nfin=1920 l=20n  $ switch, 2/3 of the starvers: they, not it, set the edge
Nni0 n2 n1 c0 vss nmos_slvt nfin=1920 l=20n  $ switch, same fins as the PMOS: equal edges
Nnf0 c0 ivn vss vss nmos_lvt nfin=2448 l=40n   $ main footer, 51x the ivn diode (headers +8 %: equal rise and fall)
Nnn0 c0 fvn vss vss nmos_lvt nfin=432 l=40n    $ fine footer, 2x the fvn diode

* stage 1: n2 -> n3
Nph1 a1 ivp vdd vdd pmos_lvt nfin=2652 l=40n   $ main header
Npf1 a1 fvp vdd vdd pmos_slvt nfin=1200 l=40n  $ fine header
Npi1 n3 n2 a1 vdd pmos_slvt nfin=1920 l=20n  $ switch
Nni1 n3 n2 c1 vss nmos_slvt nfin=1920 l=20n  $ switch
Nnf1 c1 ivn vss vss nmos_lvt nfin=2448 l=40n   $ main footer
Nnn1 c1 fvn vss vss nmos_lvt nfin=432 l=40n    $ fine footer

* stage 2: n3 -> n1
Nph2 a2 ivp vdd vdd pmos_lvt nfin=2652 l=40n   $ main header
Npf2 a2 fvp vdd vdd pmos_slvt nfin=1200 l=40n  $ fine header
Npi2 n1 n3 a2 vdd pmos_slvt nfin=1920 l=20n  $ switch
Nni2 n1 n3 c2 vss nmos_slvt nfin=1920 l=20n  $ switch
Nnf2 c2 ivn vss vss nmos_lvt nfin=2448 l=40n   $ main footer
Nnn2 c2 fvn vss vss nmos_lvt nfin=432 l=40n    $ fine footer

* tap inverters, one on every node for equal loading
Ntp1 ck n1 vdd vdd pmos_lvt nfin=8 l=20n       $ drives the MMD input (a few fF) in ~5 ps
Ntn1 ck n1 vss vss nmos_lvt nfin=8 l=20n
Ntp2 t2 n2 vdd vdd pmos_lvt nfin=8 l=20n       $ dummy tap
Ntn2 t2 n2 vss vss nmos_lvt nfin=8 l=20n
Ntp3 t3 n3 vdd vdd pmos_lvt nfin=8 l=20n       $ dummy tap
Ntn3 t3 n3 vss vss nmos_lvt nfin=8 l=20n
Ct2 t2 vss {1e-15*cfac}                        $ dummy taps see the ck load
Ct3 t3 vss {1e-15*cfac}

* fixed node capacitance, the bank's type
Cf1 n1 vss {330e-15*cfac}                      $ sets the fastest band
Cf2 n2 vss {330e-15*cfac}
Cf3 n3 vss {330e-15*cfac}

* band bank
Cb10 n1 x10 {70e-15*cfac}   $ unit 70 fF: band step <= 10 % at the fast end
Cb11 n1 x11 {140e-15*cfac}
Cb12 n1 x12 {280e-15*cfac}
Cb13 n1 x13 {560e-15*cfac}
Cb20 n2 x20 {70e-15*cfac}
Cb21 n2 x21 {140e-15*cfac}
Cb22 n2 x22 {280e-15*cfac}
Cb23 n2 x23 {560e-15*cfac}
Cb30 n3 x30 {70e-15*cfac}
Cb31 n3 x31 {140e-15*cfac}
Cb32 n3 x32 {280e-15*cfac}
Cb33 n3 x33 {560e-15*cfac}
Nsw10 x10 b0 vss vss nmos_lvt nfin=70 l=20n     $ one fin per fF: Ron*C ~ 4 ps
Nsw11 x11 b1 vss vss nmos_lvt nfin=140 l=20n
Nsw12 x12 b2 vss vss nmos_lvt nfin=280 l=20n
Nsw13 x13 b3 vss vss nmos_lvt nfin=560 l=20n
Nsw20 x20 b0 vss vss nmos_lvt nfin=70 l=20n
Nsw21 x21 b1 vss vss nmos_lvt nfin=140 l=20n
Nsw22 x22 b2 vss vss nmos_lvt nfin=280 l=20n
Nsw23 x23 b3 vss vss nmos_lvt nfin=560 l=20n
Nsw30 x30 b0 vss vss nmos_lvt nfin=70 l=20n
Nsw31 x31 b1 vss vss nmos_lvt nfin=140 l=20n
Nsw32 x32 b2 vss vss nmos_lvt nfin=280 l=20n
Nsw33 x33 b3 vss vss nmos_lvt nfin=560 l=20n

* local-net wire loads
Cw_n1 n1 vss {0.15e-15*wires}
Cw_n2 n2 vss {0.15e-15*wires}
Cw_n3 n3 vss {0.15e-15*wires}
Cw_a0 a0 vss {0.15e-15*wires}
Cw_a1 a1 vss {0.15e-15*wires}
Cw_a2 a2 vss {0.15e-15*wires}
Cw_c0 c0 vss {0.15e-15*wires}
Cw_c1 c1 vss {0.15e-15*wires}
Cw_c2 c2 vss {0.15e-15*wires}
Cw_t2 t2 vss {0.15e-15*wires}
Cw_t3 t3 vss {0.15e-15*wires}
Cw_x10 x10 vss {0.15e-15*wires}
Cw_x11 x11 vss {0.15e-15*wires}
Cw_x12 x12 vss {0.15e-15*wires}
Cw_x13 x13 vss {0.15e-15*wires}
Cw_x20 x20 vss {0.15e-15*wires}
Cw_x21 x21 vss {0.15e-15*wires}
Cw_x22 x22 vss {0.15e-15*wires}
Cw_x23 x23 vss {0.15e-15*wires}
Cw_x30 x30 vss {0.15e-15*wires}
Cw_x31 x31 vss {0.15e-15*wires}
Cw_x32 x32 vss {0.15e-15*wires}
Cw_x33 x33 vss {0.15e-15*wires}
.ends ring_vco
