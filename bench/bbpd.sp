* KREST bbpd: decisions at small skews of d before ck, one a reference cycle
* skew k (d before ck) in cycle k; the check's list: alternating, then small skews after a
* large one of their own sign, then the alternating tail the model reads alone (cycles = 4)
.param cycles=23
.param s1=2p
.param s2=-2p
.param s3=1p
.param s4=-1p
.param s5=0.5p
.param s6=-0.5p
.param s7=-2p
.param s8=-0.2p
.param s9=-0.2p
.param s10=2p
.param s11=0.2p
.param s12=0.2p
.param s13=-2p
.param s14=-0.05p
.param s15=-0.05p
.param s16=2p
.param s17=0.05p
.param s18=0.05p
.param s19=-2p
.param s20=0.2p
.param s21=-0.2p
.param s22=0.05p
.param s23=-0.05p
.param tstop={cycles*4n}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ck: 1 ns high from 1 ns into each 4 ns cycle, 15 ps edges
Vck ck 0 PWL(0 0
+ 0.9925n 0 1.0075n {vdd} 1.9925n {vdd} 2.0075n 0
+ 4.9925n 0 5.0075n {vdd} 5.9925n {vdd} 6.0075n 0
+ 8.9925n 0 9.0075n {vdd} 9.9925n {vdd} 10.0075n 0
+ 12.9925n 0 13.0075n {vdd} 13.9925n {vdd} 14.0075n 0
+ 16.9925n 0 17.0075n {vdd} 17.9925n {vdd} 18.0075n 0
+ 20.9925n 0 21.0075n {vdd} 21.9925n {vdd} 22.0075n 0
+ 24.9925n 0 25.0075n {vdd} 25.9925n {vdd} 26.0075n 0
+ 28.9925n 0 29.0075n {vdd} 29.9925n {vdd} 30.0075n 0
+ 32.9925n 0 33.0075n {vdd} 33.9925n {vdd} 34.0075n 0
+ 36.9925n 0 37.0075n {vdd} 37.9925n {vdd} 38.0075n 0
+ 40.9925n 0 41.0075n {vdd} 41.9925n {vdd} 42.0075n 0
+ 44.9925n 0 45.0075n {vdd} 45.9925n {vdd} 46.0075n 0
+ 48.9925n 0 49.0075n {vdd} 49.9925n {vdd} 50.0075n 0
+ 52.9925n 0 53.0075n {vdd} 53.9925n {vdd} 54.0075n 0
+ 56.9925n 0 57.0075n {vdd} 57.9925n {vdd} 58.0075n 0
+ 60.9925n 0 61.0075n {vdd} 61.9925n {vdd} 62.0075n 0
+ 64.9925n 0 65.0075n {vdd} 65.9925n {vdd} 66.0075n 0
+ 68.9925n 0 69.0075n {vdd} 69.9925n {vdd} 70.0075n 0
+ 72.9925n 0 73.0075n {vdd} 73.9925n {vdd} 74.0075n 0
+ 76.9925n 0 77.0075n {vdd} 77.9925n {vdd} 78.0075n 0
+ 80.9925n 0 81.0075n {vdd} 81.9925n {vdd} 82.0075n 0
+ 84.9925n 0 85.0075n {vdd} 85.9925n {vdd} 86.0075n 0
+ 88.9925n 0 89.0075n {vdd} 89.9925n {vdd} 90.0075n 0
+ )
* d: the same, each cycle sk early
Vd d 0 PWL(0 0
+ {0.9925n-s1} 0 {1.0075n-s1} {vdd} {1.9925n-s1} {vdd} {2.0075n-s1} 0
+ {4.9925n-s2} 0 {5.0075n-s2} {vdd} {5.9925n-s2} {vdd} {6.0075n-s2} 0
+ {8.9925n-s3} 0 {9.0075n-s3} {vdd} {9.9925n-s3} {vdd} {10.0075n-s3} 0
+ {12.9925n-s4} 0 {13.0075n-s4} {vdd} {13.9925n-s4} {vdd} {14.0075n-s4} 0
+ {16.9925n-s5} 0 {17.0075n-s5} {vdd} {17.9925n-s5} {vdd} {18.0075n-s5} 0
+ {20.9925n-s6} 0 {21.0075n-s6} {vdd} {21.9925n-s6} {vdd} {22.0075n-s6} 0
+ {24.9925n-s7} 0 {25.0075n-s7} {vdd} {25.9925n-s7} {vdd} {26.0075n-s7} 0
+ {28.9925n-s8} 0 {29.0075n-s8} {vdd} {29.9925n-s8} {vdd} {30.0075n-s8} 0
+ {32.9925n-s9} 0 {33.0075n-s9} {vdd} {33.9925n-s9} {vdd} {34.0075n-s9} 0
+ {36.9925n-s10} 0 {37.0075n-s10} {vdd} {37.9925n-s10} {vdd} {38.0075n-s10} 0
+ {40.9925n-s11} 0 {41.0075n-s11} {vdd} {41.9925n-s11} {vdd} {42.0075n-s11} 0
+ {44.9925n-s12} 0 {45.0075n-s12} {vdd} {45.9925n-s12} {vdd} {46.0075n-s12} 0
+ {48.9925n-s13} 0 {49.0075n-s13} {vdd} {49.9925n-s13} {vdd} {50.0075n-s13} 0
+ {52.9925n-s14} 0 {53.0075n-s14} {vdd} {53.9925n-s14} {vdd} {54.0075n-s14} 0
+ {56.9925n-s15} 0 {57.0075n-s15} {vdd} {57.9925n-s15} {vdd} {58.0075n-s15} 0
+ {60.9925n-s16} 0 {61.0075n-s16} {vdd} {61.9925n-s16} {vdd} {62.0075n-s16} 0
+ {64.9925n-s17} 0 {65.0075n-s17} {vdd} {65.9925n-s17} {vdd} {66.0075n-s17} 0
+ {68.9925n-s18} 0 {69.0075n-s18} {vdd} {69.9925n-s18} {vdd} {70.0075n-s18} 0
+ {72.9925n-s19} 0 {73.0075n-s19} {vdd} {73.9925n-s19} {vdd} {74.0075n-s19} 0
+ {76.9925n-s20} 0 {77.0075n-s20} {vdd} {77.9925n-s20} {vdd} {78.0075n-s20} 0
+ {80.9925n-s21} 0 {81.0075n-s21} {vdd} {81.9925n-s21} {vdd} {82.0075n-s21} 0
+ {84.9925n-s22} 0 {85.0075n-s22} {vdd} {85.9925n-s22} {vdd} {86.0075n-s22} 0
+ {88.9925n-s23} 0 {89.0075n-s23} {vdd} {89.9925n-s23} {vdd} {90.0075n-s23} 0
+ )

X1 d ck q vdd vss bbpd
Cq q 0 1f                                        $ the loop logic's input

.ic v(vdd)={vdd}
.options method=trap rshunt=1e12
.tran 0.1p {tstop} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata bbpd.txt v(q) i(Vdd)
quit
.endc
.end
