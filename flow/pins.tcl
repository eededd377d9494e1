# KREST logic pin sides
# analog side: the loop's nets face the analog top
set_io_pin_constraint -region left:* -pin_names {clk bb div sense p[*] d[*] b[*] trim[*] sc[*] preset bfast hold out}
# die side: clock, reset, register port and status
set_io_pin_constraint -region right:* -pin_names {rst_n addr[*] wdata[*] we rdata[*] lock cal_done cal_fail}
