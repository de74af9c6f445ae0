// rx_prbs_check: PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker on the 16-bit word,
// self-synchronising, with a saturating error counter and a lock flag.
//   b[n] = b[n-7] ^ b[n-6]     PRBS7 (the far end's sequence, benches/lib/prbs.py)
//   b[n] = b[n-31] ^ b[n-28]   PRBS31
// The reference history holds the last 31 bits, hist[0] the latest. Hunting (not locked), each
// bit is predicted from the received bits and the received bit is shifted in (the checker seeds
// itself from the stream); after LockWords consecutive words with no mismatch it locks. Locked,
// the history runs free on its own predictions, so each wrong received bit counts once. A word
// with LoseErrors or more mismatches drops the lock (the hunt starts again); clear_i zeroes the
// counter, and a change of sel_i restarts the hunt. Errors are counted only while locked.
module rx_prbs_check (
  input  logic        clk_i,    // 125 MHz
  input  logic        rst_ni,
  input  logic        sel_i,    // 0: PRBS7, 1: PRBS31
  input  logic        clear_i,  // a pulse: zero the error counter
  input  logic [15:0] data_i,   // bit 0 the earliest
  input  logic        valid_i,
  output logic [15:0] errors_o, // saturates at 65535
  output logic        locked_o
);

  localparam int unsigned LockWords = 4;
  localparam int unsigned LoseErrors = 8;
  localparam logic [15:0] ErrorsMax = '1;

  logic [30:0] hist_q, hist_d;
  logic [15:0] mismatch;
  logic [4:0]  n_mismatch;
  logic        locked_q, locked_d, sel_q;
  logic [2:0]  clean_q, clean_d;
  logic [15:0] errors_q, errors_d;

  // Sixteen bits in order, earliest first, each predicted from the history before it:
  // returns {history after the word, mismatches}.
  function automatic logic [46:0] check16(input logic [30:0] hist, input logic [15:0] bits,
                                          input logic prbs31, input logic run_free);
    logic [30:0] h;
    logic [15:0] miss;
    logic        p;
    h = hist;
    for (int i = 0; i < 16; i++) begin
      p       = prbs31 ? (h[30] ^ h[27]) : (h[6] ^ h[5]);
      miss[i] = p ^ bits[i];
      h       = {h[29:0], run_free ? p : bits[i]};
    end
    return {h, miss};
  endfunction

  assign {hist_d, mismatch} = check16(hist_q, data_i, sel_i, locked_q);

  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [4:0] n;
    n = '0;
    for (int i = 0; i < 16; i++) n = n + 5'(bits[i]);
    return n;
  endfunction

  assign n_mismatch = count16(mismatch);

  always_comb begin
    locked_d = locked_q;
    clean_d  = clean_q;
    errors_d = errors_q;
    if (locked_q) begin
      if ({11'd0, n_mismatch} > ErrorsMax - errors_q) errors_d = ErrorsMax;
      else                                          errors_d = errors_q + {11'd0, n_mismatch};
      if (n_mismatch >= 5'(LoseErrors)) begin
        locked_d = 1'b0;
        clean_d  = '0;
      end
    end else if (n_mismatch == '0) begin
      if (clean_q == 3'(LockWords - 1)) locked_d = 1'b1;
      else                              clean_d  = clean_q + 3'd1;
    end else begin
      clean_d = '0;
    end
    if (clear_i) errors_d = '0;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q   <= '0;
      locked_q <= 1'b0;
      clean_q  <= '0;
      errors_q <= '0;
      sel_q    <= 1'b0;
    end else begin
      sel_q <= sel_i;
      if (sel_i != sel_q) begin
        locked_q <= 1'b0;  // a new sequence: hunt again
        clean_q  <= '0;
        errors_q <= '0;
      end else if (valid_i) begin
        hist_q   <= hist_d;
        locked_q <= locked_d;
        clean_q  <= clean_d;
        errors_q <= errors_d;
      end else if (clear_i) begin
        errors_q <= '0;
      end
    end
  end

  assign errors_o = errors_q;
  assign locked_o = locked_q;

`ifndef SYNTHESIS
  // Rules of the checker, checked in simulation:
  // Rule #1: the counter never decreases except by clear_i or a change of sel_i (it saturates).
  // Rule #2: no error is counted while hunting.
  logic        chk_q, clear_last_q, sel_change_q, locked_last_q;
  logic [15:0] errors_last_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q         <= 1'b0;
      clear_last_q  <= 1'b0;
      sel_change_q  <= 1'b0;
      locked_last_q <= 1'b0;
      errors_last_q <= '0;
    end else begin
      chk_q         <= 1'b1;
      clear_last_q  <= clear_i;
      sel_change_q  <= (sel_i != sel_q);
      locked_last_q <= locked_q;
      errors_last_q <= errors_q;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q && !clear_last_q && !sel_change_q) begin
      Rule1_monotonic: assert (errors_q >= errors_last_q) else $error("rx_prbs_check rule 1");
      Rule2_hunt_counts_none: assert (locked_last_q || errors_q == errors_last_q)
        else $error("rx_prbs_check rule 2");
    end
  end
`endif

endmodule
