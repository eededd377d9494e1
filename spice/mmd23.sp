* KREST TSPC 2/3 divider cell
.subckt mmd23 ck p mi o mo vdd vss
* --- flop A: rising ck, o+ = !o + p*mo ---
* stage 1 (transparent while ck low): xa = !o
Nap1 xa1 o vdd vdd pmos_rvt nfin=3 l=20n     ; 2 pmos in series refill xa in half a 16 GHz period
Nap2 xa ck xa1 vdd pmos_rvt nfin=3 l=20n     ; ck low: pass; ck high: hold
Nan1 xa o vss vss nmos_rvt nfin=2 l=20n      ; o rising in ck high may only pull xa low (safe)
* stage 2 (precharged while ck low, evaluates while ck high): ya = !(xa + p*mo)
Nap3 ya ck vdd vdd pmos_rvt nfin=2 l=20n     ; precharge
Nan2 ya xa fa vss nmos_rvt nfin=3 l=20n      ; toggle path: 3 fins, it sets the speed
Nan3 ya mo ya1 vss nmos_rvt nfin=2 l=20n     ; swallow path: mo above p, so p moving never reaches ya
Nan4 ya1 p fa vss nmos_rvt nfin=2 l=20n      ; p: programme bit, quasi-static
Nan5 fa ck vss vss nmos_rvt nfin=4 l=20n     ; foot, shared by both paths
* stage 3 (ck high: o = !ya; ck low: hold)
Nap4 o ya vdd vdd pmos_rvt nfin=3 l=20n      ; o drives the next cell's clock (~9 gates)
Nan6 o ck o1 vss nmos_rvt nfin=3 l=20n
Nan7 o1 ya vss vss nmos_rvt nfin=3 l=20n
* --- flop B: falling ck, mo+ = !mo * o * mi ---
* stage 1 (transparent while ck high): xb = !mo
Nbp1 xb mo vdd vdd pmos_rvt nfin=2 l=20n
Nbn1 xb ck xb1 vss nmos_rvt nfin=2 l=20n     ; ck high: pass; ck low: hold
Nbn2 xb1 mo vss vss nmos_rvt nfin=2 l=20n
* stage 2 (discharged while ck high, evaluates while ck low): yb = !(xb * o * mi)
Nbn3 yb ck vss vss nmos_rvt nfin=2 l=20n     ; pre-discharge
Nbp2 hb ck vdd vdd pmos_rvt nfin=4 l=20n     ; head, shared by the three pull-ups
Nbp3 yb xb hb vdd pmos_rvt nfin=2 l=20n      ; any of xb, o, mi low -> yb high -> mo low
Nbp4 yb o hb vdd pmos_rvt nfin=2 l=20n
Nbp5 yb mi hb vdd pmos_rvt nfin=2 l=20n
* stage 3 (ck low: mo = !yb; ck high: hold)
Nbp6 mo1 yb vdd vdd pmos_rvt nfin=3 l=20n    ; mo: previous cell's mi, own xb and swallow path
Nbp7 mo ck mo1 vdd pmos_rvt nfin=3 l=20n
Nbn4 mo yb vss vss nmos_rvt nfin=2 l=20n
* local nets
Cxa1 xa1 vss {0.15e-15*wires}
Cxa xa vss {0.15e-15*wires}
Cya ya vss {0.15e-15*wires}
Cya1 ya1 vss {0.15e-15*wires}
Cfa fa vss {0.15e-15*wires}
Co1 o1 vss {0.15e-15*wires}
Cxb xb vss {0.15e-15*wires}
Cxb1 xb1 vss {0.15e-15*wires}
Cyb yb vss {0.15e-15*wires}
Chb hb vss {0.15e-15*wires}
Cmo1 mo1 vss {0.15e-15*wires}
.ends mmd23
