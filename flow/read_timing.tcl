# Final slacks of the routed tx_logic at one corner, in a session of its own
read_db $::env(LOGIC_RESULTS)/6_final.odb
read_liberty $::env(LOGIC_LIB)

# parasitics
# The kit has one set of extraction rules, so we scale its R and C by LOGIC_RC_SCALE for the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set rc_scale $::env(LOGIC_RC_SCALE)
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
set spef $::env(LOGIC_SPEF)
write_spef $spef
read_spef $spef

# A load set after the parasitics is timed wrongly until they are read again.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
read_spef $spef

set sta_recovery_removal_checks_enabled 1
write_sdc $::env(LOGIC_SESSION_SDC)
puts "figure setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure hold_slack_ns [format %.4f [worst_slack -min]]"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
check_setup -verbose

# derate
# The derate that binds is read back from the timing: the arrival at the worst register-to-register
# endpoint, derated against the same arrival with the derate set to 1 for that side.
proc data_arrival {end} {
    return [get_property [lindex [get_property $end points] end] arrival]
}

proc register_arrival {side} {
    set ends [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
        -path_delay $side -group_path_count 1]
    if {![llength $ends]} { error "no register-to-register path for $side" }
    set end [lindex $ends 0]
    return [list [get_full_name [get_property $end endpoint]] [data_arrival $end]]
}

lassign [register_arrival max] late_pin late_derated
lassign [register_arrival min] early_pin early_derated
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set late_plain [data_arrival [lindex [find_timing_paths -to [get_pins $late_pin] -path_delay max] 0]]
set early_plain [data_arrival [lindex [find_timing_paths -to [get_pins $early_pin] -path_delay min] 0]]
puts "figure derate_late_pct [format %.3f [expr {100.0 * ($late_derated / $late_plain - 1.0)}]]"
puts "figure derate_early_pct [format %.3f [expr {100.0 * (1.0 - $early_derated / $early_plain)}]]"
