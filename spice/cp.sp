* cp: current-steering charge pump with trim and preset
.subckt cp up upb dn dnb vbc trim0 trim1 trim2 trim3 trim4 trim5 preset vctrl vdd vss
* bias: vbc filtered locally, vbl the local gate
Rbl  vbc vbl {100e3*rfac}               ; 100k x 1 pF: 1.6 MHz; 4.6 uA from vbc during preset
Cbl  vbl vss {1e-12*cfac}                ; with Rbl: the filter's pole

* core: 40 nm current devices, slvt switches
Nbp  pb1 vbl vss vss nmos_rvt nfin=4 l=40n    ; 1:1 copy of the unit on vbc: 25 uA
Npd  pb1 pb1 vdd vdd pmos_lvt nfin=8 l=40n    ; pmos diode, x6 below
Nsrc sp  pb1 vdd vdd pmos_lvt nfin=48 l=40n   ; source 150 uA; lvt and wide so it still runs
*                                               with vsd ~0.12 V at vctrl = 0.5 V
Nup  vctrl upb sp vdd pmos_slvt nfin=24 l=20n ; up switch: 24 fins, the pmos has the least headroom
Nupd vd    up  sp vdd pmos_slvt nfin=24 l=20n ; dummy twin of Nup
Nsnk sn  vbq vss vss nmos_rvt nfin=26 l=40n   ; sink, gate from the dummy loop
Ndn  vctrl dn  sn vss nmos_slvt nfin=16 l=20n ; triode (~20 mV) at vctrl 0.2 V, a cascode near 0.5 V
Ndnd vd    dnb sn vss nmos_slvt nfin=16 l=20n ; dummy twin of Ndn

* dummy loop amplifier: vbq rises with vd
Nat  at  vbl vss vss nmos_rvt nfin=1 l=40n    ; tail 6 uA: low vgs on the inputs
Na1  ad  vd    at vss nmos_slvt nfin=4 l=40n  ; + input (diode side)
Na2  vbq vctrl at vss nmos_slvt nfin=4 l=40n  ; - input (output side)
Npa1 ad  ad  vdd vdd pmos_slvt nfin=4 l=40n   ; mirror load, slvt: ad ~0.5 V stays above the
*                                               tail node (~0.35 V) at a 0.5 V common mode
Npa2 vbq ad  vdd vdd pmos_slvt nfin=4 l=40n
Cc   vbq cz  {4e-12*cfac}                     ; dominant pole of the dummy loop (vd: 2 pF) ...
Rz   cz  vss {2.5e3*rfac}                     ; ... with a zero near its ~30 MHz crossover: settles
*                                               in ~25 ns without ringing
Cvd  vd  vss {2e-12*cfac}                     ; a 20 ps single-sided pulse moves vd by only 1.5 mV,
*                                               so the loop barely reacts within a cycle (0.5 pF: 3 %
*                                               mismatch at ff, 0.5 V; 2 pF: 1.4 %)

* trim DAC
Ntr  tp  vbl vss vss nmos_rvt nfin=1 l=800n   ; 32u = 0.43 uA reference (~Icp/350)
Ntp  tp  tp  vdd vdd pmos_rvt nfin=32 l=40n   ; diode: u = 14 nA a fin
Nt0  vctrl tp trim0 vdd pmos_rvt nfin=1 l=40n
Nt1  vctrl tp trim1 vdd pmos_rvt nfin=2 l=40n
Nt2  vctrl tp trim2 vdd pmos_rvt nfin=4 l=40n
Nt3  vctrl tp trim3 vdd pmos_rvt nfin=8 l=40n
Nt4  vctrl tp trim4 vdd pmos_rvt nfin=16 l=40n
Nt5  vctrl tp trim5 vdd pmos_rvt nfin=32 l=40n  ; = the diode: code 32 balances Ntc
Ntc  vctrl vbl vss vss nmos_rvt nfin=1 l=800n  ; constant 32u sink, twin of Ntr

* preset
Npi1 presetb preset vdd vdd pmos_rvt nfin=1 l=20n ; presetb for the pmos switches (static)
Npi2 presetb preset vss vss nmos_rvt nfin=1 l=20n
Npq  vbq preset vss vss nmos_rvt nfin=2 l=20n   ; sink off (overrides the OTA's 6 uA)
Npn  vbl preset vss vss nmos_rvt nfin=1 l=20n   ; source, OTA and trim off
Npt  pt presetb vdd vdd pmos_rvt nfin=16 l=20n ; divider's head, off without preset
Rp1  pt pm {650*rfac}                           ; divider: 650 || 850 (+ the two switches;
Rp2  pm pb {850*rfac}                           ; the pmos head is the weaker) ~0.5 k to mid-rail
Npb  pb preset vss vss nmos_rvt nfin=16 l=20n   ; divider's foot, twin of Npt
Npv  pm preset vctrl vss nmos_slvt nfin=16 l=20n ; transmission gate to vctrl: ~0.2 k at
Npw  pm presetb vctrl vdd pmos_slvt nfin=16 l=20n ; mid-rail, so C1 fills through ~1.5 k

* local nets
Cw_vbl vbl vss {0.15e-15*wires}
Cw_sn sn vss {0.15e-15*wires}
Cw_sp sp vss {0.15e-15*wires}
Cw_vd vd vss {0.15e-15*wires}
Cw_vbq vbq vss {0.15e-15*wires}
Cw_cz cz vss {0.15e-15*wires}
Cw_pb1 pb1 vss {0.15e-15*wires}
Cw_at at vss {0.15e-15*wires}
Cw_ad ad vss {0.15e-15*wires}
Cw_tp tp vss {0.15e-15*wires}
Cw_pb pb vss {0.15e-15*wires}
Cw_pt pt vss {0.15e-15*wires}
Cw_pm pm vss {0.15e-15*wires}
Cw_pr presetb vss {0.15e-15*wires}
.ends cp
