// Test bench of rtl/rx_cdr.sv for tests/test_cdr_model.py: the loop closed from reset at the
// register block's gains, given one word a clk125 cycle from the file of +votes (one hex digit
// a line: 1 a word that votes up, f down, 0 none), driven just after edge n as the gearbox's
// word registered at edge n. An up word holds one pulse (data bit 4) whose two edges are judged
// early (edge bits 3, 4 = 0, 1: still the old bit), a down word the same pulse judged late
// (1, 0). After each edge it prints "n code freq" (the code register and the integral word
// after edge n), then "done". The module's own rules ($error) check every cycle.
`timescale 1ns / 1ps
module cdr_loop_tb;
  localparam int unsigned MaxWords = 4096;
  logic        clk = 1'b0, rst_n = 1'b0, valid = 1'b0;
  logic [15:0] data = '0, edges = '0;
  logic [5:0]  code, edge_code;
  logic signed [1:0] step_a, step_b;
  logic        sel, locked;
  logic signed [15:0] freq;
  logic [3:0]  votes [MaxWords];
  int          count;
  string       path;

  rx_cdr dut (.clk_i(clk), .rst_ni(rst_n), .en_i(1'b1), .code_init_i(6'd0), .kp_i(16'd16384),
              .ki_i(16'd64), .data_i(data), .edge_i(edges), .valid_i(valid), .code_o(code),
              .edge_code_o(edge_code), .step_a_o(step_a), .step_b_o(step_b), .sel_o(sel),
              .freq_o(freq), .locked_o(locked));
  always #4 clk = ~clk;

  initial begin
    if (!$value$plusargs("votes=%s", path) || !$value$plusargs("count=%d", count) ||
        count < 1 || count > MaxWords) begin
      $display("error: +votes=FILE and +count=N (1 .. %0d) are needed", MaxWords);
      $finish;
    end
    $readmemh(path, votes, 0, count - 1);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int n = 0; n < count + 4; n++) begin
      @(posedge clk) #1;
      $display("%0d %0d %0d", n, code, freq);
      valid = 1'b1;
      data  = (n < count && votes[n] != 4'h0) ? 16'h0010 : 16'h0000;
      edges = (n < count && votes[n] == 4'h1) ? 16'h0010 : (n < count && votes[n] == 4'hf) ? 16'h0008 : 16'h0000;
    end
    $display("done");
    $finish;
  end
endmodule
