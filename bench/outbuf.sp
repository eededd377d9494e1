* KREST outbuf: clk_out duty cycle at 7 GHz from the ring's tap
.param per={1/7e9}
.csparam per={per}
.csparam vhalf={vdd/2}
.csparam rfac_run={rfac}
.csparam cfac_run={cfac}

* ring node n1: linear edges, each a third of the period (two of the ring's six stage delays)
Vn n1 0 PULSE(0 {vdd} 0 {per/3} {per/3} {per/6} {per})
* the ring's tap inverter on n1 (ring_vco's Ntp1/Ntn1)
Ntp ck n1 vsp vsp pmos_lvt nfin=8 l=20n
Ntn ck n1 0 0 nmos_lvt nfin=8 l=20n
* the MMD's first cell, the tap's other load
Xmmd ck 0 vsp mo0 m0 vsp 0 mmd23
Cw_ck ck 0 {0.15e-15*wires}

* the block, and the spine as its load
Vdd vdd 0 {vdd}
Vsp vsp 0 {vdd}
X1 ck ob vdd 0 outbuf
X2 ob clk_out vsp 0 spine_drv
Cw_ob ob 0 {0.15e-15*wires}

.options method=trap rshunt=1e12
.control
* from all nodes at 0; the MMD cell settles in a few cycles
let tstop = 41*$&per
tran 1p $&tstop 0 1p uic
* the last 20 cycles
let t0 = 20*$&per
meas tran r1 when v(clk_out)=$&vhalf rise=1 td=$&t0
let k = 1
let hi = 0
while k le 20
  meas tran rk when v(clk_out)=$&vhalf rise=$&k td=$&t0
  meas tran fk when v(clk_out)=$&vhalf fall=1 td=$&rk
  let hi = hi + fk - rk
  let k = k + 1
end
meas tran r21 when v(clk_out)=$&vhalf rise=21 td=$&t0
let outbuf_duty = 100*hi/(r21 - r1)
meas tran ib avg i(Vdd) from=$&r1 to=$&r21
let outbuf_power_uw = -1e6*ib*2*$&vhalf
print outbuf_duty outbuf_power_uw
* the run's passives (they act inside the cells)
echo "outbuf_rfac = $&rfac_run"
echo "outbuf_cfac = $&cfac_run"
.endc
.end
