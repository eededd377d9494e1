* KREST loop bench: the kit's inverters on the reference and the logic's nets
* schematic netlist asap7sc7p5t_28_R.cdl; devices as N, nfin without w (BSIM-CMG)
.subckt INVx1_ASAP7_75t_R A VDD VSS Y
NM0 Y A VSS VSS nmos_rvt l=20n nfin=3
NM1 Y A VDD VDD pmos_rvt l=20n nfin=3
.ends
.subckt INVx2_ASAP7_75t_R A VDD VSS Y
NM0 Y A VSS VSS nmos_rvt l=20n nfin=6
NM1 Y A VDD VDD pmos_rvt l=20n nfin=6
.ends
.subckt INVx3_ASAP7_75t_R A VDD VSS Y
NM0 Y A VSS VSS nmos_rvt l=20n nfin=9
NM1 Y A VDD VDD pmos_rvt l=20n nfin=9
.ends
.subckt INVx4_ASAP7_75t_R A VDD VSS Y
NM0 Y A VSS VSS nmos_rvt l=20n nfin=12
NM1 Y A VDD VDD pmos_rvt l=20n nfin=12
.ends
