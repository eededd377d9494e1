# KREST logic timing and power
read_db $::env(RESULTS_ODB)
foreach lib $::env(REPORT_LIBS) {
  read_liberty $lib
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# routed parasitics, or the platform's wire RC on the placement
if {$::env(RESULTS_SPEF) != ""} {
  read_spef $::env(RESULTS_SPEF)
} else {
  source $::env(FLOW_HOME)/platforms/asap7/setRC.tcl
  estimate_parasitics -placement
}
set corner $::env(REPORT_CORNER)

# timing with the 5 % derate
if {$corner != "TC"} {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  report_checks -path_delay max -group_path_count 3 -format end
  report_checks -path_delay min -group_path_count 3 -format end
  puts [format "setup_slack_ps = %.1f" [worst_slack -max]]
  puts [format "hold_slack_ps = %.1f" [worst_slack -min]]
  exit
}

# power at the typical corner, div at its locked rate
create_clock -name div -period 4000 [get_ports div]
set_propagated_clock [get_clocks div]

# activity simulated in lock on the pins the VCD has, vectorless on the rest
set_power_activity -input -activity 0.1
read_vcd -scope rnm_tb/u_rnm/u_logic $::env(ACTIVITY_VCD)
report_activity_annotation

# signal pins with simulated activity (clock pins read the clock's, which the VCD matches)
set pins 0
set annotated 0
set from_vcd 0
foreach pin [concat [get_pins -hierarchical *] [get_ports *]] {
  if {[get_property $pin direction] in {power ground}} continue
  set origin [lindex [get_property $pin activity] 2]
  incr pins
  if {$origin in {vcd clock}} { incr annotated }
  if {$origin == "vcd"} { incr from_vcd }
}
if {$from_vcd == 0} {
  error "no pin took its activity from $::env(ACTIVITY_VCD)"
}
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "power_mw = %.3f" [expr {$total * 1e3}]]
puts [format "power_annotated_pct = %.1f" [expr {100.0 * $annotated / $pins}]]
