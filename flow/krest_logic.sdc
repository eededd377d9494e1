# KREST logic constraints (ps, fF)
current_design krest_logic

# reference clock
create_clock -name clk -period 4000 [get_ports clk]
set_clock_uncertainty 20 [get_clocks clk]
set_clock_transition 20 [get_clocks clk]

# divider clock, up to 0.8 GHz while the band search runs at the ring's fastest
create_clock -name div -period 1250 [get_ports div]
set_clock_transition 20 [get_clocks div]

# Gray count into clk: bits must arrive within one div period
set_max_delay 1000 -from [get_clocks div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]
# reset release into the div counter is asynchronous
set_false_path -from [get_clocks clk] -to [get_clocks div]

# asynchronous inputs, synchronised inside
set_false_path -from [get_ports {rst_n bb}]

# the supply sense moves on the falling edge: 1 ns of the half cycle for its flop and wire
set_input_delay 1000 -clock clk -clock_fall [get_ports sense]

# register port: 30 % of the cycle each side
set_input_delay 1200 -clock clk [get_ports {addr[*] wdata[*] we}]
set_output_delay 1200 -clock clk [get_ports {rdata[*]}]

# p and d launch on the falling edge and land in the quiet windows:
# after the DTC's transit and div's edge (1.8 ns), 300 ps before the next reference edge
set_output_delay -max 300 -clock clk [get_ports {p[*] d[*]}]
set_output_delay -min -1800 -clock clk [get_ports {p[*] d[*]}]

# static controls and status: settle within the cycle
set_output_delay 800 -clock clk [get_ports {b[*] trim[*] sc[*] preset bfast hold lock cal_done cal_fail out}]

# drive and load: the kit's buffers on the inputs, the analog blocks' input inverters on the outputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]
