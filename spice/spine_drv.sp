* KREST clock-spine driver (load)
.subckt spine_drv in out vdd vss
Nsp  out in vdd vdd pmos_rvt nfin=32 l=20n   ; fixed by the die's clock spine
Nsn  out in vss vss nmos_rvt nfin=32 l=20n   ; fixed by the die's clock spine
Cspine out vss {100e-15*cfac}                ; the spine's wire and clock-tree input load
.ends spine_drv
