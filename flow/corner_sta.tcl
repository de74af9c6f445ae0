# The final layout timed at one corner alone (flow/run_flow.py runs it once for each corner after
# the flow): the flow's 6_final.odb, 6_final.sdc and 6_final.spef with that corner's Liberty
# only, clocks propagated. With both corners in one session, as in the flow, a generated clock's
# latency up to its divider mixes the corners; here it is the corner's own. Prints the worst
# setup and hold slack (recovery and removal included) and writes the worst paths to RX_REPORT.
read_liberty $::env(RX_LIB)
read_db $::env(RX_ODB)
read_sdc $::env(RX_FINAL_SDC)
read_spef $::env(RX_SPEF)
set_propagated_clock [all_clocks]
set rx_setup [sta::worst_slack -max]
set rx_hold [sta::worst_slack -min]
report_checks -path_delay max -format full_clock_expanded > $::env(RX_REPORT)
report_checks -path_delay min -format full_clock_expanded >> $::env(RX_REPORT)
puts "alone_setup_ws = [format %.4f $rx_setup]"
puts "alone_hold_ws = [format %.4f $rx_hold]"
