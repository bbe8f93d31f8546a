# One corner alone, with parasitics extracted from the routed layout.
read_db $::env(FINAL_ODB)
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The extraction rules have one typical corner. We scale resistance and
# capacitance by 11% up at the slow corner and down at the fast one, our own
# estimate of the wire spread, which is not taken from the kit.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(CORNER_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(SPEF)
read_spef $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONSTRAINTS
# A port or register left unconstrained would drop out of the worst slack
# unseen, so any finding of check_setup stops the run.
sta::redirect_string_begin
check_setup -verbose
set findings [string trim [sta::redirect_string_end]]
if {$findings ne ""} {
  puts $findings
  error "check_setup found unconstrained timing"
}

# REPORTS
report_units
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
