* isf bench case: a starved three-stage ring
.subckt ring_vco ivn ivp b0 ck vdd vss
Nph0 a0 ivp vdd vdd pmos_lvt nfin=8 l=40n   $ header
Npi0 n2 n1 a0 vdd pmos_slvt nfin=4 l=20n
Nni0 n2 n1 c0 vss nmos_slvt nfin=4 l=20n
Nnf0 c0 ivn vss vss nmos_lvt nfin=8
+ l=40n
Nph1 a1 ivp vdd vdd pmos_lvt nfin=8 l=40n
Npi1 n3 n2 a1 vdd pmos_slvt nfin=4 l=20n
Nni1 n3 n2 c1 vss nmos_slvt nfin=4 l=20n
Nnf1 c1 ivn vss vss nmos_lvt nfin=8 l=40n
Nph2 a2 ivp vdd vdd pmos_lvt nfin=8 l=40n
Npi2 n1 n3 a2 vdd pmos_slvt nfin=4 l=20n
Nni2 n1 n3 c2 vss nmos_slvt nfin=4 l=20n
Nnf2 c2 ivn vss vss nmos_lvt nfin=8 l=40n
Ntp1 ck n1 vdd vdd pmos_lvt nfin=2 l=20n
Ntn1 ck n1 vss vss nmos_lvt nfin=2 l=20n
Cb10 n1 x10 {100e-15*cfac}
Nsw10 x10 b0 vss vss nmos_lvt nfin=100 l=20n
.ends ring_vco

.subckt bias en ref vbr vdd vss
Nbr vbr vbr vss vss nmos_slvt nfin=32 l=40n
.ends bias
