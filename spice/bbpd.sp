* KREST bang-bang phase detector
.subckt bbpd d ck q vdd vss
* arbiter: 2-fin NAND2s, identical halves
Nba1 od d vdd vdd pmos_rvt nfin=2 l=20n
Nba2 od ock vdd vdd pmos_rvt nfin=2 l=20n
Nba3 od d ba1 vss nmos_rvt nfin=2 l=20n
Nba4 ba1 ock vss vss nmos_rvt nfin=2 l=20n
Nbb1 ock ck vdd vdd pmos_rvt nfin=2 l=20n
Nbb2 ock od vdd vdd pmos_rvt nfin=2 l=20n
Nbb3 ock ck bb1 vss nmos_rvt nfin=2 l=20n
Nbb4 bb1 od vss vss nmos_rvt nfin=2 l=20n
* filter: each pmos sourced from the other arbiter output, 1 fin (od, ock light)
* Neither output rises until od and ock part by a threshold, so nothing is written
* while the arbiter hangs and the latch's write cannot kick back into it.
Nbf1 ad od ock vdd pmos_rvt nfin=1 l=20n     ; d won: ad high
Nbf2 ad od vss vss nmos_rvt nfin=1 l=20n
Nbf3 ac ock od vdd pmos_rvt nfin=1 l=20n     ; ck won: ac high
Nbf4 ac ock vss vss nmos_rvt nfin=1 l=20n
* write stacks: 2 fins each, 2x the keeper's nmos so a write always wins
Nbw1 qb ck bw1 vss nmos_rvt nfin=2 l=20n     ; d won: qb low, q high
Nbw2 bw1 ad vss vss nmos_rvt nfin=2 l=20n
Nbw3 qi d bw3 vss nmos_rvt nfin=2 l=20n      ; ck won: q low
Nbw4 bw3 ac vss vss nmos_rvt nfin=2 l=20n
* keeper: 1 fin, l = 40n (weak) cross-coupled inverters
Nbk1 qi qb vdd vdd pmos_rvt nfin=1 l=40n
Nbk2 qi qb vss vss nmos_rvt nfin=1 l=40n
Nbk3 qb qi vdd vdd pmos_rvt nfin=1 l=40n
Nbk4 qb qi vss vss nmos_rvt nfin=1 l=40n
* output inverter from qb (q = not qb): isolates the latch from the logic's input
Nbo1 q qb vdd vdd pmos_rvt nfin=2 l=20n
Nbo2 q qb vss vss nmos_rvt nfin=2 l=20n
Cod od vss {0.15e-15*wires}
Cock ock vss {0.15e-15*wires}
Cba1 ba1 vss {0.15e-15*wires}
Cbb1 bb1 vss {0.15e-15*wires}
Cad ad vss {0.15e-15*wires}
Cac ac vss {0.15e-15*wires}
Cbw1 bw1 vss {0.15e-15*wires}
Cbw3 bw3 vss {0.15e-15*wires}
Cqi qi vss {0.15e-15*wires}
Cqb qb vss {0.15e-15*wires}
.ends bbpd
