# One corner of the routed sequencer, read from the flow's final database, SDC and SPEF.

foreach library $::env(CORNER_LIBERTY) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The flow's SDC carries the derate too. It is set again here so the figure never depends on it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "setup_slack_ns = [sta::worst_slack -max]"
puts "hold_slack_ns = [sta::worst_slack -min]"
puts "antenna_nets = [check_antennas]"
