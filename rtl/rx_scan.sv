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
// ack_i (rx_regs reads the count): the scan then goes on, so no point is lost. point_thr_o is
// the threshold offset that the point really used: the DAC code it was counted at (clamped to
// 0..127) minus the trimmed zero, which differs from the grid's where the DAC clamps.
// The grid is latched at the start: ph_max_i, ph_step_i, thr_min_i, thr_max_i, thr_step_i and
// dwell_i are taken into the scan's own registers (grid_*_q) by the start that is taken, and
// ph_min_i is the first point's phase; the scan reads nothing else of its grid, so a setting
// written during a scan changes nothing of that scan and applies from the next start.
// (mon_ph_idle_i and mon_thr_idle_i are not the grid's: they stay live, for the idle monitor.)
//
// The interlock with the calibration and the alignment check. The monitor's DAC has one owner
// at a time: the calibration's search while it runs, else the scan (rx_digital's mux), and the
// calibration replaces the trimmed zero that every point's threshold stands on. So:
//   - a scan start (start_i, while Idle) is taken only when the alignment check has given its
//     verdict aligned (mon_aligned_i) and no calibration runs or starts (cal_busy_i, or
//     cal_start_i in the same cycle: the calibration goes first). Else it is refused: the scan
//     stays idle, refused_o is set and cause_o says why (CauseCal a calibration running or
//     starting, CauseMisaligned the monitor found off D0's nibble, every point would be
//     compared with the wrong UI; CauseNoVerdict no verdict yet: the check has decided nothing
//     since reset or the last calibration start taken, its windows not yet counted or its
//     conditions unmet, as with the CDR not locked; the first that holds, in that order; a
//     verdict, once given, stands until the other or a re-arm). A refused start clears done_o
//     and any point ready (none can be: the scan leaves Report only once its point is read),
//     so no earlier scan's end is read as this start's. refused_o and cause_o stand until the next
//     start that is taken, which clears them. A start while the scan runs (not Idle) is
//     ignored: the running scan goes on, and busy_o says so.
//   - a calibration start (cal_start_i) while the scan runs (busy_o, Return included) is
//     refused: not passed on to the calibration (cal_start_o, which rx_digital gives to
//     rx_offset_cal and, as its re-arm, to rx_mon_align), and cal_refused_o is set; it stands
//     until the next calibration start that is passed on, which clears it. The calibration is
//     refused rather than the scan aborted: the scan's points then all stand for the threshold
//     and phase they report, none half-counted, and a user who wants the calibration sees its
//     command refused (cal_refused_o) and the scan's busy flag, and writes it again once the
//     scan has ended; an abort would throw away a scan that may have run for seconds for a
//     command the user can repeat in microseconds.
//
// Pipeline (for timing at 125 MHz; each stage a register):
//   the count: a word's mismatches against its reference bits (mism_q), their popcount
//     (misses_q), the sum; after a point's last word two cycles (state Tally) let the pipeline
//     empty before the point is reported: point_valid_o rises 3 cycles after the last word's
//     own, 2 cycles (16 ns) a point more than a one-cycle sum. The count is a 6-bit low part and
//     a 10-bit high part: a carry out of the low part's adder moves the high part to its value
//     + 1, registered the cycle before (high_inc_q), and a carry of a high part at its top
//     saturates the count at 65535. A word adds at most 8, so after a carry the low part holds
//     at most 7 and the next carry is at least 7 words away (rule 6).
//   the DAC code: the threshold offset in use (the point's, or mon_thr_idle_i while idle)
//     registered (thr_a_q); the trimmed zero's low 4 bits plus the offset's, with its carry
//     (sum_lo_q); the high bits with the carry, clamped to 0..127, the DAC code (tm_q), beside
//     it the offset that code stands for (off_q: the offset, or -zero or 127 - zero where it
//     clamps; registered a stage after tm_q, long before a report). So a threshold reaches
//     tm_o 3 cycles after its point starts, the DAC's pins 4 (rx_digital's register), and
//     SettleCycles stays 8: the point's first counted word holds samples from 24 ns after
//     the DAC's pins moved on (the slice's and the gearbox's path as the logic bench's slice
//     gives it: the word of cycle k holds the CK250 periods after the codes of cycles k - 2
//     and k - 1), where the transistor benches give the same DAC 8 clock periods (8 ns)
//     before they decide (docs/contracts.md, the trim search). It was 48 ns before.
//   the walk: the phase target (the point's, or mon_ph_idle_i while idle) registered
//     (target_q), and its direction from the walking phase (walk_up_q) registered from the
//     target and phase of the cycle before; the walk holds for a cycle after the target moves
//     (until its direction is the new target's), so it starts two cycles after the point's
//     phase is set and never steps away from its target; its arrival is registered
//     (arrived_q, returned_q), so Walk and Return end a cycle after the phase arrives.
//   the dwell: a down count of words in a 4-bit low part and a 12-bit high part, whose
//     value - 1 and whether it is 0 are registered ahead (it moves once in 16 words).
//   the grid: the next threshold and phase (thr_next_q, ph_next_q) and whether each is within
//     its max (thr_more_q, ph_more_q) are registered while a point is counted, from its own
//     threshold and phase (which hold at least SettleCycles + 3 cycles before its report).
// A point takes SettleCycles + dwell + 2 cycles, then waits for its read.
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
  input  logic              mon_aligned_i,  // rx_mon_align: the monitor's nibble is in line with D0's
  input  logic              mon_misaligned_i, // rx_mon_align: the monitor's nibble is off D0's
  input  logic              cal_start_i,    // a pulse: the calibration's start as written
  input  logic              cal_busy_i,     // rx_offset_cal runs
  output logic              cal_start_o,    // the calibration's start, passed on (a pulse)
  output logic              cal_refused_o,  // the last calibration start was refused (a scan ran)
  output logic signed [5:0] mon_ph_o,       // the monitor code = data code + mon_ph_o (mod 64)
  output logic [6:0]        tm_o,           // the monitor's DAC code
  output logic              busy_o,
  output logic              done_o,         // the last scan has ended
  output logic              refused_o,      // the last start was refused (cause_o says why)
  output logic [1:0]        cause_o,        // the refusal's cause (Cause*), 0 with none
  output logic              point_valid_o,
  output logic signed [5:0] point_ph_o,
  output logic signed [7:0] point_thr_o,    // the DAC code the point used minus the zero
  output logic [15:0]       point_count_o   // saturates at 65535
);

  localparam int unsigned SettleCycles = 8;
  localparam int signed   UiHalfCodes = 16;
  localparam int unsigned LowBits = 6;  // the count's low part
  // cause_o: why the last start was refused
  localparam logic [1:0] CauseNone = 2'd0, CauseCal = 2'd1, CauseNoVerdict = 2'd2,
                         CauseMisaligned = 2'd3;

  typedef enum logic [2:0] {Idle, Walk, Settle, Dwell, Tally, Report, Return} state_e;

  state_e            state_q, state_d;
  logic signed [5:0] mon_ph_q, mon_ph_d;   // the walking phase offset
  logic signed [5:0] target_q;             // where it walks to
  logic signed [5:0] target_last_q;        // the target a cycle before
  logic              walk_up_q;            // the target lay above the phase a cycle before
  logic              arrived_q, returned_q; // a cycle before, walking: the phase and its target
                                           // were the point's, were the idle phase
  logic signed [5:0] ph_q, ph_d;           // the point's phase
  logic signed [7:0] thr_q, thr_d;         // the point's threshold
  logic [3:0]        settle_q, settle_d;
  logic              tally_q, tally_d;
  logic [3:0]        dwell_lo_q, dwell_lo_d;  // words still to count at this point: low bits,
  logic [11:0]       dwell_hi_q, dwell_hi_d;  // high bits
  logic [11:0]       dwell_hi_dec_q;          // the high bits - 1, registered ahead
  logic              dwell_hi_zero_q;         // the high bits are 0 (a cycle ago)
  logic [15:0]       dwell_load;
  logic              valid_q, valid_d, done_q, done_d, refused_q, refused_d;
  logic [1:0]        cause_q, cause_d, cause_now;  // cause_now: why a start now would be refused
  logic              cal_refused_q, cal_refused_d;
  logic              take;                 // a start taken this cycle: the grid is latched
  // The grid, latched at the start that is taken.
  logic signed [5:0] grid_ph_max_q;
  logic signed [7:0] grid_thr_min_q, grid_thr_max_q;
  logic [3:0]        grid_ph_step_q, grid_thr_step_q;
  logic [15:0]       grid_dwell_q;
  logic              d_prev_q;             // the previous word's last data bit
  logic              idle;                 // the monitor at its idle phase and threshold

  assign idle = (state_q == Idle) || (state_q == Return);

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
  assign refs = ref_bits({data_i, d_prev_q}, mon_ph_q);

  // ---- the count's pipeline ----
  logic [7:0]            mism_q;    // a word's mismatches (stage 1)
  logic                  add1_q;    // it was taken at the point
  logic [3:0]            misses_q;  // their popcount (stage 2)
  logic                  add_q;
  logic [LowBits-1:0]    low_q, low_sum;
  logic [15-LowBits:0]   high_q, high_inc_q;
  logic                  high_top_q, low_carry, count_clear;
  assign {low_carry, low_sum} = {1'b0, low_q} + (LowBits + 1)'(misses_q);

  // ---- the grid's next point, registered ahead ----
  logic [3:0]        ph_step, thr_step;
  logic signed [6:0] ph_next_q;
  logic signed [8:0] thr_next_q;
  logic              ph_more_q, thr_more_q;
  assign ph_step  = (grid_ph_step_q == '0) ? 4'd1 : grid_ph_step_q;
  assign thr_step = (grid_thr_step_q == '0) ? 4'd1 : grid_thr_step_q;

  // ---- the interlock ----
  always_comb begin
    if (cal_busy_i || cal_start_i) cause_now = CauseCal;
    else if (mon_misaligned_i)     cause_now = CauseMisaligned;
    else if (!mon_aligned_i)       cause_now = CauseNoVerdict;
    else                           cause_now = CauseNone;
  end
  assign take = (state_q == Idle) && start_i && (cause_now == CauseNone);
  // A calibration start goes on only while the scan is idle.
  assign cal_start_o = cal_start_i && (state_q == Idle);
  always_comb begin
    cal_refused_d = cal_refused_q;
    if (cal_start_i) cal_refused_d = (state_q != Idle);
  end

  always_comb begin
    state_d   = state_q;
    ph_d      = ph_q;
    thr_d     = thr_q;
    settle_d  = settle_q;
    tally_d   = tally_q;
    dwell_lo_d = dwell_lo_q;
    dwell_hi_d = dwell_hi_q;
    valid_d   = valid_q;
    done_d    = done_q;
    refused_d = refused_q;
    cause_d   = cause_q;
    // The monitor's phase walks one code a cycle toward its target.
    if (mon_ph_q == target_q || target_q != target_last_q) mon_ph_d = mon_ph_q;
    else if (walk_up_q)                                    mon_ph_d = mon_ph_q + 6'sd1;
    else                                                   mon_ph_d = mon_ph_q - 6'sd1;
    if (ack_i) valid_d = 1'b0;
    case (state_q)
      Idle: begin
        if (take) begin
          state_d   = Walk;
          ph_d      = ph_min_i;
          thr_d     = thr_min_i;
          done_d    = 1'b0;
          valid_d   = 1'b0;
          refused_d = 1'b0;
          cause_d   = CauseNone;
        end else if (start_i) begin  // refused: no earlier scan's end or point stands
          refused_d = 1'b1;
          cause_d   = cause_now;
          done_d    = 1'b0;
          valid_d   = 1'b0;
        end
      end
      Walk: begin
        settle_d = '0;
        if (arrived_q) state_d = Settle;
      end
      Settle: begin
        {dwell_hi_d, dwell_lo_d} = dwell_load;
        tally_d = 1'b0;
        if (settle_q == 4'(SettleCycles - 1)) state_d = Dwell;
        else                                  settle_d = settle_q + 4'd1;
      end
      Dwell: begin
        if (valid_i) begin  // this word goes down the count's pipeline
          if (dwell_hi_zero_q && dwell_lo_q == 4'd1) begin
            state_d = Tally;
          end else if (dwell_lo_q == '0) begin
            dwell_lo_d = 4'd15;
            dwell_hi_d = dwell_hi_dec_q;
          end else begin
            dwell_lo_d = dwell_lo_q - 4'd1;
          end
        end
      end
      Tally: begin  // the pipeline empties: the last word is summed in the second cycle
        tally_d = 1'b1;
        if (tally_q) begin
          state_d = Report;
          valid_d = 1'b1;
        end
      end
      Report: begin
        if (!valid_q) begin  // read: on to the next point
          settle_d = '0;
          if (thr_more_q) begin
            thr_d   = 8'(thr_next_q);
            state_d = Settle;
          end else if (ph_more_q) begin
            thr_d   = grid_thr_min_q;
            ph_d    = 6'(ph_next_q);
            state_d = Walk;
          end else begin
            state_d = Return;
          end
        end
      end
      Return: begin
        if (returned_q) begin
          state_d = Idle;
          done_d  = 1'b1;
        end
      end
      default: state_d = Idle;
    endcase
  end

  assign count_clear = (state_q == Settle);
  assign dwell_load  = (grid_dwell_q == '0) ? 16'd1 : grid_dwell_q;

  // ---- the DAC code's pipeline ----
  logic signed [7:0] thr_a_q;    // the offset in use
  logic signed [7:0] thr_b_q;    // the same, a stage on
  logic [4:0]        sum_lo_q;   // zero[3:0] + offset[3:0], with its carry
  logic [6:0]        zero_q;     // the trimmed zero, beside sum_lo_q
  logic signed [7:0] neg_zero_q; // -zero, the offset at code 0 (-127 .. 0)
  logic [6:0]        tm_q;       // the DAC code
  logic              under_q, over_q;  // it is clamped at 0, at 127
  logic signed [7:0] thr_c_q;    // the offset, beside tm_q
  logic signed [7:0] off_q;      // the offset that tm_q stands for (a stage on): tm_q - zero
  logic signed [5:0] sum_hi;     // zero[6:4] + offset[7:4] + carry: the code's bits 9:4, signed
  logic              under, over;
  logic signed [7:0] point_thr_q;
  assign sum_hi = 6'($signed({1'b0, zero_q[6:4]})) + 6'($signed(thr_b_q[7:4])) + 6'($signed({1'b0, sum_lo_q[4]}));
  assign under  = sum_hi[5];                      // the sum is below 0
  assign over   = !sum_hi[5] && (sum_hi[4:3] != '0);  // above 127

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= Idle;
      mon_ph_q    <= '0;
      target_q    <= '0;
      target_last_q <= '0;
      walk_up_q   <= 1'b0;
      arrived_q   <= 1'b0;
      returned_q  <= 1'b0;
      ph_q        <= '0;
      thr_q       <= '0;
      settle_q    <= '0;
      tally_q     <= 1'b0;
      dwell_lo_q  <= '0;
      dwell_hi_q  <= '0;
      dwell_hi_dec_q <= '1;
      dwell_hi_zero_q <= 1'b1;
      valid_q     <= 1'b0;
      done_q      <= 1'b0;
      refused_q   <= 1'b0;
      cause_q     <= CauseNone;
      cal_refused_q <= 1'b0;
      grid_ph_max_q   <= '0;
      grid_thr_min_q  <= '0;
      grid_thr_max_q  <= '0;
      grid_ph_step_q  <= '0;
      grid_thr_step_q <= '0;
      grid_dwell_q    <= '0;
      d_prev_q    <= 1'b0;
      mism_q      <= '0;
      add1_q      <= 1'b0;
      misses_q    <= '0;
      add_q       <= 1'b0;
      low_q       <= '0;
      high_q      <= '0;
      high_inc_q  <= 10'd1;
      high_top_q  <= 1'b0;
      ph_next_q   <= '0;
      thr_next_q  <= '0;
      ph_more_q   <= 1'b0;
      thr_more_q  <= 1'b0;
      thr_a_q     <= '0;
      thr_b_q     <= '0;
      sum_lo_q    <= '0;
      zero_q      <= '0;
      neg_zero_q  <= '0;
      tm_q        <= 7'd64;  // 0 mV, as rx_digital's reset
      under_q     <= 1'b0;
      over_q      <= 1'b0;
      thr_c_q     <= '0;
      off_q       <= '0;
      point_thr_q <= '0;
    end else begin
      state_q   <= state_d;
      mon_ph_q  <= mon_ph_d;
      target_q  <= idle ? mon_ph_idle_i : ph_q;
      target_last_q <= target_q;
      walk_up_q <= (target_q > mon_ph_q);
      arrived_q  <= (state_q == Walk) && (mon_ph_q == ph_q) && (target_q == ph_q);
      returned_q <= (state_q == Return) && (mon_ph_q == mon_ph_idle_i) && (target_q == mon_ph_idle_i);
      ph_q      <= ph_d;
      thr_q     <= thr_d;
      settle_q  <= settle_d;
      tally_q   <= tally_d;
      dwell_lo_q <= dwell_lo_d;
      dwell_hi_q <= dwell_hi_d;
      dwell_hi_dec_q  <= dwell_hi_q - 12'd1;
      dwell_hi_zero_q <= (dwell_hi_q == '0);
      valid_q   <= valid_d;
      done_q    <= done_d;
      refused_q <= refused_d;
      cause_q   <= cause_d;
      cal_refused_q <= cal_refused_d;
      if (take) begin
        grid_ph_max_q   <= ph_max_i;
        grid_thr_min_q  <= thr_min_i;
        grid_thr_max_q  <= thr_max_i;
        grid_ph_step_q  <= ph_step_i;
        grid_thr_step_q <= thr_step_i;
        grid_dwell_q    <= dwell_i;
      end
      if (valid_i) d_prev_q <= data_i[15];
      // the count
      mism_q   <= mon_i ^ refs;
      add1_q   <= (state_q == Dwell) && valid_i;
      misses_q <= count8(mism_q);
      add_q    <= add1_q;
      high_inc_q <= high_q + 10'd1;
      high_top_q <= (high_q == '1);
      if (count_clear) begin
        low_q  <= '0;
        high_q <= '0;
      end else if (add_q && low_carry) begin
        if (high_top_q) begin  // saturate
          low_q  <= '1;
          high_q <= '1;
        end else begin
          low_q  <= low_sum;
          high_q <= high_inc_q;
        end
      end else if (add_q) begin
        low_q <= low_sum;
      end
      // the grid's next point
      ph_next_q  <= 7'(ph_q) + 7'(ph_step);
      thr_next_q <= 9'(thr_q) + 9'(thr_step);
      ph_more_q  <= (ph_next_q <= 7'(grid_ph_max_q));
      thr_more_q <= (thr_next_q <= 9'(grid_thr_max_q));
      // the DAC code
      thr_a_q    <= idle ? mon_thr_idle_i : thr_q;
      thr_b_q    <= thr_a_q;
      sum_lo_q   <= 5'(mon_zero_i[3:0]) + 5'(thr_a_q[3:0]);
      zero_q     <= mon_zero_i;
      neg_zero_q <= -8'($signed({1'b0, mon_zero_i}));
      tm_q       <= under ? 7'd0 : over ? 7'd127 : {sum_hi[2:0], sum_lo_q[3:0]};
      under_q    <= under;
      over_q     <= over;
      thr_c_q    <= thr_b_q;
      // 127 - zero is ~zero in 7 bits
      off_q      <= under_q ? neg_zero_q : over_q ? 8'($signed({1'b0, ~zero_q})) : thr_c_q;
      if (state_q == Tally) point_thr_q <= off_q;
    end
  end

  assign tm_o          = tm_q;
  assign mon_ph_o      = mon_ph_q;
  assign busy_o        = (state_q != Idle);
  assign done_o        = done_q;
  assign refused_o     = refused_q;
  assign cause_o       = cause_q;
  assign cal_refused_o = cal_refused_q;
  assign point_valid_o = valid_q;
  assign point_ph_o    = ph_q;
  assign point_thr_o   = point_thr_q;
  assign point_count_o = {high_q, low_q};

`ifndef SYNTHESIS
  // Rules of the scan, checked in simulation:
  // Rule #1: the monitor's phase offset moves by at most one code a cycle.
  // Rule #2: mismatches are counted only at the point's own phase (after the walk and settle).
  // Rule #3: a point's result is not overwritten before it is read.
  // Rule #4: a reported point's count is the sum of its words' mismatches (summed here in each
  //          word's own cycle, saturated at 65535), and its threshold offset is the DAC code
  //          that its words were counted at minus the trimmed zero (rule 10 holds the zero
  //          still over a scan; the grid is the scan's own, rule 11).
  // Rule #5: a start while idle is taken exactly when the alignment check says aligned and no
  //          calibration runs or starts; a refused one leaves the scan idle with refused_o set,
  //          cause_o the first cause that held (a calibration, misaligned, no verdict), done_o
  //          and the point ready cleared; a start taken clears refused_o and cause_o.
  // Rule #6: at a carry of the count's low part, high_inc_q is the high part + 1.
  // Rule #7: the next point registered ahead is the one the grid gives at a report (the grid
  //          as it stood at the scan's start).
  // Rule #8: the DAC code is the trimmed zero of two cycles before plus the offset in use three
  //          cycles before, clamped to 0..127 (computed here in one step): the offset is
  //          registered a stage ahead of the zero (thr_a_q), so a change of the zero reaches
  //          the code a cycle sooner than a change of the offset.
  // Rule #9: a point counts as many words as the dwell at the scan's start (0 taken as 1).
  // Rule #10: while the scan runs, no calibration runs and the trimmed zero is the one of the
  //          scan's start.
  // Rule #11: a calibration start while the scan runs is not passed on and sets cal_refused_o;
  //          one while it is idle is passed on and clears it.
  logic              chk_q, start_last_q, cal_start_last_q;
  logic              cause_cal_q, cause_mis_q, cause_none_q;  // a cycle before: each cause held
  state_e            state_last_q;
  logic signed [5:0] mon_ph_last_q;
  int unsigned       sum_q, words_q;
  logic [6:0]        tm_dwell_q;
  int                tm_want, tm_want1_q, tm_want2_q, thr_want, ph_want;
  logic signed [7:0] offset_d1_q;  // the offset in use a cycle before
  // the settings and the zero as they stood at the start that was taken
  logic signed [5:0] at_ph_max_q;
  logic signed [7:0] at_thr_max_q;
  logic [3:0]        at_ph_step_q, at_thr_step_q;
  logic [15:0]       at_dwell_q;
  logic [6:0]        at_zero_q;
  logic [1:0]        cause_want;
  assign thr_want = int'(thr_q) + ((at_thr_step_q == '0) ? 1 : int'(at_thr_step_q));
  assign ph_want  = int'(ph_q) + ((at_ph_step_q == '0) ? 1 : int'(at_ph_step_q));
  assign cause_want = cause_cal_q ? CauseCal : cause_mis_q ? CauseMisaligned :
                      cause_none_q ? CauseNone : CauseNoVerdict;
  logic signed [7:0] offset_now;
  assign offset_now = idle ? mon_thr_idle_i : thr_q;
  always_comb begin
    tm_want = int'(mon_zero_i) + int'(offset_d1_q);
    if (tm_want < 0)   tm_want = 0;
    if (tm_want > 127) tm_want = 127;
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q             <= 1'b0;
      mon_ph_last_q     <= '0;
      start_last_q      <= 1'b0;
      cal_start_last_q  <= 1'b0;
      cause_cal_q       <= 1'b0;
      cause_mis_q       <= 1'b0;
      cause_none_q      <= 1'b0;
      state_last_q      <= Idle;
      sum_q             <= 0;
      words_q           <= 0;
      tm_dwell_q        <= '0;
      tm_want1_q        <= 64;
      tm_want2_q        <= 64;
      offset_d1_q       <= '0;
      at_ph_max_q       <= '0;
      at_thr_max_q      <= '0;
      at_ph_step_q      <= '0;
      at_thr_step_q     <= '0;
      at_dwell_q        <= '0;
      at_zero_q         <= '0;
    end else begin
      chk_q             <= 1'b1;
      mon_ph_last_q     <= mon_ph_q;
      start_last_q      <= start_i;
      cal_start_last_q  <= cal_start_i;
      cause_cal_q       <= cal_busy_i || cal_start_i;
      cause_mis_q       <= mon_misaligned_i;
      cause_none_q      <= mon_aligned_i && !mon_misaligned_i && !cal_busy_i && !cal_start_i;
      state_last_q      <= state_q;
      offset_d1_q       <= offset_now;
      if (state_q == Idle && start_i) begin  // every start in Idle: rule 5 judges which was taken
        at_ph_max_q   <= ph_max_i;
        at_thr_max_q  <= thr_max_i;
        at_ph_step_q  <= ph_step_i;
        at_thr_step_q <= thr_step_i;
        at_dwell_q    <= dwell_i;
        at_zero_q     <= mon_zero_i;
      end
      tm_want1_q        <= tm_want;
      tm_want2_q        <= tm_want1_q;
      if (state_q == Settle) begin
        sum_q   <= 0;
        words_q <= 0;
      end else if (state_q == Dwell && valid_i) begin
        sum_q      <= sum_q + 32'(count8(mon_i ^ refs));
        words_q    <= words_q + 1;
        tm_dwell_q <= tm_q;
      end
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_walk: assert (mon_ph_q == mon_ph_last_q || mon_ph_q == mon_ph_last_q + 6'sd1 ||
                          mon_ph_q == mon_ph_last_q - 6'sd1)
        else $error("rx_scan rule 1: %0d -> %0d", mon_ph_last_q, mon_ph_q);
      Rule2_phase: assert (state_q != Dwell || mon_ph_q == ph_q) else $error("rx_scan rule 2");
      Rule3_no_overwrite: assert (!(valid_q && (state_q == Dwell || state_q == Tally)))
        else $error("rx_scan rule 3");
      if (state_q == Report && valid_q) begin
        Rule4_count: assert (32'(point_count_o) == ((sum_q > 32'hffff) ? 32'hffff : sum_q))
          else $error("rx_scan rule 4: count %0d, the words' sum %0d", point_count_o, sum_q);
        Rule9_words: assert (words_q == ((at_dwell_q == '0) ? 1 : 32'(at_dwell_q)))
          else $error("rx_scan rule 9: %0d words counted, dwell %0d at the start", words_q, at_dwell_q);
        Rule4_threshold: assert (point_thr_q == 8'(tm_dwell_q) - 8'(mon_zero_i))
          else $error("rx_scan rule 4: threshold offset %0d at DAC code %0d, zero %0d", point_thr_q,
                      tm_dwell_q, mon_zero_i);
      end
      if (start_last_q && state_last_q == Idle) begin
        if (cause_want == CauseNone) begin
          Rule5_taken: assert (state_q == Walk && !refused_q && cause_q == CauseNone)
            else $error("rx_scan rule 5: a start not taken (state %0d, refused %0b, cause %0d)", state_q,
                        refused_q, cause_q);
        end else begin
          Rule5_refused: assert (state_q == Idle && refused_q && cause_q == cause_want && !done_q && !valid_q)
            else $error("rx_scan rule 5: a start refused for cause %0d: state %0d, refused %0b, cause %0d, done %0b",
                        cause_want, state_q, refused_q, cause_q, done_q);
        end
      end
      Rule6_high_inc: assert (!(add_q && low_carry) || high_inc_q == high_q + 10'd1)
        else $error("rx_scan rule 6");
      if (state_q == Report) begin
        Rule7_next: assert (thr_more_q == (thr_want <= int'(at_thr_max_q)) &&
                            ph_more_q == (ph_want <= int'(at_ph_max_q)) &&
                            int'(thr_next_q) == thr_want && int'(ph_next_q) == ph_want)
          else $error("rx_scan rule 7: next threshold %0d (%0d), phase %0d (%0d)", thr_next_q, thr_want,
                      ph_next_q, ph_want);
      end
      if (state_q == Dwell || state_q == Tally || state_q == Report) begin
        Rule8_dac: assert (int'(tm_q) == tm_want2_q)
          else $error("rx_scan rule 8: DAC code %0d, zero + offset clamped %0d", tm_q, tm_want2_q);
      end
      if (state_q != Idle) begin
        Rule10_owner: assert (!cal_busy_i && mon_zero_i == at_zero_q)
          else $error("rx_scan rule 10: calibration busy %0b, zero %0d (%0d at the start)", cal_busy_i,
                      mon_zero_i, at_zero_q);
      end
      if (cal_start_last_q) begin
        Rule11_cal_refused: assert (cal_refused_q == (state_last_q != Idle))
          else $error("rx_scan rule 11: a calibration start with the scan %0s, cal_refused %0b",
                      (state_last_q != Idle) ? "running" : "idle", cal_refused_q);
      end
    end
  end
`endif

endmodule
