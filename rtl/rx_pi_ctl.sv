// rx_pi_ctl: one interpolator's code decoded into the 18 control bits that the pi takes
// (xschem/pi.sch), sent from flops so that all 18 change together on clk125's edge.
//
// Code c = 16 q + k (q = c[5:4] the quadrant, k = c[3:0] the position within it). Bit i of ctl_o:
//   ctl_o[j-1], j = 1..15   Tj = (K >= j), K = k xor (c[4] ? 15 : 0): unit j steered to the Y pair
//                           (the position counted from the other end in odd quadrants)
//   ctl_o[15]               T16 = c[4]: unit 16 steered to Y
//   ctl_o[16]               SELXN = not (c[5] xor c[4]): 0 puts CKIB on pair X
//   ctl_o[17]               SELYN = not c[5]: 0 puts CKQB on pair Y
// One code step moves one unit (one of T1..T16), in both directions and across 63 <-> 0; a step
// across a quadrant also flips the select of the pair that then carries no unit (two bits).
// benches/lib/pi_controls.py is the same decoding for the benches; tests/test_pi_controls.py holds
// the two equal over all 64 codes in Icarus.
//
// Latency: none. code_i is the code register that the pi follows (rx_cdr's code_o and
// edge_code_o, rx_digital's pim_q), and the step that the register takes at this clock edge is
// step_a_i where sel_i is high, else step_b_i (each -1, 0 or +1: the register moves by one step
// a cycle at most). The flops take the decoding of the register's next value on the same edge
// as the register takes it: ctl_o is always the decoding of that register's code, as the binary
// code reached the pi before. The decodings of code_i + 1, code_i and code_i - 1 come from the
// register alone (code_i + 1's and code_i - 1's as code_i's word stepped: a unit, or at a
// quadrant's end T16 and a select), the two steps early in the cycle; sel_i, the last to settle
// (rx_cdr's carry of the phase accumulator), only picks one of two words. In reset ctl_o is
// code 0's, as the code is 0.
//
// Rules, checked in simulation:
// Rule #1: ctl_o is always a code's: its thermometer T1..T15 is a run of ones from T1.
// Rule #2: ctl_o is the decoding of code_i (after the first edge out of reset), and the stepped
//          words are the decodings of code_i + 1 and code_i - 1.
module rx_pi_ctl (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic [5:0]        code_i,    // the code register's value
  input  logic signed [1:0] step_a_i,  // the register's step at this clock edge where sel_i,
  input  logic signed [1:0] step_b_i,  //   else this one (each -1, 0 or +1, mod 64)
  input  logic              sel_i,
  output logic [17:0]       ctl_o
);

  function automatic logic [17:0] decode(input logic [5:0] code);
    logic [3:0]  pos;
    logic [17:0] ctl;
    pos = code[3:0] ^ {4{code[4]}};
    for (int j = 1; j <= 15; j++) ctl[j - 1] = (pos >= 4'(j));
    ctl[15] = code[4];
    ctl[16] = ~(code[5] ^ code[4]);
    ctl[17] = ~code[5];
    return ctl;
  endfunction

  // The next code's word from a code's word w (T1..T15 = w[14:0], T16 = w[15] = c[4]): within a
  // quadrant the thermometer moves by one (up: a one shifted in from T1 in an even quadrant, a
  // zero from T15 in an odd one; down the other way); across a quadrant (quad: up from k = 15,
  // down from k = 0) the thermometer stands, T16 turns and one select turns: SELXN going up from
  // an even quadrant or down from an odd one, SELYN otherwise.
  function automatic logic [17:0] step_word(input logic [17:0] w, input logic up, input logic quad);
    logic        odd, grow;
    logic [17:0] n;
    odd   = w[15];
    grow  = up ^ odd;  // the thermometer gains a unit
    n     = w;
    if (quad) begin
      n[15] = !odd;
      if (up ^ odd) n[16] = !w[16];
      else          n[17] = !w[17];
    end else begin
      n[14:0] = grow ? {w[13:0], 1'b1} : {1'b0, w[14:1]};
    end
    return n;
  endfunction

  function automatic logic [17:0] pick(input logic signed [1:0] step, input logic [17:0] up,
                                       input logic [17:0] hold, input logic [17:0] down);
    return (step == 2'sd1) ? up : (step == -2'sd1) ? down : hold;
  endfunction

  // The decoding, its two neighbours and the two candidate words are kept as nets (exception: a
  // synthesis attribute), so that synthesis selects among words by the late select rather than
  // decoding a selected code after it.
  (* keep *) logic [17:0] ctl_up, ctl_hold, ctl_down, ctl_a, ctl_b;
  logic [17:0] ctl_d, ctl_q;

  assign ctl_hold = decode(code_i);
  assign ctl_up   = step_word(ctl_hold, 1'b1, code_i[3:0] == 4'hF);  // k = 15 steps to the next quadrant
  assign ctl_down = step_word(ctl_hold, 1'b0, code_i[3:0] == 4'h0);  // k = 0 to the previous one
  assign ctl_a    = pick(step_a_i, ctl_up, ctl_hold, ctl_down);
  assign ctl_b    = pick(step_b_i, ctl_up, ctl_hold, ctl_down);
  assign ctl_d    = sel_i ? ctl_a : ctl_b;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) ctl_q <= 18'h30000;  // code 0: every unit on X, X on CKI, Y on CKQ
    else         ctl_q <= ctl_d;
  end

  assign ctl_o = ctl_q;

`ifndef SYNTHESIS
  logic chk_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) chk_q <= 1'b0;
    else         chk_q <= 1'b1;
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_thermometer: assert (((ctl_q[14:0] + 15'd1) & ctl_q[14:0]) == 15'd0)
        else $error("rx_pi_ctl rule 1: thermometer %b", ctl_q[14:0]);
      Rule2_follows_code: assert (ctl_q == ctl_hold && ctl_up == decode(code_i + 6'd1) &&
                                  ctl_down == decode(code_i - 6'd1))
        else $error("rx_pi_ctl rule 2: control word %h, code %0d's is %h", ctl_q, code_i, ctl_hold);
    end
  end
`endif

endmodule
