// rx_gearbox: the five nibbles of the receiver slice at 250 MHz to one 16-UI word at 125 MHz.
//
// Clocks. clk250_i is CK250, sampler D0's divided clock (rx_slice). The nibbles change after
// CK250 rises (each demux4 loads on its own CK4, which lags CK250 by at most 750 ps plus the
// monitor's phase) and are read at CK250 falling: the input register is the only 250 MHz
// register of the logic and runs on the falling edge. clk125_i is CK250 divided by two inside
// rx_digital (rises on a CK250 rising edge), so each 125 MHz period holds two CK250 periods:
//   CK250 rising T      clk125_i rises; the demuxes load period A's nibbles
//   CK250 falling T+2   clk125_i high: slot A takes period A's nibbles
//   CK250 falling T+6   clk125_i low:  slot B takes period B's nibbles
//   clk125_i rising T+8 the word {B, A} is registered (slot B has half a CK250 period, 2 ns)
//
// The word, bit 0 the earliest UI (rx_slice's nibble order, one CK250 period):
//   data_o[8p + 2k]     = D0Qk of period p (p = 0 for A, 1 for B), data_o[8p + 2k + 1] = D1Qk
//   edge_o[i]           = the edge after data_o[i]: edge_o[8p + 2k] = E0Qk, edge_o[8p + 2k + 1] = E1Qk
//   mon_o[4p + k]       = MQk; at the data phase mon_o[j] is the sample of data_o[2j]'s UI
// So 16 data bits, 16 edge bits and 8 monitor bits a 125 MHz cycle; the 16-bit word of the slice
// (rx_digital word_o) is data_o, that is the bits of two CK250 periods.
module rx_gearbox (
  input  logic        clk250_i,   // CK250
  input  logic        rst250_ni,  // reset, released on a CK250 rising edge
  input  logic        clk125_i,   // CK250 divided by two
  input  logic        rst125_ni,  // reset, released on a clk125_i rising edge
  input  logic [3:0]  d0q_i,
  input  logic [3:0]  d1q_i,
  input  logic [3:0]  e0q_i,
  input  logic [3:0]  e1q_i,
  input  logic [3:0]  mq_i,
  output logic [15:0] data_o,
  output logic [15:0] edge_o,
  output logic [7:0]  mon_o,
  output logic        valid_o     // high from the first word that holds two captured periods
);

  localparam int unsigned NibbleBits = 4;
  localparam int unsigned SlotBits = 5 * NibbleBits;

  // One CK250 period's 20 bits: {MQ, E1Q, E0Q, D1Q, D0Q}.
  logic [SlotBits-1:0] slot_a_q, slot_b_q;
  logic [1:0]          filled_q;  // the slots written since reset: bit 0 slot A, bit 1 slot B

  // The 250 MHz input register, on CK250 falling (exception: the only falling-edge and the only
  // 250 MHz flops of the logic; the nibbles are stable then, 2 ns after CK250 rises).
  always_ff @(negedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      slot_a_q <= '0;
      slot_b_q <= '0;
      filled_q <= '0;
    end else if (clk125_i) begin
      slot_a_q    <= {mq_i, e1q_i, e0q_i, d1q_i, d0q_i};
      filled_q[0] <= 1'b1;
    end else begin
      slot_b_q    <= {mq_i, e1q_i, e0q_i, d1q_i, d0q_i};
      filled_q[1] <= 1'b1;
    end
  end

  // Interleave one slot's nibbles into the UI order of rx_slice's header.
  function automatic logic [7:0] data8(input logic [SlotBits-1:0] slot);
    logic [7:0] bits;
    for (int k = 0; k < NibbleBits; k++) begin
      bits[2*k]   = slot[k];               // D0Qk
      bits[2*k+1] = slot[NibbleBits + k];  // D1Qk
    end
    return bits;
  endfunction

  function automatic logic [7:0] edge8(input logic [SlotBits-1:0] slot);
    logic [7:0] bits;
    for (int k = 0; k < NibbleBits; k++) begin
      bits[2*k]   = slot[2*NibbleBits + k];  // E0Qk: between D0Qk and D1Qk
      bits[2*k+1] = slot[3*NibbleBits + k];  // E1Qk: between D1Qk and D0Q(k+1)
    end
    return bits;
  endfunction

  logic [15:0] data_q, edge_q;
  logic [7:0]  mon_q;
  logic        valid_q;

  always_ff @(posedge clk125_i or negedge rst125_ni) begin
    if (!rst125_ni) begin
      data_q  <= '0;
      edge_q  <= '0;
      mon_q   <= '0;
      valid_q <= 1'b0;
    end else begin
      data_q  <= {data8(slot_b_q), data8(slot_a_q)};
      edge_q  <= {edge8(slot_b_q), edge8(slot_a_q)};
      mon_q   <= {slot_b_q[SlotBits-1 -: NibbleBits], slot_a_q[SlotBits-1 -: NibbleBits]};
      valid_q <= &filled_q;
    end
  end

  assign data_o  = data_q;
  assign edge_o  = edge_q;
  assign mon_o   = mon_q;
  assign valid_o = valid_q;

`ifndef SYNTHESIS
  // Rules of the gearbox, checked in simulation:
  // Rule #1: slot A is written only while clk125_i is high, slot B only while it is low, so the
  //          word {B, A} is in time order (checked by construction above; here: clk125_i is
  //          never unknown at a capture).
  // Rule #2: once valid, it stays valid until reset.
  logic chk250_q, chk125_q, valid_seen_q;
  always_ff @(negedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) chk250_q <= 1'b0;
    else            chk250_q <= 1'b1;
  end
  always_ff @(posedge clk125_i or negedge rst125_ni) begin
    if (!rst125_ni) begin
      chk125_q     <= 1'b0;
      valid_seen_q <= 1'b0;
    end else begin
      chk125_q     <= 1'b1;
      valid_seen_q <= valid_seen_q | valid_q;
    end
  end
  always @(negedge clk250_i) begin
    if (chk250_q) begin
      Rule1_clk125_known: assert (!$isunknown(clk125_i)) else $error("rx_gearbox rule 1: clk125 unknown at a capture");
    end
  end
  always @(posedge clk125_i) begin
    if (chk125_q) begin
      Rule2_valid_stays: assert (!valid_seen_q || valid_q) else $error("rx_gearbox rule 2: valid fell");
    end
  end
`endif

endmodule
