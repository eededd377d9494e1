* lpf: second-order passive loop filter
.subckt lpf vctrl vdd vss
R1   vctrl vz  {710*rfac}          $ f_c ~3.1 MHz with Icp 134 uA and Kv/f 0.82 /V at tt
C1   vz    vss {270e-12*cfac}      $ zero at f_c/4
C2   vctrl vss {16.9e-12*cfac}     $ C1/16: pole at 4.25 f_c
Cvz  vz    vss {0.15e-15*wires}    $ local net load
.ends lpf
