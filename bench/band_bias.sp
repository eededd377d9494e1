* KREST band: the ring reference vbr settling from its .ic
.param vsup={vdd}
.param tc=25
.param tstop=64n
.temp {tc}

Vdd vdd 0 {vsup}
Vss vss 0 0
Ven en 0 {vsup}
Vref ref 0 pulse(0 {vsup} 1n 20p 20p 1.98n 4n)  $ 250 MHz reference
Xbias en ref vbr vdd vss bias
.ic v(vbr)=0.2

* about 8 time constants of the switched-capacitor reference
.tran 10p {tstop} 0 10p
.options method=trap
.control
run
set wr_singlescale
set wr_vecnames
wrdata band_bias.txt v(vbr)
.endc
.end
