# rx_digital's constraints for the stock flow (flow/config.mk), for the top's final ports:
# clk250_i (CK250), rst_ni, bus_clk_i, bus_rst_ni, the bus_* ports on bus_clk_i, the rest as
# rtl/rx_digital.sv. Times in ns, loads in pF (the kit's hd Liberty).
#
# Read twice by the flow: at synthesis (ideal clocks) and again once the clock tree is built
# (flow/post_cts.tcl sets ::clock_tree_built first), where the clocks become propagated. The
# slice's ports count from CK250 at clk250_i: the slice launches the nibbles from the same
# divider that drives CK250 here, over a wire, so the tree inside rx_digital delays only the
# capture. The SoC's ports (the bus, the word) count from the mean clock arrival at the
# registers (signoff's /opt/signoff/sdc.tcl, at_mean_arrival: a -reference_pin once the tree is
# built, the clock alone before it), as the SoC's own tree balances against this block's.
current_design rx_digital
if {![file readable /opt/signoff/sdc.tcl]} {
  error "rx_digital.sdc: no /opt/signoff/sdc.tcl (at_mean_arrival)"
}
source /opt/signoff/sdc.tcl

set rx_tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# Every port pattern must match a port of this netlist: a name that matches nothing stops the
# flow here, rather than leaving a port unconstrained.
proc rx_ports {patterns} {
  foreach pattern $patterns {
    if {[llength [get_ports -quiet $pattern]] == 0} {
      error "rx_digital.sdc: no port matches $pattern"
    }
  }
  return [get_ports $patterns]
}

# ---- clocks ----
# CK250: sampler D0's divided clock from rx_slice, 250 MHz.
create_clock -name CK250 -period 4.0 [rx_ports clk250_i]

# clk125: CK250 divided by two by the flop clk125_q (rx_digital.sv), which drives the port
# clk125_o. The generated clock stands on that flop's Q pin, the root of the clock net
# (exception: a clock created on an inner pin, the divider's output). The flop is found from the
# port's net, whatever the synthesised cell is named: the net's one driver, followed back through
# single-input cells (the flow's output buffer, the clock tree's buffers once it is built) to
# the first register. Anything else (no driver or several, a gate of more inputs, no register
# within eight cells) stops the flow here.
proc rx_divider_q {port} {
  set registers [dict create]
  foreach register [all_registers -cells] { dict set registers [get_full_name $register] 1 }
  set net [get_nets -quiet $port]
  if {[llength $net] != 1} {
    error "rx_digital.sdc: no net $port (the divider's output, clk125_q of rx_digital.sv)"
  }
  for {set step 0} {$step < 8} {incr step} {
    set drivers [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drivers] != 1} {
      error "rx_digital.sdc: net [get_full_name $net] toward $port has [llength $drivers] drivers"
    }
    set cell [get_cells -of_objects $drivers]
    if {[dict exists $registers [get_full_name $cell]]} {
      return $drivers
    }
    set inputs [get_pins -quiet -of_objects $cell -filter "direction == input"]
    if {[llength $inputs] != 1} {
      error "rx_digital.sdc: [get_full_name $cell] drives $port through [llength $inputs] inputs, not as a buffer"
    }
    set net [get_nets -of_objects $inputs]
  }
  error "rx_digital.sdc: no register within eight cells before $port"
}
create_generated_clock -name clk125 -source [rx_ports clk250_i] -divide_by 2 [rx_divider_q clk125_o]

# bus_clk: the SoC's register-bus clock, 125 MHz, asynchronous to CK250 (and so to clk125).
create_clock -name bus_clk -period 8.0 [rx_ports bus_clk_i]

# Jitter and the flow's parasitics against an extraction: 100 ps on setup, 50 ps on hold.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {$rx_tree_built} {
  set_propagated_clock [all_clocks]
}

