* KREST multi-modulus divider
.subckt mmd ck p0 p1 p2 p3 div vdd vss
* --- divider chain: cell 0 takes the ring's clock; the last cell's mi is tied high ---
Xc0 ck q0 m1 o0 m0 vdd vss mmd23
Xc1 o0 q1 m2 o1 m1 vdd vss mmd23
Xc2 o1 q2 m3 o2 m2 vdd vss mmd23
Xc3 o2 q3 vdd o3 m3 vdd vss mmd23
* --- div buffer: divb clocks the register with div; div drives the PFD, the BBPD, the register
Nup1 divb m3 vdd vdd pmos_rvt nfin=2 l=20n   ; m3 also loads cell 2's mi: keep it light
Nun1 divb m3 vss vss nmos_rvt nfin=2 l=20n
Nup2 div divb vdd vdd pmos_rvt nfin=4 l=20n  ; ~12 gates here plus the PFD and BBPD inputs
Nun2 div divb vss vss nmos_rvt nfin=3 l=20n
* --- register: bit i, master (div low: nmi = !pi), slave (div high: qi = !nmi) ---
* 1-fin devices: they switch once per output cycle and drive one gate each.
Nrm0p1 rm0 p0 vdd vdd pmos_rvt nfin=1 l=20n
Nrm0p2 nm0 div rm0 vdd pmos_rvt nfin=1 l=20n
Nrm0n2 nm0 divb sm0 vss nmos_rvt nfin=1 l=20n
Nrm0n1 sm0 p0 vss vss nmos_rvt nfin=1 l=20n
Nrs0p1 rs0 nm0 vdd vdd pmos_rvt nfin=1 l=20n
Nrs0p2 q0 divb rs0 vdd pmos_rvt nfin=1 l=20n
Nrs0n2 q0 div ss0 vss nmos_rvt nfin=1 l=20n
Nrs0n1 ss0 nm0 vss vss nmos_rvt nfin=1 l=20n
Nrm1p1 rm1 p1 vdd vdd pmos_rvt nfin=1 l=20n
Nrm1p2 nm1 div rm1 vdd pmos_rvt nfin=1 l=20n
Nrm1n2 nm1 divb sm1 vss nmos_rvt nfin=1 l=20n
Nrm1n1 sm1 p1 vss vss nmos_rvt nfin=1 l=20n
Nrs1p1 rs1 nm1 vdd vdd pmos_rvt nfin=1 l=20n
Nrs1p2 q1 divb rs1 vdd pmos_rvt nfin=1 l=20n
Nrs1n2 q1 div ss1 vss nmos_rvt nfin=1 l=20n
Nrs1n1 ss1 nm1 vss vss nmos_rvt nfin=1 l=20n
Nrm2p1 rm2 p2 vdd vdd pmos_rvt nfin=1 l=20n
Nrm2p2 nm2 div rm2 vdd pmos_rvt nfin=1 l=20n
Nrm2n2 nm2 divb sm2 vss nmos_rvt nfin=1 l=20n
Nrm2n1 sm2 p2 vss vss nmos_rvt nfin=1 l=20n
Nrs2p1 rs2 nm2 vdd vdd pmos_rvt nfin=1 l=20n
Nrs2p2 q2 divb rs2 vdd pmos_rvt nfin=1 l=20n
Nrs2n2 q2 div ss2 vss nmos_rvt nfin=1 l=20n
Nrs2n1 ss2 nm2 vss vss nmos_rvt nfin=1 l=20n
Nrm3p1 rm3 p3 vdd vdd pmos_rvt nfin=1 l=20n
Nrm3p2 nm3 div rm3 vdd pmos_rvt nfin=1 l=20n
Nrm3n2 nm3 divb sm3 vss nmos_rvt nfin=1 l=20n
Nrm3n1 sm3 p3 vss vss nmos_rvt nfin=1 l=20n
Nrs3p1 rs3 nm3 vdd vdd pmos_rvt nfin=1 l=20n
Nrs3p2 q3 divb rs3 vdd pmos_rvt nfin=1 l=20n
Nrs3n2 q3 div ss3 vss nmos_rvt nfin=1 l=20n
Nrs3n1 ss3 nm3 vss vss nmos_rvt nfin=1 l=20n
* --- local nets ---
Co0 o0 vss {0.15e-15*wires}
Co1 o1 vss {0.15e-15*wires}
Co2 o2 vss {0.15e-15*wires}
Co3 o3 vss {0.15e-15*wires}
Cm0 m0 vss {0.15e-15*wires}
Cm1 m1 vss {0.15e-15*wires}
Cm2 m2 vss {0.15e-15*wires}
Cm3 m3 vss {0.15e-15*wires}
Cdivb divb vss {0.15e-15*wires}
Cq0 q0 vss {0.15e-15*wires}
Cq1 q1 vss {0.15e-15*wires}
Cq2 q2 vss {0.15e-15*wires}
Cq3 q3 vss {0.15e-15*wires}
Cnm0 nm0 vss {0.15e-15*wires}
Cnm1 nm1 vss {0.15e-15*wires}
Cnm2 nm2 vss {0.15e-15*wires}
Cnm3 nm3 vss {0.15e-15*wires}
Crm0 rm0 vss {0.15e-15*wires}
Crm1 rm1 vss {0.15e-15*wires}
Crm2 rm2 vss {0.15e-15*wires}
Crm3 rm3 vss {0.15e-15*wires}
Csm0 sm0 vss {0.15e-15*wires}
Csm1 sm1 vss {0.15e-15*wires}
Csm2 sm2 vss {0.15e-15*wires}
Csm3 sm3 vss {0.15e-15*wires}
Crs0 rs0 vss {0.15e-15*wires}
Crs1 rs1 vss {0.15e-15*wires}
Crs2 rs2 vss {0.15e-15*wires}
Crs3 rs3 vss {0.15e-15*wires}
Css0 ss0 vss {0.15e-15*wires}
Css1 ss1 vss {0.15e-15*wires}
Css2 ss2 vss {0.15e-15*wires}
Css3 ss3 vss {0.15e-15*wires}
.ends mmd
