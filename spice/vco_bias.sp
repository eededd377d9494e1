* vco_bias: the ring's starver bias, main and fine paths
.subckt vco_bias vctrl vbr vtr ivn ivp fvn fvp vbc fast sc0 sc1 sc2 sc3 sc4 vdd vss

* main current: fixed part and track pair, both copies of vbr
Cg   vbr vss {15e-12*cfac}                     $ with bias's 5 pF: vbr's 250 MHz ripple /4, so the
*                                                bypass does not freeze a ripple peak
Nfx  vs vbr vss vss nmos_slvt nfin=72 l=40n    $ fixed part ~50 uA: half the parked main current
Ntl1 s1 vbr vss vss nmos_slvt nfin=72 l=40n    $ track pair's tails, 50 uA each: span 0 ... 100 uA
Ntl2 s2 vbr vss vss nmos_slvt nfin=72 l=40n
Ntr  vs vtr s1 vss nmos_slvt nfin=64 l=40n     $ vtr side, into the summing node
Nrf  vdd vpk s2 vss nmos_slvt nfin=64 l=40n    $ reference side, to vdd
Rdg  s1 s2 {2e3*rfac}                          $ degeneration: fully steered at vpk +-0.2 V,
*                                                the track's output range at 125 C
Rm1  vdd vpk {220e3*rfac}                      $ vpk = 0.45 vdd, the track's park level: more
Rm2  vpk vss {180e3*rfac}                      $   room above it, where the track's output
Cm   vpk vss {1e-12*cfac}                      $   range ends at 125 C

* summing diode and the main diodes
Nps  vs vs vdd vdd pmos_slvt nfin=128 l=40n    $ weak inversion, vs ~0.45 V: headroom for the pair
Npm  ya vs vdd vdd pmos_slvt nfin=256 l=40n    $ 2x: ~200 uA into the NMOS diode
Nnd  yb vdn vss vss nmos_lvt nfin=48 l=40n     $ main NMOS diode; main footers are 51x
Nm2  yc vdn vss vss nmos_lvt nfin=48 l=40n     $ 1:1 into the PMOS diode
Npd  yd vdp vdd vdd pmos_lvt nfin=48 l=40n     $ main PMOS diode; main headers are 55.25x
Nga  vdn vss ya vdd pmos_slvt nfin=16 l=20n    $ always on: the same drop as the boost's switches,
Ngb  vdn vdd yb vss nmos_slvt nfin=16 l=20n    $   so both run at one current density
Ngc  vdp vdd yc vss nmos_slvt nfin=16 l=20n
Ngd  vdp vss yd vdd pmos_slvt nfin=16 l=20n

* main filter: 53 kOhm and 300 pF a gate, pole 10 kHz; above it a share k of each gate's
* capacitor sits on the opposite rail, so the starvers' current rises with vdd as the swing does
Rfn  vdn ivn {53e3*rfac}                       $ its noise at the gate falls as 1/sqrt(C)
Cn   ivn vss {239.3e-12*cfac}                  $ 300 pF less the split's 16.4 and the segments' 44.3
Cns  ivn vdd {16.4e-12*cfac}                   $ fixed split: the code's range starts here
Rfp  vdp ivp {53e3*rfac}
Cp   ivp vdd {239.3e-12*cfac}                  $ to vdd: the headers' gate follows the supply
Cps  ivp vss {16.4e-12*cfac}                   $ fixed split, as Cns

* split segments, code sc[4:0]: 31 units of 1.43 pF, the gates' mean k 0.065 ... 0.19; the reset
* code 14 cancels the pushing where the fixed split of k 0.115 did.
* A plate moves between vss and av, both at 0 V DC, so a code step moves no charge onto the
* gates; av follows vdd above 2.7 kHz at every corner, far under the gate filter's pole
Cav  av vdd {100e-12*cfac}                     $ 2.3x the 44 pF it carries: av at ~0.85 of vdd's
*                                                ripple, the unit sized for the rest
Rav  av vss {4e6*rfac}                         $ DC at 0 V; 0.28 kHz with Cav and the plates,
*                                                so the off switches set av's corner when hot
Nav  av fast vss vss nmos_rvt nfin=16 l=40n    $ av held at vss while fast is high: the gates'
*                                                settling moves no charge onto av to relax later;
*                                                0.13 us with av at ss 125 C, 0.1 uS off at ff
Csn0 ivn pn0 {1.43e-12*cfac}                   $ unit: 0.004 of k a code
Csn1 ivn pn1 {2.86e-12*cfac}
Csn2 ivn pn2 {5.72e-12*cfac}
Csn3 ivn pn3 {11.44e-12*cfac}
Csn4 ivn pn4 {22.88e-12*cfac}
Csp0 ivp pp0 {1.43e-12*cfac}
Csp1 ivp pp1 {2.86e-12*cfac}
Csp2 ivp pp2 {5.72e-12*cfac}
Csp3 ivp pp3 {11.44e-12*cfac}
Csp4 ivp pp4 {22.88e-12*cfac}

