* KREST DTC, 9-bit switched-capacitor delay
.subckt dtc in d0 d1 d2 d3 d4 d5 d6 d7 d8 out vdd vss
* input inverter: 8 fins give a ~10 ps edge on the 56 fins of the charge and reset devices
Nmp0 a in vdd vdd pmos_rvt nfin=8 l=20n
Nmn0 a in vss vss nmos_rvt nfin=8 l=20n
Ca a vss {0.15e-15*wires}
* charge path: lvt pmos switch (24 fins, R_on ~ 0.15 kohm) in series with the timing resistor
Nmp1 p a vdd vdd pmos_lvt nfin=24 l=20n
Cp p vss {0.15e-15*wires}
R1 p x {1.1e3*rfac}
* reset: 32 lvt fins pull the full bank (~0.66 pF) back low well before the launch at 2 ns
Nmn1 x a vss vss nmos_lvt nfin=32 l=20n
Cx x vss {0.15e-15*wires}
* fixed load: slows the fastest ramp (code 0) so the restoring inverter sees a 5:1 slope span
Cfix x vss {128e-15*cfac}
* switched capacitors, binary, LSB 1 fF, one rvt fin a 2 fF
* C_k is drawn so that its on-off step C_k^2/(C_k + Cp_k) with the plate's load is 2^k fF.
Ns0 y0 d0 vss vss nmos_rvt nfin=1 l=20n
C0 x y0 {1.142e-15*cfac}
Cy0 y0 vss {0.15e-15*wires}
Ns1 y1 d1 vss vss nmos_rvt nfin=1 l=20n
C1 x y1 {2.151e-15*cfac}
Cy1 y1 vss {0.15e-15*wires}
Ns2 y2 d2 vss vss nmos_rvt nfin=2 l=20n
C2 x y2 {4.166e-15*cfac}
Cy2 y2 vss {0.15e-15*wires}
Ns3 y3 d3 vss vss nmos_rvt nfin=4 l=20n
C3 x y3 {8.191e-15*cfac}
Cy3 y3 vss {0.15e-15*wires}
Ns4 y4 d4 vss vss nmos_rvt nfin=8 l=20n
C4 x y4 {16.24e-15*cfac}
Cy4 y4 vss {0.15e-15*wires}
Ns5 y5 d5 vss vss nmos_rvt nfin=16 l=20n
C5 x y5 {32.32e-15*cfac}
Cy5 y5 vss {0.15e-15*wires}
Ns6 y6 d6 vss vss nmos_rvt nfin=32 l=20n
C6 x y6 {64.5e-15*cfac}
Cy6 y6 vss {0.15e-15*wires}
Ns7 y7 d7 vss vss nmos_rvt nfin=64 l=20n
C7 x y7 {128.9e-15*cfac}
Cy7 y7 vss {0.15e-15*wires}
Ns8 y8 d8 vss vss nmos_rvt nfin=128 l=20n
C8 x y8 {257.6e-15*cfac}
Cy8 y8 vss {0.15e-15*wires}
* restoring inverter: 24 fins each, so its own output settles in a few ps and its delay moves
* little with the slope of x; its gate (~3 fF) is part of the fixed load
Nmp2 b x vdd vdd pmos_rvt nfin=24 l=20n
Nmn2 b x vss vss nmos_rvt nfin=24 l=20n
Cb b vss {0.15e-15*wires}
* output inverter: 2 fins each drive the PFD and BBPD clock inputs (a few fF)
Nmp3 out b vdd vdd pmos_rvt nfin=2 l=20n
Nmn3 out b vss vss nmos_rvt nfin=2 l=20n
.ends dtc
