# ----------------------------------------------------------------------------------------------
# report.tcl  worst slack and antenna count, one corner
# ----------------------------------------------------------------------------------------------
read_db      $::env(ODB)
read_liberty $::env(LIB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
# the SDC's derate, set again whatever the written SDC kept
set_timing_derate -early 0.95
set_timing_derate -late  1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX)
write_spef $::env(SPEF)
read_spef  $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "decim_report setup [format %.3f [worst_slack -max]]"
puts "decim_report hold [format %.3f [worst_slack -min]]"
puts "decim_report antenna [check_antennas]"
