// rx_mon_align: the check that the monitor's nibble lines up with D0's.
//
// rx_slice's header: released with PIM = PID, the monitor's divider starts at the data phase,
// where MQk = D0Qk, and rx_gearbox puts MQk of a CK250 period at mon_o[j] beside D0Qk at
// data_o[2j]. A monitor divider that counts one CKM period late or early (a release missed by
// a clock edge) gives instead the monitor's sample one clock period (2 UI) away: mon_o[j] is
// then the sample of data_o[2j - 2] or of data_o[2j + 2]. Nothing else shows it: the scan's map
// is 2 UI off, with a clean-looking eye. So, whenever the monitor sits at phase offset 0 and
// its DAC at the trimmed zero (calibration done, the scan idle: mon_ph_i = 0, tm_i =
// mon_zero_i) and the CDR is locked (both samplers at the eye's centre, where they agree but
// for noise), this block compares each monitor bit with three D0 bits: its own (data[2j]), the
// one before (data[2j - 2], a monitor a period late) and the one after (data[2j + 2], a period
// early), over windows of WindowWords words (128 monitor bits), after SettleCycles of those
// conditions (the monitor's walk to offset 0, at most 32 codes, and the 3-cycle path through
// the slice and the gearbox).
//
// A window counts the mismatches against each of the three (m0, late, early) and the D0
// transitions (data[2j] != data[2j - 2], across the words), which are the mismatches that a
// monitor one period late gives against its own D0 bit (exactly) and one a period early within
// one. So:
//   - a window with fewer than MinTransitions (32) transitions decides nothing and is skipped
//     (a dead link, a long run: the monitor could agree with D0 either way);
//   - a window agrees when m0 is at most AgreeMax (4); it is slipped when m0 is at least
//     DisagreeMin (16) and the monitor agrees with D0 a period late or early (late or early
//     at most AgreeMax); else it is undecided and breaks both runs (random decisions, as at
//     electrical idle, agree with none of the three);
//   - DecideWindows (4) agreeing windows in a row set aligned_o (and clear misaligned_o),
//     four slipped in a row set misaligned_o (and clear aligned_o).
// Why these counts separate a 2-UI slip from noise: a slipped monitor's m0 is at least its
// window's transitions less one, 31 or more against DisagreeMin 16, while it agrees with the
// shifted D0 as an aligned one agrees with D0; the two candidates differ from D0 in those 31
// or more bits, so at most one of the three can agree. On PRBS7 a sequence XOR its own shift is
// another shift of it (64 ones a period of 127), so a window of 128 D0 bits holds about 64
// transitions and a slipped monitor about 64 mismatches (PRBS31 about half as well). A monitor
// at the eye's centre disagrees with its own bit only by noise: the logic bench's model (about
// 1.4 mV rms against an eye some 300 mV tall) gives none; AgreeMax 4 allows 3 % of the bits.
// A slip of two or more periods agrees with none of the three and is not flagged.
//
// It re-arms, both flags cleared and the runs restarted, at reset and at each calibration
// start that rx_scan passes on (rearm_i; one refused during a scan re-arms nothing): the
// divider's alignment is set when RSTB (the logic's reset) rises and moves at no other time,
// while a calibration replaces the trimmed zero that the check reads at.
// Between verdicts it keeps checking, so a later slip is flagged too; undecided windows leave a
// verdict standing.
//
// Pipeline (for timing at 125 MHz; each stage a register): a word is held until the next one
// brings the D0 bit after its last (w_*_q), then its four mismatch vectors, their popcounts,
// the window's sums, the verdict. A flag rises 5 cycles after the fourth window's last word:
// from the conditions' first cycle, 1 + SettleCycles + 4 x 16 words + 5 = 110 cycles (0.88 us)
// with a word every cycle.
module rx_mon_align (
  input  logic              clk_i,        // 125 MHz
  input  logic              rst_ni,
  input  logic              rearm_i,      // a pulse: clear the flags, start again (the calibration's start)
  input  logic              cal_done_i,   // the calibration has ended: a trimmed zero exists
  input  logic              cdr_locked_i,
  input  logic              scan_busy_i,
  input  logic signed [5:0] mon_ph_i,     // the monitor's phase offset (rx_scan)
  input  logic [6:0]        tm_i,         // the monitor's DAC code as driven
  input  logic [6:0]        mon_zero_i,   // its trimmed zero
  input  logic [15:0]       data_i,       // rx_gearbox's word
  input  logic [7:0]        mon_i,
  input  logic              valid_i,
  output logic              aligned_o,    // the monitor's nibble found in line with D0's
  output logic              misaligned_o  // found off it by a period
);

  localparam int unsigned SettleCycles = 40;
  localparam int unsigned WindowWords = 16;
  localparam int unsigned MinTransitions = 32;
  localparam int unsigned AgreeMax = 4;
  localparam int unsigned DisagreeMin = 16;
  localparam int unsigned DecideWindows = 4;

  logic [7:0] d0;
  always_comb begin
    for (int j = 0; j < 8; j++) d0[j] = data_i[2*j];
  end

  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + 4'(bits[i]);
    return n;
  endfunction

  // ---- the conditions, and their settling ----
  logic       ready_q, counting;
  logic [5:0] settle_q;
  assign counting = ready_q && (settle_q == 6'(SettleCycles));

  // ---- the word held for the D0 bit after it ----
  logic [7:0] w_d0_q, w_mon_q;  // the held word's D0 bits and monitor bits
  logic       w_before_q;       // the D0 bit before the held word
  logic       w_take_q;         // the held word was taken while counting

  // ---- stage 1: its mismatches against the three candidates, and its transitions ----
  logic [7:0] m0_1_q, late_1_q, early_1_q, trans_1_q;
  logic       take1_q;
  logic [7:0] late_ref, early_ref;
  assign late_ref  = {w_d0_q[6:0], w_before_q};  // data[2j - 2]
  assign early_ref = {d0[0], w_d0_q[7:1]};       // data[2j + 2]

  // ---- stage 2: their popcounts ----
  logic [3:0] m0_w_q, late_w_q, early_w_q, trans_w_q;
  logic       add_q;

  // ---- stage 3: the window's sums; stage 4: the verdicts ----
  logic [3:0] words_q;
  logic [7:0] m0_q, late_q, early_q, trans_q;
  logic [7:0] m0_end, late_end, early_end, trans_end;
  logic [7:0] m0_end_q, late_end_q, early_end_q, trans_end_q;
  logic       end_q, window_end, agree, slipped;
  logic [1:0] agree_run_q, slip_run_q;
  logic       aligned_q, misaligned_q;

  assign m0_end     = m0_q + 8'(m0_w_q);
  assign late_end   = late_q + 8'(late_w_q);
  assign early_end  = early_q + 8'(early_w_q);
  assign trans_end  = trans_q + 8'(trans_w_q);
  assign window_end = counting && add_q && (words_q == 4'(WindowWords - 1));
  assign agree      = (m0_end_q <= 8'(AgreeMax));
  assign slipped    = (m0_end_q >= 8'(DisagreeMin)) &&
                      ((late_end_q <= 8'(AgreeMax)) || (early_end_q <= 8'(AgreeMax)));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ready_q     <= 1'b0;
      settle_q    <= '0;
      w_d0_q      <= '0;
      w_mon_q     <= '0;
      w_before_q  <= 1'b0;
      w_take_q    <= 1'b0;
      m0_1_q      <= '0;
      late_1_q    <= '0;
      early_1_q   <= '0;
      trans_1_q   <= '0;
      take1_q     <= 1'b0;
      m0_w_q      <= '0;
      late_w_q    <= '0;
      early_w_q   <= '0;
      trans_w_q   <= '0;
      add_q       <= 1'b0;
      words_q     <= '0;
      m0_q        <= '0;
      late_q      <= '0;
      early_q     <= '0;
      trans_q     <= '0;
      m0_end_q    <= '0;
      late_end_q  <= '0;
      early_end_q <= '0;
      trans_end_q <= '0;
      end_q       <= 1'b0;
      agree_run_q <= '0;
      slip_run_q  <= '0;
      aligned_q   <= 1'b0;
      misaligned_q <= 1'b0;
    end else begin
      ready_q <= cal_done_i && cdr_locked_i && !scan_busy_i && (mon_ph_i == '0) &&
                 (tm_i == mon_zero_i) && !rearm_i;
      if (!ready_q)       settle_q <= '0;
      else if (!counting) settle_q <= settle_q + 6'd1;
      // the held word, and stage 1 as the next word comes
      if (valid_i) begin
        w_d0_q     <= d0;
        w_mon_q    <= mon_i;
        w_before_q <= w_d0_q[7];
        w_take_q   <= counting;
      end
      m0_1_q    <= w_mon_q ^ w_d0_q;
      late_1_q  <= w_mon_q ^ late_ref;
      early_1_q <= w_mon_q ^ early_ref;
      trans_1_q <= w_d0_q ^ late_ref;
      take1_q   <= valid_i && w_take_q && counting;
      // stage 2
      m0_w_q    <= count8(m0_1_q);
      late_w_q  <= count8(late_1_q);
      early_w_q <= count8(early_1_q);
      trans_w_q <= count8(trans_1_q);
      add_q     <= take1_q;
      // stage 3: a window is only summed under the conditions throughout
      if (!counting) begin
        words_q <= '0;
        m0_q    <= '0;
        late_q  <= '0;
        early_q <= '0;
        trans_q <= '0;
      end else if (add_q) begin
        words_q <= window_end ? 4'd0 : words_q + 4'd1;
        m0_q    <= window_end ? 8'd0 : m0_end;
        late_q  <= window_end ? 8'd0 : late_end;
        early_q <= window_end ? 8'd0 : early_end;
        trans_q <= window_end ? 8'd0 : trans_end;
      end
      end_q       <= window_end && !rearm_i;
      m0_end_q    <= m0_end;
      late_end_q  <= late_end;
      early_end_q <= early_end;
      trans_end_q <= trans_end;
      // stage 4
      if (rearm_i) begin
        agree_run_q  <= '0;
        slip_run_q   <= '0;
        aligned_q    <= 1'b0;
        misaligned_q <= 1'b0;
      end else if (end_q && trans_end_q >= 8'(MinTransitions)) begin
        if (agree) begin
          slip_run_q <= '0;
          if (agree_run_q == 2'(DecideWindows - 1)) begin
            aligned_q    <= 1'b1;
            misaligned_q <= 1'b0;
          end else begin
            agree_run_q <= agree_run_q + 2'd1;
          end
        end else if (slipped) begin
          agree_run_q <= '0;
          if (slip_run_q == 2'(DecideWindows - 1)) begin
            misaligned_q <= 1'b1;
            aligned_q    <= 1'b0;
          end else begin
            slip_run_q <= slip_run_q + 2'd1;
          end
        end else begin  // undecided: neither run goes on
          agree_run_q <= '0;
          slip_run_q  <= '0;
        end
      end
    end
  end

  assign aligned_o    = aligned_q;
  assign misaligned_o = misaligned_q;

`ifndef SYNTHESIS
  // Rules of the alignment check, checked in simulation:
  // Rule #1: aligned and misaligned never hold together.
  // Rule #2: a flag rises only at the end of a window with enough transitions (it falls only at
  //          a re-arm or at the other verdict).
  // Rule #3: a window's sums are those of its words, counted here bit by bit as each word meets
  //          the D0 bit after it, so the pipeline loses no word and counts none twice.
  logic        chk_q, end_last_q, decisive_last_q;
  logic        aligned_last_q, misaligned_last_q;
  int unsigned ref_q [4], ref_end_q [4], ref_words_q;
  int unsigned ref_now [4];
  logic        next_d0;  // the D0 bit after the held word: the new word's first
  assign next_d0 = data_i[0];
  // Bit by bit: kind 0 the monitor against its own D0 bit, 1 the one before, 2 the one after,
  // 3 the D0 bits against the one before.
  function automatic int unsigned ref_count(input logic [7:0] mon, input logic [7:0] w,
                                            input logic prev_bit, input logic next_bit, input int kind);
    int unsigned n;
    logic        a, b;
    n = 0;
    for (int j = 0; j < 8; j++) begin
      a = (kind == 3) ? w[j] : mon[j];
      if (kind == 0)                   b = w[j];
      else if (kind == 1 || kind == 3) b = (j == 0) ? prev_bit : w[j-1];
      else                             b = (j == 7) ? next_bit : w[j+1];
      n += 32'(a != b);
    end
    return n;
  endfunction
  always_comb begin
    for (int k = 0; k < 4; k++) ref_now[k] = ref_q[k] + ref_count(w_mon_q, w_d0_q, w_before_q, next_d0, k);
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q             <= 1'b0;
      end_last_q        <= 1'b0;
      decisive_last_q   <= 1'b0;
      aligned_last_q    <= 1'b0;
      misaligned_last_q <= 1'b0;
      for (int k = 0; k < 4; k++) begin
        ref_q[k]     <= 0;
        ref_end_q[k] <= 0;
      end
      ref_words_q       <= 0;
    end else begin
      chk_q             <= 1'b1;
      end_last_q        <= end_q;
      decisive_last_q   <= end_q && trans_end_q >= 8'(MinTransitions);
      aligned_last_q    <= aligned_q;
      misaligned_last_q <= misaligned_q;
      if (!counting) begin
        for (int k = 0; k < 4; k++) ref_q[k] <= 0;
        ref_words_q <= 0;
      end else if (valid_i && w_take_q) begin
        if (ref_words_q == WindowWords - 1) begin
          for (int k = 0; k < 4; k++) begin
            ref_end_q[k] <= ref_now[k];
            ref_q[k]     <= 0;
          end
          ref_words_q <= 0;
        end else begin
          for (int k = 0; k < 4; k++) ref_q[k] <= ref_now[k];
          ref_words_q <= ref_words_q + 1;
        end
      end
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_one_verdict: assert (!(aligned_q && misaligned_q)) else $error("rx_mon_align rule 1");
      Rule2_at_window: assert (!(aligned_q && !aligned_last_q) && !(misaligned_q && !misaligned_last_q) ||
                               (end_last_q && decisive_last_q))
        else $error("rx_mon_align rule 2: a flag rose outside a decisive window's end");
      if (window_end) begin
        Rule3_sums: assert (32'(m0_end) == ref_end_q[0] && 32'(late_end) == ref_end_q[1] &&
                            32'(early_end) == ref_end_q[2] && 32'(trans_end) == ref_end_q[3])
          else $error("rx_mon_align rule 3: window sums %0d %0d %0d %0d, bit by bit %0d %0d %0d %0d",
                      m0_end, late_end, early_end, trans_end, ref_end_q[0], ref_end_q[1], ref_end_q[2],
                      ref_end_q[3]);
      end
    end
  end
`endif

endmodule
