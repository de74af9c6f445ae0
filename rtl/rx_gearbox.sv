// rx_gearbox: the five nibbles of the receiver slice at 250 MHz to one 16-UI word at 125 MHz.
//
// Clocks. clk250_i is CK250, sampler D0's divided clock (rx_slice). The nibbles change after
// CK250 rises (each demux4 loads on its own CK4, which lags CK250 by at most 750 ps plus the
// monitor's phase) and are read at CK250 falling: the input register is the only 250 MHz
// register of the logic and runs on the falling edge. clk125_i is CK250 divided by two inside
// rx_digital (rises on a CK250 rising edge), so each 125 MHz period holds two CK250 periods:
//   CK250 rising T      clk125_i rises; the demuxes load period A's nibbles
//   CK250 falling T+2   clk125_i high: slot B takes period A's nibbles
//   CK250 falling T+6   clk125_i low:  slot A copies them from slot B, slot B takes period B's
//   clk125_i rising T+8 the word {B, A} is registered (slot B has half a CK250 period, 2 ns)
// The slot select is not clk125_i itself but the gearbox's own toggle flop slot_sel_q on CK250
// falling (clk125_i used as data would reach the select through clk125's own clock tree, a
// path the flow times from clk125's generated source, half a CK250 period after its tree).
// slot_sel_q is reset with clk125_q (rx_digital: both by rst250_ni, released on a CK250 rising
// edge R0, after which clk125_q first rises at R0 + 4 ns) to clk125_q's reset value 0, and
// toggles at every CK250 falling edge: at R0 + 2 ns both are 0, at R0 + 6 ns both 1, and so
// on, so slot_sel_q equals clk125_i at every capture (rule 3). It is SelCopies flops, each
// selecting five of slot A's bits, so that no select drives more than a few.
// The nibbles enter slot B's flops alone, at every capture, with no gate between port and flop:
// the monitor's nibble arrives up to 1.44 ns after CK250 rises, 0.56 ns before the capture, and
// an enable mux there took the rest. So at a clk125 rising edge slot B holds the capture just
// before it (clk125_i low). Slot A copies slot B at a capture where slot_sel_q is low: slot B
// then still holds the capture before (clk125_i high), that is period A's nibbles. The copy is a
// path between the input register's own flops, a whole CK250 period. No latency is added: the
// word reads the same captures as with slot A loaded from the ports.
// filled_q[0] is set at a slot A capture that follows a slot B capture, as the word's first
// complete slot A is copied at the slot B capture after it. The slots' flops into the word are
// wires, half a CK250 period (2 ns).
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
  localparam int unsigned SelCopies = 4;  // copies of the slot select
  localparam int unsigned SelBits = SlotBits / SelCopies;  // slot A's bits each selects

  // One CK250 period's 20 bits: {MQ, E1Q, E0Q, D1Q, D0Q}.
  logic [SlotBits-1:0] slot_a_q, slot_b_q, slot_in;
  assign slot_in = {mq_i, e1q_i, e0q_i, d1q_i, d0q_i};
  logic [1:0]          filled_q;    // written since reset: bit 1 slot B, bit 0 slot A after B
  logic [SelCopies-1:0] slot_sel_q; // 1: this CK250 falling edge captures period A (clk125_i high)

  // The 250 MHz input register, on CK250 falling (exception: the only falling-edge flops of the
  // logic, and with rx_digital's divider and first reset synchroniser its only 250 MHz flops;
  // the nibbles are stable then, 2 ns after CK250 rises).
  always_ff @(negedge clk250_i or negedge rst250_ni) begin
    if (!rst250_ni) begin
      slot_sel_q <= '0;  // clk125_q's reset value, and its value at the first capture
      slot_a_q   <= '0;
      slot_b_q   <= '0;
      filled_q   <= '0;
    end else begin
      slot_sel_q <= ~slot_sel_q;
      slot_b_q   <= slot_in;
      for (int c = 0; c < SelCopies; c++) begin
        if (!slot_sel_q[c]) slot_a_q[c*SelBits +: SelBits] <= slot_b_q[c*SelBits +: SelBits];
      end
      if (slot_sel_q[0]) filled_q[0] <= filled_q[1];
      else               filled_q[1] <= 1'b1;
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
      valid_q <= filled_q[0];
    end
  end

  assign data_o  = data_q;
  assign edge_o  = edge_q;
  assign mon_o   = mon_q;
  assign valid_o = valid_q;

`ifndef SYNTHESIS
  // Rules of the gearbox, checked in simulation:
  // Rule #1: period A is captured only while clk125_i is high, and slot B last before a clk125
  //          rising edge while it is low, so the word {B, A} is in time order (by rule 3; here:
  //          clk125_i is never unknown at a capture).
  // Rule #2: once valid, it stays valid until reset.
  // Rule #3: the slot select slot_sel_q equals clk125_i at every capture (CK250 falling), the
  //          first one after reset included.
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
    // In reset both are held at 0, so the rule holds there too, and at the first capture.
    if (chk250_q || !$isunknown(clk125_i)) begin
      Rule3_select: assert (slot_sel_q === {SelCopies{clk125_i}})
        else $error("rx_gearbox rule 3: slot select %b, clk125 %b at a capture", slot_sel_q, clk125_i);
    end
  end
  always @(posedge clk125_i) begin
    if (chk125_q) begin
      Rule2_valid_stays: assert (!valid_seen_q || valid_q) else $error("rx_gearbox rule 2: valid fell");
    end
  end
`endif

endmodule