# The specification's derate, 5 % early and late, on cell and net delays.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- the slice's side: drivers and loads ----
# Each nibble bit and CK250 comes from a demux4 or div4 output inverter (n 0.5 / p 1.0 um),
# about an inv_2; every output to the slice drives 100 um of route at 0.2 fF/um plus 2 fF of
# pins (rx_slice's header, the logic at the right edge).
set rx_nibbles [rx_ports {d0q_i[*] d1q_i[*] e0q_i[*] e1q_i[*] mq_i[*]}]
set rx_de_nibbles [rx_ports {d0q_i[*] d1q_i[*] e0q_i[*] e1q_i[*]}]
set rx_codes [rx_ports {pid_ctl_o[*] pie_ctl_o[*] pim_ctl_o[*]}]
set rx_trims [rx_ports {td0_o[*] td1_o[*] te0_o[*] te1_o[*] tm_o[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [rx_ports {clk250_i rst_ni}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $rx_nibbles
set_load 0.022 [rx_ports {pid_ctl_o[*] pie_ctl_o[*] pim_ctl_o[*] td0_o[*] td1_o[*] te0_o[*] te1_o[*] tm_o[*] rstb_o}]

# ---- the nibbles, against CK250 rising ----
# Each demux4 loads its nibble on its own CK4 rising: E0's, D1's and E1's lag CK250 (D0's CK4)
# by 250, 500 and 750 ps (rx_slice's header); the monitor's lags by phi up to its step phase
# (969 ps at most, at ss) or leads by up to 219 ps above it. The demux4 load register's CK4 to Q
# into 20 fF (benches/blocks/demux4_tb.sp, schematic, at ss 1.71 V 100 C and ff 1.89 V 0 C, every
# Q change of its 18 nibbles read from the waveforms at half VDD): 396 to 417 ps at ss, 237 to
# 242 ps at ff; then 100 um of route, 0.05 ns. The gearbox reads them on CK250 falling, 2 ns
# after the rise, so:
#   D0, D1, E0, E1: latest 0.75 + 0.42 + 0.05 = 1.22 ns, earliest 0 + 0.24 = 0.24 ns
#   MON:            latest 0.97 + 0.42 + 0.05 = 1.44 ns, earliest -0.22 + 0.24 = 0.02 ns
# Hold: the earliest change must come after the falling edge before the rise (-2 ns).
set_input_delay -clock CK250 -max 1.22 $rx_de_nibbles
set_input_delay -clock CK250 -min 0.24 $rx_de_nibbles
set_input_delay -clock CK250 -max 1.44 [rx_ports {mq_i[*]}]
set_input_delay -clock CK250 -min 0.02 [rx_ports {mq_i[*]}]

# ---- the codes and trims, against clk125, which launches them ----
# The interpolators retime their 18 controls on their own output clock, at any moment against
# clk125 (a code step moves one unit, so either level is safe): each control must reach the pi
# within the period, less the slice's route (0.05 ns) and the pi register's setup (0.2 ns at ss:
# the pi's header, a bit changing 0.2 ns before CKR rises still lands): 0.25 ns.
set_output_delay -clock clk125 -max 0.25 $rx_codes
set_output_delay -clock clk125 -min 0.0 $rx_codes
# The trims drive the DACs, which sample nothing: the route alone, 0.05 ns.
set_output_delay -clock clk125 -max 0.05 $rx_trims
set_output_delay -clock clk125 -min 0.0 $rx_trims

# ---- the word, against clk125 (clk125_o goes with it) ----
# clk125_o itself is the clock sent with the word, a branch of the clk125 tree: no data check.
# The SoC's capture: 30 % of the period outside (2.4 ns), no hold budget, from clk125's mean
# arrival at the registers.
set rx_word [rx_ports {word_o[*] word_valid_o}]
set_load 0.020 $rx_word
set rx_at_clk125 [at_mean_arrival clk125]
set_output_delay {*}$rx_at_clk125 -max 2.4 $rx_word
set_output_delay {*}$rx_at_clk125 -min 0.0 $rx_word

# ---- the register bus, against bus_clk_i ----
# The SoC's bus logic: 30 % of the period outside (2.4 ns) each way, no hold budget, from
# bus_clk's mean arrival at the registers.
set rx_bus_in [rx_ports {bus_addr_i[*] bus_wdata_i[*] bus_we_i bus_re_i}]
set rx_bus_out [rx_ports {bus_rdata_o[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [rx_ports {bus_clk_i bus_rst_ni}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $rx_bus_in
set_load 0.020 $rx_bus_out
set rx_at_bus [at_mean_arrival bus_clk]
set_input_delay {*}$rx_at_bus -max 2.4 $rx_bus_in
set_input_delay {*}$rx_at_bus -min 0.0 $rx_bus_in
set_output_delay {*}$rx_at_bus -max 2.4 $rx_bus_out
set_output_delay {*}$rx_at_bus -min 0.0 $rx_bus_out

# ---- the crossings between bus_clk and CK250 / clk125 ----
# Exception: bounded crossings. The two sides are asynchronous and meet only in the crossing's
# synchronisers and handshakes: every path between them, into a synchroniser's first flop or a
# handshake's data register, is timed with no clock latency and bounded by the capturing side's
# period, so that it lands within one destination period; hold has no meaning across an
# asynchronous crossing. No skew between crossing paths is bounded, and none needs to be: the
# bits that belong together cross as one word under a handshake (the settings; STATUS's flags
# with the status words in the snapshot, rtl/rx_bus_cdc.sv), taken two destination cycles or
# more after the word last changed, and every bit that crosses on a synchroniser of its own is
# read alone (the request and acknowledgement levels, the pulses' and the scan ack's toggles,
# and lane_run_q into lane_in_rst_sync_q, LANE[1]).
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks bus_clk] -to [get_clocks clk125]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk125] -to [get_clocks bus_clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks bus_clk] -to [get_clocks CK250]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks CK250] -to [get_clocks bus_clk]
set_false_path -hold -from [get_clocks bus_clk] -to [get_clocks {clk125 CK250}]
set_false_path -hold -from [get_clocks {clk125 CK250}] -to [get_clocks bus_clk]

# ---- the asynchronous resets ----
# rst_ni clears every flop of the CK250 and clk125 sides through the synchronisers' clears and
# is released through two flops on CK250, then two on clk125: the released reset (rst250_n,
# rst125_n) is timed for recovery and removal as launched by the synchronisers. rst_ni itself
# has no window against any clock (rx_slice: RSTB, which is rst_ni passed through, may rise at
# any moment once the interpolators have settled after the clocks start). Exception: its paths
# (into the first synchroniser's clears and on to rstb_o) are bounded by a CK250 period with no
# clock latency, and have no hold or removal check.
set_input_delay -clock CK250 0.0 [rx_ports rst_ni]
set_output_delay -clock CK250 0.0 [rx_ports rstb_o]
set_max_delay 4.0 -ignore_clock_latency -from [rx_ports rst_ni]
set_false_path -hold -from [rx_ports rst_ni]
# The released CK250 reset, rst250_n, also holds the divider clk125_q: clk125 first rises on the
# CK250 edge after the one that releases it, which the recovery check of rst125_sync_q times (4 ns
# less the trees' skew). No clk125 edge can fall at the release itself, so the removal check of
# rst125_sync_q against rst250_sync_q (a clk125 edge with the divider's and the tree's latency
# after the releasing CK250 edge, -1.1 ns in the first trial run) is void. Exception: a hold
# false path on these two clear pins from these two flops alone.
set rx_release [get_pins -quiet {rst250_sync_q*/CLK}]
set rx_clears [get_pins -quiet {rst125_sync_q*/RESET_B}]
if {[llength $rx_release] != 2 || [llength $rx_clears] != 2} {
  error "rx_digital.sdc: the reset synchronisers rst250_sync_q and rst125_sync_q (two flops each) are not in the netlist"
}
set_false_path -hold -from $rx_release -to $rx_clears
# bus_rst_ni, as rst_ni, on the bus side: bounded by a bus_clk period, no removal check.
set_input_delay -clock bus_clk 0.0 [rx_ports bus_rst_ni]
set_max_delay 8.0 -ignore_clock_latency -from [rx_ports bus_rst_ni]
set_false_path -hold -from [rx_ports bus_rst_ni]
