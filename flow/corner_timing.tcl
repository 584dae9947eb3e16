# Routed sequencer at one corner: its own Liberty, the SDC and the flow's extraction
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS)/6_final.spef

# Every endpoint must be timed, or the slack means nothing.
if {![check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
          -unconstrained_endpoints -loops -generated_clocks]} {
    puts "the constraints leave paths untimed"
    exit 1
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
