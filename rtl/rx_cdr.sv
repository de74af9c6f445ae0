// rx_cdr: Alexander (bang-bang) phase detector and a second-order loop, proportional plus
// integral, steering the data interpolator's code c and the edge interpolator's code c + 16.
//
// Phase detector, per UI i of the 16-UI word (data_i[i], edge_i[i] the edge after it, bit 0 the
// earliest; the edge after the word's last bit is judged with the next word's first bit):
//   a transition d[i] != d[i+1] with e[i] == d[i]     the clock is early: a vote up (later phase)
//   a transition d[i] != d[i+1] with e[i] == d[i+1]   the clock is late:  a vote down
// pd = sign(ups - downs) a word: +1, 0 or -1 (a higher code is a later phase, docs/contracts.md).
//
// Loop, one update a 125 MHz word (8 ns), all in units of 2^-16 interpolator codes:
//   freq_d = sat(freq_q + ki * pd, +/-FreqMax)            the integral path, codes a update
//   inc    = clamp(kp * pd + freq_q, +/-(2^16 - 1))       less than one code a update
//   acc    = acc_q + inc; a whole code of acc moves c by one step, the rest stays in acc_q
// |acc_q| < 2^16 and |inc| < 2^16, so c moves by at most one step an update.
//
// Gains (the defaults of rx_regs; the register block sets them):
//   kp = 16384 (0.25 code a vote). Lock from any starting phase: the Alexander detector has a
//     stable point every UI (32 codes), so the farthest is 16 codes away: 64 updates (0.5 us)
//     at a steady vote. Its dither is one code (15.6 ps) about the lock point.
//   ki = 64 (1/1024 code a update, a vote). Tracking 300 ppm: 300 ppm at 2 Gb/s is one code
//     (15.6 ps) every 104 UI, 0.154 code a 16-UI update, which freq_q reaches in 158 updates
//     of steady votes (1.3 us); kp / ki = 256 keeps the loop well damped (the proportional step
//     outweighs a whole window of the integral's). FreqMax = 0.5 code a update (about 980 ppm)
//     bounds the integral's wind-up; the proportional path alone slews 0.25 code a update.
//
// Lock flag: over each window of 256 updates, locked when at least half the words gave a vote
// (pd != 0) and |sum of pd| <= 64 (votes balanced); judged at each window's end.
module rx_cdr (
  input  logic        clk_i,       // 125 MHz
  input  logic        rst_ni,
  input  logic        en_i,        // loop closed; while low the code is held at code_init_i
  input  logic [5:0]  code_init_i, // the data code while the loop is open (walked to), its start
  input  logic [15:0] kp_i,        // 2^-16 code a vote
  input  logic [15:0] ki_i,        // 2^-16 code a update, a vote
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  input  logic        valid_i,
  output logic [5:0]  code_o,      // data interpolator code c
  output logic [5:0]  edge_code_o, // edge interpolator code c + 16 (mod 64)
  output logic [5:0]  code_next_o, // the code that code_o takes at the next clock edge, and
  output logic [5:0]  edge_code_next_o, // edge_code_o's (rx_pi_ctl decodes them into flops)
  output logic signed [15:0] freq_o, // the integral path, 2^-16 code a update (|freq| < 2^15)
  output logic        locked_o
);

  localparam int unsigned EdgeOffsetCodes = 16;  // 90 degrees of the 1 GHz clock
  localparam int signed   OneCode = 1 << 16;     // 2^16 units of 2^-16 code
  localparam int signed   FreqMax = (1 << 15) - 1;  // 0.5 code a update, less one unit (fits 16 bits)
  localparam int unsigned LockWindowUpdates = 256;
  localparam int unsigned LockMinVotes = 128;
  localparam int signed   LockMaxSum = 64;

  // ---- phase detector: the word's 16 edges, one of them closed by the previous word ----
  logic        d_prev_q, e_prev_q;  // the previous word's last data bit and the edge after it
  logic [16:0] d_ext;   // d_ext[0] the previous word's last bit, d_ext[i + 1] = data_i[i]
  logic [15:0] e_ext;   // e_ext[j] the edge after d_ext[j]
  logic [15:0] trans, up_votes, down_votes;
  logic [4:0]  ups, downs;
  logic signed [1:0] pd;

  assign d_ext      = {data_i, d_prev_q};
  assign e_ext      = {edge_i[14:0], e_prev_q};
  assign trans      = d_ext[16:1] ^ d_ext[15:0];
  assign up_votes   = trans & ~(e_ext ^ d_ext[15:0]);  // edge sample still the old bit: early
  assign down_votes = trans & (e_ext ^ d_ext[15:0]);   // edge sample already the new bit: late

  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++) n = n + 5'(bits[i]);
    return n;
  endfunction

  assign ups   = count16(up_votes);
  assign downs = count16(down_votes);
  assign pd    = (ups > downs) ? 2'sd1 : (downs > ups) ? -2'sd1 : 2'sd0;

  // ---- loop filter and code ----
  logic signed [17:0] freq_q, freq_d;
  logic signed [17:0] acc_q, acc_d;
  logic [5:0]         code_q, code_d;
  logic signed [18:0] freq_sum, prop, inc_raw, inc, acc_sum;

  always_comb begin
    prop     = (pd == 2'sd1) ? $signed({3'b000, kp_i}) : (pd == -2'sd1) ? -$signed({3'b000, kp_i}) : 19'sd0;
    freq_sum = 19'(freq_q) +
               ((pd == 2'sd1) ? $signed({3'b000, ki_i}) : (pd == -2'sd1) ? -$signed({3'b000, ki_i}) : 19'sd0);
    if (freq_sum > 19'(FreqMax))       freq_d = 18'(FreqMax);
    else if (freq_sum < -19'(FreqMax)) freq_d = -18'(FreqMax);
    else                               freq_d = 18'(freq_sum);

    inc_raw = prop + 19'(freq_q);
    if (inc_raw > 19'(OneCode - 1))       inc = 19'(OneCode - 1);
    else if (inc_raw < -19'(OneCode - 1)) inc = -19'(OneCode - 1);
    else                                  inc = inc_raw;

    acc_sum = 19'(acc_q) + inc;
    code_d  = code_q;
    if (acc_sum >= 19'(OneCode)) begin
      acc_d  = 18'(acc_sum - 19'(OneCode));
      code_d = code_q + 6'd1;  // wraps at 64: the interpolator turns through 360 degrees
    end else if (acc_sum <= -19'(OneCode)) begin
      acc_d  = 18'(acc_sum + 19'(OneCode));
      code_d = code_q - 6'd1;
    end else begin
      acc_d = 18'(acc_sum);
    end
  end

  // While the loop is open the code walks to code_init_i one step a cycle, the shortest way
  // round: the interpolator takes one code step at a time without a glitch (docs/failures/
  // pi-code-glitch.md), and the dividers keep counting the same edges.
  logic [5:0] code_walk, code_gap;
  assign code_gap  = code_init_i - code_q;
  assign code_walk = (code_gap == '0) ? code_q : (code_gap < 6'd32) ? code_q + 6'd1 : code_q - 6'd1;

  // The code register's next value, which it takes below; the interpolators' control flops
  // (rx_pi_ctl) take its decoding on the same edge, so they add no latency.
  logic [5:0] code_next;
  assign code_next = !en_i ? code_walk : valid_i ? code_d : code_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_prev_q <= 1'b0;
      e_prev_q <= 1'b0;
      freq_q   <= '0;
      acc_q    <= '0;
      code_q   <= '0;
    end else begin
      if (valid_i) begin
        d_prev_q <= d_ext[16];
        e_prev_q <= edge_i[15];
      end
      if (!en_i) begin
        freq_q <= '0;
        acc_q  <= '0;
      end else if (valid_i) begin
        freq_q <= freq_d;
        acc_q  <= acc_d;
      end
      code_q <= code_next;
    end
  end

  // ---- lock flag ----
  logic [7:0]        win_cnt_q;
  logic [8:0]        votes_q;
  logic signed [9:0] sum_q;
  logic              locked_q;
  logic [8:0]        votes_next;
  logic signed [9:0] sum_next;

  always_comb begin
    votes_next = votes_q + ((pd != 2'sd0) ? 9'd1 : 9'd0);
    sum_next   = sum_q + 10'(pd);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_cnt_q <= '0;
      votes_q   <= '0;
      sum_q     <= '0;
      locked_q  <= 1'b0;
    end else if (!en_i) begin
      win_cnt_q <= '0;
      votes_q   <= '0;
      sum_q     <= '0;
      locked_q  <= 1'b0;
    end else if (valid_i) begin
      if (win_cnt_q == 8'(LockWindowUpdates - 1)) begin
        locked_q  <= (votes_next >= 9'(LockMinVotes)) &&
                     (sum_next <= 10'(LockMaxSum)) && (sum_next >= -10'(LockMaxSum));
        win_cnt_q <= '0;
        votes_q   <= '0;
        sum_q     <= '0;
      end else begin
        win_cnt_q <= win_cnt_q + 8'd1;
        votes_q   <= votes_next;
        sum_q     <= sum_next;
      end
    end
  end

  assign code_o      = code_q;
  assign edge_code_o = code_q + 6'(EdgeOffsetCodes);
  assign code_next_o      = code_next;
  assign edge_code_next_o = code_next + 6'(EdgeOffsetCodes);
  assign freq_o      = 16'(freq_q);
  assign locked_o    = locked_q;

`ifndef SYNTHESIS
  // Rules of the loop, checked in simulation:
  // Rule #1: the code moves by at most one step a cycle (mod 64), the loop open or closed.
  // Rule #2: the phase accumulator keeps less than one code: |acc_q| < 2^16.
  // Rule #3: the integral path stays within +/-FreqMax.
  // Rule #4: the edge code is the data code + 16 (mod 64).
  logic       chk_q;
  logic [5:0] code_last_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q       <= 1'b0;
      code_last_q <= '0;
    end else begin
      chk_q       <= 1'b1;
      code_last_q <= code_q;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_one_step: assert (code_q == code_last_q || code_q == code_last_q + 6'd1 ||
                              code_q == code_last_q - 6'd1)
        else $error("rx_cdr rule 1: code moved %0d -> %0d", code_last_q, code_q);
      Rule2_acc_below_code: assert (acc_q < 18'(OneCode) && acc_q > -18'(OneCode))
        else $error("rx_cdr rule 2: acc %0d", acc_q);
      Rule3_freq_bounded: assert (freq_q <= 18'(FreqMax) && freq_q >= -18'(FreqMax))
        else $error("rx_cdr rule 3: freq %0d", freq_q);
      Rule4_edge_offset: assert (edge_code_o == code_q + 6'(EdgeOffsetCodes))
        else $error("rx_cdr rule 4");
    end
  end
`endif

endmodule
