// rx_prbs_check: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker on the 16-bit word,
// self-synchronising, with a saturating error counter and a lock flag.
//   b[n] = b[n-7] ^ b[n-6]     PRBS7 (the far end's sequence, benches/lib/prbs.py)
//   b[n] = b[n-31] ^ b[n-28]   PRBS31
// invert_i (CTRL[5]) inverts the received bits before they are checked: a link whose pair is
// swapped (P and N) sends the sequence inverted, which fails either recurrence at every bit
// (1 ^ 1 = 0 predicts a 0 where the inverted bit is 1) and never locks until the bit is set.
// The reference history holds the last 31 bits, hist[0] the latest. Hunting (not locked), each
// bit is predicted from the received bits and the received bit is shifted in (the checker seeds
// itself from the stream); after LockWords consecutive clean words it locks. A word is clean
// when none of its bits mismatches and the history after it holds a one: an all-zero stream
// satisfies both recurrences (zero predicts zero) and must never lock, and LockWords words (64
// bits) are more than the history (31), so the ones of an earlier stream cannot carry a lock
// into a dead one. Locked, the history runs free on its own predictions, so each wrong received
// bit counts once, and it is never all zero (rule 3). The lock drops on a word with LoseErrors
// or more mismatches, or on ZeroRun consecutive received zeros (neither sequence holds a run of
// more than 30 zeros: 6 in PRBS7, 30 in PRBS31), and the hunt starts again. clear_i zeroes the
// counter; a change of sel_i or invert_i restarts the hunt and zeroes it.
//
// Pipeline (for timing at 125 MHz), a word w taken in cycle t:
//   t      its mismatches against the history, registered (miss_q), the history updated, and
//          the zeros at its start and end (the zero run) registered;
//   t + 1  the clean test and the hunt's count from miss_q: on the LockWords-th clean word the
//          checker locks (locked_q from t + 2), on probation: word w + 1, checked in this cycle
//          still hunting, must be clean too (its history then holds its bits as predicted),
//          else the lock is withdrawn at t + 2 and the word checked free-running in that cycle
//          is not counted; so a lock takes LockWords + 1 clean words, and the mode of a word's
//          check is a flop's (locked_q); the popcounts of w's two bytes of mismatches
//          registered (n_lo_q, n_hi_q), the zero run judged (long_q);
//   t + 2  their sum registered (n_miss_q); the lock drops on a sum of LoseErrors or more in
//          a word checked while locked, or on a long zero run;
//   t + 3  the counter adds the sum.
// So the counter lags the word by three 125 MHz cycles (24 ns), and a word that drops the lock
// is followed by two more checked free-running and counted (their mismatches are real errors
// against the locked history) before the hunt starts. The counter is a 6-bit low part and a
// 10-bit high part: a carry out of the low part's adder moves the high part to its value + 1,
// registered the cycle before (high_inc_q), and a carry out of a high part at its top
// saturates the counter at 65535. A word adds at most 16, so after a carry the low part holds at
// most 15 and the next carry is at least 3 words away: high_inc_q is never stale at a carry
// (rule 5).
module rx_prbs_check (
  input  logic        clk_i,    // 125 MHz
  input  logic        rst_ni,
  input  logic        sel_i,    // 0: PRBS7, 1: PRBS31
  input  logic        invert_i, // 1: the received bits are inverted before the check
  input  logic        clear_i,  // a pulse: zero the error counter
  input  logic [15:0] data_i,   // bit 0 the earliest
  input  logic        valid_i,
  output logic [15:0] errors_o, // saturates at 65535
  output logic        locked_o
);

  localparam int unsigned LockWords = 4;
  localparam int unsigned LoseErrors = 8;
  localparam int unsigned ZeroRun = 31;  // consecutive zeros that drop the lock
  localparam int unsigned LowBits = 6;   // the counter's low part

  logic [30:0] hist_q, hist_d;
  logic [15:0] bits, mismatch;
  logic        locked_q, lock_take, sel_q, invert_q, restart;
  logic        probation_q;  // the lock was taken a cycle ago: the word in stage 2 must be clean
  logic        cancel_q;     // the lock was withdrawn a cycle ago: the word in stage 2 is not counted
  logic [1:0]  clean_q;

  assign bits    = data_i ^ {16{invert_i}};
  assign restart = (sel_i != sel_q) || (invert_i != invert_q);

  // Sixteen bits in order, earliest first, each predicted from the history before it:
  // returns {history after the word, mismatches}. Called with constant prbs31 and run_free,
  // so each of the four is a shallow network of its own, selected after.
  function automatic logic [46:0] check16(input logic [30:0] hist, input logic [15:0] word,
                                          input logic prbs31, input logic run_free);
    logic [30:0] h;
    logic [15:0] miss;
    logic        p;
    h = hist;
    for (int i = 0; i < 16; i++) begin
      p       = prbs31 ? (h[30] ^ h[27]) : (h[6] ^ h[5]);
      miss[i] = p ^ word[i];
      h       = {h[29:0], run_free ? p : word[i]};
    end
    return {h, miss};
  endfunction

  logic [46:0] hunt7, hunt31, free7, free31;
  assign hunt7  = check16(hist_q, bits, 1'b0, 1'b0);
  assign hunt31 = check16(hist_q, bits, 1'b1, 1'b0);
  assign free7  = check16(hist_q, bits, 1'b0, 1'b1);
  assign free31 = check16(hist_q, bits, 1'b1, 1'b1);
  assign {hist_d, mismatch} = locked_q ? (sel_i ? free31 : free7) : (sel_i ? hunt31 : hunt7);

  function automatic logic [3:0] count8(input logic [7:0] b);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + 4'(b[i]);
    return n;
  endfunction

  // The zeros at the start of the word (before its first one) and at its end (after its last
  // one); a word of zeros is flagged apart.
  function automatic logic [3:0] lead_zeros(input logic [15:0] b);
    logic [3:0] n;
    n = 4'd15;
    for (int i = 15; i >= 0; i--) if (b[i]) n = 4'(i);
    return n;
  endfunction

  function automatic logic [3:0] trail_zeros(input logic [15:0] b);
    logic [3:0] n;
    n = 4'd15;
    for (int i = 0; i < 16; i++) if (b[i]) n = 4'(15 - i);
    return n;
  endfunction

  // ---- stage 1 registers: the word's mismatches and zeros ----
  logic        v1_q;        // a word is in stage 2
  logic        locked1_q;   // it was checked free-running (locked)
  logic [15:0] miss_q;
  logic        has_one_q;   // the history after it holds a one (as the hunt shifts it)
  logic        zero1_q;     // it is all zero
  logic [3:0]  lead_q, trail_q;

  // ---- stage 2: the clean test and the hunt; the popcount and the zero run ----
  logic        clean;
  logic [4:0]  run_q;       // received zeros since the last one, saturating at ZeroRun
  logic [5:0]  run_lead;
  logic        long_run;
  assign clean      = (miss_q == '0) && has_one_q;
  assign lock_take  = v1_q && !locked1_q && !locked_q && clean && (clean_q == 2'(LockWords - 1));
  // A run of ZeroRun zeros within 16 bits takes in the run before the word (one that ended
  // before the word, lead 0, was judged with the word it ended in).
  assign run_lead   = 6'(run_q) + (zero1_q ? 6'd16 : 6'(lead_q));
  assign long_run   = v1_q && (zero1_q || lead_q != '0) && (run_lead >= 6'(ZeroRun));

  // ---- stage 2 registers ----
  logic [3:0]  n_lo_q, n_hi_q;  // the popcounts of its mismatches, bits 7:0 and 15:8
  logic        count2_q;    // it was checked while locked
  logic        long_q;      // it ended a run of ZeroRun zeros

  // ---- stage 3 ----
  logic [4:0]  n_sum;
  logic [4:0]  n_miss_q;    // the popcount of its mismatches
  logic        count_q;     // it was checked while locked: n_miss_q counts
  assign n_sum = 5'(n_lo_q) + 5'(n_hi_q);

  // ---- stage 3: the counter ----
  logic [LowBits-1:0]    low_q, low_sum;
  logic [15-LowBits:0]   high_q, high_inc_q;
  logic                  high_top_q, low_carry;
  assign {low_carry, low_sum} = {1'b0, low_q} + (LowBits + 1)'(n_miss_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q     <= '0;
      locked_q   <= 1'b0;
      probation_q <= 1'b0;
      cancel_q   <= 1'b0;
      clean_q    <= '0;
      sel_q      <= 1'b0;
      invert_q   <= 1'b0;
      v1_q       <= 1'b0;
      locked1_q  <= 1'b0;
      miss_q     <= '0;
      has_one_q  <= 1'b0;
      zero1_q    <= 1'b0;
      lead_q     <= '0;
      trail_q    <= '0;
      run_q      <= '0;
      n_lo_q     <= '0;
      n_hi_q     <= '0;
      count2_q   <= 1'b0;
      n_miss_q   <= '0;
      count_q    <= 1'b0;
      long_q     <= 1'b0;
      low_q      <= '0;
      high_q     <= '0;
      high_inc_q <= 10'd1;
      high_top_q <= 1'b0;
    end else begin
      sel_q    <= sel_i;
      invert_q <= invert_i;
      // stage 1
      v1_q      <= valid_i && !restart;
      locked1_q <= locked_q;
      miss_q    <= mismatch;
      has_one_q <= (hist_q[14:0] != '0) || (bits != '0);  // the hunt's history after the word
      zero1_q   <= (bits == '0);
      lead_q    <= lead_zeros(bits);
      trail_q   <= trail_zeros(bits);
      if (valid_i) hist_q <= hist_d;
      // stage 2
      n_lo_q   <= count8(miss_q[7:0]);
      n_hi_q   <= count8(miss_q[15:8]);
      count2_q <= v1_q && locked1_q && !restart && !cancel_q;
      long_q   <= long_run && !restart;
      // stage 3
      n_miss_q <= n_sum;
      count_q  <= count2_q && !restart;
      if (v1_q) run_q <= zero1_q ? ((run_lead > 6'(ZeroRun)) ? 5'(ZeroRun) : 5'(run_lead)) : 5'(trail_q);
      // the lock: taken and withdrawn in stage 2, dropped in stage 3
      probation_q <= 1'b0;
      cancel_q    <= 1'b0;
      if (restart) begin
        locked_q <= 1'b0;  // a new sequence or polarity: hunt again
        clean_q  <= '0;
      end else if ((count2_q && n_sum >= 5'(LoseErrors)) || long_q) begin
        locked_q <= 1'b0;
        clean_q  <= '0;
      end else if (probation_q && v1_q && !locked1_q && !clean) begin
        locked_q <= 1'b0;  // the word after the lock's last was not clean: withdrawn
        clean_q  <= '0;
        cancel_q <= 1'b1;
      end else if (lock_take) begin
        locked_q    <= 1'b1;
        probation_q <= 1'b1;
      end else if (v1_q && !locked1_q && !locked_q) begin
        clean_q <= clean ? clean_q + 2'd1 : 2'd0;
      end
      // stage 3: the counter, saturating on the high part's carry
      high_inc_q <= high_q + 10'd1;
      high_top_q <= (high_q == '1);
      if (restart || clear_i) begin
        low_q  <= '0;
        high_q <= '0;
      end else if (count_q && low_carry) begin
        if (high_top_q) begin
          low_q  <= '1;
          high_q <= '1;
        end else begin
          low_q  <= low_sum;
          high_q <= high_inc_q;
        end
      end else if (count_q) begin
        low_q <= low_sum;
      end
    end
  end

  assign errors_o = {high_q, low_q};
  assign locked_o = locked_q;

`ifndef SYNTHESIS
  // Rules of the checker, checked in simulation:
  // Rule #1: the counter never decreases except by clear_i or a restart (it saturates).
  // Rule #2: the counter moves only by a word checked while locked (and not withdrawn), four
  //          cycles after the word's own (its mismatches, their popcounts, their sum, the
  //          counter registered), and by as much as that word mismatched (found again here by a
  //          plain count), short of saturation.
  // Rule #3: a locked history is never all zero (PRBS7: its last 7 bits, the generator's state).
  // Rule #4: after a word in which the received bits (inverted if invert_i) reach ZeroRun
  //          consecutive zeros, counted bit by bit here, the checker is unlocked three cycles
  //          on (the word's stages 1 to 3).
  // Rule #5: at a carry of the low part, high_inc_q is the high part + 1.
  logic        chk_q;
  logic [3:0]  clear_last_q, restart_last_q;  // one to four cycles ago
  logic [3:0]  counted_q;   // a word checked while locked, one to four cycles ago
  logic [4:0]  miss_n1_q, miss_n2_q, miss_n3_q, miss_n4_q;  // its mismatches, 1 to 4 cycles ago
  int unsigned ones;
  logic [2:0]  long_last_q;
  logic [15:0] errors_last_q;
  int unsigned zeros_q, zeros;
  logic        long_seen;
  always_comb begin
    ones = 0;
    for (int i = 0; i < 16; i++) ones += 32'(mismatch[i]);
  end
  always_comb begin
    zeros     = zeros_q;
    long_seen = 1'b0;
    for (int i = 0; i < 16; i++) begin
      zeros = bits[i] ? 0 : ((zeros < ZeroRun) ? zeros + 1 : zeros);
      if (zeros >= ZeroRun) long_seen = 1'b1;
    end
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q          <= 1'b0;
      clear_last_q   <= '0;
      restart_last_q <= '0;
      counted_q      <= '0;
      miss_n1_q      <= '0;
      miss_n2_q      <= '0;
      miss_n3_q      <= '0;
      miss_n4_q      <= '0;
      long_last_q    <= '0;
      errors_last_q  <= '0;
      zeros_q        <= 0;
    end else begin
      chk_q          <= 1'b1;
      clear_last_q   <= {clear_last_q[2:0], clear_i};
      restart_last_q <= {restart_last_q[2:0], restart};
      counted_q      <= {counted_q[2:1], counted_q[0] && !cancel_q, valid_i && locked_q};
      miss_n1_q      <= 5'(ones);
      miss_n2_q      <= miss_n1_q;
      miss_n3_q      <= miss_n2_q;
      miss_n4_q      <= miss_n3_q;
      long_last_q    <= {long_last_q[1:0], valid_i && long_seen && !restart};
      errors_last_q  <= errors_o;
      if (valid_i) zeros_q <= zeros;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q && clear_last_q == '0 && restart_last_q == '0) begin
      Rule1_monotonic: assert (errors_o >= errors_last_q) else $error("rx_prbs_check rule 1");
      Rule2_locked_counts: assert (counted_q[3] ? (errors_o == 16'(errors_last_q + 16'(miss_n4_q)) ||
                                                   (errors_o == '1 && 17'(errors_last_q) + 17'(miss_n4_q) > 17'hffff))
                                                : errors_o == errors_last_q)
        else $error("rx_prbs_check rule 2: %0d -> %0d", errors_last_q, errors_o);
    end
    if (chk_q) begin
      Rule3_history: assert (!locked_q || (sel_q ? hist_q != '0 : hist_q[6:0] != '0))
        else $error("rx_prbs_check rule 3: locked on an all-zero history");
      Rule4_zero_run: assert (!long_last_q[2] || !locked_q || restart_last_q != '0)
        else $error("rx_prbs_check rule 4: locked after %0d consecutive zeros", ZeroRun);
      Rule5_high_inc: assert (!(count_q && low_carry) || high_inc_q == high_q + 10'd1)
        else $error("rx_prbs_check rule 5");
    end
  end
`endif

endmodule
