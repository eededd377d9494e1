* supply_sense: the sign of vdd against its own average, latched on ck
.subckt supply_sense ck out vdd vss

* first stage: the inverter's own supply is its input, its gate held to vss by Cin1, so a
* step on vdd reaches o1 as +(gmp/gm)(1 + Cin1/Cf1), 5 to 7 times the step
Cin1 n1 vss {2e-12*cfac}                   $ gate held: vdd couples in at under 1 %
Cf1  o1 n1 {100e-15*cfac}                  $ gain Cin1/Cf1 = 20
Rf1  o1 n1 {500e6*rfac}                    $ self-bias; corner 3.2 kHz with Cf1
Np1  o1 n1 vdd vdd pmos_lvt nfin=12 l=40n  $ 10 MHz into Cc2 at ss -40 C
Nn1  o1 n1 vss vss nmos_lvt nfin=12 l=40n

* second stage, gain -Cc2/Cf2; the first stage's offset stays on Cc2
Cc2  o1 n2 {400e-15*cfac}                  $ gain 10
Cf2  o2 n2 {40e-15*cfac}
Rf2  o2 n2 {1.25e9*rfac}                   $ corner 3.2 kHz with Cf2
Np2  o2 n2 vdd vdd pmos_lvt nfin=4 l=40n   $ o2 sits at this inverter's trip point
Nn2  o2 n2 vss vss nmos_lvt nfin=4 l=40n

* decision inverter of the second stage's size and ratio: it trips at o2's own level but for
* mismatch, about 5 mV sigma against 33 mV or more a mV of step; vdd up: d high
Np3  d  o2 vdd vdd pmos_lvt nfin=4 l=40n   $ gain 16 hot to 73 cold
Nn3  d  o2 vss vss nmos_lvt nfin=4 l=40n

* TSPC flop on ck's rising edge
Nf1  x1 d  vdd vdd pmos_lvt nfin=2 l=20n   $ ck low: x = not d
Nf2  x  ck x1  vdd pmos_lvt nfin=2 l=20n
Nf3  x  d  vss vss nmos_lvt nfin=1 l=20n
Nf4  y  ck vdd vdd pmos_lvt nfin=1 l=20n   $ ck low: precharge; ck high: y = d
Nf5  y  x  y1  vss nmos_lvt nfin=2 l=20n
Nf6  y1 ck vss vss nmos_lvt nfin=2 l=20n
Nf7  q  y  vdd vdd pmos_lvt nfin=2 l=20n   $ ck high: q = not d
Nf8  q  ck q1  vss nmos_lvt nfin=2 l=20n
Nf9  q1 y  vss vss nmos_lvt nfin=2 l=20n

* output, high while vdd is above its average; a weak keeper holds q while ck is low
Nop  out q  vdd vdd pmos_lvt nfin=2 l=20n
Non  out q  vss vss nmos_lvt nfin=2 l=20n
Nkp  q  out vdd vdd pmos_lvt nfin=1 l=60n  $ long, 1 fin: the flop's stage overwrites it
Nkn  q  out vss vss nmos_lvt nfin=1 l=60n

Cw_n1 n1 vss {0.15e-15*wires}
Cw_o1 o1 vss {0.15e-15*wires}
Cw_n2 n2 vss {0.15e-15*wires}
Cw_o2 o2 vss {0.15e-15*wires}
Cw_d  d  vss {0.15e-15*wires}
Cw_x1 x1 vss {0.15e-15*wires}
Cw_x  x  vss {0.15e-15*wires}
Cw_y  y  vss {0.15e-15*wires}
Cw_y1 y1 vss {0.15e-15*wires}
Cw_q  q  vss {0.15e-15*wires}
Cw_q1 q1 vss {0.15e-15*wires}
.ends supply_sense
