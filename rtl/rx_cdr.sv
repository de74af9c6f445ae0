// rx_cdr: Alexander (bang-bang) phase detector and a second-order loop, proportional plus
// integral, steering the data interpolator's code c and the edge interpolator's code c + 16.
//
// Phase detector, per UI i of the 16-UI word (data_i[i], edge_i[i] the edge after it, bit 0 the
// earliest; the edge after the word's last bit is judged with the next word's first bit):
//   a transition d[i] != d[i+1] with e[i] == d[i]     the clock is early: a vote up (later phase)
//   a transition d[i] != d[i+1] with e[i] == d[i+1]   the clock is late:  a vote down
// pd = sign(ups - downs) a word: +1, 0 or -1 (a higher code is a later phase, docs/contracts.md).
//
// Loop, one update a 125 MHz word (8 ns), all in units of 2^-16 interpolator codes:
//   freq_d = sat(freq_q + ki * pd, +/-FreqMax)            the integral path, codes a update
//   inc    = clamp(kp * pd + freq_q, +/-(2^16 - 1))       less than one code a update
//   acc    = acc_q + inc; a whole code of acc moves c by one step, the rest stays in acc_q
// |acc_q| < 2^16 and |inc| < 2^16, so c moves by at most one step an update.
//
// Pipeline (so that no clk125 cycle holds more than one carry chain of 16 bits, from registers
// to registers):
//   stage 1  the word's votes summed, ups less downs, in groups of four edges, three of the
//            groups carry-saved: the vote registered as these words (vote_q: a valid word's)
//   stage 2  pd from them (one more carry-save level, its sign a carry), and beside it the
//            integral word and the clamped increment computed from the registers for each of
//            the three votes (-1, 0, +1); pd selects: freq_q and inc_q take them
//   stage 3  acc + inc_q: its whole code steps c (up, down or not), the rest stays in acc
// These are the loop's equations above, with each update's vote reaching the code two updates
// later than in a loop whose detector and update sit between the word's register and the code
// register (the integral path one update later): an added latency of 2 updates (16 ns). The
// whole loop, from the code register's edge to the edge whose code answers it, is 4 updates
// for a word's last 8 UI and 5 for its first 8: the samplers take the code in the CK250 period
// after its edge, the gearbox registers the word at the next edge (slot B) or the one after
// (slot A), and the three stages take three edges more. So the votes in flight when the loop
// turns round move the phase by 4 to 5 x kp: 1 to 1.25 codes at the register block's kp of
// 16384 (the two added updates 0.5 code of it), under a code only for kp up to 13107. pd itself
// is not registered whole: a sum of 16 votes and its sign do not fit one cycle beside nothing
// else, and a third update of latency widens the dither past what the scan allows
// (docs/failures/rtl-cdr-pipeline-timing.md: tests/test_scan_eye.py read an eye 2.19 codes
// narrower than the model's with 3, limit 2; 1.19 with these 2, 0.19 before).
// The code register's step (step_a_o or step_b_o, chosen by sel_o, the accumulator's carry)
// goes to the interpolators' control flops (rx_pi_ctl) with the code, and they take the stepped
// code's decoding on the same clock edge as the code register: no latency is added there
// (docs/failures/rtl-pi-ctl-latency.md). The edge code has its own register, stepped with c.
//
// Gains (the defaults of rx_regs; the register block sets them):
//   kp = 16384 (0.25 code a vote). Lock from any starting phase: the Alexander detector has a
//     stable point every UI (32 codes), so the farthest is 16 codes away: 64 updates (0.5 us)
//     at a steady vote. Its dither is one code (15.6 ps) about the lock point.
//   ki = 64 (1/1024 code a update, a vote). Tracking 300 ppm: 300 ppm at 2 Gb/s is one code
//     (15.6 ps) every 104 UI, 0.154 code a 16-UI update, which freq_q reaches in 158 updates
//     of steady votes (1.3 us); kp / ki = 256 keeps the loop well damped (the proportional step
//     outweighs a whole window of the integral's). FreqMax = 0.5 code a update (about 980 ppm)
//     bounds the integral's wind-up; the proportional path alone slews 0.25 code a update.
//
// Lock flag: over each window of 256 updates, locked when at least half the words gave a vote
// (pd != 0), |sum of pd| <= 64 (votes balanced) and at most LockMaxStrayWords = 32 of its words
// held a stray edge; judged from the window's registered sums on the cycle after its last update
// (the sums of the next window start with that cycle's vote and stray word).
// A stray edge is an edge sample that differs from the two equal data bits around it
// (d[i] == d[i+1], e[i] != d[i]): between two equal bits of an open eye the signal stays on
// their side, so a locked lane gives none but where noise or inter-symbol interference crosses
// zero there (none in 16,383 UI of PRBS7, nor of PRBS31, at each data code from the eye centre
// - 2 to + 2 on the bench's link model). An idle far end (electrical idle) is what the vote
// count and balance cannot see: the offset calibration trims each sampler at idle to the code
// where its decisions on noise turn over, so at idle the samplers decide on noise, the data
// bits change as often as PRBS7's do (0.52 a UI on the bench's link model at idle with the
// calibration's codes, PRBS7 0.50: a count of transitions, or of the words that voted, cannot
// tell the two apart) and the votes are balanced. The edge samples are noise there too: with
// each data sampler at P(1) = p and the edge sampler at q, strays come at p^2 (1 - q) +
// (1 - p)^2 q a UI s, and a word of 16 UI holds one with 1 - (1 - s)^16. The search ends within
// a trim step (3.2 mV) of the middle of a sampler's noise (2.04 mV rms on the model), so p and q
// lie in 0.06 .. 0.94, and s is 0.055 or more (p = q at an end): 0.59 of the words, 152 of a
// window's 256 (sd 8), 4.7 times the threshold (s 0.246 on the bench's link at idle: 0.99 of
// the words). Samplers farther off the middle of their noise (untrimmed, or a far end standing
// at a level: a dead link of zeros) give few transitions and fail the vote count instead. The
// threshold, 1 in 8 words, is room for a locked lane's rare strays. A window's count of words
// with a stray edge stays at StrayTop (63) once there.
//
// Rules, checked in simulation (numbered below):
//   1 the code moves by at most one step a cycle (mod 64), the loop open or closed
//   2 the phase accumulator keeps less than one code: |acc| < 2^16
//   3 the integral path stays within +/-FreqMax
//   4 the edge code is the data code + 16 (mod 64)
//   5 the clamped increment is less than one code: |inc_q| < 2^16
//   6 freq_q and inc_q are the loop's equations applied to the previous cycle's freq_q, kp, ki
//     and the vote that stage 2 took (pd_q), computed here directly rather than by selecting
//     among the three votes' words
//   7 while the loop stays closed, the phase code_q + acc / 2^16 advances each cycle by the
//     previous cycle's inc_q (mod 64 codes)
//   8 the code register takes code_o stepped by the step chosen (step_a_o where sel_o, else
//     step_b_o), each -1, 0 or +1
//   9 the lock flag changes only on the cycle after a window's last update
//  10 a lock flag up after a window's judgement had at most LockMaxStrayWords words with a
//     stray edge in that window, the edges counted here one by one
module rx_cdr (
  input  logic        clk_i,       // 125 MHz
  input  logic        rst_ni,
  input  logic        en_i,        // loop closed; while low the code is held at code_init_i
  input  logic [5:0]  code_init_i, // the data code while the loop is open (walked to), its start
  input  logic [15:0] kp_i,        // 2^-16 code a vote
  input  logic [15:0] ki_i,        // 2^-16 code a update, a vote
  input  logic [15:0] data_i,
  input  logic [15:0] edge_i,
  input  logic        valid_i,
  output logic [5:0]  code_o,      // data interpolator code c
  output logic [5:0]  edge_code_o, // edge interpolator code c + 16 (mod 64)
  output logic signed [1:0] step_a_o, // the step (-1, 0, +1) that code_o takes at the next
  output logic signed [1:0] step_b_o, //   clock edge: step_a_o where sel_o, else step_b_o
  output logic        sel_o,
  output logic signed [15:0] freq_o, // the integral path, 2^-16 code a update (|freq| < 2^15)
  output logic        locked_o
);

  localparam int unsigned EdgeOffsetCodes = 16;  // 90 degrees of the 1 GHz clock
  localparam int signed   OneCode = 1 << 16;     // 2^16 units of 2^-16 code
  localparam int signed   FreqMax = (1 << 15) - 1;  // 0.5 code a update, less one unit (fits 16 bits)
  localparam int unsigned LockWindowUpdates = 256;
  localparam int unsigned LockMinVotes = 128;
  localparam int signed   LockMaxSum = 64;
  localparam int unsigned LockMaxStrayWords = 32;  // words with a stray edge a window (see the header)
  localparam int unsigned StrayTop = 63;           // a window's count stays here

  // ---- stage 1: the phase detector, the word's 16 edges (one closed by the previous word) ----
  logic        d_prev_q, e_prev_q;  // the previous word's last data bit and the edge after it
  logic [16:0] d_ext;   // d_ext[0] the previous word's last bit, d_ext[i + 1] = data_i[i]
  logic [15:0] e_ext;   // e_ext[j] the edge after d_ext[j]
  logic [15:0] trans, up_votes, down_votes;

  assign d_ext      = {data_i, d_prev_q};
  assign e_ext      = {edge_i[14:0], e_prev_q};
  assign trans      = d_ext[16:1] ^ d_ext[15:0];
  assign up_votes   = trans & ~(e_ext ^ d_ext[15:0]);  // edge sample still the old bit: early
  assign down_votes = trans & (e_ext ^ d_ext[15:0]);   // edge sample already the new bit: late
  logic [15:0] strays;  // no transition, and the edge sample differs from both bits: a stray edge
  assign strays     = ~trans & (e_ext ^ d_ext[15:0]);

  // The votes summed, ups less downs: stage 1 sums each group of four edges (-4 .. 4) and
  // carry-saves three of the groups, stage 2 sums the rest. A group's sum is a table of its
  // eight vote bits (Vote4Table, made at elaboration), which synthesis maps to two or three
  // levels of gates, where an adder tree of pairs mapped to the kit's half and full adders took
  // about 6 ns at ss (docs/failures/rtl-cdr-pipeline-timing.md).
  function automatic logic [3:0] vote4_of(input logic [7:0] ud);  // {down[3:0], up[3:0]}
    int sum;
    sum = 0;
    for (int j = 0; j < 4; j++) sum += int'(ud[j]) - int'(ud[4 + j]);
    return 4'(sum);
  endfunction
  function automatic logic [1023:0] vote4_table();  // entry i in bits 4i + 3 .. 4i
    logic [1023:0] t;
    for (int i = 0; i < 256; i++) t[4*i +: 4] = vote4_of(8'(i));
    return t;
  endfunction
  localparam logic [1023:0] Vote4Table = vote4_table();
  (* keep *) logic [3:0] vote4 [4];  // -4 .. 4: the edges 4m .. 4m + 3
  for (genvar m = 0; m < 4; m++) begin : g_vote4
    assign vote4[m] = Vote4Table[4*{down_votes[4*m +: 4], up_votes[4*m +: 4]} +: 4];
  end

  // Three groups summed in one carry-save level to two words (the fourth group beside them),
  // registered: stage 2 adds the three in one more carry-save level and one addition.
  function automatic logic [11:0] csa6(input logic [5:0] a, input logic [5:0] b, input logic [5:0] c);
    logic [5:0] s;
    logic [4:0] k;
    s = a ^ b ^ c;
    k = (a[4:0] & b[4:0]) | (a[4:0] & c[4:0]) | (b[4:0] & c[4:0]);
    return {k, 1'b0, s};  // {carry word (shifted, mod 2^6), sum word}
  endfunction
  (* keep *) logic [5:0] vote_s1, vote_k1;
  assign {vote_k1, vote_s1} = csa6(6'($signed(vote4[0])), 6'($signed(vote4[1])), 6'($signed(vote4[2])));

  logic [5:0] vote_s1_q, vote_k1_q;  // the previous word's three groups, carry-saved
  logic [3:0] vote4_q;               // and its fourth group (all 0 for a word not valid)
  logic       vote_q;                // they are a valid word's (an update of the loop)

  // Whether the word held a stray edge, registered beside the votes (stray1_q) and again with
  // pd_q (stray_q); the lock flag's window counts the words.
  logic stray1_q;  // 0 for a word not valid
  logic stray_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_prev_q  <= 1'b0;
      e_prev_q  <= 1'b0;
      vote_s1_q <= '0;
      vote_k1_q <= '0;
      vote4_q   <= '0;
      vote_q    <= 1'b0;
      stray1_q  <= 1'b0;
    end else begin
      if (valid_i) begin
        d_prev_q <= d_ext[16];
        e_prev_q <= edge_i[15];
      end
      vote_s1_q <= valid_i ? vote_s1 : 6'd0;
      vote_k1_q <= valid_i ? vote_k1 : 6'd0;
      vote4_q   <= valid_i ? vote4[3] : 4'd0;
      vote_q    <= valid_i;
      stray1_q  <= valid_i && (strays != '0);
    end
  end

  // ---- stage 2: the vote, and the loop's words for each vote selected by it ----
  // The three words in a second carry-save level to two, whose sum's sign is bit 5 of a prefix
  // adder (below); whether the sum is 0 is read off the two words (each bit's carry in must then
  // be the bit below's a | b), beside the carries.
  (* keep *) logic [5:0] vote_s2, vote_k2;
  logic [5:0] vote_x;
  logic [4:0] vote_or;
  logic       vote_neg, vote_zero;
  assign {vote_k2, vote_s2} = csa6(vote_s1_q, vote_k1_q, 6'($signed(vote4_q)));
  assign vote_x    = vote_s2 ^ vote_k2;
  assign vote_or   = vote_s2[4:0] | vote_k2[4:0];
  assign vote_zero = !vote_x[0] && (vote_x[5:1] == vote_or);

  logic signed [1:0] pd;
  assign pd = vote_neg ? -2'sd1 : vote_zero ? 2'sd0 : 2'sd1;  // the sign of ups - downs

  // The additions: parallel-prefix (Kogge-Stone) carries over 16 bits. Each level's generate
  // and propagate words are kept as nets (exception: a synthesis attribute), so that synthesis
  // keeps four levels of carry logic and does not fold an adder into a ripple chain of 16
  // carries (about 15 ns at ss).
  localparam int unsigned AddW = 16;
  localparam int unsigned AddLevels = 4;  // spans 1, 2, 4, 8: every carry of 16 bits
  localparam int unsigned NumAdd = 6;
  localparam int unsigned AddFreqUp = 0, AddFreqDown = 1, AddIncUp = 2, AddIncDown = 3, AddAcc = 4,
                          AddVote = 5;

  function automatic logic [2*AddW-1:0] prefix_level(input logic [AddW-1:0] g, input logic [AddW-1:0] p,
                                                     input int unsigned span);
    logic [AddW-1:0] gn, pn;
    for (int i = 0; i < AddW; i++) begin
      if (i >= span) begin
        gn[i] = g[i] | (p[i] & g[i - span]);
        pn[i] = p[i] & p[i - span];
      end else begin
        gn[i] = g[i];
        pn[i] = p[i];
      end
    end
    return {gn, pn};
  endfunction

  // add_a[k] + add_b[k]: add_x[k] the bits' a xor b; add_g[k][i] the carry out of bits i..0
  // with no carry in, add_t[k][i] with a carry in.
  logic [AddW-1:0] add_a [NumAdd];
  logic [AddW-1:0] add_b [NumAdd];
  logic [AddW-1:0] add_x [NumAdd];
  logic [AddW-1:0] add_g [NumAdd];
  logic [AddW-1:0] add_t [NumAdd];
  for (genvar k = 0; k < NumAdd; k++) begin : g_add
    (* keep *) logic [AddW-1:0] g0, p0;
    assign g0 = add_a[k] & add_b[k];
    assign p0 = add_a[k] ^ add_b[k];
    for (genvar l = 0; l < AddLevels; l++) begin : g_lvl
      (* keep *) logic [AddW-1:0] g, p;
      if (l == 0) begin : g_first
        assign {g, p} = prefix_level(g0, p0, 1);
      end else begin : g_next
        assign {g, p} = prefix_level(g_lvl[l-1].g, g_lvl[l-1].p, 1 << l);
      end
    end
    assign add_x[k] = p0;
    assign add_g[k] = g_lvl[AddLevels-1].g;
    assign add_t[k] = g_lvl[AddLevels-1].g | g_lvl[AddLevels-1].p;
  end

  // The integral path is held offset by 2^15: fofs_q = freq + 2^15 in 1 .. 2^16 - 1 (freq_q is
  // its signed reading), so that each saturation is a carry out of 16 bits:
  //   freq + ki >= 2^15     fofs_q + ki carries out
  //   freq - ki <= -2^15    fofs_q + ~ki (no carry in) does not carry out: fofs_q <= ki
  // The increment adds kp's low 15 bits, kpl (kp = kp15 * 2^15 + kpl), so that its clamps are
  // carries out too, and only with kp15 (kp < 2^15 never reaches a code beside |freq| < 2^15):
  //   freq + kp >= 2^16     kp15, and fofs_q + kpl carries out
  //   freq - kp <= -2^16    kp15, and fofs_q + ~kpl (no carry in) does not carry out
  logic [15:0]        fofs_q, fofs_d;
  logic signed [15:0] freq_q;
  logic signed [16:0] inc_q, inc_d;  // |inc| <= 2^16 - 1
  logic signed [16:0] accm_q, accm_d;  // acc - 1, |acc| < 2^16
  logic               kp15;
  logic [15:0]        kpl;
  assign freq_q = $signed(fofs_q ^ 16'h8000);
  assign kp15   = kp_i[15];
  assign kpl    = {1'b0, kp_i[14:0]};

  assign add_a[AddFreqUp]   = fofs_q;
  assign add_b[AddFreqUp]   = ki_i;
  assign add_a[AddFreqDown] = fofs_q;
  assign add_b[AddFreqDown] = ~ki_i;  // fofs_q - ki_i = fofs_q + ~ki_i + 1
  assign add_a[AddIncUp]    = fofs_q;
  assign add_b[AddIncUp]    = kpl;
  assign add_a[AddIncDown]  = fofs_q;
  assign add_b[AddIncDown]  = ~kpl;
  assign add_a[AddAcc]      = accm_q[15:0];
  assign add_b[AddAcc]      = inc_q[15:0];
  assign add_a[AddVote]     = 16'($signed(vote_s2));
  assign add_b[AddVote]     = 16'($signed(vote_k2));
  assign vote_neg           = add_x[AddVote][5] ^ add_g[AddVote][4];  // -16 .. 16: bit 5 its sign

  // The sums' low 16 bits (with a carry in for the subtractions) and their carries out.
  logic [15:0] freq_up, freq_down, inc_up, inc_down;
  logic        freq_up_sat, freq_down_sat, inc_up_c, inc_down_c, inc_up_sat, inc_down_sat;
  assign freq_up       = add_x[AddFreqUp] ^ {add_g[AddFreqUp][14:0], 1'b0};
  assign freq_down     = add_x[AddFreqDown] ^ {add_t[AddFreqDown][14:0], 1'b1};
  assign inc_up        = add_x[AddIncUp] ^ {add_g[AddIncUp][14:0], 1'b0};
  assign inc_down      = add_x[AddIncDown] ^ {add_t[AddIncDown][14:0], 1'b1};
  assign inc_up_c      = add_g[AddIncUp][15];
  assign inc_down_c    = add_t[AddIncDown][15];
  assign freq_up_sat   = add_g[AddFreqUp][15];
  assign freq_down_sat = !add_g[AddFreqDown][15];
  assign inc_up_sat    = kp15 && inc_up_c;
  assign inc_down_sat  = kp15 && !add_g[AddIncDown][15];

  // The three words of each. The increment's 17 bits from the 17-bit sums {carry, sum}:
  // freq + kp is {carry, sum} - 2^15 (kp15 low) or {carry, sum} (kp15 high, 0 .. 2^16 - 1 when
  // not clamped); freq - kp is {carry, sum} - 3 * 2^15 (kp15 low) or {carry, sum} - 2^17 (kp15
  // high: the carry then 1).
  (* keep *) logic [15:0] fofs_up, fofs_down;
  (* keep *) logic [16:0] inc_up_w, inc_down_w;
  logic [16:0] inc_hold_w;
  assign fofs_up    = freq_up_sat ? 16'hFFFF : freq_up;      // freq = FreqMax
  assign fofs_down  = freq_down_sat ? 16'h0001 : freq_down;  // freq = -FreqMax
  assign inc_up_w   = inc_up_sat ? 17'(OneCode - 1)
                    : kp15 ? {1'b0, inc_up} : {!inc_up_c && !inc_up[15], !inc_up[15], inc_up[14:0]};
  assign inc_down_w = inc_down_sat ? -17'(OneCode - 1)
                    : kp15 ? {1'b1, inc_down}
                    : {!(inc_down_c && inc_down[15]), inc_down_c && !inc_down[15], inc_down[14:0]};
  assign inc_hold_w = 17'(freq_q);  // |freq| < 2^16 - 1

  // The vote selects one of the three words of each (kept as nets with the one-hot select,
  // exception: a synthesis attribute, so that synthesis keeps the selection last).
  (* keep *) logic pd_up, pd_down, pd_hold;
  assign pd_up   = (pd == 2'sd1);
  assign pd_down = (pd == -2'sd1);
  assign pd_hold = (pd == 2'sd0);
  assign fofs_d  = ({16{pd_up}} & fofs_up) | ({16{pd_down}} & fofs_down) | ({16{pd_hold}} & fofs_q);
  assign inc_d   = ({17{pd_up}} & inc_up_w) | ({17{pd_down}} & inc_down_w) | ({17{pd_hold}} & inc_hold_w);

  // ---- stage 3: the phase accumulator and the code ----
  // The accumulator is held less one: accm_q = acc - 1 (acc_q is its reading), so that both
  // thresholds are carries out of the low 16 bits of accm_q + inc_q:
  //   acc + inc - 1 = accm_q + inc_q       = 2^16 * (c0 - b) + the sum with no carry in
  //   acc + inc     = accm_q + inc_q + 1   = 2^16 * (c1 - b) + the sum with a carry in
  // with b = accm_q[16] + inc_q[16] (from registers) and c0, c1 the two carries out. A whole
  // code steps the code:
  //   up    acc + inc >= 2^16       b = 0 and c1
  //   down  acc + inc <= -2^16      b = 2 and not c0 (acc + inc - 1 < -2^16)
  // and accm_q takes acc + inc - 1 less the step's 2^16: the low 16 bits of the sum with no
  // carry in, its top bit (c0 - b - step = -1) c1 and not c0 where b = 0, not c0 where b = 1,
  // 1 where b = 2. So the step's direction is known early (up where b = 0, else down) and
  // whether it is taken (acc_move) is a carry.
  logic [5:0]         code_q, pie_q;  // pie_q: the edge code, code_q + 16
  logic signed [16:0] acc_q;
  logic               acc_c0, acc_c1, acc_b0, acc_b1, acc_move;
  logic [15:0]        acc_low;
  assign acc_q    = accm_q + 17'sd1;  // the reading (rules and the header's terms)
  assign acc_low  = add_x[AddAcc] ^ {add_g[AddAcc][14:0], 1'b0};
  assign acc_c0   = add_g[AddAcc][15];
  assign acc_c1   = add_t[AddAcc][15];
  assign acc_b0   = !accm_q[16] && !inc_q[16];
  assign acc_b1   = accm_q[16] ^ inc_q[16];
  assign acc_move = acc_b0 ? acc_c1 : !acc_b1 && !acc_c0;
  assign accm_d   = {acc_b0 ? (acc_c1 && !acc_c0) : acc_b1 ? !acc_c0 : 1'b1, acc_low};

  // While the loop is open the code walks to code_init_i one step a cycle, the shortest way
  // round: the interpolator takes one code step at a time without a glitch (docs/failures/
  // pi-code-glitch.md), and the dividers keep counting the same edges. The walk's step is
  // registered with the code (walk_q: the step from code_q toward code_init_i as it stood at
  // the last edge): the steps of the code's three next values are made beside the carry, and
  // the one the code takes is chosen with it.
  logic [5:0] walk_gap;
  assign walk_gap = code_init_i - code_q;

  // The code register's step, which it takes below; the interpolators' control flops
  // (rx_pi_ctl) take the same step of the same code on the same edge, so they add no latency.
  // acc_move, the last to settle, selects between two steps made early: step_a, the direction
  // (up where b = 0, else down), and step_b, none; while the loop is open both are the walk.
  logic signed [1:0] walk_q, walk_a, walk_b, walk_d, walk_up, walk_hold, walk_down, step_a, step_b;
  logic [5:0]        code_up, code_down, code_a, code_b, code_next;
  assign step_a    = !en_i ? walk_q : acc_b0 ? 2'sd1 : -2'sd1;
  assign step_b    = !en_i ? walk_q : 2'sd0;
  assign code_up   = code_q + 6'd1;  // wraps at 64
  assign code_down = code_q - 6'd1;
  assign code_a    = (step_a == 2'sd1) ? code_up : (step_a == -2'sd1) ? code_down : code_q;
  assign code_b    = (step_b == 2'sd1) ? code_up : (step_b == -2'sd1) ? code_down : code_q;
  assign code_next = acc_move ? code_a : code_b;
  // The edge code's register steps with the data code's.
  logic [5:0] pie_up, pie_down, pie_a, pie_b, pie_next;
  assign pie_up    = pie_q + 6'd1;
  assign pie_down  = pie_q - 6'd1;
  assign pie_a     = (step_a == 2'sd1) ? pie_up : (step_a == -2'sd1) ? pie_down : pie_q;
  assign pie_b     = (step_b == 2'sd1) ? pie_up : (step_b == -2'sd1) ? pie_down : pie_q;
  assign pie_next  = acc_move ? pie_a : pie_b;
  // The walk's step from code_q (gap g = code_init_i - code_q: none at 0, up at 1 .. 31, down at
  // 32 .. 63), and from code_q + 1 (gap g - 1) and code_q - 1 (gap g + 1), read off g.
  assign walk_hold = (walk_gap == 6'd0) ? 2'sd0 : !walk_gap[5] ? 2'sd1 : -2'sd1;
  assign walk_up   = (walk_gap == 6'd1) ? 2'sd0 : (walk_gap >= 6'd2 && walk_gap <= 6'd32) ? 2'sd1 : -2'sd1;
  assign walk_down = (walk_gap == 6'd63) ? 2'sd0 : (walk_gap <= 6'd30) ? 2'sd1 : -2'sd1;
  assign walk_a    = (step_a == 2'sd1) ? walk_up : (step_a == -2'sd1) ? walk_down : walk_hold;
  assign walk_b    = (step_b == 2'sd1) ? walk_up : (step_b == -2'sd1) ? walk_down : walk_hold;
  assign walk_d    = acc_move ? walk_a : walk_b;

  logic signed [1:0] pd_q;    // the vote that stage 2 took (the lock flag counts it)
  logic              lvote_q; // pd_q is a valid word's

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fofs_q  <= 16'h8000;  // freq 0
      inc_q   <= '0;
      accm_q  <= '1;  // acc 0
      code_q  <= '0;
      pie_q   <= 6'(EdgeOffsetCodes);
      walk_q  <= '0;
      pd_q    <= '0;
      lvote_q <= 1'b0;
      stray_q <= 1'b0;
    end else begin
      if (!en_i) begin
        fofs_q <= 16'h8000;
        inc_q  <= '0;
        accm_q <= '1;
      end else begin
        if (vote_q) fofs_q <= fofs_d;
        inc_q <= vote_q ? inc_d : '0;  // no word, no update: the phase stands
        accm_q <= accm_d;
      end
      code_q  <= code_next;
      pie_q   <= pie_next;
      walk_q  <= walk_d;
      pd_q    <= pd;
      lvote_q <= vote_q;
      stray_q <= stray1_q;
    end
  end

  // ---- lock flag: each window's registered sums judged on the cycle after its last update ----
  logic [7:0]        win_cnt_q;
  logic [8:0]        votes_q;
  logic signed [9:0] sum_q;
  logic              judge_q;  // votes_q and sum_q hold a whole window
  logic              locked_q;
  logic [8:0]        votes_add, votes_new;
  logic signed [9:0] sum_add, sum_new;
  logic [5:0]        strays_q, strays_new;  // the window's words with a stray edge, staying at StrayTop

  // This cycle's vote (none where lvote_q is low) added to the sums, or, a window judged, the
  // next window's sums started with it (the choice last, after the additions).
  assign votes_add = votes_q + ((lvote_q && pd_q != 2'sd0) ? 9'd1 : 9'd0);
  assign sum_add   = sum_q + (lvote_q ? 10'(pd_q) : 10'sd0);
  assign votes_new = judge_q ? ((lvote_q && pd_q != 2'sd0) ? 9'd1 : 9'd0) : votes_add;
  assign sum_new   = judge_q ? (lvote_q ? 10'(pd_q) : 10'sd0) : sum_add;
  // stray_q is 0 where lvote_q is low (stage 1 registers 0 for a word not valid)
  assign strays_new = judge_q ? 6'(stray_q) : (strays_q == 6'(StrayTop)) ? strays_q : strays_q + 6'(stray_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_cnt_q <= '0;
      votes_q   <= '0;
      sum_q     <= '0;
      judge_q   <= 1'b0;
      locked_q  <= 1'b0;
      strays_q  <= '0;
    end else if (!en_i) begin
      win_cnt_q <= '0;
      votes_q   <= '0;
      sum_q     <= '0;
      judge_q   <= 1'b0;
      locked_q  <= 1'b0;
      strays_q  <= '0;
    end else begin
      if (judge_q) begin
        locked_q <= (votes_q >= 9'(LockMinVotes)) &&
                    (sum_q <= 10'(LockMaxSum)) && (sum_q >= -10'(LockMaxSum)) &&
                    (strays_q <= 6'(LockMaxStrayWords));
      end
      votes_q  <= votes_new;
      sum_q    <= sum_new;
      strays_q <= strays_new;
      judge_q <= lvote_q && (win_cnt_q == 8'(LockWindowUpdates - 1));
      if (lvote_q) win_cnt_q <= win_cnt_q + 8'd1;  // wraps after LockWindowUpdates
    end
  end

  assign code_o      = code_q;
  assign edge_code_o = pie_q;
  assign step_a_o    = step_a;
  assign step_b_o    = step_b;
  assign sel_o       = acc_move;
  assign freq_o      = freq_q;
  assign locked_o    = locked_q;

`ifndef SYNTHESIS
  // The rules of the header, checked in simulation.
  logic               chk_q, en_last_q, up_last_q, down_last_q, judge_last_q, locked_last_q;
  logic [5:0]         code_last_q;
  logic signed [15:0] freq_last_q;
  logic signed [16:0] inc_last_q, acc_last_q;
  logic [15:0]        kp_last_q, ki_last_q;
  logic signed [31:0] freq_ref, inc_ref, phase_now, phase_last, phase_step;
  // Rule 10's own count of a word's stray edges, bit by bit, carried down the pipeline to the
  // cycle whose vote the window adds; the words that held one summed over the windows that
  // judge_q closes.
  int unsigned        stray_ref, stray_ref1_q, stray_ref2_q, stray_win_q, stray_judged_q;
  logic               d_lo, d_hi, e_mid;
  always_comb begin
    stray_ref = 0;
    for (int i = 0; i < 16; i++) begin
      d_lo = (i == 0) ? d_prev_q : data_i[i - 1];
      d_hi = data_i[i];
      e_mid = (i == 0) ? e_prev_q : edge_i[i - 1];
      if (d_lo == d_hi && e_mid != d_lo) stray_ref++;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chk_q       <= 1'b0;
      en_last_q   <= 1'b0;
      judge_last_q  <= 1'b0;
      locked_last_q <= 1'b0;
      up_last_q   <= 1'b0;
      down_last_q <= 1'b0;
      code_last_q <= '0;
      freq_last_q <= '0;
      inc_last_q  <= '0;
      acc_last_q  <= '0;
      kp_last_q   <= '0;
      ki_last_q   <= '0;
      stray_ref1_q   <= 0;
      stray_ref2_q   <= 0;
      stray_win_q    <= 0;
      stray_judged_q <= 0;
    end else begin
      chk_q       <= 1'b1;
      en_last_q   <= en_i;
      judge_last_q  <= judge_q;
      locked_last_q <= locked_q;
      up_last_q   <= (acc_move ? step_a : step_b) == 2'sd1;
      down_last_q <= (acc_move ? step_a : step_b) == -2'sd1;
      code_last_q <= code_q;
      freq_last_q <= freq_q;
      inc_last_q  <= inc_q;
      acc_last_q  <= acc_q;
      kp_last_q   <= kp_i;
      ki_last_q   <= ki_i;
      stray_ref1_q <= valid_i ? stray_ref : 0;
      stray_ref2_q <= stray_ref1_q;
      if (!en_i) stray_win_q <= 0;
      else stray_win_q <= (judge_q ? 0 : stray_win_q) + ((stray_ref2_q != 0) ? 1 : 0);
      if (judge_q) stray_judged_q <= stray_win_q;
    end
  end

  // The loop's equations, stated directly on the previous cycle's registers and the vote that
  // stage 2 took at the last edge (pd_q, lvote_q).
  always_comb begin
    freq_ref = 32'(freq_last_q) + 32'(pd_q) * $signed({16'd0, ki_last_q});
    if (freq_ref > FreqMax) freq_ref = FreqMax;
    if (freq_ref < -FreqMax) freq_ref = -FreqMax;
    inc_ref = 32'(freq_last_q) + 32'(pd_q) * $signed({16'd0, kp_last_q});
    if (inc_ref > OneCode - 1) inc_ref = OneCode - 1;
    if (inc_ref < -(OneCode - 1)) inc_ref = -(OneCode - 1);
    if (!lvote_q) begin
      freq_ref = 32'(freq_last_q);
      inc_ref  = 0;
    end
    phase_now  = $signed({26'd0, code_q}) * OneCode + 32'(acc_q);
    phase_last = $signed({26'd0, code_last_q}) * OneCode + 32'(acc_last_q);
    phase_step = (phase_now - phase_last - 32'(inc_last_q)) % (64 * OneCode);
  end

  always @(posedge clk_i) begin
    if (chk_q) begin
      Rule1_one_step: assert (code_q == code_last_q || code_q == code_last_q + 6'd1 ||
                              code_q == code_last_q - 6'd1)
        else $error("rx_cdr rule 1: code moved %0d -> %0d", code_last_q, code_q);
      Rule2_acc_below_code: assert (32'(acc_q) < OneCode && 32'(acc_q) > -OneCode)
        else $error("rx_cdr rule 2: acc %0d", acc_q);
      Rule3_freq_bounded: assert (32'(freq_q) <= FreqMax && 32'(freq_q) >= -FreqMax)
        else $error("rx_cdr rule 3: freq %0d", freq_q);
      Rule4_edge_offset: assert (edge_code_o == code_q + 6'(EdgeOffsetCodes))
        else $error("rx_cdr rule 4");
      Rule5_inc_below_code: assert (32'(inc_q) < OneCode && 32'(inc_q) > -OneCode)
        else $error("rx_cdr rule 5: inc %0d", inc_q);
      // The equations hold on a cycle whose previous cycle had the loop closed too.
      if (en_i && en_last_q) begin
        Rule6_equations: assert (32'(freq_q) == freq_ref && 32'(inc_q) == inc_ref)
          else $error("rx_cdr rule 6: freq %0d inc %0d, the equations give %0d %0d (vote %0d)",
                      freq_q, inc_q, freq_ref, inc_ref, pd_q);
        Rule7_phase_advance: assert (phase_step == 0)
          else $error("rx_cdr rule 7: phase %0d -> %0d with inc %0d", phase_last, phase_now, inc_last_q);
      end
      Rule8_step: assert (step_a != -2'sd2 && step_b != -2'sd2 && code_q == (up_last_q ? code_last_q + 6'd1 :
                          down_last_q ? code_last_q - 6'd1 : code_last_q))
        else $error("rx_cdr rule 8: code %0d -> %0d with the step up %b down %b", code_last_q, code_q,
                    up_last_q, down_last_q);
      Rule9_lock_at_window_end: assert (locked_q == locked_last_q || judge_last_q || !en_last_q)
        else $error("rx_cdr rule 9: lock flag %b -> %b outside a window's end", locked_last_q, locked_q);
      Rule10_lock_strays: assert (!(judge_last_q && locked_q) || stray_judged_q <= LockMaxStrayWords)
        else $error("rx_cdr rule 10: locked on a window of %0d words with a stray edge (at most %0d)",
                    stray_judged_q, LockMaxStrayWords);
    end
  end
`endif

endmodule
