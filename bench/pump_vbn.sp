* KREST pump: the bias unit's gate voltage at its unit current
.param iunit=25u

Vdd vdd 0 {vdd}
Ib vdd vbn {iunit}
Nbu vbn vbn 0 0 nmos_rvt nfin=4 l=40n          $ the pump's unit diode (vco_bias's Nbd)

.control
op
print v(vbn)
.endc
.end