* footers' plates on av while their bit is high, headers' plates on vss
Nan0 pn0 sc0 av vss nmos_sram nfin=30 l=30n    $ highest Vt: ~1900 fins sit off at Vds ~0 beside
Nan1 pn1 sc1 av vss nmos_sram nfin=60 l=30n    $   av, 0.8 nS a fin at ff 125 C (slvt 570 nS);
*                                                30 fins a unit: 400 Ohm, plate RC 0.69 ns at ss
*                                                125 C, flat to past 100 MHz; l=30n: 2/3 the leak
Nan2 pn2 sc2 av vss nmos_sram nfin=120 l=30n
Nan3 pn3 sc3 av vss nmos_sram nfin=240 l=30n
Nan4 pn4 sc4 av vss nmos_sram nfin=480 l=30n
Nbn0 pn0 scb0 vss vss nmos_sram nfin=30 l=30n
Nbn1 pn1 scb1 vss vss nmos_sram nfin=60 l=30n
Nbn2 pn2 scb2 vss vss nmos_sram nfin=120 l=30n
Nbn3 pn3 scb3 vss vss nmos_sram nfin=240 l=30n
Nbn4 pn4 scb4 vss vss nmos_sram nfin=480 l=30n
Nap0 pp0 scb0 av vss nmos_sram nfin=30 l=30n
Nap1 pp1 scb1 av vss nmos_sram nfin=60 l=30n
Nap2 pp2 scb2 av vss nmos_sram nfin=120 l=30n
Nap3 pp3 scb3 av vss nmos_sram nfin=240 l=30n
Nap4 pp4 scb4 av vss nmos_sram nfin=480 l=30n
Nbp0 pp0 sc0 vss vss nmos_sram nfin=30 l=30n
Nbp1 pp1 sc1 vss vss nmos_sram nfin=60 l=30n
Nbp2 pp2 sc2 vss vss nmos_sram nfin=120 l=30n
Nbp3 pp3 sc3 vss vss nmos_sram nfin=240 l=30n
Nbp4 pp4 sc4 vss vss nmos_sram nfin=480 l=30n
* plate bleeds to av: a plate held at 0 V while neither switch conducts (power-up, the operating
* point); a plate on vss puts 1 nS beside av's 0.25 uS, and no current flows, both nodes at 0 V
Rln0 pn0 av  {1e9*rfac}
Rln1 pn1 av  {1e9*rfac}
Rln2 pn2 av  {1e9*rfac}
Rln3 pn3 av  {1e9*rfac}
Rln4 pn4 av  {1e9*rfac}
Rlp0 pp0 av  {1e9*rfac}
Rlp1 pp1 av  {1e9*rfac}
Rlp2 pp2 av  {1e9*rfac}
Rlp3 pp3 av  {1e9*rfac}
Rlp4 pp4 av  {1e9*rfac}

* code complements
Nci0 scb0 sc0 vdd vdd pmos_lvt nfin=4 l=20n    $ 60 to 960 switch fins: edges 0.3 ns at ss 125 C
Ncj0 scb0 sc0 vss vss nmos_lvt nfin=4 l=20n
Nci1 scb1 sc1 vdd vdd pmos_lvt nfin=4 l=20n
Ncj1 scb1 sc1 vss vss nmos_lvt nfin=4 l=20n
Nci2 scb2 sc2 vdd vdd pmos_lvt nfin=4 l=20n
Ncj2 scb2 sc2 vss vss nmos_lvt nfin=4 l=20n
Nci3 scb3 sc3 vdd vdd pmos_lvt nfin=4 l=20n
Ncj3 scb3 sc3 vss vss nmos_lvt nfin=4 l=20n
Nci4 scb4 sc4 vdd vdd pmos_lvt nfin=4 l=20n
Ncj4 scb4 sc4 vss vss nmos_lvt nfin=4 l=20n

