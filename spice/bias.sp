* bias: the ring's switched-capacitor reference
.subckt bias en ref vbr vdd vss
Nei  enb en vdd vdd pmos_lvt nfin=4 l=20n       $ en inverter, strong: holds enb against
Nen  enb en vss vss nmos_lvt nfin=4 l=20n       $   the kick through Npr's gate (ss, 0.7 V)

* ref low: Cs to vdd; ref high: Cs into the diode
Npr  sr enb vdd vdd pmos_lvt nfin=16 l=20n      $ enable of the charging path (~0.1 ns with Cs)
Npc  cs ref sr vdd pmos_lvt nfin=8 l=20n        $ settles in ~10 tau (2 ns)
Nnc  cs ref vbr vss nmos_lvt nfin=16 l=20n      $ Vgs only ~0.5 V: 16 fins
Cs   cs vss {160e-15*cfac}                      $ the bank's type: I = Cs*(vdd - vbr)*f_ref
Cd   vbr vss {5e-12*cfac}                       $ holds the packet: ~16 mV ripple
Nbr  vbr vbr vss vss nmos_slvt nfin=32 l=40n    $ the ring reference unit, 20 uA
Nbro vbr enb vss vss nmos_lvt nfin=2 l=20n      $ clamp while en is low

Cw_enb enb vss {0.15e-15*wires}
Cw_sr  sr  vss {0.15e-15*wires}
Cw_cs  cs  vss {0.15e-15*wires}
.ends bias
