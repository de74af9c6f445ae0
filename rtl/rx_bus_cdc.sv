// rx_bus_cdc: the crossing between the register bus's clock (bus_clk_i, the SoC's 125 MHz,
// asynchronous to the lane's) and the lane's recovered clock (clk125, CK250 divided by two).
// rx_regs and its register file sit on the bus side; everything else of rx_digital on the lane
// side. Each kind of crossing is one structure, and each entry of a kind is one field of the
// vectors below (rx_digital packs them from its structs settings_t, pulses_t, flags_t, words_t):
//
//   settings (bus -> lane)  the quasi-static controls, one coherent word: a load handshake.
//       The bus loads its register file's settings into set_hold_q and flips set_req_q, when
//       the transfer before has been acknowledged and the file differs from set_hold_q (or a
//       pulse waits); the lane takes set_hold_q into set_lane_q when set_req_sync_q[1] differs
//       from set_ack_q, and sets set_ack_q to it; the bus sees the acknowledgement through
//       set_ack_sync_q. set_hold_q is still from its load until the acknowledgement returns,
//       so the lane takes one coherent word.
//   pulses (bus -> lane)    cal_start, scan_start, prbs_clear: a toggle synchroniser each. A
//       pulse written waits in pulse_pend_q, rides the next settings load (pulse_sent_q), and
//       flips its toggle pulse_tgl_q when that load is acknowledged, so it reaches the lane
//       after every setting written before it; the lane's pulse_sync_q against pulse_seen_q
//       makes one lane cycle's pulse. Pulses of one kind written within one load merge into
//       one; none is lost or doubled.
//   scan ack (bus -> lane)  the read of SCAN_COUNT, a toggle synchroniser: ack_tgl_q flips on a
//       read of SCAN_COUNT while the bus reads the point ready (bus_point_valid_o), the lane's
//       ack_sync_q against ack_seen_q pulses rx_scan's ack once.
//   flags and words (lane -> bus) the status bits (STATUS) and the status words, one
//       coherent snapshot, repeating: the bus flips snap_req_q; the lane takes its flags,
//       words, rx_scan's point_valid and ack_seen_q into snap_q on one lane edge, when
//       snap_req_sync_q[1] differs from snap_ack_q, and sets snap_ack_q to it; the bus, seeing
//       snap_ack_sync_q[1] equal to snap_req_q, copies snap_q into snap_shadow_q and flips
//       snap_req_q again. snap_q is still from its take until the next request reaches the
//       lane. No flag crosses on a synchroniser of its own: flags that belong together (a
//       calibration's done with its time-out flags, busy with done for the calibration and
//       for the scan, the scan's point ready with its point) change on one lane edge, and two
//       synchronisers may resolve them a bus cycle apart, so that a read between would show a
//       state the lane never held (done with no time-out for a calibration that timed out,
//       busy and done both low or both high). So every read of STATUS shows the flags of one
//       lane edge, the edge of the words of the same snapshot. The bus reads a point ready
//       (bus_point_valid_o) only from a snapshot taken after the lane had passed on every ack
//       sent and with the point valid: a point is never read twice, and, as the ack is sent
//       only for a point read ready and rx_scan waits for it, never skipped.
//   lane state (lane -> bus) lane_in_rst_sync_q, a 2-flop synchroniser of lane_run_q (low
//       while the lane's logic is in reset); alive_cnt_q, bus cycles since the last snapshot
//       arrived. lane_run_q is the one lane bit that crosses alone, and may: it is LANE[1],
//       read with no other lane bit (LANE[0] is the bus's own count), and it must reach the
//       bus while the lane is held in reset, when no snapshot is taken.
//   reset (bus -> lane)     bus_rst_lane_sync_q, the bus's reset synchronised to the lane's
//       clock (a reset synchroniser: asserted at once, released on the lane's second edge).
// Every 2-flop synchroniser is a pair named *_sync_q, [0] the flop that may go metastable,
// [1] the one read. The data paths that cross without a synchroniser, set_hold_q to set_lane_q
// and snap_q to snap_shadow_q, are taken at least two destination cycles after their source
// last changed (the synchroniser of their request or acknowledgement between): the flow bounds
// them, and the paths into each *_sync_q[0], at one destination period.
//
// Resets. The bus side is reset by bus_rst_ni (the bus's reset, released on bus_clk_i); the
// lane side by the same reset through bus_rst_lane_sync_q, so both sides of every handshake
// start from the same state and neither side is ever reset alone. The lane's own reset
// (lane_rst_ni: rx_digital's rst125_n) resets one flop here, lane_run_q, which stops the lane
// side: it holds, as it does when the lane's clock stops (clk125 stops in the lane's reset),
// and goes on from the first lane edge after the lane's logic leaves its reset; settings taken
// stay, and a pulse or ack in flight reaches the lane's logic in its first cycles out of
// reset. bus_rst_ni must be asserted at power-up.
//
// Latency, B a bus cycle, L a lane cycle. A synchroniser's [1] flop shows a level after the
// second or third destination edge after it changed (third: [0] resolved to the old level),
// and logic acting on it acts at the next edge: three or four destination edges. So:
//   settings  a setting written at bus edge W is in set_lane_q by W + 8 L + 5 B (a load in
//             flight, at W or before, is acknowledged within 4 L + 4 B of its load; the load
//             after it is taken within 4 L), at the soonest 1 B + 2 L after W.
//   pulses    the lane's logic takes a pulse written at W at most 12 L + 9 B after it (its
//             settings load, 8 L + 5 B, its acknowledgement, 4 B, the toggle's synchroniser,
//             4 L).
//   scan ack  rx_scan takes the ack of a read at bus edge R at most 4 L after R.
//   flags, words  a snapshot is taken every 4 L + 4 B at most while the lane runs, and
//             copied to the bus at most 4 B after its take: a flag's or a word's value at lane
//             edge S is in the shadow by S + 4 L + 8 B (a STATUS bit 4 L + 8 B behind the lane,
//             where a synchroniser of its own gave 1 L + 3 B).
//   LANE      the lane's reset reaches lane_in_rst_sync_q[1] within 3 B; LANE[0] (a snapshot
//             arrived within AliveCycles bus cycles, 32: four of the longest snapshot
//             round trips) falls AliveCycles bus cycles after the last arrival.
// While the lane's clock is stopped or its logic in reset, the bus keeps working: the flags,
// the words and the point read the last snapshot, taken while the lane ran; settings and
// pulses written wait on the bus side and arrive when the lane runs again.
//
// Rules, checked in simulation (counts kept on each side, compared across):
// Rule #1: every settings load is taken by the lane exactly once, before the next load.
// Rule #2: a pulse's toggle flips only at the acknowledgement of the load that carried the
//          pulse, when the lane has taken every load so far.
// Rule #3: consecutive flips of the pulses' toggles, and of the scan ack's, are at least
//          3 bus cycles apart (each level lasts over two edges of a 125 MHz lane clock).
// Rule #4: every snapshot the lane takes is copied to the bus exactly once, and the bus copies
//          only a snapshot taken since its request.
// Rule #5: every scan ack sent reaches the lane exactly once, while rx_scan's point is valid
//          (unless the lane's logic was reset since it was sent: rx_scan then has none).
// Rule #6: the flags and words that the bus reads change only at the copy of a snapshot (no
//          lane bit reaches them but in a snapshot, taken on one lane edge).
module rx_bus_cdc #(
  parameter int unsigned          SettingsW     = 1,
  parameter logic [SettingsW-1:0] SettingsReset = '0,
  parameter int unsigned          PulsesN       = 1,
  parameter int unsigned          FlagsN        = 1,
  parameter int unsigned          WordsW        = 1,
  parameter int unsigned          AliveCycles   = 32
) (
  // ---- bus side, on bus_clk_i ----
  input  logic                 bus_clk_i,
  input  logic                 bus_rst_ni,        // the bus's reset, released on bus_clk_i
  input  logic [SettingsW-1:0] bus_settings_i,    // rx_regs' register file
  input  logic [PulsesN-1:0]   bus_pulses_i,      // rx_regs' pulses, one bus cycle each
  input  logic                 bus_scan_ack_i,    // SCAN_COUNT read at this bus edge
  output logic [FlagsN-1:0]    bus_flags_o,
  output logic [WordsW-1:0]    bus_words_o,       // the last snapshot
  output logic                 bus_point_valid_o, // the snapshot's point is ready to be read
  output logic                 bus_lane_alive_o,  // a snapshot arrived within AliveCycles
  output logic                 bus_lane_rst_o,    // the lane's logic is in reset
  // ---- lane side, on lane_clk_i ----
  input  logic                 lane_clk_i,
  input  logic                 lane_rst_ni,       // the lane's logic's reset (rst125_n)
  output logic [SettingsW-1:0] lane_settings_o,
  output logic [PulsesN-1:0]   lane_pulses_o,     // one lane cycle each
  output logic                 lane_scan_ack_o,   // one lane cycle: rx_scan's ack
  input  logic [FlagsN-1:0]    lane_flags_i,
  input  logic [WordsW-1:0]    lane_words_i,
  input  logic                 lane_point_valid_i // rx_scan's point_valid
);

  localparam int unsigned SnapW = FlagsN + WordsW + 2;  // {flags, words, point_valid, ack_seen}
  localparam int unsigned AliveW = $clog2(AliveCycles + 1);

  // ---- the lane side's reset: the bus's, synchronised to the lane's clock ----
  logic [1:0] bus_rst_lane_sync_q;
  logic       lane_rst_n;
  always_ff @(posedge lane_clk_i or negedge bus_rst_ni) begin
    if (!bus_rst_ni) bus_rst_lane_sync_q <= '0;
    else             bus_rst_lane_sync_q <= {bus_rst_lane_sync_q[0], 1'b1};
  end
  assign lane_rst_n = bus_rst_lane_sync_q[1];

  // ---- the lane's logic running: high from the first lane edge after its reset ----
  // (exception: the one flop here that the lane's reset resets; it stops the lane side.)
  logic lane_run_q, lane_run;
  always_ff @(posedge lane_clk_i or negedge lane_rst_ni) begin
    if (!lane_rst_ni) lane_run_q <= 1'b0;
    else              lane_run_q <= 1'b1;
  end
  assign lane_run = lane_run_q;

  // ==== bus side ====
  logic [SettingsW-1:0] set_hold_q;
  logic                 set_req_q;
  logic [1:0]           set_ack_sync_q;
  logic [PulsesN-1:0]   pulse_pend_q, pulse_sent_q, pulse_tgl_q;
  logic                 ack_tgl_q;
  logic                 snap_req_q, snap_asked_q;
  logic [1:0]           snap_ack_sync_q;
  logic [SnapW-1:0]     snap_shadow_q;
  logic [1:0]           lane_in_rst_sync_q;
  logic [AliveW-1:0]    alive_cnt_q;
  logic                 set_idle, set_load, snap_idle, snap_arrived, ack_send, point_ready;
  // ==== lane side ====
  logic [1:0]           set_req_sync_q;
  logic                 set_ack_q;
  logic [SettingsW-1:0] set_lane_q;
  logic [1:0][PulsesN-1:0] pulse_sync_q;
  logic [PulsesN-1:0]   pulse_seen_q;
  logic [1:0]           ack_sync_q;
  logic                 ack_seen_q;
  logic [1:0]           snap_req_sync_q;
  logic                 snap_ack_q;
  logic [SnapW-1:0]     snap_q;
  logic                 set_take, snap_take;

  // ---- bus side: the settings' load and the pulses ----
  assign set_idle = (set_ack_sync_q[1] == set_req_q);
  assign set_load = set_idle && ((bus_settings_i != set_hold_q) || |(pulse_pend_q | bus_pulses_i));

  always_ff @(posedge bus_clk_i or negedge bus_rst_ni) begin
    if (!bus_rst_ni) begin
      set_hold_q     <= SettingsReset;
      set_req_q      <= 1'b0;
      set_ack_sync_q <= '0;
      pulse_pend_q   <= '0;
      pulse_sent_q   <= '0;
      pulse_tgl_q    <= '0;
    end else begin
      set_ack_sync_q <= {set_ack_sync_q[0], set_ack_q};
      // The load before is acknowledged: the pulses it carried go.
      if (set_idle) pulse_tgl_q <= pulse_tgl_q ^ pulse_sent_q;
      if (set_load) begin
        set_hold_q   <= bus_settings_i;
        set_req_q    <= ~set_req_q;
        pulse_sent_q <= pulse_pend_q | bus_pulses_i;
        pulse_pend_q <= '0;
      end else begin
        if (set_idle) pulse_sent_q <= '0;
        pulse_pend_q <= pulse_pend_q | bus_pulses_i;
      end
    end
  end

  // ---- bus side: the scan's ack, the snapshot (flags and words), the lane's state ----
  assign point_ready = snap_shadow_q[1] && (snap_shadow_q[0] == ack_tgl_q);
  assign ack_send    = bus_scan_ack_i && point_ready;
  assign snap_idle    = (snap_ack_sync_q[1] == snap_req_q);
  assign snap_arrived = snap_idle && snap_asked_q;

  always_ff @(posedge bus_clk_i or negedge bus_rst_ni) begin
    if (!bus_rst_ni) begin
      ack_tgl_q          <= 1'b0;
      snap_req_q         <= 1'b0;
      snap_asked_q       <= 1'b0;
      snap_ack_sync_q    <= '0;
      snap_shadow_q      <= '0;
      lane_in_rst_sync_q <= 2'b11;
      alive_cnt_q        <= AliveW'(AliveCycles);
    end else begin
      if (ack_send) ack_tgl_q <= ~ack_tgl_q;
      lane_in_rst_sync_q <= {lane_in_rst_sync_q[0], ~lane_run};
      snap_ack_sync_q    <= {snap_ack_sync_q[0], snap_ack_q};
      if (snap_idle) begin
        // The request answered (or none asked since reset): copy, and ask again.
        if (snap_asked_q) snap_shadow_q <= snap_q;
        snap_req_q   <= ~snap_req_q;
        snap_asked_q <= 1'b1;
      end
      if (snap_arrived)                          alive_cnt_q <= '0;
      else if (alive_cnt_q != AliveW'(AliveCycles)) alive_cnt_q <= alive_cnt_q + 1'b1;
    end
  end

  assign bus_flags_o       = snap_shadow_q[SnapW-1 -: FlagsN];
  assign bus_words_o       = snap_shadow_q[WordsW+1:2];
  assign bus_point_valid_o = point_ready;
  assign bus_lane_alive_o  = (alive_cnt_q != AliveW'(AliveCycles));
  assign bus_lane_rst_o    = lane_in_rst_sync_q[1];

  // ---- lane side ----
  assign set_take  = lane_run && (set_req_sync_q[1] != set_ack_q);
  assign snap_take = lane_run && (snap_req_sync_q[1] != snap_ack_q);

  always_ff @(posedge lane_clk_i or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      set_req_sync_q  <= '0;
      set_ack_q       <= 1'b0;
      set_lane_q      <= SettingsReset;
      pulse_sync_q    <= '0;
      pulse_seen_q    <= '0;
      ack_sync_q      <= '0;
      ack_seen_q      <= 1'b0;
      snap_req_sync_q <= '0;
      snap_ack_q      <= 1'b0;
      snap_q          <= '0;
    end else begin
      set_req_sync_q  <= {set_req_sync_q[0], set_req_q};
      pulse_sync_q    <= {pulse_sync_q[0], pulse_tgl_q};
      ack_sync_q      <= {ack_sync_q[0], ack_tgl_q};
      snap_req_sync_q <= {snap_req_sync_q[0], snap_req_q};
      if (set_take) begin
        set_lane_q <= set_hold_q;
        set_ack_q  <= set_req_sync_q[1];
      end
      if (lane_run) begin
        pulse_seen_q  <= pulse_sync_q[1];
        ack_seen_q    <= ack_sync_q[1];
      end
      if (snap_take) begin
        snap_q     <= {lane_flags_i, lane_words_i, lane_point_valid_i, ack_seen_q};
        snap_ack_q <= snap_req_sync_q[1];
      end
    end
  end

  assign lane_settings_o = set_lane_q;
  assign lane_pulses_o   = {PulsesN{lane_run}} & (pulse_sync_q[1] ^ pulse_seen_q);
  assign lane_scan_ack_o = lane_run && (ack_sync_q[1] != ack_seen_q);

`ifndef SYNTHESIS
  // The rules' counts: loads and acks on the bus side, takes and deliveries on the lane side,
  // each reset with its side; each side reads the other's between its edges.
  int unsigned loads_q, copies_q, acks_sent_q, pulse_gap_q, ack_gap_q;
  int unsigned takes_q, snaps_q, acks_got_q;
  int unsigned resets_q, resets_at_ack_q;  // lane edges with the lane's logic in reset
  logic        bus_chk_q, lane_chk_q;
  logic [PulsesN-1:0] tgl_last_q, flip_ok_q;  // the toggles an edge ago; those it could flip
  logic [FlagsN+WordsW-1:0] read_last_q;       // the flags and words the bus read an edge ago
  logic               arrived_last_q;          // a snapshot was copied at that edge
  always_ff @(posedge bus_clk_i or negedge bus_rst_ni) begin
    if (!bus_rst_ni) begin
      loads_q     <= 0;
      copies_q    <= 0;
      acks_sent_q <= 0;
      resets_at_ack_q <= 0;
      pulse_gap_q <= 3;
      ack_gap_q   <= 3;
      bus_chk_q   <= 1'b0;
      tgl_last_q  <= '0;
      flip_ok_q   <= '0;
      read_last_q <= '0;
      arrived_last_q <= 1'b0;
    end else begin
      bus_chk_q  <= 1'b1;
      tgl_last_q <= pulse_tgl_q;
      read_last_q    <= {bus_flags_o, bus_words_o};
      arrived_last_q <= snap_arrived;
      flip_ok_q  <= set_idle ? pulse_sent_q : '0;
      if (set_load)     loads_q     <= loads_q + 1;
      if (snap_arrived) copies_q    <= copies_q + 1;
      if (ack_send)     acks_sent_q <= acks_sent_q + 1;
      if (ack_send)     resets_at_ack_q <= resets_q;
      if (set_idle && |pulse_sent_q) pulse_gap_q <= 1;
      else if (pulse_gap_q < 3)      pulse_gap_q <= pulse_gap_q + 1;
      if (ack_send)            ack_gap_q <= 1;
      else if (ack_gap_q < 3)  ack_gap_q <= ack_gap_q + 1;
    end
  end
  always_ff @(posedge lane_clk_i or negedge lane_rst_n) begin
    if (!lane_rst_n) begin
      takes_q    <= 0;
      snaps_q    <= 0;
      acks_got_q <= 0;
      resets_q   <= 0;
      lane_chk_q <= 1'b0;
    end else begin
      lane_chk_q <= 1'b1;
      if (!lane_run)       resets_q   <= resets_q + 1;
      if (set_take)        takes_q    <= takes_q + 1;
      if (snap_take)       snaps_q    <= snaps_q + 1;
      if (lane_scan_ack_o) acks_got_q <= acks_got_q + 1;
    end
  end
  always @(posedge bus_clk_i) begin
    if (bus_chk_q) begin
      Rule1_load_taken: assert (!set_load || takes_q == loads_q)
        else $error("rx_bus_cdc rule 1: a load with %0d of %0d loads taken", takes_q, loads_q);
      Rule2_pulse_after_take: assert (!(set_idle && |pulse_sent_q) || takes_q == loads_q)
        else $error("rx_bus_cdc rule 2: a pulse sent before its load was taken");
      Rule2_pulse_at_ack: assert (((pulse_tgl_q ^ tgl_last_q) & ~flip_ok_q) == '0)
        else $error("rx_bus_cdc rule 2: pulse toggles %b flipped off their load's acknowledgement",
                    (pulse_tgl_q ^ tgl_last_q) & ~flip_ok_q);
      Rule3_pulse_gap: assert (!(set_idle && |pulse_sent_q) || pulse_gap_q >= 3)
        else $error("rx_bus_cdc rule 3: pulse toggles %0d bus cycles apart", pulse_gap_q);
      Rule3_ack_gap: assert (!ack_send || ack_gap_q >= 3)
        else $error("rx_bus_cdc rule 3: ack toggles %0d bus cycles apart", ack_gap_q);
      Rule4_copy_taken: assert (!snap_arrived || snaps_q == copies_q + 1)
        else $error("rx_bus_cdc rule 4: a copy with %0d takes, %0d copies", snaps_q, copies_q);
      Rule5_ack_sent: assert (!ack_send || acks_got_q == acks_sent_q)
        else $error("rx_bus_cdc rule 5: an ack sent with %0d of %0d delivered", acks_got_q,
                    acks_sent_q);
      Rule6_read_at_copy: assert (arrived_last_q || {bus_flags_o, bus_words_o} == read_last_q)
        else $error("rx_bus_cdc rule 6: the bus's flags or words changed with no snapshot copied");
    end
  end
  always @(posedge lane_clk_i) begin
    if (lane_chk_q) begin
      Rule1_take_once: assert (!set_take || takes_q + 1 == loads_q)
        else $error("rx_bus_cdc rule 1: a take with %0d taken of %0d loads", takes_q, loads_q);
      Rule4_take_asked: assert (!snap_take || snaps_q == copies_q)
        else $error("rx_bus_cdc rule 4: a take with %0d takes, %0d copies", snaps_q, copies_q);
      Rule5_ack_once: assert (!lane_scan_ack_o ||
                              (acks_got_q + 1 == acks_sent_q &&
                               (lane_point_valid_i || resets_q != resets_at_ack_q)))
        else $error("rx_bus_cdc rule 5: an ack delivered (%0d of %0d sent), point valid %0b",
                    acks_got_q, acks_sent_q, lane_point_valid_i);
    end
  end
`endif

endmodule
