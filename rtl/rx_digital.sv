// rx_digital: the logic of the receiver slice (top). Gearbox, CDR, offset calibration, PRBS
// checker, eye scan, the monitor's alignment check and the register block, between rx_slice's
// nibbles and the user's bus.
//
// Ports (rx_slice's names in brackets):
//   clk250_i          [CK250] sampler D0's divided clock, 250 MHz
//   rst_ni            the lane's reset, active low, asynchronous; released on CK250
//   d0q_i .. mq_i     [D0Q0..3 D1Q0..3 E0Q0..3 E1Q0..3 MQ0..3] the nibbles, bit k = Qk
//   pid_ctl_o pie_ctl_o pim_ctl_o [PID0..17 PIE0..17 PIM0..17] the interpolators' control bits
//                     (rx_pi_ctl: the data code, the edge code = data + 16, the monitor's code),
//                     decoded here and sent from flops that take each code register's step
//                     with it, so they change on the same clk125 edge as the code registers
//   td0_o td1_o te0_o te1_o [TD0_0..4 ..] the samplers' trims (16 = no trim), 5 bits each
//   tm_o              [TM0..6] the monitor's threshold and trim (64 = 0 mV)
//   rstb_o            [RSTB] the dividers' reset
//   clk125_o          the 125 MHz clock of word_o (the lane's recovered clock)
//   word_o            the 16-bit word, bit 0 the earliest UI (rx_gearbox), word_valid_o
//   bus_clk_i         the register bus's clock, 125 MHz, the SoC's: asynchronous to CK250
//   bus_rst_ni        the bus domain's reset, active low, asynchronous; released on bus_clk_i
//                     here; it must be asserted at power-up
//   bus_*             the register bus (rx_regs), synchronous to bus_clk_i
//
// Clock domains. The lane: CK250, and clk125 = CK250 divided by two here (a flop on CK250
// rising; exception: a clock made by a flop, which the flow declares as a generated clock of
// CK250 by two). The only 250 MHz flops are rx_gearbox's input register (on CK250 falling) and
// the divider and the reset synchroniser below; every other flop of the lane is on clk125's
// rising edge. The bus: bus_clk_i clocks rx_regs (the register file and the read data), the
// bus side of rx_bus_cdc and the bus's reset synchroniser, all on its rising edge. The two are
// asynchronous, and only rx_bus_cdc crosses between them (its header names every flop):
//   bus -> lane  the settings, set_hold_q into set_lane_q under a load handshake
//                (set_req_q -> set_req_sync_q, set_ack_q -> set_ack_sync_q); the pulses'
//                toggles pulse_tgl_q -> pulse_sync_q and the scan ack's ack_tgl_q ->
//                ack_sync_q (toggle synchronisers); the bus's reset into the reset
//                synchroniser bus_rst_lane_sync_q
//   lane -> bus  the flags (STATUS) and the words together, snap_q into snap_shadow_q under
//                a snapshot handshake (snap_req_q -> snap_req_sync_q, snap_ack_q ->
//                snap_ack_sync_q), so that a read of STATUS shows its bits as the lane held
//                them on one edge; lane_run_q (reset by rst125_n) -> lane_in_rst_sync_q (a
//                2-flop synchroniser, for LANE[1], the one lane bit that crosses alone)
// The flow times these as bounded paths (rx_bus_cdc: one destination period into each
// synchroniser's first flop and across each handshake's data), not as false paths.
//
// Reset: RSTB must let the dividers go before CK250 runs at all, so it can come from no flop
// clocked by CK250: rstb_o is rst_ni itself (exception: a port passed through). rx_slice's
// header lets RSTB rise at any moment once the interpolators have settled after the clocks
// start (the dividers retime its rise), and asks that it rise with PIM = PID: in reset both
// codes are 0, and they stay equal until the registers move them, so the monitor's divider
// starts at the data phase (MQk = D0Qk). Inside, rst_ni resets every flop of the lane at once
// and is released through two flops on CK250, then two on clk125 (rst125_n); clk125 is held low
// while rst250_n is low, so the lane's logic takes no edge in its reset. bus_rst_ni resets
// every flop of the bus domain at once and is released through two flops on bus_clk_i
// (bus_rst_n); it resets both sides of rx_bus_cdc (the lane's side through its own
// synchroniser), so the crossing's handshakes always start together.
// rst_ni resets neither rx_regs nor rx_bus_cdc (but its lane_run_q, which holds the lane side):
// with the lane in reset the bus reads LANE[1] = 1 and the last status taken, and the settings
// written survive into the lane's next run.
module rx_digital (
  input  logic        clk250_i,
  input  logic        rst_ni,
  input  logic [3:0]  d0q_i,
  input  logic [3:0]  d1q_i,
  input  logic [3:0]  e0q_i,
  input  logic [3:0]  e1q_i,
  input  logic [3:0]  mq_i,
  output logic [17:0] pid_ctl_o,
  output logic [17:0] pie_ctl_o,
  output logic [17:0] pim_ctl_o,
  output logic [4:0]  td0_o,
  output logic [4:0]  td1_o,
  output logic [4:0]  te0_o,
  output logic [4:0]  te1_o,
  output logic [6:0]  tm_o,
  output logic        rstb_o,
  output logic        clk125_o,
  output logic [15:0] word_o,
  output logic        word_valid_o,
  input  logic        bus_clk_i,
  input  logic        bus_rst_ni,
  input  logic [5:0]  bus_addr_i,
  input  logic [15:0] bus_wdata_i,
  input  logic        bus_we_i,
  input  logic        bus_re_i,
  output logic [15:0] bus_rdata_o
);

  // ---- reset and the 125 MHz clock ----
  logic [1:0] rst250_sync_q, rst125_sync_q;
  logic       rst250_n, rst125_n, clk125_q;

  always_ff @(posedge clk250_i or negedge rst_ni) begin
    if (!rst_ni) rst250_sync_q <= '0;
    else         rst250_sync_q <= {rst250_sync_q[0], 1'b1};
  end
  assign rst250_n = rst250_sync_q[1];

  always_ff @(posedge clk250_i or negedge rst250_n) begin
    if (!rst250_n) clk125_q <= 1'b0;
    else           clk125_q <= ~clk125_q;
  end

  always_ff @(posedge clk125_q or negedge rst250_n) begin
    if (!rst250_n) rst125_sync_q <= '0;
    else           rst125_sync_q <= {rst125_sync_q[0], 1'b1};
  end
  assign rst125_n = rst125_sync_q[1];

  // ---- the bus's reset ----
  logic [1:0] bus_rst_sync_q;
  logic       bus_rst_n;

  always_ff @(posedge bus_clk_i or negedge bus_rst_ni) begin
    if (!bus_rst_ni) bus_rst_sync_q <= '0;
    else             bus_rst_sync_q <= {bus_rst_sync_q[0], 1'b1};
  end
  assign bus_rst_n = bus_rst_sync_q[1];

  // ---- the word ----
  logic [15:0] data, edges;
  logic [7:0]  mon;
  logic        valid;

  rx_gearbox u_gearbox (
    .clk250_i, .rst250_ni(rst250_n), .clk125_i(clk125_q), .rst125_ni(rst125_n),
    .d0q_i, .d1q_i, .e0q_i, .e1q_i, .mq_i,
    .data_o(data), .edge_o(edges), .mon_o(mon), .valid_o(valid));

  // ---- the registers (bus domain) and the crossing ----
  // Each control and status field of the crossing is one field of these structs, carried in
  // rx_bus_cdc's vectors. A new setting: a field of settings_t, its reset value at the same
  // place in SettingsReset (rule 4 holds it to rx_regs'), rx_regs' output into set_bus's field
  // and set_lane's field to the logic. A new pulse, flag or word: a field of pulses_t, flags_t
  // or words_t, and the same two connections.
  typedef struct packed {
    logic        cdr_en;
    logic        prbs_sel;
    logic        prbs_invert;
    logic [15:0] cdr_kp;
    logic [15:0] cdr_ki;
    logic [5:0]  code_init;
    logic [5:0]  mon_ph;
    logic [7:0]  mon_thr;
    logic [5:0]  scan_ph_min;
    logic [5:0]  scan_ph_max;
    logic [7:0]  scan_thr_min;
    logic [7:0]  scan_thr_max;
    logic [3:0]  scan_ph_step;
    logic [3:0]  scan_thr_step;
    logic [15:0] scan_dwell;
  } settings_t;
  // rx_regs' reset values in settings_t's order (rule 4 holds the two equal).
  localparam settings_t SettingsReset = {1'b0, 1'b0, 1'b0, 16'd16384, 16'd64, 6'd0, 6'd0, 8'd0, 6'h30,
                                         6'd15, 8'hce, 8'd50, 4'd1, 4'd1, 16'd16};
  typedef struct packed {
    logic cal_start;
    logic scan_start;
    logic prbs_clear;
  } pulses_t;
  typedef struct packed {
    logic       scan_refused;
    logic       mon_misaligned;
    logic       mon_aligned;
    logic       word_valid;
    logic       scan_done;
    logic       scan_busy;
    logic       prbs_locked;
    logic       cdr_locked;
    logic [4:0] cal_timeout;  // five flags
    logic       cal_busy;
    logic       cal_done;
  } flags_t;
  typedef struct packed {
    logic [15:0] prbs_errors;
    logic [5:0]  pid;
    logic [5:0]  pie;
    logic [5:0]  pim;
    logic [6:0]  tm;
    logic [4:0]  td0;
    logic [4:0]  td1;
    logic [4:0]  te0;
    logic [4:0]  te1;
    logic [6:0]  mon_zero;
    logic [15:0] cdr_freq;
    logic [5:0]  point_ph;
    logic [7:0]  point_thr;
    logic [15:0] point_count;
    logic        cal_refused;   // SCAN_STATUS [2]
    logic [1:0]  scan_cause;    // SCAN_STATUS [1:0]
  } words_t;

  settings_t   set_bus, set_lane;
  pulses_t     pulse_bus, pulse_lane;
  flags_t      flag_bus, flag_lane;
  words_t      word_bus, word_lane;
  logic        scan_ack_bus, scan_ack, point_valid_bus, lane_alive, lane_in_reset;

  // The lane's signals, named as before the crossing.
  logic        cal_start, cdr_en, scan_start, prbs_sel, prbs_clear;
  logic        prbs_invert, mon_aligned, mon_misaligned, scan_refused;
  logic        cal_go, cal_refused;  // the calibration's start as rx_scan passes it on; refused
  logic [1:0]  scan_cause;
  logic [15:0] cdr_kp, cdr_ki, scan_dwell;
  logic [5:0]  code_init;
  logic signed [5:0] mon_ph_idle, scan_ph_min, scan_ph_max, mon_ph, point_ph;
  logic signed [7:0] mon_thr_idle, scan_thr_min, scan_thr_max, point_thr;
  logic [3:0]  scan_ph_step, scan_thr_step;
  logic        cal_done, cal_busy, cdr_locked, prbs_locked, scan_busy, scan_done, point_valid;
  logic [4:0]  cal_timeout;
  logic [15:0] prbs_errors, point_count;
  logic signed [15:0] cdr_freq;
  logic [5:0]  pid, pie;
  logic signed [1:0] pid_step_a, pid_step_b;
  logic        pid_sel;
  logic [4:0]  td0, td1, te0, te1;
  logic [6:0]  cal_tm, scan_tm;
  logic [5:0]  pim_q;
  logic [6:0]  tm_q;

  rx_regs u_regs (
    .clk_i(bus_clk_i), .rst_ni(bus_rst_n),
    .bus_addr_i, .bus_wdata_i, .bus_we_i, .bus_re_i, .bus_rdata_o,
    .cal_start_o(pulse_bus.cal_start), .cdr_en_o(set_bus.cdr_en),
    .scan_start_o(pulse_bus.scan_start), .prbs_sel_o(set_bus.prbs_sel),
    .prbs_invert_o(set_bus.prbs_invert),
    .prbs_clear_o(pulse_bus.prbs_clear), .cdr_kp_o(set_bus.cdr_kp), .cdr_ki_o(set_bus.cdr_ki),
    .code_init_o(set_bus.code_init), .mon_ph_o(set_bus.mon_ph), .mon_thr_o(set_bus.mon_thr),
    .scan_ph_min_o(set_bus.scan_ph_min), .scan_ph_max_o(set_bus.scan_ph_max),
    .scan_thr_min_o(set_bus.scan_thr_min), .scan_thr_max_o(set_bus.scan_thr_max),
    .scan_ph_step_o(set_bus.scan_ph_step), .scan_thr_step_o(set_bus.scan_thr_step),
    .scan_dwell_o(set_bus.scan_dwell), .scan_ack_o(scan_ack_bus),
    .cal_done_i(flag_bus.cal_done), .cal_busy_i(flag_bus.cal_busy),
    .cal_timeout_i(flag_bus.cal_timeout), .cdr_locked_i(flag_bus.cdr_locked),
    .prbs_locked_i(flag_bus.prbs_locked), .scan_busy_i(flag_bus.scan_busy),
    .scan_done_i(flag_bus.scan_done), .word_valid_i(flag_bus.word_valid),
    .prbs_errors_i(word_bus.prbs_errors), .pid_i(word_bus.pid), .pie_i(word_bus.pie),
    .pim_i(word_bus.pim), .tm_i(word_bus.tm), .td0_i(word_bus.td0), .td1_i(word_bus.td1),
    .te0_i(word_bus.te0), .te1_i(word_bus.te1), .mon_zero_i(word_bus.mon_zero),
    .cdr_freq_i(word_bus.cdr_freq), .point_valid_i(point_valid_bus),
    .point_ph_i(word_bus.point_ph), .point_thr_i(word_bus.point_thr),
    .point_count_i(word_bus.point_count), .mon_aligned_i(flag_bus.mon_aligned),
    .mon_misaligned_i(flag_bus.mon_misaligned), .scan_refused_i(flag_bus.scan_refused),
    .cal_refused_i(word_bus.cal_refused), .scan_cause_i(word_bus.scan_cause),
    .lane_alive_i(lane_alive),
    .lane_in_reset_i(lane_in_reset));

  rx_bus_cdc #(
    .SettingsW($bits(settings_t)), .SettingsReset(SettingsReset), .PulsesN($bits(pulses_t)),
    .FlagsN($bits(flags_t)), .WordsW($bits(words_t))
  ) u_cdc (
    .bus_clk_i, .bus_rst_ni(bus_rst_n), .bus_settings_i(set_bus), .bus_pulses_i(pulse_bus),
    .bus_scan_ack_i(scan_ack_bus), .bus_flags_o(flag_bus), .bus_words_o(word_bus),
    .bus_point_valid_o(point_valid_bus), .bus_lane_alive_o(lane_alive),
    .bus_lane_rst_o(lane_in_reset),
    .lane_clk_i(clk125_q), .lane_rst_ni(rst125_n), .lane_settings_o(set_lane),
    .lane_pulses_o(pulse_lane), .lane_scan_ack_o(scan_ack), .lane_flags_i(flag_lane),
    .lane_words_i(word_lane), .lane_point_valid_i(point_valid));

  assign cdr_en        = set_lane.cdr_en;
  assign prbs_sel      = set_lane.prbs_sel;
  assign prbs_invert   = set_lane.prbs_invert;
  assign cdr_kp        = set_lane.cdr_kp;
  assign cdr_ki        = set_lane.cdr_ki;
  assign code_init     = set_lane.code_init;
  assign mon_ph_idle   = set_lane.mon_ph;
  assign mon_thr_idle  = set_lane.mon_thr;
  assign scan_ph_min   = set_lane.scan_ph_min;
  assign scan_ph_max   = set_lane.scan_ph_max;
  assign scan_thr_min  = set_lane.scan_thr_min;
  assign scan_thr_max  = set_lane.scan_thr_max;
  assign scan_ph_step  = set_lane.scan_ph_step;
  assign scan_thr_step = set_lane.scan_thr_step;
  assign scan_dwell    = set_lane.scan_dwell;
  assign cal_start     = pulse_lane.cal_start;
  assign scan_start    = pulse_lane.scan_start;
  assign prbs_clear    = pulse_lane.prbs_clear;

  assign flag_lane.scan_refused   = scan_refused;
  assign flag_lane.mon_misaligned = mon_misaligned;
  assign flag_lane.mon_aligned    = mon_aligned;
  assign flag_lane.word_valid  = valid;
  assign flag_lane.scan_done   = scan_done;
  assign flag_lane.scan_busy   = scan_busy;
  assign flag_lane.prbs_locked = prbs_locked;
  assign flag_lane.cdr_locked  = cdr_locked;
  assign flag_lane.cal_timeout = cal_timeout;
  assign flag_lane.cal_busy    = cal_busy;
  assign flag_lane.cal_done    = cal_done;

  assign word_lane.prbs_errors = prbs_errors;
  assign word_lane.pid         = pid;
  assign word_lane.pie         = pie;
  assign word_lane.pim         = pim_q;
  assign word_lane.tm          = tm_q;
  assign word_lane.td0         = td0;
  assign word_lane.td1         = td1;
  assign word_lane.te0         = te0;
  assign word_lane.te1         = te1;
  assign word_lane.mon_zero    = cal_tm;
  assign word_lane.cdr_freq    = cdr_freq;
  assign word_lane.point_ph    = point_ph;
  assign word_lane.point_thr   = point_thr;
  assign word_lane.point_count = point_count;
  assign word_lane.cal_refused = cal_refused;
  assign word_lane.scan_cause  = scan_cause;

  // ---- the loops ----
  rx_cdr u_cdr (
    .clk_i(clk125_q), .rst_ni(rst125_n), .en_i(cdr_en), .code_init_i(code_init),
    .kp_i(cdr_kp), .ki_i(cdr_ki), .data_i(data), .edge_i(edges), .valid_i(valid),
    .code_o(pid), .edge_code_o(pie), .step_a_o(pid_step_a), .step_b_o(pid_step_b), .sel_o(pid_sel),
    .freq_o(cdr_freq), .locked_o(cdr_locked));

  // The calibration starts on rx_scan's cal_start_o: a calibration start while a scan runs is
  // refused there (rx_scan's header: the interlock), and a scan start while the calibration
  // runs or starts.
  rx_offset_cal u_cal (
    .clk_i(clk125_q), .rst_ni(rst125_n), .start_i(cal_go),
    .data_i(data), .edge_i(edges), .mon_i(mon), .valid_i(valid),
    .td0_o(td0), .td1_o(td1), .te0_o(te0), .te1_o(te1), .tm_o(cal_tm),
    .busy_o(cal_busy), .done_o(cal_done), .timeout_o(cal_timeout));

  rx_prbs_check u_prbs (
    .clk_i(clk125_q), .rst_ni(rst125_n), .sel_i(prbs_sel), .invert_i(prbs_invert), .clear_i(prbs_clear),
    .data_i(data), .valid_i(valid), .errors_o(prbs_errors), .locked_o(prbs_locked));

  rx_scan u_scan (
    .clk_i(clk125_q), .rst_ni(rst125_n), .start_i(scan_start),
    .ph_min_i(scan_ph_min), .ph_max_i(scan_ph_max), .ph_step_i(scan_ph_step),
    .thr_min_i(scan_thr_min), .thr_max_i(scan_thr_max), .thr_step_i(scan_thr_step),
    .dwell_i(scan_dwell), .mon_ph_idle_i(mon_ph_idle), .mon_thr_idle_i(mon_thr_idle),
    .mon_zero_i(cal_tm), .data_i(data), .mon_i(mon), .valid_i(valid), .ack_i(scan_ack),
    .mon_aligned_i(mon_aligned), .mon_misaligned_i(mon_misaligned),
    .cal_start_i(cal_start), .cal_busy_i(cal_busy), .cal_start_o(cal_go), .cal_refused_o(cal_refused),
    .mon_ph_o(mon_ph), .tm_o(scan_tm), .busy_o(scan_busy), .done_o(scan_done), .refused_o(scan_refused),
    .cause_o(scan_cause),
    .point_valid_o(point_valid), .point_ph_o(point_ph), .point_thr_o(point_thr),
    .point_count_o(point_count));

  // The monitor's nibble against D0's (rx_mon_align), at phase offset 0 and the trimmed zero.
  rx_mon_align u_align (
    .clk_i(clk125_q), .rst_ni(rst125_n), .rearm_i(cal_go), .cal_done_i(cal_done),
    .cdr_locked_i(cdr_locked), .scan_busy_i(scan_busy), .mon_ph_i(mon_ph), .tm_i(tm_q),
    .mon_zero_i(cal_tm), .data_i(data), .mon_i(mon), .valid_i(valid),
    .aligned_o(mon_aligned), .misaligned_o(mon_misaligned));

  // ---- the monitor's codes, registered toward the slice ----
  // While the calibration runs its search drives the monitor's DAC; after it, the scan (the
  // trimmed zero plus the threshold offset); the two never run together (rx_scan's interlock).
  // The monitor's code follows the data code plus the phase offset (mod 64) one step a cycle,
  // the shortest way round, as the data code moves: one interpolator step at a time
  // (docs/failures/pi-code-glitch.md). At reset both codes are 0, so the monitor's divider
  // starts at the data phase (rx_slice: MQk = D0Qk).
  // The gap g = pid + mon_ph - pim_q (mod 64), from registers alone: one carry-save level gives
  // g - 1 = pim_s + pim_c (-pim_q = ~pim_q + 1), whose carry into bit 5 with no carry in and with
  // one give the top bits of g - 1 and g: down where g[5] (32 .. 63), hold where (g - 1)[5]
  // alone (g = 0), up where neither (1 .. 31). (pid + mon_ph is taken as pie + mon_ph + 48, from
  // the edge code's register, which has fewer loads than the data code's.)
  logic [5:0] pim_ofs, pim_s, pim_c, pim_x, pim_next;
  logic       pim_carry0, pim_carry1, pim_down, pim_below;
  logic signed [1:0] pim_step_b;
  assign pim_ofs = {!(mon_ph[5] ^ mon_ph[4]), !mon_ph[4], mon_ph[3:0]};  // mon_ph + 48
  assign pim_s   = pie ^ pim_ofs ^ ~pim_q;
  assign pim_c   = {(pie[4:0] & pim_ofs[4:0]) | ((pie[4:0] | pim_ofs[4:0]) & ~pim_q[4:0]), 1'b0};
  assign pim_x   = pim_s ^ pim_c;
  // The carries in two levels of lookahead (kept as nets, exception: a synthesis attribute, so
  // that synthesis keeps them short).
  (* keep *) logic [4:0] pim_g;
  (* keep *) logic       pim_g10, pim_g32, pim_p10, pim_p32;
  assign pim_g      = pim_s[4:0] & pim_c[4:0];
  assign pim_g10    = pim_g[1] | (pim_x[1] & pim_g[0]);
  assign pim_g32    = pim_g[3] | (pim_x[3] & pim_g[2]);
  assign pim_p10    = pim_x[1] & pim_x[0];
  assign pim_p32    = pim_x[3] & pim_x[2];
  assign pim_carry0 = pim_g[4] | (pim_x[4] & (pim_g32 | (pim_p32 & pim_g10)));
  assign pim_carry1 = pim_carry0 | (pim_x[4] & pim_p32 & pim_p10);
  assign pim_down   = pim_x[5] ^ pim_carry1;
  assign pim_below  = pim_x[5] ^ pim_carry0;
  assign pim_step_b = pim_below ? 2'sd0 : 2'sd1;
  (* keep *) logic [5:0] pim_up1, pim_down1;  // the code's neighbours, made before the step
  assign pim_up1    = pim_q + 6'd1;
  assign pim_down1  = pim_q - 6'd1;
  assign pim_next   = pim_down ? pim_down1 : pim_below ? pim_q : pim_up1;

  always_ff @(posedge clk125_q or negedge rst125_n) begin
    if (!rst125_n) begin
      pim_q <= '0;
      tm_q  <= 7'd64;  // 0 mV
    end else begin
      pim_q <= pim_next;
      tm_q <= cal_busy ? cal_tm : scan_tm;
    end
  end

  // ---- the three codes decoded into the interpolators' controls, from flops ----
  // Each takes its code register's value and the step that the register takes, on that
  // register's edge: no latency is added. The edge code steps with the data code.
  rx_pi_ctl u_pid_ctl (.clk_i(clk125_q), .rst_ni(rst125_n), .code_i(pid), .step_a_i(pid_step_a),
                       .step_b_i(pid_step_b), .sel_i(pid_sel), .ctl_o(pid_ctl_o));
  rx_pi_ctl u_pie_ctl (.clk_i(clk125_q), .rst_ni(rst125_n), .code_i(pie), .step_a_i(pid_step_a),
                       .step_b_i(pid_step_b), .sel_i(pid_sel), .ctl_o(pie_ctl_o));
  rx_pi_ctl u_pim_ctl (.clk_i(clk125_q), .rst_ni(rst125_n), .code_i(pim_q), .step_a_i(-2'sd1),
                       .step_b_i(pim_step_b), .sel_i(pim_down), .ctl_o(pim_ctl_o));

  assign td0_o        = td0;
  assign td1_o        = td1;
  assign te0_o        = te0;
  assign te1_o        = te1;
  assign tm_o         = tm_q;
  assign rstb_o       = rst_ni;
  assign clk125_o     = clk125_q;
  assign word_o       = data;
  assign word_valid_o = valid;

`ifndef SYNTHESIS
  // Rules of the top, checked in simulation:
  // Rule #1: the edge code is the data code + 16 (mod 64) at every cycle.
  // Rule #2: the monitor's code moves by at most one code a cycle, so its divider never loses
  //          its alignment.
  // Rule #3: an ack that reaches rx_scan while its point is valid releases the point that was
  //          read on the bus (its phase, threshold and count), so none goes unread.
  // Rule #4: when the bus's reset releases, rx_regs' settings are rx_bus_cdc's reset settings
  //          (SettingsReset), which the lane's side took at the same reset.
  // Rule #5: the bus's STATUS holds the lane's relations between its flags (rx_offset_cal's
  //          rule 3, rx_scan's states), as one snapshot carries them: never the calibration's
  //          busy and done together, nor the scan's, and the time-out flags still while the
  //          calibration's done reads high.
  logic       chk_q;
  logic [5:0] pim_last_q;
  logic        bus_first_q;   // high through the bus's reset and its first edge after it
  logic [29:0] point_read_q;  // the point of the last read of SCAN_COUNT that released one
  logic        bus_done_last_q;        // the bus's cal_done an edge ago
  logic [4:0]  bus_timeout_last_q;     // its time-out flags an edge ago
  always_ff @(posedge bus_clk_i or negedge bus_rst_n) begin
    if (!bus_rst_n) begin
      bus_first_q  <= 1'b1;
      point_read_q <= '0;
      bus_done_last_q    <= 1'b0;
      bus_timeout_last_q <= '0;
    end else begin
      bus_first_q <= 1'b0;
      bus_done_last_q    <= flag_bus.cal_done;
      bus_timeout_last_q <= flag_bus.cal_timeout;
      if (scan_ack_bus && point_valid_bus)
        point_read_q <= {word_bus.point_ph, word_bus.point_thr, word_bus.point_count};
    end
  end
  always_ff @(posedge clk125_q or negedge rst125_n) begin
    if (!rst125_n) begin
      chk_q      <= 1'b0;
      pim_last_q <= '0;
    end else begin
      chk_q      <= 1'b1;
      pim_last_q <= pim_q;
    end
  end
  always @(posedge clk125_q) begin
    if (chk_q) begin
      Rule1_edge: assert (pie == pid + 6'd16) else $error("rx_digital rule 1");
      Rule2_monitor_walk: assert ((6'(pim_q - pim_last_q) <= 6'd1) || (6'(pim_last_q - pim_q) <= 6'd1))
        else $error("rx_digital rule 2: monitor code %0d -> %0d", pim_last_q, pim_q);
      Rule3_point_read: assert (!(scan_ack && point_valid) ||
                                {point_ph, point_thr, point_count} == point_read_q)
        else $error("rx_digital rule 3: released point %0d, %0d, %0d, read %h", point_ph, point_thr,
                    point_count, point_read_q);
    end
  end
  always @(posedge bus_clk_i) begin
    if (bus_first_q) begin
      Rule4_settings_reset: assert (set_bus == SettingsReset)
        else $error("rx_digital rule 4: rx_regs' settings at reset %h, the crossing's %h", set_bus,
                    SettingsReset);
    end else if (!bus_first_q) begin  // (not before the bus's first reset: unknown then)
      Rule5_status_groups: assert (!(flag_bus.cal_busy && flag_bus.cal_done) &&
                                   !(flag_bus.scan_busy && flag_bus.scan_done) &&
                                   (!(bus_done_last_q && flag_bus.cal_done) ||
                                    flag_bus.cal_timeout == bus_timeout_last_q))
        else $error("rx_digital rule 5: STATUS cal busy %0b done %0b time-outs %05b (%05b before), %s",
                    flag_bus.cal_busy, flag_bus.cal_done, flag_bus.cal_timeout, bus_timeout_last_q,
                    $sformatf("scan busy %0b done %0b", flag_bus.scan_busy, flag_bus.scan_done));
    end
  end
`endif

endmodule
