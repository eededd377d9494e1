* KREST isf: channel noise of the ring's starvers and switches at one phase of the cycle
.param v_n1=0.35
.param v_n2=0.35
.param v_n3=0.35
.param v_a0=0.7
.param v_a1=0.7
.param v_a2=0.7
.param v_c0=0
.param v_c1=0
.param v_c2=0
.param v_ivn=0.35
.param v_ivp=0.3
.param v_fvn=0.35
.param v_fvp=0.45

* the ring's nets, held at this phase's voltages
Vdd  vdd 0 {vdd}
Vss  vss 0 0
Vn1  n1  0 {v_n1}
Vn2  n2  0 {v_n2}
Vn3  n3  0 {v_n3}
Va0  a0  0 {v_a0}
Va1  a1  0 {v_a1}
Va2  a2  0 {v_a2}
Vc0  c0  0 {v_c0}
Vc1  c1  0 {v_c1}
Vc2  c2  0 {v_c2}
Vivn ivn 0 {v_ivn}
Vivp ivp 0 {v_ivp}
Vfvn fvn 0 {v_fvn}
Vfvp fvp 0 {v_fvp}

* ring_vco's devices on its ring and inner nodes, sized as there; each drain current through
* its own sense source Vs.., out as the voltage o..

* stage 0: n1 -> n2
Vsph0 a0 dph0 0
Nph0  dph0 ivp vdd vdd pmos_lvt nfin=2652 l=40n    $ main header
Hph0  oph0 0 Vsph0 1
Vspf0 a0 dpf0 0
Npf0  dpf0 fvp vdd vdd pmos_slvt nfin=1200 l=40n   $ fine header
Hpf0  opf0 0 Vspf0 1
Vspi0 n2 dpi0 0
Npi0  dpi0 n1 a0 vdd pmos_slvt nfin=1920 l=20n     $ switch
Hpi0  opi0 0 Vspi0 1
Vsni0 n2 dni0 0
Nni0  dni0 n1 c0 vss nmos_slvt nfin=1920 l=20n     $ switch
Hni0  oni0 0 Vsni0 1
Vsnf0 c0 dnf0 0
Nnf0  dnf0 ivn vss vss nmos_lvt nfin=2448 l=40n    $ main footer
Hnf0  onf0 0 Vsnf0 1
Vsnn0 c0 dnn0 0
Nnn0  dnn0 fvn vss vss nmos_lvt nfin=432 l=40n     $ fine footer
Hnn0  onn0 0 Vsnn0 1

* stage 1: n2 -> n3
Vsph1 a1 dph1 0
Nph1  dph1 ivp vdd vdd pmos_lvt nfin=2652 l=40n
Hph1  oph1 0 Vsph1 1
Vspf1 a1 dpf1 0
Npf1  dpf1 fvp vdd vdd pmos_slvt nfin=1200 l=40n
Hpf1  opf1 0 Vspf1 1
Vspi1 n3 dpi1 0
Npi1  dpi1 n2 a1 vdd pmos_slvt nfin=1920 l=20n
Hpi1  opi1 0 Vspi1 1
Vsni1 n3 dni1 0
Nni1  dni1 n2 c1 vss nmos_slvt nfin=1920 l=20n
Hni1  oni1 0 Vsni1 1
Vsnf1 c1 dnf1 0
Nnf1  dnf1 ivn vss vss nmos_lvt nfin=2448 l=40n
Hnf1  onf1 0 Vsnf1 1
Vsnn1 c1 dnn1 0
Nnn1  dnn1 fvn vss vss nmos_lvt nfin=432 l=40n
Hnn1  onn1 0 Vsnn1 1

* stage 2: n3 -> n1
Vsph2 a2 dph2 0
Nph2  dph2 ivp vdd vdd pmos_lvt nfin=2652 l=40n
Hph2  oph2 0 Vsph2 1
Vspf2 a2 dpf2 0
Npf2  dpf2 fvp vdd vdd pmos_slvt nfin=1200 l=40n
Hpf2  opf2 0 Vspf2 1
Vspi2 n1 dpi2 0
Npi2  dpi2 n3 a2 vdd pmos_slvt nfin=1920 l=20n
Hpi2  opi2 0 Vspi2 1
Vsni2 n1 dni2 0
Nni2  dni2 n3 c2 vss nmos_slvt nfin=1920 l=20n
Hni2  oni2 0 Vsni2 1
Vsnf2 c2 dnf2 0
Nnf2  dnf2 ivn vss vss nmos_lvt nfin=2448 l=40n
Hnf2  onf2 0 Vsnf2 1
Vsnn2 c2 dnn2 0
Nnn2  dnn2 fvn vss vss nmos_lvt nfin=432 l=40n
Hnn2  onn2 0 Vsnn2 1

* the analyses' input; their input-referred noise is not used
Vin in 0 dc 0 ac 1
Rin in 0 1

.options sparse
.control
set wr_singlescale
set wr_vecnames
set appendwrite
* each device's drain-current noise (A/rtHz), a decade a point
foreach dev ph0 pf0 pi0 ni0 nf0 nn0 ph1 pf1 pi1 ni1 nf1 nn1 ph2 pf2 pi2 ni2 nf2 nn2
  noise v(o$dev) vin dec 1 1e3 1e9
  setplot previous
  let n$dev = onoise_spectrum
  wrdata isf_noise.txt n$dev
  destroy all
end
quit
.endc
.end
