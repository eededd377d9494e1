* KREST reference pulse one-shot
.subckt pulse in out vdd vss
* inverter: ain = not in; 2 fins drive the RC and the NOR with a sharp edge
Nmpa ain in vdd vdd pmos_rvt nfin=2 l=20n
Nmna ain in vss vss nmos_rvt nfin=2 l=20n
Cain ain vss {0.15e-15*wires}
* the width: R*C = 0.91 ns at tt; ideal parts, ±20 % each with the corner
R1 ain r {9.1e3*rfac}
C1 r vss {100e-15*cfac}
Cr r vss {0.15e-15*wires}
* reset of the RC while in is low: r is back at vdd in ~0.1 ns, so the width does not depend on
* the previous cycle (an RC left to recover alone would keep 25 % of it at 2 ns)
Nmpr r in vdd vdd pmos_rvt nfin=2 l=20n
* inverter squaring the slow RC ramp: 1 fin each, its short-circuit current is a few uA
Nmpb db r vdd vdd pmos_rvt nfin=1 l=20n
Nmnb db r vss vss nmos_rvt nfin=1 l=20n
Cdb db vss {0.15e-15*wires}
* NOR(ain, db) = in AND NOT(delayed in). Series pmos 4 fins each: the rising (timing) edge
* drives the DTC's input inverter (8 + 8 fins) in ~10 ps
Nmp1 m ain vdd vdd pmos_rvt nfin=4 l=20n
Nmp2 out db m vdd pmos_rvt nfin=4 l=20n
Cm m vss {0.15e-15*wires}
* pull-downs 2 fins: the falling edge only ends the pulse
Nmn1 out ain vss vss nmos_rvt nfin=2 l=20n
Nmn2 out db vss vss nmos_rvt nfin=2 l=20n
.ends pulse
