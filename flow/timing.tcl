# Timing and checks at one corner

proc append_line {path text} {
    set handle [open $path a]
    puts $handle $text
    close $handle
}

# Load the routed logic with one corner's Liberty
foreach library $::env(CRISSA_LIBERTY) {
    read_liberty $library
}
read_db $::env(CRISSA_ODB)
read_spef $::env(CRISSA_SPEF)

# Constrain with the tree built and the 5% derate
set ::clock_tree_built 1
source $::env(CRISSA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics again because the SDC's loads came after them
read_spef $::env(CRISSA_SPEF)

# Write the units and the worst paths
set report $::env(CRISSA_REPORT)
set corner $::env(CRISSA_CORNER)
puts "timing: writing $report"
sta::redirect_string_begin
report_units
set units [sta::redirect_string_end]
set handle [open $report w]
puts -nonewline $handle $units
close $handle
foreach {section delay} {setup max hold min} {
    append_line $report "section $section $corner"
    report_worst_slack -$delay -digits 3 >> $report
    report_checks -path_delay $delay -group_path_count 20 -endpoint_path_count 1 -digits 3 >> $report
}

# Count antenna, slew and capacitance violations
# The kit sets no fanout limit, and OpenSTA's fanout count crashes without one.
set antenna_nets [check_antennas -report_file $::env(CRISSA_ANTENNA)]
append_line $report "section checks $corner"
append_line $report "antenna violation count $antenna_nets"
append_line $report "max slew violation count [sta::max_slew_violation_count]"
append_line $report "max capacitance violation count [sta::max_capacitance_violation_count]"
report_check_types -max_slew -max_capacitance -violators -digits 3 >> $report
