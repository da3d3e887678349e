# Timing of the routed SAR logic at one corner, in OpenROAD:
#   openroad -exit -no_init -threads 1 flow/sta.tcl
# with env: FLOW_ODB, FLOW_SPEF (the flow's final database and its RCX
# extraction), FLOW_LIB (that corner's Liberty alone), FLOW_SDC (the project's
# derated SDC). Prints the worst paths, the max slew, capacitance and fanout
# violators with their counts, then 'worst slack max X' (setup, recovery, max
# delay) and 'worst slack min X' (hold, removal) for benches/flow.py.

foreach v {FLOW_ODB FLOW_SPEF FLOW_LIB FLOW_SDC} {
  if { ![info exists ::env($v)] || ![file readable $::env($v)] } {
    puts "ERROR: $v is not set or not readable"
    exit 1
  }
}

# Time the flops' clear and preset arcs (OpenSTA leaves them untimed by
# default): PD's 20 ns max delay to the controls runs through them.
set sta_preset_clear_arcs_enabled 1

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Every path group: register to register, ports, recovery and removal, and
# the max delay from PD.
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violators [sta::max_slew_violation_count]"
puts "max capacitance violators [sta::max_capacitance_violation_count]"
puts "max fanout violators [sta::max_fanout_violation_count]"

# Arrival of each control to the analog blocks, earliest and latest: the
# spread bounds their skew at the ordered release (design review R6).
report_checks -path_delay min_max -to [get_ports {SAMP H[*] VL[*] VP[*]}] \
    -group_path_count 100 -endpoint_path_count 1 -format end -digits 4

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
