* KREST dtc_delays: pulse and DTC through a list of codes, one a reference cycle, the bits from data files
.param tstop=72.8n
.param tref=4n
.param tfirst=1n
.csparam tstop={tstop}

* the reference: 250 MHz, 50 %, rising at tfirst + k*tref, ~20 ps edges (no breakpoints)
Bin in 0 V = {vdd/2}*(1+tanh(70*sin(2*pi*{1/tref}*(time-{tfirst}))))

* the code bits in volts, dtc_bitB.txt: time and level, ~20 ps edges at the launches, a
* warm-up cycle first. A filesource sets no breakpoints.
Abit0 %v([s0]) bit0
Abit1 %v([s1]) bit1
Abit2 %v([s2]) bit2
Abit3 %v([s3]) bit3
Abit4 %v([s4]) bit4
Abit5 %v([s5]) bit5
Abit6 %v([s6]) bit6
Abit7 %v([s7]) bit7
Abit8 %v([s8]) bit8
.model bit0 filesource (file="dtc_bit0.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit1 filesource (file="dtc_bit1.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit2 filesource (file="dtc_bit2.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit3 filesource (file="dtc_bit3.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit4 filesource (file="dtc_bit4.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit5 filesource (file="dtc_bit5.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit6 filesource (file="dtc_bit6.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit7 filesource (file="dtc_bit7.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model bit8 filesource (file="dtc_bit8.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* each bit through 1 kohm, the logic's output driver, onto its switch gate (up to ~8 fF)
Rd0 s0 d0 {1e3*rfac}
Rd1 s1 d1 {1e3*rfac}
Rd2 s2 d2 {1e3*rfac}
Rd3 s3 d3 {1e3*rfac}
Rd4 s4 d4 {1e3*rfac}
Rd5 s5 d5 {1e3*rfac}
Rd6 s6 d6 {1e3*rfac}
Rd7 s7 d7 {1e3*rfac}
Rd8 s8 d8 {1e3*rfac}

* the block: pulse into the DTC, each on its own supply, dref's load
Vdp vddp 0 {vdd}
Vdd vddd 0 {vdd}
Xp in pin vddp 0 pulse
Xd pin d0 d1 d2 d3 d4 d5 d6 d7 d8 out vddd 0 dtc
Cload out 0 {2e-15*cfac}

.options method=trap
.control
tran 1p $&tstop 0 2p
set wr_singlescale
set wr_vecnames
wrdata dtc_delays.txt v(in) v(pin) v(out) v(xd.x) i(vdp) i(vdd)
.endc
.end
