// rx_regs: the register block of the slice's logic, on a simple synchronous bus at 125 MHz on
// the bus's own clock (rx_digital's bus_clk_i, the SoC's, asynchronous to the lane's recovered
// clock) and reset by the bus's reset (bus_rst_ni, synchronised): the register file and the
// read data are in the bus's domain, so reads and writes work while the lane's clocks are
// stopped or its logic is in reset. rx_bus_cdc carries the controls to the lane and the status
// back (its header states the latency).
//
// Bus: bus_addr_i (6 bits, one 16-bit register an address), bus_wdata_i, bus_we_i (write at
// the clock edge), bus_re_i (read: bus_rdata_o holds the register from the next cycle until
// the next read). Writes to read-only or unused addresses are ignored; unused addresses read 0.
//
// Status (0x10 .. 0x19, 0x1b) as the bus reads it: STATUS whole and the words (0x11 .. 0x19,
// 0x1b) from one snapshot of the lane, repeated, up to 4 lane + 8 bus cycles behind it, each read
// one coherent sample: STATUS's bits as the lane held them on one edge, the edge of the words of
// the same snapshot, so that bits that belong together read together (a calibration's done with
// its time-out flags, busy with done for the calibration and for the scan, the scan's point ready
// with its point); no bit reaches a read alone. While the lane's clock is stopped or its logic
// is in reset, every status field reads its last value taken while the lane ran (the last
// snapshot), not its reset value, and LANE says why (LANE[1] through a 2-flop synchroniser of
// its own); after a reset of the bus, the words and bits read 0 until the running lane sends
// them (its first snapshot). Controls written reach the lane after the latency stated in
// rx_bus_cdc (a setting within 8 lane + 5 bus cycles, a pulse within 12 + 9, after every
// setting written before it); written while the lane is stopped or in reset, they wait and
// arrive when it runs, and the lane keeps the settings through its own reset.
// A read of SCAN_COUNT releases the scan only while STATUS[11] reads 1 (the point it reads is
// the ready one): a point is never released unread or twice.
//
//  addr  name           bits                                                    reset
//  0x00  CTRL           [0] cal_start (write 1: a pulse, reads 0)                 0
//                       [1] cdr_en   [2] scan_start (pulse)   [3] prbs_sel (1: PRBS31)
//                       [4] prbs_clear (pulse)   [5] prbs_invert (a level: the checker
//                       inverts the received bits, for a swapped pair)
//  0x01  CDR_KP         proportional gain, 2^-16 code a vote                       16384
//  0x02  CDR_KI         integral gain, 2^-16 code a update a vote                  64
//  0x03  CODE_INIT      [5:0] the data code while the CDR is off, its start        0
//  0x04  MON_PH         [5:0] the monitor's phase offset when not scanning (signed) 0
//  0x05  MON_THR        [7:0] its threshold offset about the trimmed zero (signed)  0
//  0x06  SCAN_PH        [5:0] phase min, [13:8] phase max (signed codes)           -16, 15
//  0x07  SCAN_THR_MIN   [7:0] threshold offset min (signed DAC codes)              -50
//  0x08  SCAN_THR_MAX   [7:0] threshold offset max                                 50
//  0x09  SCAN_STEP      [3:0] phase step, [11:8] threshold step                    1, 1
//  0x0a  SCAN_DWELL     words a point                                              16
//  0x10  STATUS (ro)    [0] cal_done [1] cal_busy [6:2] cal time-outs D0 D1 E0 E1 MON
//                       [7] cdr_locked [8] prbs_locked [9] scan_busy [10] scan_done
//                       [11] scan point ready [12] word valid [13] mon_aligned (the
//                       alignment check found the monitor's nibble in line with D0's)
//                       [14] mon_misaligned (found it off) [15] scan_refused (the last
//                       scan start was refused; its cause in SCAN_STATUS)
//  0x11  PRBS_ERRORS    the checker's error count (saturating)
//  0x12  CODES_D (ro)   [5:0] data code, [13:8] edge code
//  0x13  CODES_M (ro)   [5:0] monitor code, [14:8] monitor DAC code
//  0x14  TRIM_D (ro)    [4:0] D0 trim, [12:8] D1 trim
//  0x15  TRIM_E (ro)    [4:0] E0 trim, [12:8] E1 trim
//  0x16  MON_ZERO (ro)  [6:0] the monitor's trimmed zero
//  0x17  CDR_FREQ (ro)  the CDR's integral path (signed, 2^-16 code a update)
//  0x18  SCAN_POINT (ro) [5:0] the ready point's phase offset, [15:8] its threshold offset
//  0x19  SCAN_COUNT (ro) its mismatch count; reading it releases the scan to the next point
//  0x1a  LANE (ro)      [0] lane clock alive: a snapshot of the lane arrived within the last 32
//                       bus cycles (one comes at least every 4 lane + 4 bus cycles while the
//                       lane runs); [1] the lane's logic in reset (rx_digital's rst125_n,
//                       through a 2-flop synchroniser). A lane whose clock is stopped reads
//                       LANE = 0, one held in reset LANE = 2, a running one LANE = 1
//  0x1b  SCAN_STATUS (ro) the scan's interlock (rx_scan's header), from the snapshot:
//                       [1:0] why the last scan start was refused: 0 none (the last start
//                       was taken, or none came since the lane's reset), 1 a calibration
//                       running or starting, 2 no alignment verdict yet (rx_mon_align, after
//                       reset or a calibration start), 3 the monitor misaligned; cleared by
//                       the next start taken, as STATUS[15]
//                       [2] cal_refused: the last calibration start (CTRL[0]) was refused, a
//                       scan running; cleared by the next calibration start taken
module rx_regs (
  input  logic        clk_i,  // the bus's clock, 125 MHz (bus_clk_i)
  input  logic        rst_ni, // the bus's reset, released on clk_i
  input  logic [5:0]  bus_addr_i,
  input  logic [15:0] bus_wdata_i,
  input  logic        bus_we_i,
  input  logic        bus_re_i,
  output logic [15:0] bus_rdata_o,
  // controls
  output logic        cal_start_o,
  output logic        cdr_en_o,
  output logic        scan_start_o,
  output logic        prbs_sel_o,
  output logic        prbs_clear_o,
  output logic        prbs_invert_o,
  output logic [15:0] cdr_kp_o,
  output logic [15:0] cdr_ki_o,
  output logic [5:0]  code_init_o,
  output logic signed [5:0] mon_ph_o,
  output logic signed [7:0] mon_thr_o,
  output logic signed [5:0] scan_ph_min_o,
  output logic signed [5:0] scan_ph_max_o,
  output logic signed [7:0] scan_thr_min_o,
  output logic signed [7:0] scan_thr_max_o,
  output logic [3:0]  scan_ph_step_o,
  output logic [3:0]  scan_thr_step_o,
  output logic [15:0] scan_dwell_o,
  output logic        scan_ack_o,     // SCAN_COUNT read at this clock edge (rx_bus_cdc releases
                                      // the point if it is ready)
  // status
  input  logic        cal_done_i,
  input  logic        cal_busy_i,
  input  logic [4:0]  cal_timeout_i,
  input  logic        cdr_locked_i,
  input  logic        prbs_locked_i,
  input  logic        scan_busy_i,
  input  logic        scan_done_i,
  input  logic        word_valid_i,
  input  logic [15:0] prbs_errors_i,
  input  logic [5:0]  pid_i,
  input  logic [5:0]  pie_i,
  input  logic [5:0]  pim_i,
  input  logic [6:0]  tm_i,
  input  logic [4:0]  td0_i,
  input  logic [4:0]  td1_i,
  input  logic [4:0]  te0_i,
  input  logic [4:0]  te1_i,
  input  logic [6:0]  mon_zero_i,
  input  logic signed [15:0] cdr_freq_i,
  input  logic        point_valid_i,
  input  logic signed [5:0] point_ph_i,
  input  logic signed [7:0] point_thr_i,
  input  logic [15:0] point_count_i,
  input  logic        mon_aligned_i,
  input  logic        mon_misaligned_i,
  input  logic        scan_refused_i,
  input  logic        cal_refused_i,  // SCAN_STATUS [2]
  input  logic [1:0]  scan_cause_i,   // SCAN_STATUS [1:0]
  input  logic        lane_alive_i,   // LANE [0]
  input  logic        lane_in_reset_i // LANE [1]
);

  localparam logic [5:0] AddrCtrl = 6'h00, AddrKp = 6'h01, AddrKi = 6'h02, AddrCodeInit = 6'h03,
                         AddrMonPh = 6'h04, AddrMonThr = 6'h05, AddrScanPh = 6'h06,
                         AddrScanThrMin = 6'h07, AddrScanThrMax = 6'h08, AddrScanStep = 6'h09,
                         AddrScanDwell = 6'h0a, AddrStatus = 6'h10, AddrPrbsErrors = 6'h11,
                         AddrCodesD = 6'h12, AddrCodesM = 6'h13, AddrTrimD = 6'h14,
                         AddrTrimE = 6'h15, AddrMonZero = 6'h16, AddrCdrFreq = 6'h17,
                         AddrScanPoint = 6'h18, AddrScanCount = 6'h19, AddrLane = 6'h1a,
                         AddrScanStatus = 6'h1b;
  localparam logic [15:0] KpReset = 16'd16384;
  localparam logic [15:0] KiReset = 16'd64;
  localparam logic [5:0]  PhMinReset = 6'h30;  // -16
  localparam logic [5:0]  PhMaxReset = 6'd15;
  localparam logic [7:0]  ThrMinReset = 8'hce; // -50
  localparam logic [7:0]  ThrMaxReset = 8'd50;
  localparam logic [15:0] DwellReset = 16'd16;

  logic        cdr_en_q, prbs_sel_q, prbs_invert_q;
  logic        cal_start_q, scan_start_q, prbs_clear_q;
  logic [15:0] kp_q, ki_q, dwell_q;
  logic [5:0]  code_init_q, mon_ph_q, ph_min_q, ph_max_q;
  logic [7:0]  mon_thr_q, thr_min_q, thr_max_q;
  logic [3:0]  ph_step_q, thr_step_q;
  logic [15:0] rdata_q, rdata_d;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cdr_en_q     <= 1'b0;
      prbs_sel_q   <= 1'b0;
      prbs_invert_q <= 1'b0;
      cal_start_q  <= 1'b0;
      scan_start_q <= 1'b0;
      prbs_clear_q <= 1'b0;
      kp_q         <= KpReset;
      ki_q         <= KiReset;
      code_init_q  <= '0;
      mon_ph_q     <= '0;
      mon_thr_q    <= '0;
      ph_min_q     <= PhMinReset;
      ph_max_q     <= PhMaxReset;
      thr_min_q    <= ThrMinReset;
      thr_max_q    <= ThrMaxReset;
      ph_step_q    <= 4'd1;
      thr_step_q   <= 4'd1;
      dwell_q      <= DwellReset;
    end else begin
      cal_start_q  <= 1'b0;
      scan_start_q <= 1'b0;
      prbs_clear_q <= 1'b0;
      if (bus_we_i) begin
        case (bus_addr_i)
          AddrCtrl: begin
            cal_start_q  <= bus_wdata_i[0];
            cdr_en_q     <= bus_wdata_i[1];
            scan_start_q <= bus_wdata_i[2];
            prbs_sel_q   <= bus_wdata_i[3];
            prbs_clear_q <= bus_wdata_i[4];
            prbs_invert_q <= bus_wdata_i[5];
          end
          AddrKp:         kp_q        <= bus_wdata_i;
          AddrKi:         ki_q        <= bus_wdata_i;
          AddrCodeInit:   code_init_q <= bus_wdata_i[5:0];
          AddrMonPh:      mon_ph_q    <= bus_wdata_i[5:0];
          AddrMonThr:     mon_thr_q   <= bus_wdata_i[7:0];
          AddrScanPh: begin
            ph_min_q <= bus_wdata_i[5:0];
            ph_max_q <= bus_wdata_i[13:8];
          end
          AddrScanThrMin: thr_min_q <= bus_wdata_i[7:0];
          AddrScanThrMax: thr_max_q <= bus_wdata_i[7:0];
          AddrScanStep: begin
            ph_step_q  <= bus_wdata_i[3:0];
            thr_step_q <= bus_wdata_i[11:8];
          end
          AddrScanDwell:  dwell_q <= bus_wdata_i;
          default: ;  // read-only or unused: ignored
        endcase
      end
    end
  end

  always_comb begin
    case (bus_addr_i)
      AddrCtrl:       rdata_d = {10'd0, prbs_invert_q, 1'b0, prbs_sel_q, 1'b0, cdr_en_q, 1'b0};
      AddrKp:         rdata_d = kp_q;
      AddrKi:         rdata_d = ki_q;
      AddrCodeInit:   rdata_d = {10'd0, code_init_q};
      AddrMonPh:      rdata_d = {10'd0, mon_ph_q};
      AddrMonThr:     rdata_d = {8'd0, mon_thr_q};
      AddrScanPh:     rdata_d = {2'd0, ph_max_q, 2'd0, ph_min_q};
      AddrScanThrMin: rdata_d = {8'd0, thr_min_q};
      AddrScanThrMax: rdata_d = {8'd0, thr_max_q};
      AddrScanStep:   rdata_d = {4'd0, thr_step_q, 4'd0, ph_step_q};
      AddrScanDwell:  rdata_d = dwell_q;
      AddrStatus:     rdata_d = {scan_refused_i, mon_misaligned_i, mon_aligned_i,
                                 word_valid_i, point_valid_i, scan_done_i, scan_busy_i,
                                 prbs_locked_i, cdr_locked_i, cal_timeout_i, cal_busy_i, cal_done_i};
      AddrPrbsErrors: rdata_d = prbs_errors_i;
      AddrCodesD:     rdata_d = {2'd0, pie_i, 2'd0, pid_i};
      AddrCodesM:     rdata_d = {1'b0, tm_i, 2'd0, pim_i};
      AddrTrimD:      rdata_d = {3'd0, td1_i, 3'd0, td0_i};
      AddrTrimE:      rdata_d = {3'd0, te1_i, 3'd0, te0_i};
      AddrMonZero:    rdata_d = {9'd0, mon_zero_i};
      AddrCdrFreq:    rdata_d = cdr_freq_i;
      AddrScanPoint:  rdata_d = {point_thr_i, 2'd0, point_ph_i};
      AddrScanCount:  rdata_d = point_count_i;
      AddrLane:       rdata_d = {14'd0, lane_in_reset_i, lane_alive_i};
      AddrScanStatus: rdata_d = {13'd0, cal_refused_i, scan_cause_i};
      default:        rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) rdata_q <= '0;
    else if (bus_re_i) rdata_q <= rdata_d;
  end

  assign bus_rdata_o     = rdata_q;
  assign cal_start_o     = cal_start_q;
  assign cdr_en_o        = cdr_en_q;
  assign scan_start_o    = scan_start_q;
  assign prbs_sel_o      = prbs_sel_q;
  assign prbs_clear_o    = prbs_clear_q;
  assign prbs_invert_o   = prbs_invert_q;
  assign cdr_kp_o        = kp_q;
  assign cdr_ki_o        = ki_q;
  assign code_init_o     = code_init_q;
  assign mon_ph_o        = mon_ph_q;
  assign mon_thr_o       = mon_thr_q;
  assign scan_ph_min_o   = ph_min_q;
  assign scan_ph_max_o   = ph_max_q;
  assign scan_thr_min_o  = thr_min_q;
  assign scan_thr_max_o  = thr_max_q;
  assign scan_ph_step_o  = ph_step_q;
  assign scan_thr_step_o = thr_step_q;
  assign scan_dwell_o    = dwell_q;
  // Exception: an output taken from the bus's inputs, not a flop: rx_bus_cdc judges on the
  // read's own edge, with the STATUS[11] that this read of SCAN_COUNT goes with, whether it
  // releases the point.
  assign scan_ack_o      = bus_re_i && (bus_addr_i == AddrScanCount);

`ifndef SYNTHESIS
  // Rules of the register block, checked in simulation:
  // Rule #1: the pulse controls last one cycle.
  // Rule #2: the bus never reads and writes in one cycle.
  logic chk_q, pulses_last_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q         <= 1'b0;
      pulses_last_q <= 1'b0;
    end else begin
      chk_q         <= 1'b1;
      pulses_last_q <= cal_start_q | scan_start_q | prbs_clear_q;
    end
  end
  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_pulses: assert (!(pulses_last_q && (cal_start_q | scan_start_q | prbs_clear_q)))
        else $error("rx_regs rule 1: a pulse control held two cycles");
      Rule2_bus: assert (!(bus_we_i && bus_re_i)) else $error("rx_regs rule 2: read and write at once");
    end
  end
`endif

endmodule