Nsn  vdn fast ivn vss nmos_slvt nfin=256 l=20n $ bypass while fast is high: with 1/4 of the
*                                                diode's 1/gm, 300 pF settle in ~0.1 us at ss
Nsp  vdp fast ivp vss nmos_slvt nfin=256 l=20n $ both on fast itself: they open before the boost stops
Nfi  fastb fast vdd vdd pmos_lvt nfin=2 l=20n
Nfj  fastb fast vss vss nmos_lvt nfin=2 l=20n
Nfk  fastd fastb vdd vdd pmos_lvt nfin=2 l=20n  $ fast, one more gate late
Nfl  fastd fastb vss vss nmos_lvt nfin=2 l=20n

* start-up boost while fast is high: three more units on each main diode, same density, so
* the 300 pF settle through 1/4 of the diode's 1/gm; drain switches leave the levels alone
Npx  xa vs vdd vdd pmos_slvt nfin=768 l=40n    $ 3x Npm
Nsa  vdn fastb xa vdd pmos_slvt nfin=48 l=20n
Nnx  xb vdn vss vss nmos_lvt nfin=144 l=40n    $ 3x Nnd
Nsb  vdn fastd xb vss nmos_slvt nfin=48 l=20n
Nmx  xc vdn vss vss nmos_lvt nfin=144 l=40n    $ 3x Nm2
Nsc  vdp fastd xc vss nmos_slvt nfin=48 l=20n
Npy  xd vdp vdd vdd pmos_lvt nfin=144 l=40n    $ 3x Npd
Nsd  vdp fastb xd vdd pmos_slvt nfin=48 l=20n

* pump reference: the main current / 4 into the pump's unit diode
Nbc  vbc vs vdd vdd pmos_slvt nfin=32 l=40n    $ ~23 uA at the park at tt
Nbd  vbc vbc vss vss nmos_rvt nfin=4 l=40n     $ the pump's unit (cp mirrors it 1:1, then x6)

* fine path: degenerated V-to-I straight into the fine diodes
Nv   fvp vctrl vr vss nmos_slvt nfin=300 l=40n  $ wide: conducts from vctrl = 0.2 V
Rv   vr vss {150*rfac}                          $ slope 1/(Rv + 1/gm); R1 of lpf is the same type
Nfp  fvp fvp vdd vdd pmos_slvt nfin=600 l=40n   $ fine PMOS diode, fine headers 2x; low density
*                                                 keeps Vsg ~0.3 V, so Nv saturates at the top
Nfw  fvn fvp vdd vdd pmos_slvt nfin=600 l=40n   $ 1:1 into the NMOS diode
Nfd  fvn fvn vss vss nmos_lvt nfin=216 l=40n    $ fine NMOS diode; fine footers are 2x

* local-net wire loads
Cw_vs   vs   vss {0.15e-15*wires}
Cw_s1   s1   vss {0.15e-15*wires}
Cw_s2   s2   vss {0.15e-15*wires}
Cw_vpk  vpk  vss {0.15e-15*wires}
Cw_vdn  vdn  vss {0.15e-15*wires}
Cw_vdp  vdp  vss {0.15e-15*wires}
Cw_fb   fastb vss {0.15e-15*wires}
Cw_fd   fastd vss {0.15e-15*wires}
Cw_ya   ya   vss {0.15e-15*wires}
Cw_yb   yb   vss {0.15e-15*wires}
Cw_yc   yc   vss {0.15e-15*wires}
Cw_yd   yd   vss {0.15e-15*wires}
Cw_xa   xa   vss {0.15e-15*wires}
Cw_xb   xb   vss {0.15e-15*wires}
Cw_xc   xc   vss {0.15e-15*wires}
Cw_xd   xd   vss {0.15e-15*wires}
Cw_vr   vr   vss {0.15e-15*wires}
Cw_av   av   vss {0.15e-15*wires}
Cw_pn0  pn0  vss {0.15e-15*wires}
Cw_pn1  pn1  vss {0.15e-15*wires}
Cw_pn2  pn2  vss {0.15e-15*wires}
Cw_pn3  pn3  vss {0.15e-15*wires}
Cw_pn4  pn4  vss {0.15e-15*wires}
Cw_pp0  pp0  vss {0.15e-15*wires}
Cw_pp1  pp1  vss {0.15e-15*wires}
Cw_pp2  pp2  vss {0.15e-15*wires}
Cw_pp3  pp3  vss {0.15e-15*wires}
Cw_pp4  pp4  vss {0.15e-15*wires}
Cw_scb0 scb0 vss {0.15e-15*wires}
Cw_scb1 scb1 vss {0.15e-15*wires}
Cw_scb2 scb2 vss {0.15e-15*wires}
Cw_scb3 scb3 vss {0.15e-15*wires}
Cw_scb4 scb4 vss {0.15e-15*wires}
.ends vco_bias
