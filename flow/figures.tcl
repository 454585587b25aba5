read_db $::env(SAHWO_ODB)

# LAYOUT CHECKS
# Run before any extraction, since check_drc reports false spacing errors after it.
set drc_report $::env(SAHWO_WORK)/drc.rpt
drt::check_drc -output_file $drc_report
set drc 0
set handle [open $drc_report r]
foreach line [split [read $handle] \n] {
  if {[string match "violation type:*" [string trim $line]]} { incr drc }
}
close $handle
if {$drc == 0 && [file size $drc_report] > 0} {
  error "unread routing DRC report $drc_report"
}
set antennas [check_antennas -report_file $::env(SAHWO_WORK)/antenna.rpt]
puts "routing_drc = $drc"
puts "antenna_violations = $antennas"

# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(SAHWO_SLOW_LIB)
read_liberty -corner fast $::env(SAHWO_FAST_LIB)
read_sdc $::env(SAHWO_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SAHWO_RCX)
set spef $::env(SAHWO_WORK)/sahwo_bandcal.spef
write_spef $spef
read_spef -corner slow $spef
read_spef -corner fast $spef

# FIGURES
foreach corner {slow fast} {
  puts [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
puts "violations = [expr {$drc + $antennas}]"
