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
// Latency: none. code_i is the next value of the code register that the pi follows (rx_cdr's
// code_next_o, rx_digital's pim_next), so these flops take its decoding on the same clk125 edge
// as the code register takes the code: ctl_o is always the decoding of that register's code,
// as the binary code reached the pi before. In reset ctl_o is code 0's, as the code is 0.
//
// Rules, checked in simulation:
// Rule #1: ctl_o is always a code's: its thermometer T1..T15 is a run of ones from T1.
module rx_pi_ctl (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [5:0]  code_i,  // the code that the code register takes at this clock edge
  output logic [17:0] ctl_o
);

  logic [3:0]  pos;
  logic [17:0] ctl_d, ctl_q;

  assign pos = code_i[3:0] ^ {4{code_i[4]}};

  for (genvar j = 1; j <= 15; j++) begin : g_therm
    assign ctl_d[j - 1] = (pos >= 4'(j));
  end
  assign ctl_d[15] = code_i[4];
  assign ctl_d[16] = ~(code_i[5] ^ code_i[4]);
  assign ctl_d[17] = ~code_i[5];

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
    end
  end
`endif

endmodule
