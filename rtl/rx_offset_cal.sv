// rx_offset_cal: the offset calibration of all five samplers, with the far end at electrical
// idle, by the trim search of docs/contracts.md (rx_trim_search, one a sampler, all five at once:
// each 125 MHz word holds 8 decisions of every sampler).
//   D0: data_i[0, 2, .., 14]   D1: data_i[1, 3, .., 15]     (rx_gearbox's word)
//   E0: edge_i[0, 2, .., 14]   E1: edge_i[1, 3, .., 15]     MON: mon_i[7:0]
// Time-out after 40 steps (160 for the monitor); a sampler that times out is flagged in
// timeout_o and the other four end as usual. done_o: all five searches have ended.
// The longest search is 160 steps of 9 cycles: 1440 cycles, 11.5 us. No latency is added for
// timing at 125 MHz: rx_trim_search registers what a step needs during its settling, and keeps
// its 9 cycles a step.
module rx_offset_cal (
  input  logic        clk_i,     // 125 MHz
  input  logic        rst_ni,
  input  logic        start_i,   // a pulse
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  input  logic [7:0]  mon_i,
  input  logic        valid_i,
  output logic [4:0]  td0_o,
  output logic [4:0]  td1_o,
  output logic [4:0]  te0_o,
  output logic [4:0]  te1_o,
  output logic [6:0]  tm_o,      // the monitor's trimmed zero once done
  output logic        busy_o,
  output logic        done_o,
  output logic [4:0]  timeout_o  // bit 0 D0, 1 D1, 2 E0, 3 E1, 4 MON
);

  localparam int unsigned TrimSteps = 40;
  localparam int unsigned MonitorSteps = 160;

  logic [7:0] d0_bits, d1_bits, e0_bits, e1_bits;
  logic [4:0] busy, done;

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      d0_bits[k] = data_i[2*k];
      d1_bits[k] = data_i[2*k+1];
      e0_bits[k] = edge_i[2*k];
      e1_bits[k] = edge_i[2*k+1];
    end
  end

  rx_trim_search #(.Width(5), .MaxSteps(TrimSteps)) u_d0 (
    .clk_i, .rst_ni, .start_i, .bits_i(d0_bits), .valid_i,
    .code_o(td0_o), .busy_o(busy[0]), .done_o(done[0]), .timeout_o(timeout_o[0]));
  rx_trim_search #(.Width(5), .MaxSteps(TrimSteps)) u_d1 (
    .clk_i, .rst_ni, .start_i, .bits_i(d1_bits), .valid_i,
    .code_o(td1_o), .busy_o(busy[1]), .done_o(done[1]), .timeout_o(timeout_o[1]));
  rx_trim_search #(.Width(5), .MaxSteps(TrimSteps)) u_e0 (
    .clk_i, .rst_ni, .start_i, .bits_i(e0_bits), .valid_i,
    .code_o(te0_o), .busy_o(busy[2]), .done_o(done[2]), .timeout_o(timeout_o[2]));
  rx_trim_search #(.Width(5), .MaxSteps(TrimSteps)) u_e1 (
    .clk_i, .rst_ni, .start_i, .bits_i(e1_bits), .valid_i,
    .code_o(te1_o), .busy_o(busy[3]), .done_o(done[3]), .timeout_o(timeout_o[3]));
  rx_trim_search #(.Width(7), .MaxSteps(MonitorSteps)) u_mon (
    .clk_i, .rst_ni, .start_i, .bits_i(mon_i), .valid_i,
    .code_o(tm_o), .busy_o(busy[4]), .done_o(done[4]), .timeout_o(timeout_o[4]));

  assign busy_o = |busy;
  assign done_o = &done;

`ifndef SYNTHESIS
  // Rules of the calibration, checked in simulation:
  // Rule #1: done and busy never hold together (done means all five searches have ended).
  // Rule #2: a time-out flag is only ever set on a sampler whose search has ended.
  // Rule #3: from the first start on, busy or done at every cycle, and the time-out flags still
  //          while done holds: busy falls as done rises, with the last time-out flag, on one
  //          edge (rx_bus_cdc carries them to the bus in one snapshot, so the bus reads them
  //          so too).
  logic       chk_q, started_q, done_last_q;
  logic [4:0] timeout_last_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q          <= 1'b0;
      started_q      <= 1'b0;
      done_last_q    <= 1'b0;
      timeout_last_q <= '0;
    end else begin
      chk_q          <= 1'b1;
      if (start_i) started_q <= 1'b1;
      done_last_q    <= done_o;
      timeout_last_q <= timeout_o;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_done_not_busy: assert (!(done_o && busy_o)) else $error("rx_offset_cal rule 1");
      Rule2_timeout_done: assert ((timeout_o & ~done) == '0) else $error("rx_offset_cal rule 2");
      Rule3_busy_or_done: assert ((!started_q || busy_o || done_o) &&
                                  (!(done_last_q && done_o) || timeout_o == timeout_last_q))
        else $error("rx_offset_cal rule 3: busy %0b done %0b, time-outs %05b after %05b", busy_o,
                    done_o, timeout_o, timeout_last_q);
    end
  end
`endif

endmodule
