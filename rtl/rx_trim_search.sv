// rx_trim_search: the trim search of one sampler (docs/contracts.md, "The trim search"), one
// instance a sampler inside rx_offset_cal. The far end is at electrical idle while it runs.
//   1. start: the code goes to the mid code (2^(Width-1): 16 of sa_dac5, 64 of sa_dac7).
//   2. a step: SettleCycles 125 MHz cycles for the DAC (and the 3-cycle path through the slice
//      and the gearbox) to settle, then the next word's 8 decisions of this sampler.
//   3. 5 or more ones of 8: the threshold lies below the sampler's zero, step the code up by
//      one; else down by one. A step never goes past code 0 or the top code.
//   4. the search ends with the first step whose direction is the reverse of the first step's;
//      the code reached then is the result.
//   5. time-out: after MaxSteps steps with no reversal it stops, timeout_o is set, and the code
//      stays where it stood.
// Timing at 125 MHz: during the settling, the step's two possible codes (one up, one down,
// each held at the ends of the range), whether this step is the first or the MaxSteps-th, and
// whether a step up or a step down would reverse the first, end the search, or end it by the
// time-out are registered (code_up_q, code_dn_q, first_q, last_q, rev_up_q, rev_dn_q,
// end_up_q, end_dn_q, to_up_q, to_dn_q), so the cycle that takes the word holds only the
// majority of its 8 decisions (written as two nibbles' thermometer codes) and selects. No
// latency is added: a step is still SettleCycles cycles and one word (9 cycles).
// The step counter is as wide as MaxSteps needs (StepBits: 6 bits for 40, 8 for 160).
module rx_trim_search #(
  parameter int unsigned Width = 5,          // DAC bits
  parameter int unsigned MaxSteps = 40,      // steps before the time-out
  parameter int unsigned SettleCycles = 8    // 125 MHz cycles of settling a step
) (
  input  logic             clk_i,    // 125 MHz
  input  logic             rst_ni,
  input  logic             start_i,  // a pulse: (re)start the search
  input  logic [7:0]       bits_i,   // this sampler's 8 decisions of the current word
  input  logic             valid_i,
  output logic [Width-1:0] code_o,
  output logic             busy_o,
  output logic             done_o,    // the search ended, by a reversal or a time-out
  output logic             timeout_o  // it ended by the time-out
);

  localparam logic [Width-1:0] MidCode = 1 << (Width - 1);
  localparam logic [Width-1:0] TopCode = '1;
  localparam int unsigned MajorityOnes = 5;
  localparam int unsigned StepBits = $clog2(MaxSteps + 1);

  typedef enum logic [1:0] {Idle, Settle, Decide} state_e;

  state_e           state_q, state_d;
  logic [Width-1:0] code_q, code_d;
  logic [StepBits-1:0] steps_q, steps_d;  // steps made (up to MaxSteps)
  logic [3:0]       settle_q, settle_d;
  logic             first_up_q, first_up_d;
  logic             done_q, done_d, timeout_q, timeout_d;
  logic [Width-1:0] code_up_q, code_dn_q;  // this step's code if up, if down
  logic             first_q, last_q;        // this step is the first, the MaxSteps-th
  logic             rev_up_q, rev_dn_q;      // a step up, a step down would be a reversal
  logic             end_up_q, end_dn_q;      // a step up, a step down would end the search
  logic             to_up_q, to_dn_q;        // it would end it by the time-out
  logic             up;

  // At least MajorityOnes (5) ones of 8: from each nibble's thermometer code t[k] = (ones >=
  // k + 1), the pairs whose counts add up to 5 (1 + 4, 2 + 3, 3 + 2, 4 + 1).
  function automatic logic [3:0] therm4(input logic [3:0] b);
    logic [3:0] t;
    t[0] = |b;
    t[1] = (b[0] & (b[1] | b[2] | b[3])) | (b[1] & (b[2] | b[3])) | (b[2] & b[3]);
    t[2] = (b[0] & b[1] & (b[2] | b[3])) | (b[2] & b[3] & (b[0] | b[1]));
    t[3] = &b;
    return t;
  endfunction

  logic [3:0] t_lo, t_hi;
  assign t_lo = therm4(bits_i[3:0]);
  assign t_hi = therm4(bits_i[7:4]);
  assign up   = (t_lo[0] & t_hi[3]) | (t_lo[1] & t_hi[2]) | (t_lo[2] & t_hi[1]) | (t_lo[3] & t_hi[0]);

  always_comb begin
    state_d    = state_q;
    code_d     = code_q;
    steps_d    = steps_q;
    settle_d   = settle_q;
    first_up_d = first_up_q;
    done_d     = done_q;
    timeout_d  = timeout_q;
    if (start_i) begin
      state_d   = Settle;
      code_d    = MidCode;
      steps_d   = '0;
      settle_d  = '0;
      done_d    = 1'b0;
      timeout_d = 1'b0;
    end else begin
      case (state_q)
        Idle: ;
        Settle: begin
          if (settle_q == 4'(SettleCycles - 1)) state_d = Decide;
          else                                  settle_d = settle_q + 4'd1;
        end
        Decide: begin
          if (valid_i) begin
            // The step: up or down by one, never past 0 or the top code.
            code_d   = up ? code_up_q : code_dn_q;
            steps_d  = steps_q + 1'b1;
            settle_d = '0;
            if (first_q) first_up_d = up;
            // The search ends at the first reversal (its code is the result) or after MaxSteps
            // steps with none (a time-out). A search starts with done and timeout clear.
            done_d    = up ? end_up_q : end_dn_q;
            timeout_d = up ? to_up_q : to_dn_q;
            if (up ? end_up_q : end_dn_q) state_d = Idle;
            else                          state_d = Settle;
          end
        end
        default: state_d = Idle;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q    <= Idle;
      code_q     <= MidCode;
      steps_q    <= '0;
      settle_q   <= '0;
      first_up_q <= 1'b0;
      done_q     <= 1'b0;
      timeout_q  <= 1'b0;
      code_up_q  <= MidCode;
      code_dn_q  <= MidCode;
      first_q    <= 1'b1;
      last_q     <= 1'b0;
      rev_up_q   <= 1'b0;
      rev_dn_q   <= 1'b0;
      end_up_q   <= 1'b0;
      end_dn_q   <= 1'b0;
      to_up_q    <= 1'b0;
      to_dn_q    <= 1'b0;
    end else begin
      state_q    <= state_d;
      code_q     <= code_d;
      steps_q    <= steps_d;
      settle_q   <= settle_d;
      first_up_q <= first_up_d;
      done_q     <= done_d;
      timeout_q  <= timeout_d;
      // Ahead of the word: a step follows at least SettleCycles cycles after the code and the
      // count last moved, so these are current in Decide (rule 4).
      code_up_q  <= (code_q != TopCode) ? code_q + 1'b1 : code_q;
      code_dn_q  <= (code_q != '0) ? code_q - 1'b1 : code_q;
      first_q    <= (steps_q == '0);
      last_q     <= (steps_q == StepBits'(MaxSteps - 1));
      rev_up_q   <= (steps_q != '0) && !first_up_q;
      rev_dn_q   <= (steps_q != '0) && first_up_q;
      end_up_q   <= ((steps_q != '0) && !first_up_q) || (steps_q == StepBits'(MaxSteps - 1));
      end_dn_q   <= ((steps_q != '0) && first_up_q) || (steps_q == StepBits'(MaxSteps - 1));
      to_up_q    <= !((steps_q != '0) && !first_up_q) && (steps_q == StepBits'(MaxSteps - 1));
      to_dn_q    <= !((steps_q != '0) && first_up_q) && (steps_q == StepBits'(MaxSteps - 1));
    end
  end

  assign code_o    = code_q;
  assign busy_o    = (state_q != Idle);
  assign done_o    = done_q;
  assign timeout_o = timeout_q;

`ifndef SYNTHESIS
  // Rules of the search, checked in simulation:
  // Rule #1: the code moves by at most one step a cycle, and only in Decide (or to the mid code
  //          at a start).
  // Rule #2: no search makes more than MaxSteps steps.
  // Rule #3: a time-out is also an end (timeout implies done).
  // Rule #4: in Decide the registered step codes and flags are those of the code and count
  //          now, and the vote is the majority of the word (a plain count here).
  logic             chk_q;
  logic [Width-1:0] code_last_q;
  state_e           state_last_q;
  logic             start_last_q;
  int unsigned      ones;
  always_comb begin
    ones = 0;
    for (int i = 0; i < 8; i++) ones += 32'(bits_i[i]);
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q        <= 1'b0;
      code_last_q  <= MidCode;
      state_last_q <= Idle;
      start_last_q <= 1'b0;
    end else begin
      chk_q        <= 1'b1;
      code_last_q  <= code_q;
      state_last_q <= state_q;
      start_last_q <= start_i;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_one_step: assert (start_last_q || code_q == code_last_q ||
                              (state_last_q == Decide &&
                               (code_q == code_last_q + 1'b1 || code_q == code_last_q - 1'b1)))
        else $error("rx_trim_search rule 1: code %0d -> %0d", code_last_q, code_q);
      Rule2_max_steps: assert (32'(steps_q) <= MaxSteps) else $error("rx_trim_search rule 2");
      Rule3_timeout_is_done: assert (!timeout_q || done_q) else $error("rx_trim_search rule 3");
      if (state_q == Decide) begin
        Rule4_ahead: assert (code_up_q == ((code_q != TopCode) ? code_q + 1'b1 : code_q) &&
                             code_dn_q == ((code_q != '0) ? code_q - 1'b1 : code_q) &&
                             first_q == (steps_q == '0) &&
                             last_q == (32'(steps_q) == MaxSteps - 1) &&
                             rev_up_q == (steps_q != '0 && !first_up_q) &&
                             rev_dn_q == (steps_q != '0 && first_up_q) &&
                             end_up_q == (rev_up_q || last_q) && end_dn_q == (rev_dn_q || last_q) &&
                             to_up_q == (!rev_up_q && last_q) && to_dn_q == (!rev_dn_q && last_q) &&
                             !done_q && !timeout_q &&
                             up == (ones >= MajorityOnes))
          else $error("rx_trim_search rule 4");
      end
    end
  end
`endif

endmodule
