// rx_digital: the logic of the receiver slice (top). Gearbox, CDR, offset calibration, PRBS
// checker, eye scan and the register block, between rx_slice's nibbles and the user's bus.
//
// Ports (rx_slice's names in brackets):
//   clk250_i          [CK250] sampler D0's divided clock, 250 MHz
//   rst_ni            the logic's reset, active low, asynchronous; released on CK250
//   d0q_i .. mq_i     [D0Q0..3 D1Q0..3 E0Q0..3 E1Q0..3 MQ0..3] the nibbles, bit k = Qk
//   pid_ctl_o pie_ctl_o pim_ctl_o [PID0..17 PIE0..17 PIM0..17] the interpolators' control bits
//                     (rx_pi_ctl: the data code, the edge code = data + 16, the monitor's code),
//                     decoded here and sent from flops that take each code register's step
//                     with it, so they change on the same clk125 edge as the code registers
//   td0_o td1_o te0_o te1_o [TD0_0..4 ..] the samplers' trims (16 = no trim), 5 bits each
//   tm_o              [TM0..6] the monitor's threshold and trim (64 = 0 mV)
//   rstb_o            [RSTB] the dividers' reset
//   clk125_o          the 125 MHz clock of word_o and of the bus
//   word_o            the 16-bit word, bit 0 the earliest UI (rx_gearbox), word_valid_o
//   bus_*             the register bus (rx_regs), synchronous to clk125_o
//
// Clocks: clk125 is CK250 divided by two here (a flop on CK250 rising; exception: a clock made
// by a flop, which the flow declares as a generated clock of CK250 by two). The only 250 MHz
// flops are rx_gearbox's input register (on CK250 falling) and the divider and the reset
// synchroniser below. Every other flop is on clk125's rising edge.
//
// Reset: RSTB must let the dividers go before CK250 runs at all, so it can come from no flop
// clocked by CK250: rstb_o is rst_ni itself (exception: a port passed through). rx_slice's
// header lets RSTB rise at any moment (the dividers retime its rise) and asks that it rise
// with PIM = PID: in reset both codes are 0, and they stay equal until the registers move
// them, so the monitor's divider starts at the data phase (MQk = D0Qk). Inside, rst_ni resets
// every flop at once and is released through two flops on CK250, then two on clk125.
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

  // ---- the word ----
  logic [15:0] data, edges;
  logic [7:0]  mon;
  logic        valid;

  rx_gearbox u_gearbox (
    .clk250_i, .rst250_ni(rst250_n), .clk125_i(clk125_q), .rst125_ni(rst125_n),
    .d0q_i, .d1q_i, .e0q_i, .e1q_i, .mq_i,
    .data_o(data), .edge_o(edges), .mon_o(mon), .valid_o(valid));

  // ---- registers ----
  logic        cal_start, cdr_en, scan_start, prbs_sel, prbs_clear, scan_ack;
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
    .clk_i(clk125_q), .rst_ni(rst125_n),
    .bus_addr_i, .bus_wdata_i, .bus_we_i, .bus_re_i, .bus_rdata_o,
    .cal_start_o(cal_start), .cdr_en_o(cdr_en), .scan_start_o(scan_start),
    .prbs_sel_o(prbs_sel), .prbs_clear_o(prbs_clear), .cdr_kp_o(cdr_kp), .cdr_ki_o(cdr_ki),
    .code_init_o(code_init), .mon_ph_o(mon_ph_idle), .mon_thr_o(mon_thr_idle),
    .scan_ph_min_o(scan_ph_min), .scan_ph_max_o(scan_ph_max),
    .scan_thr_min_o(scan_thr_min), .scan_thr_max_o(scan_thr_max),
    .scan_ph_step_o(scan_ph_step), .scan_thr_step_o(scan_thr_step), .scan_dwell_o(scan_dwell),
    .scan_ack_o(scan_ack),
    .cal_done_i(cal_done), .cal_busy_i(cal_busy), .cal_timeout_i(cal_timeout),
    .cdr_locked_i(cdr_locked), .prbs_locked_i(prbs_locked), .scan_busy_i(scan_busy),
    .scan_done_i(scan_done), .word_valid_i(valid), .prbs_errors_i(prbs_errors),
    .pid_i(pid), .pie_i(pie), .pim_i(pim_q), .tm_i(tm_q),
    .td0_i(td0), .td1_i(td1), .te0_i(te0), .te1_i(te1), .mon_zero_i(cal_tm),
    .cdr_freq_i(cdr_freq), .point_valid_i(point_valid), .point_ph_i(point_ph),
    .point_thr_i(point_thr), .point_count_i(point_count));

  // ---- the loops ----
  rx_cdr u_cdr (
    .clk_i(clk125_q), .rst_ni(rst125_n), .en_i(cdr_en), .code_init_i(code_init),
    .kp_i(cdr_kp), .ki_i(cdr_ki), .data_i(data), .edge_i(edges), .valid_i(valid),
    .code_o(pid), .edge_code_o(pie), .step_a_o(pid_step_a), .step_b_o(pid_step_b), .sel_o(pid_sel),
    .freq_o(cdr_freq), .locked_o(cdr_locked));

  rx_offset_cal u_cal (
    .clk_i(clk125_q), .rst_ni(rst125_n), .start_i(cal_start),
    .data_i(data), .edge_i(edges), .mon_i(mon), .valid_i(valid),
    .td0_o(td0), .td1_o(td1), .te0_o(te0), .te1_o(te1), .tm_o(cal_tm),
    .busy_o(cal_busy), .done_o(cal_done), .timeout_o(cal_timeout));

  rx_prbs_check u_prbs (
    .clk_i(clk125_q), .rst_ni(rst125_n), .sel_i(prbs_sel), .clear_i(prbs_clear),
    .data_i(data), .valid_i(valid), .errors_o(prbs_errors), .locked_o(prbs_locked));

  rx_scan u_scan (
    .clk_i(clk125_q), .rst_ni(rst125_n), .start_i(scan_start),
    .ph_min_i(scan_ph_min), .ph_max_i(scan_ph_max), .ph_step_i(scan_ph_step),
    .thr_min_i(scan_thr_min), .thr_max_i(scan_thr_max), .thr_step_i(scan_thr_step),
    .dwell_i(scan_dwell), .mon_ph_idle_i(mon_ph_idle), .mon_thr_idle_i(mon_thr_idle),
    .mon_zero_i(cal_tm), .data_i(data), .mon_i(mon), .valid_i(valid), .ack_i(scan_ack),
    .mon_ph_o(mon_ph), .tm_o(scan_tm), .busy_o(scan_busy), .done_o(scan_done),
    .point_valid_o(point_valid), .point_ph_o(point_ph), .point_thr_o(point_thr),
    .point_count_o(point_count));

  // ---- the monitor's codes, registered toward the slice ----
  // While the calibration runs its search drives the monitor's DAC; after it, the scan (the
  // trimmed zero plus the threshold offset). The monitor's code follows the data code plus the
  // phase offset (mod 64) one step a cycle, the shortest way round, as the data code moves:
  // one interpolator step at a time (docs/failures/pi-code-glitch.md). At reset both codes are
  // 0, so the monitor's divider starts at the data phase (rx_slice: MQk = D0Qk).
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
  logic       chk_q;
  logic [5:0] pim_last_q;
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
    end
  end
`endif

endmodule
