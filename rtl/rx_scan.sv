// rx_scan: the eye scan. Steps the monitor's phase offset (its code against the data code) and
// its threshold (DAC codes about the monitor's trimmed zero) over a grid, counts the mismatches
// of the monitor bit against the data bit of the same UI over a dwell, and hands each point's
// count to rx_regs.
//
// Grid: phase offsets ph_min_i, ph_min_i + ph_step_i, .. up to ph_max_i (codes, -32 to 31; one
// code = 1/32 UI), the outer loop; threshold offsets thr_min_i, + thr_step_i, .. up to thr_max_i
// (DAC codes, about 3.2 mV each, clamped to the DAC's 0..127), the inner loop. A step of 0 is
// taken as 1. The first point of each loop is its min, even if the max lies below it.
// Dwell: dwell_i words a point (8 monitor bits a word; 0 is taken as 1), after SettleCycles of
// settling at each new point. A point's result waits in point_*_o, point_valid_o high, until
// ack_i (rx_regs reads the count): the scan then goes on, so no point is lost.
//
// The monitor's phase is never jumped: mon_ph_o walks one code a cycle toward its target (the
// point's phase while scanning, mon_ph_idle_i otherwise), so the monitor's divider keeps
// counting the same clock edges and its nibble keeps its alignment to the data's.
//
// Which UI a monitor bit belongs to (rx_slice's header: the monitor at the data phase gives
// MQk = D0Qk; the dividers are released with PIM = PID, as rx_digital does, and a divider that
// runs follows its clock's unwrapped phase). The monitor's code is walked from the data code,
// so with the offset o = mon_ph_o (unwrapped, -32 .. 31) it samples at D0Qk's instant
// + o * 15.6 ps, and its bit mon_i[j] is compared with the data bit
//   data[2j - 1]   for o in -32 .. -17  (the UI before D0Qk's; data[-1] the previous word's last)
//   data[2j]       for o in -16 .. 15   (D0Qk's UI)
//   data[2j + 1]   for o in  16 .. 31   (D1Qk's UI)
// where the data code sits at the eye centre (the CDR locked), so the UI spans o = -16 .. 15.
module rx_scan (
  input  logic              clk_i,          // 125 MHz
  input  logic              rst_ni,
  input  logic              start_i,        // a pulse
  input  logic signed [5:0] ph_min_i,
  input  logic signed [5:0] ph_max_i,
  input  logic [3:0]        ph_step_i,
  input  logic signed [7:0] thr_min_i,
  input  logic signed [7:0] thr_max_i,
  input  logic [3:0]        thr_step_i,
  input  logic [15:0]       dwell_i,        // words a point
  input  logic signed [5:0] mon_ph_idle_i,  // the monitor's phase offset while not scanning
  input  logic signed [7:0] mon_thr_idle_i, // its threshold offset while not scanning
  input  logic [6:0]        mon_zero_i,     // the monitor's trimmed zero (rx_offset_cal)
  input  logic [15:0]       data_i,
  input  logic [7:0]        mon_i,
  input  logic              valid_i,
  input  logic              ack_i,          // a pulse: the point's count was read
  output logic signed [5:0] mon_ph_o,       // the monitor code = data code + mon_ph_o (mod 64)
  output logic [6:0]        tm_o,           // the monitor's DAC code
  output logic              busy_o,
  output logic              done_o,         // the last scan has ended
  output logic              point_valid_o,
  output logic signed [5:0] point_ph_o,
  output logic signed [7:0] point_thr_o,
  output logic [15:0]       point_count_o   // saturates at 65535
);

  localparam int unsigned SettleCycles = 8;
  localparam int signed   DacTop = 127;
  localparam int signed   UiHalfCodes = 16;
  localparam logic [15:0] CountMax = '1;

  typedef enum logic [2:0] {Idle, Walk, Settle, Dwell, Report, Return} state_e;

  state_e            state_q, state_d;
  logic signed [5:0] mon_ph_q, mon_ph_d;   // the walking phase offset
  logic signed [5:0] ph_q, ph_d;           // the point's phase
  logic signed [7:0] thr_q, thr_d;         // the point's threshold
  logic [3:0]        settle_q, settle_d;
  logic [15:0]       dwell_q, dwell_d;     // words counted at this point
  logic [15:0]       count_q, count_d;
  logic              valid_q, valid_d, done_q, done_d;
  logic              d_prev_q;             // the previous word's last data bit

  // ---- the comparison: each monitor bit against the data bit of its UI ----
  function automatic logic [7:0] ref_bits(input logic [16:0] ext, input logic signed [5:0] o);
    logic [7:0] r;
    for (int j = 0; j < 8; j++) begin
      if (o < -6'(UiHalfCodes))      r[j] = ext[2*j];      // data[2j - 1]
      else if (o >= 6'(UiHalfCodes)) r[j] = ext[2*j + 2];  // data[2j + 1]
      else                           r[j] = ext[2*j + 1];  // data[2j]
    end
    return r;
  endfunction

  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [3:0] n;
    n = '0;
    for (int i = 0; i < 8; i++) n = n + 4'(bits[i]);
    return n;
  endfunction

  logic [7:0] refs;
  logic [3:0] misses;
  assign refs   = ref_bits({data_i, d_prev_q}, mon_ph_q);
  assign misses = count8(mon_i ^ refs);

  // ---- the grid's next point ----
  logic [3:0]        ph_step, thr_step;
  logic signed [6:0] ph_next;
  logic signed [8:0] thr_next;
  logic signed [5:0] target;
  assign ph_step  = (ph_step_i == '0) ? 4'd1 : ph_step_i;
  assign thr_step = (thr_step_i == '0) ? 4'd1 : thr_step_i;
  assign ph_next  = 7'(ph_q) + 7'(ph_step);
  assign thr_next = 9'(thr_q) + 9'(thr_step);
  assign target   = (state_q == Idle || state_q == Return) ? mon_ph_idle_i : ph_q;

  always_comb begin
    state_d  = state_q;
    ph_d     = ph_q;
    thr_d    = thr_q;
    settle_d = settle_q;
    dwell_d  = dwell_q;
    count_d  = count_q;
    valid_d  = valid_q;
    done_d   = done_q;
    // The monitor's phase walks one code a cycle toward its target.
    if (mon_ph_q < target)      mon_ph_d = mon_ph_q + 6'sd1;
    else if (mon_ph_q > target) mon_ph_d = mon_ph_q - 6'sd1;
    else                        mon_ph_d = mon_ph_q;
    if (ack_i) valid_d = 1'b0;
    case (state_q)
      Idle: begin
        if (start_i) begin
          state_d  = Walk;
          ph_d     = ph_min_i;
          thr_d    = thr_min_i;
          done_d   = 1'b0;
          valid_d  = 1'b0;
        end
      end
      Walk: begin
        settle_d = '0;
        if (mon_ph_q == ph_q) state_d = Settle;
      end
      Settle: begin
        dwell_d = '0;
        count_d = '0;
        if (settle_q == 4'(SettleCycles - 1)) state_d = Dwell;
        else                                  settle_d = settle_q + 4'd1;
      end
      Dwell: begin
        if (valid_i) begin
          if ({12'd0, misses} > CountMax - count_q) count_d = CountMax;
          else                                      count_d = count_q + {12'd0, misses};
          dwell_d = dwell_q + 16'd1;
          if (dwell_d >= dwell_i) begin
            state_d = Report;
            valid_d = 1'b1;
          end
        end
      end
      Report: begin
        if (!valid_q) begin  // read: on to the next point
          settle_d = '0;
          if (thr_next <= 9'(thr_max_i)) begin
            thr_d   = 8'(thr_next);
            state_d = Settle;
          end else if (ph_next <= 7'(ph_max_i)) begin
            thr_d   = thr_min_i;
            ph_d    = 6'(ph_next);
            state_d = Walk;
          end else begin
            state_d = Return;
          end
        end
      end
      Return: begin
        if (mon_ph_q == mon_ph_idle_i) begin
          state_d = Idle;
          done_d  = 1'b1;
        end
      end
      default: state_d = Idle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      mon_ph_q <= '0;
      ph_q     <= '0;
      thr_q    <= '0;
      settle_q <= '0;
      dwell_q  <= '0;
      count_q  <= '0;
      valid_q  <= 1'b0;
      done_q   <= 1'b0;
      d_prev_q <= 1'b0;
    end else begin
      state_q  <= state_d;
      mon_ph_q <= mon_ph_d;
      ph_q     <= ph_d;
      thr_q    <= thr_d;
      settle_q <= settle_d;
      dwell_q  <= dwell_d;
      count_q  <= count_d;
      valid_q  <= valid_d;
      done_q   <= done_d;
      if (valid_i) d_prev_q <= data_i[15];
    end
  end

  // The DAC code: the trimmed zero plus the threshold offset, clamped to 0..127.
  logic signed [8:0] thr_now;
  logic signed [9:0] tm_sum;
  assign thr_now = (state_q == Idle || state_q == Return) ? 9'(mon_thr_idle_i) : 9'(thr_q);
  assign tm_sum  = 10'($signed({1'b0, mon_zero_i})) + 10'(thr_now);
  assign tm_o    = (tm_sum < 10'sd0) ? 7'd0 : (tm_sum > 10'(DacTop)) ? 7'(DacTop) : 7'(tm_sum);

  assign mon_ph_o      = mon_ph_q;
  assign busy_o        = (state_q != Idle);
  assign done_o        = done_q;
  assign point_valid_o = valid_q;
  assign point_ph_o    = ph_q;
  assign point_thr_o   = thr_q;
  assign point_count_o = count_q;

`ifndef SYNTHESIS
  // Rules of the scan, checked in simulation:
  // Rule #1: the monitor's phase offset moves by at most one code a cycle.
  // Rule #2: mismatches are counted only at the point's own phase (after the walk and settle).
  // Rule #3: a point's result is not overwritten before it is read.
  logic              chk_q;
  logic signed [5:0] mon_ph_last_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q         <= 1'b0;
      mon_ph_last_q <= '0;
    end else begin
      chk_q         <= 1'b1;
      mon_ph_last_q <= mon_ph_q;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_walk: assert (mon_ph_q == mon_ph_last_q || mon_ph_q == mon_ph_last_q + 6'sd1 ||
                          mon_ph_q == mon_ph_last_q - 6'sd1)
        else $error("rx_scan rule 1: %0d -> %0d", mon_ph_last_q, mon_ph_q);
      Rule2_phase: assert (state_q != Dwell || mon_ph_q == ph_q) else $error("rx_scan rule 2");
      Rule3_no_overwrite: assert (!(valid_q && state_q == Dwell)) else $error("rx_scan rule 3");
    end
  end
`endif

endmodule
