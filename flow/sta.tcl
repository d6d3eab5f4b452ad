# One corner of the routed block: setup, hold and, at the typical corner, power at the conversion's activity.
# Reads CORNER, LIBERTY, RESULTS, SAR_SDC and VCD from the environment

read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# Port budgets against the built tree at this corner, then the SPEF again after the loads
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
read_spef $::env(RESULTS)/6_final.spef

puts "corner $::env(CORNER) [file tail $::env(LIBERTY)]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {$::env(CORNER) eq "typ"} {
    read_vcd -scope activity/dut $::env(VCD)
    report_activity_annotation
    report_power -digits 4
}
