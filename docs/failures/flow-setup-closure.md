# The logic's setup slack at the slow corner, through the stock flow

Row flow_setup (signoff/lane.limits.toml): no negative setup slack at the slow and fast corners
with a 5 % derate, the kit's hd Liberty ss_100C_1v60 and ff_n40C_1v95 (both beyond the
specification's corners). Each attempt below is one run of flow/run_flow.py (the whole stock
flow to a detail-routed layout); the figures are the flow's final report.

1. The RTL of 0d661c3 with a trial variant of the SDC (its bus on clk125), NUM_CORES=3: 37.0
   minutes, 6,367 cells, 0 router violations, setup -18.945 ns at ss and -0.529 ns at ff, hold
   +0.232 / +0.077 ns. Cause: the CDR's loop (the word's votes, two popcounts, +/-kp + freq, clamp,
   + acc, carry, code +/-1, the decode) in one clk125 cycle, and the PRBS checker's, the scan's
   and the calibration's counters. Fix: the logic pipelined (rtl/rx_cdr.sv's header:
   docs/failures/rtl-cdr-pipeline-timing.md; docs/failures/rtl-checkers-timing.md) and the bus on
   its own clock (rtl/rx_bus_cdc.sv).
2. The merged RTL of ce88fe2 with the committed SDC, NUM_CORES=4, beside other work: 29.5 minutes
   (route 21.0), 8,336 cells and 83,888 um2 after synthesis, 10,957 cells and 93,961 um2 at the
   end, 0 router violations, setup -0.223 ns at ss and +0.387 ns at ff, hold +0.243 / +0.087 ns
   (ss timed alone: -0.051 ns). Worst path u_gearbox.data_o -> u_cdr.vote_s1_q: the word's votes
   summed in pairs and fours by the kit's half and full adders, about 6 ns at ss (a full adder
   1.0 to 1.2 ns), with 0.7 ns of clock skew between the two flops; clk125's divider flop, the
   weakest of its kind, took 1.66 ns from clock to Q into the tree's root and the port's route.
   Fix tried in attempt 3: each group of four votes as a table of its eight vote bits
   (rx_cdr's Vote4Table: logic gates, no adder cells), and the divider made the kit's strongest
   flop of its kind before the clock tree (flow/pre_cts.tcl).
3. Attempt 2's RTL with Vote4Table and flow/pre_cts.tcl (the divider flop resized to dfrtp_4
   before the tree, and the tree built with `-apply_ndr none`: with the rules, the repair after
   the tree stopped on ODB-0445), NUM_CORES=6, stopped after the clock tree's repair: the vote
   stage left the worst setup paths (the worst after the tree's repair -0.058 ns, the
   CDR's fofs_q), but the hold repair could not meet slot B of the gearbox into its word
   register (-0.502 ns at ff, RSZ-0064): with the stronger divider, clk125 reaches the word
   register sooner after the CK250 falling edge that writes slot B, and that half-period path
   has no room for hold buffers. The divider's size is therefore left to synthesis; the vote
   table alone (logic bench 144 checks, 0 failures on it) has not been through the whole flow
   yet: attempt 4.

4. Attempt 2's RTL with the vote table (in place of vote2 and its sums: each group of four votes
   a table of its eight vote bits, rx_cdr's Vote4Table; vote4 and the carry-save level after it
   unchanged), the divider's size left to synthesis, and the gearbox's input register changed:
   a first run of the vote table alone (NUM_CORES=2, beside other work, stopped after the clock
   tree's repair) had left -0.008 ns on the monitor's nibble into slot A
   (u_gearbox.slot_a_q[16]): the nibble's 1.44 ns input budget leaves 0.56 ns before the CK250
   falling edge, and slot A's enable mux took it. Fix: the nibbles enter slot B's flops alone,
   with no gate between port and flop, and slot A copies slot B at the slot B capture (rtl/
   rx_gearbox.sv's header: the same captures reach the word, no latency added; the copy is a path
   of a whole CK250 period between the input register's own flops). On 189d1c0's RTL
   (`signoff sim signoff/lane.toml flow`, NUM_CORES=5, beside a logic bench and other benches):
   29.8 minutes (detailed route 19.3), 8,567 cells and 85,882 um2 after synthesis, 11,076 cells
   and 94,558 um2 at the end, 0 router violations, setup slack +0.155 ns at ss and +0.507 ns at
   ff, hold slack +0.287 / +0.067 ns, each corner timed alone the same to 1 ps: flow_setup met.
   The logic bench on it (`signoff sim signoff/lane.toml logic`): 144 checks, 0 failures, as one
   simulation; 147 checks, 0 failures, as the four simulations side by side of tb/run_logic.py
   (37fe0e4). The clock tree's own repair still ends with hold misses on the gearbox's word
   register (-0.288 ns, RSZ-0064, as in attempt 2's run): the session loads both corners, and
   the global route's repair and the final report meet them.

The vote table (rx_cdr.sv):

    function automatic logic [3:0] vote4_of(input logic [7:0] ud);  // {down[3:0], up[3:0]}
      int sum;
      sum = 0;
      for (int j = 0; j < 4; j++) sum += int'(ud[j]) - int'(ud[4 + j]);
      return 4'(sum);
    endfunction
    function automatic logic [1023:0] vote4_table();  // entry i in bits 4i + 3 .. 4i
      logic [1023:0] t;
      for (int i = 0; i < 256; i++) t[4*i +: 4] = vote4_of(8'(i));
      return t;
    endfunction
    localparam logic [1023:0] Vote4Table = vote4_table();
    assign vote4[m] = Vote4Table[4*{down_votes[4*m +: 4], up_votes[4*m +: 4]} +: 4];  // each m
