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

  typedef enum logic [1:0] {Idle, Settle, Decide} state_e;

  state_e           state_q, state_d;
  logic [Width-1:0] code_q, code_d;
  logic [7:0]       steps_q, steps_d;     // steps made (up to 160)
  logic [3:0]       settle_q, settle_d;
  logic             first_up_q, first_up_d;
  logic             done_q, done_d, timeout_q, timeout_d;
  logic [3:0]       ones;
  logic             up;

  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + 4'(bits[i]);
    return n;
  endfunction

  assign ones = count8(bits_i);
  assign up   = (ones >= 4'(MajorityOnes));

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
            if (up && code_q != TopCode)      code_d = code_q + 1'b1;
            else if (!up && code_q != '0)     code_d = code_q - 1'b1;
            steps_d  = steps_q + 8'd1;
            settle_d = '0;
            if (steps_q == '0) first_up_d = up;
            if (steps_q != '0 && up != first_up_q) begin
              state_d = Idle;  // the first reversal: its code is the result
              done_d  = 1'b1;
            end else if (steps_q == 8'(MaxSteps - 1)) begin
              state_d   = Idle;  // MaxSteps steps with no reversal
              done_d    = 1'b1;
              timeout_d = 1'b1;
            end else begin
              state_d = Settle;
            end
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
    end else begin
      state_q    <= state_d;
      code_q     <= code_d;
      steps_q    <= steps_d;
      settle_q   <= settle_d;
      first_up_q <= first_up_d;
      done_q     <= done_d;
      timeout_q  <= timeout_d;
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
  logic             chk_q;
  logic [Width-1:0] code_last_q;
  state_e           state_last_q;
  logic             start_last_q;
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
      Rule2_max_steps: assert (steps_q <= 8'(MaxSteps)) else $error("rx_trim_search rule 2");
      Rule3_timeout_is_done: assert (!timeout_q || done_q) else $error("rx_trim_search rule 3");
    end
  end
`endif

endmodule
