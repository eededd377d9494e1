* KREST band: the track's operating points with hold low
.param vsup={vdd}
.param tc=25
.param park={0.45*vsup}
.csparam vlo={vsup/2 - 0.06}
.csparam vhi={vsup/2 + 0.06}
.temp {tc}

Vdd vdd 0 {vsup}
Vss vss 0 0
Vhold hold 0 0
* its output current at vtr's park, vctrl swept through its centre
Vc1 c1 0 {vsup/2}
Vt1 t1 0 {park}
X1 c1 hold t1 vdd vss track
* the levels its output runs to with vctrl 100 mV low and high
Vc2 c2 0 {vsup/2 - 0.1}
X2 c2 hold t2 vdd vss track
Vc3 c3 0 {vsup/2 + 0.1}
X3 c3 hold t3 vdd vss track

.control
dc Vc1 $&vlo $&vhi 0.5m
set wr_singlescale
set wr_vecnames
wrdata band_track.txt i(Vt1) v(t2) v(t3)
.endc
.end
