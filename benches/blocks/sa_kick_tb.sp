* sa_kick_tb: kick-back of the five samplers of the slice on their shared input pair SIP/SIN.
*
* Chain (IP cells from build/xschem, the front end as spice/rx_afe.spice joins them): far end ->
* PADP/PADN -> rx_afe (rx_pad x2, rx_term, ctle, ctle2 and their wire loads) -> SIP/SIN -> five sa:
* D0 (CKD), D1 (CKDB, 500 ps after D0), E0 (CKE, 250 ps after D0), E1 (CKEB, 750 ps after D0) and
* MON (CKM at CKD's phase, the monitor at the data code, as the logic leaves it: README's codes);
* each with its DAC (sa_dac5 at code 16 on D0 D1 E0 E1, sa_dac7 at code 64 on MON) and rx_bias
* feeding both ctle stages and the DACs from IREF; each sa's QP/QN loaded by a kit inverter
* (n 2 / p 4 um, the demux D input) and a 3 x 3 um kit MIM (about 20 fF of wire). The sampler
* bank's distribution wire, 37 fF a side (C_WL_SIP/SIN of rx_slice.spice), and the clock nets'
* wire loads of rx_slice.spice stand on the nets. The samplers see ctle2's own output impedance.
*
* Corner: the deck includes the corner header named by the environment variable SIGNOFF_HEADER
* (models, .temp, .param vdd), the header signoff gives a command bench; outside signoff,
* model/corners.py writes the same sections (ss: res and cap high; ff: low). From the root:
*   make netlists
*   build/venv/bin/python -c "from pathlib import Path; from model import corners; \
*     corners.header('ss', Path('build/kick'))"
*   SIGNOFF_HEADER=$PWD/build/kick/header_ss.spice ngspice -b benches/blocks/sa_kick_tb.sp
* Without the variable the include fails and ngspice stops (no corner is assumed).
*
* Bench models (not IP): VDD ideal; IREF an ideal 20 uA into rx_bias (as the lane feeds the
* slice); the far end a DC source of dv (open circuit, differential) through 50 ohm a side, at the
* centre tap's level 9/13 VDD (rx_term's divider), DC-coupled so that each data state is a DC
* state; the clocks rail-to-rail 1 GHz squares with 50 ps 20-80 % edges through 50 ohm (the pi
* output buffers); DAC codes static CMOS levels.
* Stimulus: pairs of transients of 7.5 ns, each from its own operating point: state 1 (+dv, every
*   sampler decides 1) and state 0 (-dv, every sampler decides 0). Two levels: dv = 0.53 V gives
*   about +/-150 mV at SIP - SIN (kick_vin_mv), half the lane's eye at D0's decision instants
*   (312.8 mV at tt, bench lane); dv = 0.06 V about +/-17 mV (kick_small_vin_mv), an input near
*   the thresholds, where the latch regenerates later. At each level one pair with all five
*   clocked and one with D0 and MON alone (CKE, CKDB, CKEB held low: E0, D1, E1 stay in reset,
*   their input capacitance on the node): the kick of "this one" alone. Eight transients; all use
*   the same clocks and a 2 ps output grid (.options interp), so that two states compare point by
*   point.
* Reference: the kick-free input of each state is its operating point (the gates draw no DC
*   current): k1(t) = vd1(t) - vd1(0), k0(t) = vd0(t) - vd0(0), vd = V(SIP) - V(SIN). So the kick's
*   mean over the cycle counts too (an excursion from the value just before a clock edge would
*   leave it out).
*   decision-dependent kick  dd(t) = (k1(t) - k0(t))/2 (the part whose sign follows the decision)
*   decision-independent    dc(t) = (k1(t) + k0(t))/2 (the same in both states)
* Cycle: the seventh, 6.5 to 7.5 ns (CKD's 50 % crossing at 6.5415 ns); the sixth against it
*   gives the settling figure.
* Apertures: a sampler's window runs from its clock's rising crossing of 0.5 V (about the kit
*   nfet's threshold: the tail switch M11 begins to conduct) to the instant the mean of its XP and
*   XN has fallen to VDD - 0.5 V (the latch nfets M3/M4 begin to conduct and regeneration takes
*   over from the input pair): the time over which the input pair integrates the input. Each
*   window is measured in both states of the all-clocked run and the union taken. The figure in a
*   window is the largest |dd| (or |dc|) over it: a bound on what that sampler's integration can
*   see, not a weighted mean. The sampler bench's decision instant at tt (28.8 ps after CK's
*   crossing, code 16) lies inside the window, near its end (docs/failures/
*   sa-kickback-neutralisation.md: how the figures move with a longer window).
* Figures (name = value; all at SIP/SIN, mV unless named):
*   kick_vin_mv            the state-1 DC input, V(SIP) - V(SIN) at the operating point, at the
*                          lane level (the figures below are at that level unless named small)
*   kick_cm_jump_mv        largest drop of the input CM (both states' mean) below its value just
*                          before CKD rises, over the cycle (D0 and MON evaluate together)
*   kick_cm_min_v          lowest input CM over the cycle, the lower of the two states
*   kick_dd_peak_mv        largest |dd| over the cycle (all five clocked)
*   kick_dc_peak_mv        largest |dc| over the cycle
*   kick_dd_e0_mv, _d1_mv, _e1_mv   largest |dd| inside E0's, D1's, E1's window (all clocked:
*                          what each sees of every decision before it and of its own start)
*   kick_dd_d0_mv          the same in D0's own window
*   kick_dc_e0_mv, _d1_mv, _e1_mv, _d0_mv   largest |dc| in those windows
*   kick_alone_dd_peak_mv, kick_alone_dd_e0_mv, _d1_mv, _e1_mv   D0 and MON clocked alone: their
*                          decision-dependent kick, its peak and inside the windows of E0, D1, E1
*                          (the windows of the all-clocked run, at the lane's phases)
*   kick_small_vin_mv, kick_small_dd_peak_mv, kick_small_dd_d0_mv (_e0, _d1, _e1),
*   kick_small_dc_peak_mv, kick_small_alone_dd_peak_mv (_e0, _d1, _e1)   the same at the small level
*   kick_alone_cm_jump_mv  the CM jump with D0 and MON clocked alone
*   kick_win_d0_start_ps, kick_win_d0_len_ps (and _e0_, _d1_, _e1_)   each window's start after
*                          CKD's 50 % crossing and its length
*   kick_dd_settle_mv      largest |dd| change from the sixth cycle to the seventh, of the four
*                          pairs
*   kick_failures          count of failed checks: a measure that did not find its crossing, a
*                          sampler that did not decide as driven, a missing run, inputs not as
*                          stated, a failed self-test
* Self-test: before the figures are made, the same measurement code runs on synthetic states with a known
*   kick (dd 3 mV in E0's window and -1.5 mV in D1's, dc -10 mV at D0's edge), in both orders of
*   the states; a wrong half, a swapped sum and difference or a wrong window fails it. The deck
*   quits with exit code 1 on any failure.

.include $SIGNOFF_HEADER
.include build/xschem/rx_pad.spice
.include build/xschem/rx_term.spice
.include build/xschem/ctle.spice
.include build/xschem/ctle2.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa.spice
.include build/xschem/sa_dac5.spice
.include build/xschem/sa_dac7.spice
.include spice/rx_afe.spice

.param dv=0.53
.param dstate=1
.param others=1
.param vcm={vdd*9/13}

VDD vdd 0 {vdd}
IREF vdd iref 20u
XBIAS iref ib1 ib2 ibp1 ibp2 ibp3 ibd0 ibd1 ibe0 ibe1 ibm vdd 0 rx_bias
XD1 ibp1 ibp1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD2 ibp2 ibp2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD3 ibp3 ibp3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1

* far end: DC state dstate, 50 ohm a side
VFP fps 0 {vcm+dstate*dv/2}
VFN fns 0 {vcm-dstate*dv/2}
RFP fps padp 50
RFN fns padn 50
XAFE padp padn sip sin ib1 ib2 vdd 0 rx_afe
C_WL_SIP sip 0 37f
C_WL_SIN sin 0 37f

* clocks: CKD rises at 0.5 ns + k ns (50 % at 0.5415 ns), CKE 250 ps later; CKDB, CKEB their
* complements; others=0 holds CKE, CKDB, CKEB low (reset)
VCKD ckds 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
VCKDB ckdbs 0 pulse({vdd*others} 0 0.5n 83p 83p 417p 1n)
VCKE ckes 0 pulse(0 {vdd*others} 0.75n 83p 83p 417p 1n)
VCKEB ckebs 0 pulse({vdd*others} 0 0.75n 83p 83p 417p 1n)
VCKM ckms 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCKD ckds ckd 50
RCKDB ckdbs ckdb 50
RCKE ckes cke 50
RCKEB ckebs ckeb 50
RCKM ckms ckm 50
C_WL_CKD ckd 0 10f
C_WL_CKDB ckdb 0 15f
C_WL_CKE cke 0 25f
C_WL_CKEB ckeb 0 10f
C_WL_CKM ckm 0 14f

VLO lo 0 0
VHI hi 0 {vdd}
XDACD0 lo lo lo lo hi trpd0 trnd0 ibd0 vdd 0 sa_dac5
XDACD1 lo lo lo lo hi trpd1 trnd1 ibd1 vdd 0 sa_dac5
XDACE0 lo lo lo lo hi trpe0 trne0 ibe0 vdd 0 sa_dac5
XDACE1 lo lo lo lo hi trpe1 trne1 ibe1 vdd 0 sa_dac5
XDACM lo lo lo lo lo lo hi trpm trnm ibm vdd 0 sa_dac7
XSD0 sip sin ckd qpd0 qnd0 vdd 0 trpd0 trnd0 sa
XSD1 sip sin ckdb qpd1 qnd1 vdd 0 trpd1 trnd1 sa
XSE0 sip sin cke qpe0 qne0 vdd 0 trpe0 trne0 sa
XSE1 sip sin ckeb qpe1 qne1 vdd 0 trpe1 trne1 sa
XSM sip sin ckm qpm qnm vdd 0 trpm trnm sa
.subckt ld q vdd
XLN ql q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLP ql q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XC q 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
.ends ld
XL1 qpd0 vdd ld
XL2 qnd0 vdd ld
XL3 qpd1 vdd ld
XL4 qnd1 vdd ld
XL5 qpe0 vdd ld
XL6 qne0 vdd ld
XL7 qpe1 vdd ld
XL8 qne1 vdd ld
XL9 qpm vdd ld
XL10 qnm vdd ld

.options method=gear interp
.control
set num_threads=1
* the two input levels (V, open circuit at the far end, differential)
let dvbig = 0.53
let dvsmall = 0.06
* the cycle on the 2 ps grid: 6.5 to 7.5 ns (points 3250 .. 3749), the one before it 1 ns earlier
let step = 2e-12
let c0 = 6.5e-9
let tckd = 6.5415e-9
let ia = 3250
let ib = 3749
* scalars and vectors that live across plots are made in the const plot before the first analysis
let fails = 0
let vh = 0
let xthr = 0
let vt = 0.5
let tst = vector(4)
let ten = vector(4)
let wst = vector(4) + 1
let wen = vector(4) - 10
let ddw = vector(4)
let dcw = vector(4)
let wa = vector(4)
let wb = vector(4)
let tv = vector(1000)
let r = 1
let rm = 0
let ds = 1
let grp = 0
let oth = 1
let dvr = 0
let got = -1
let ws = -1
let we = -1
let q = 0
let qexp = 0
let pass = 0
let j = 0
let s1 = 0
let s0 = 0
let r1 = 0
let r0 = 0
let m1 = 0
let m0 = 0
let ra = 0
let rb = 0
* results by pass (2 .. 5): peak and windows D0 E0 D1 E1 of dd; dc, CM and settling
let res_pk = vector(6)
let res_d0 = vector(6)
let res_e0 = vector(6)
let res_d1 = vector(6)
let res_e1 = vector(6)
let res_vin = vector(6)
let res_cmj = vector(6)
let res_cml = vector(6)
let res_dcpk = vector(6)
let res_set = vector(6)

* ---- eight transients, plots tran1 .. tran8: runs 1-2 lane level, all five clocked (state 1, 0);
* 3-4 lane level, D0 and MON alone; 5-6 small level, all clocked; 7-8 small level, alone
while r le 8
  let rm = r - 2*floor(r/2)
  let ds = 2*rm - 1
  let grp = floor((r - 1)/2)
  let oth = 1 - (grp - 2*floor(grp/2))
  let dvr = dvsmall
  if r le 4
    let dvr = dvbig
  end
  alterparam dstate = $&ds
  alterparam others = $&oth
  alterparam dv = $&dvr
  reset
  tran 2p 7.5n
  * in the new plot: its run number, the input, and each sampler's XP/XN mean
  let runid = r
  let vd = v(sip) - v(sin)
  let cm = (v(sip) + v(sin))/2
  let vh = v(vdd)[0]/2
  let xthr = v(vdd)[0] - 0.5
  * decisions as driven, read at the end of the cycle: QP high in state 1
  let qexp = ds gt 0
  let q = v(qpd0)[3740] gt vh
  if q ne qexp
    let fails = fails + 1
    echo kick bench: run $&r, D0 did not decide as driven
  end
  let q = v(qpm)[3740] gt vh
  if q ne qexp
    let fails = fails + 1
    echo kick bench: run $&r, MON did not decide as driven
  end
  if oth = 1
    let q = v(qpe0)[3740] gt vh
    if q ne qexp
      let fails = fails + 1
      echo kick bench: run $&r, E0 did not decide as driven
    end
    let q = v(qpd1)[3740] gt vh
    if q ne qexp
      let fails = fails + 1
      echo kick bench: run $&r, D1 did not decide as driven
    end
    let q = v(qpe1)[3740] gt vh
    if q ne qexp
      let fails = fails + 1
      echo kick bench: run $&r, E1 did not decide as driven
    end
  end
  * the windows, after CKD's crossing (s), from runs 1 and 2: the union of both states
  if r le 2
    let xm_d0 = (v(xsd0.xp) + v(xsd0.xn))/2
    let xm_e0 = (v(xse0.xp) + v(xse0.xn))/2
    let xm_d1 = (v(xsd1.xp) + v(xsd1.xn))/2
    let xm_e1 = (v(xse1.xp) + v(xse1.xn))/2
    let ws = -1
    let we = -1
    meas tran ws when v(ckd)=$&vt rise=1 from=6.45n
    meas tran we when xm_d0=$&xthr fall=1 from=6.45n
    if ws < 0 or we < ws
      echo kick bench: D0's window not found
      let fails = fails + 1
    end
    let wst[0] = min(wst[0], ws - tckd)
    let wen[0] = max(wen[0], we - tckd)
    let ws = -1
    let we = -1
    meas tran ws when v(cke)=$&vt rise=1 from=6.7n
    meas tran we when xm_e0=$&xthr fall=1 from=6.7n
    if ws < 0 or we < ws
      echo kick bench: E0's window not found
      let fails = fails + 1
    end
    let wst[1] = min(wst[1], ws - tckd)
    let wen[1] = max(wen[1], we - tckd)
    let ws = -1
    let we = -1
    meas tran ws when v(ckdb)=$&vt rise=1 from=6.95n
    meas tran we when xm_d1=$&xthr fall=1 from=6.95n
    if ws < 0 or we < ws
      echo kick bench: D1's window not found
      let fails = fails + 1
    end
    let wst[2] = min(wst[2], ws - tckd)
    let wen[2] = max(wen[2], we - tckd)
    let ws = -1
    let we = -1
    meas tran ws when v(ckeb)=$&vt rise=1 from=7.2n
    meas tran we when xm_e1=$&xthr fall=1 from=7.2n
    if ws < 0 or we < ws
      echo kick bench: E1's window not found
      let fails = fails + 1
    end
    let wst[3] = min(wst[3], ws - tckd)
    let wen[3] = max(wen[3], we - tckd)
  end
  setplot const
  let r = r + 1
end

* ---- the measurement: passes 0 and 1 the self-test (states in both orders), passes 2 .. 5 the
* run pairs (1,2) (3,4) (5,6) (7,8). Inputs: s1, s0 (V(SIP) - V(SIN) of state 1 and 0 over the
* cycle and the one before, 1000 points from 5.5 ns, 2 ps apart), r1, r0 (their kick-free levels),
* m1, m0 (the input CM of each state over the cycle, 500 points from 6.5 ns), tst, ten (window
* starts and ends, s after CKD's crossing; wa, wb: the same as points from the cycle's start).
* Outputs (V): ddpk, dcpk, ddw[4], dcw[4] (D0 E0 D1 E1), settle, cmjump, cmlow.
let pass = 0
while pass < 6
  if pass < 2
    * synthetic states: 1 mV of offset a state, dc -10 mV over D0's first 50 ps, dd +3 mV over
    * 250..300 ps and -1.5 mV over 500..550 ps of the cycle (repeated in the cycle before)
    let ph = tv - 500*floor(tv/500)
    let cpart = -10e-3*(ph ge 20)*(ph lt 45)
    let dpart = 3e-3*(ph ge 130)*(ph lt 150) - 1.5e-3*(ph ge 255)*(ph lt 275)
    * windows (s after CKD's crossing) that cover points 15..40, 125..160, 250..280, 375..400
    let tst[0] = -11.5e-12
    let ten[0] = 38.5e-12
    let tst[1] = 208.5e-12
    let ten[1] = 278.5e-12
    let tst[2] = 458.5e-12
    let ten[2] = 518.5e-12
    let tst[3] = 708.5e-12
    let ten[3] = 758.5e-12
    * CM: 1.25 V and 1.24 V, dips of 50 and 30 mV over 40..60 ps: a 40 mV jump of the mean and a
    * lowest CM of 1.20 V
    let cph = ph[500, 999]
    let mdip = (cph ge 20)*(cph lt 30)
    if pass = 0
      let r1 = 0.15
      let r0 = -0.149
      let s1 = r1 + cpart + dpart
      let s0 = r0 + cpart - dpart
      let m1 = 1.25 - 0.05*mdip
      let m0 = 1.24 - 0.03*mdip
    else
      let r1 = -0.149
      let r0 = 0.15
      let s1 = r1 + cpart - dpart
      let s0 = r0 + cpart + dpart
      let m1 = 1.24 - 0.03*mdip
      let m0 = 1.25 - 0.05*mdip
    end
  else
    let ra = 2*(pass - 2) + 1
    let rb = ra + 1
    * each run's plot holds its own run number (runid, made there alone): a missing plot fails
    let got = -1
    setplot tran$&ra
    let got = runid
    if got ne ra
      echo kick bench: the plot of run $&ra is missing
      let fails = fails + 1
    end
    let s1 = vd[ia - 500, ib]
    let r1 = vd[0]
    let m1 = cm[ia, ib]
    let got = -1
    setplot tran$&rb
    let got = runid
    if got ne rb
      echo kick bench: the plot of run $&rb is missing
      let fails = fails + 1
    end
    let s0 = vd[ia - 500, ib]
    let r0 = vd[0]
    let m0 = cm[ia, ib]
    setplot const
    let tst = wst
    let ten = wen
  end
  let wa = floor((tst + tckd - c0)/step)
  let wb = ceil((ten + tckd - c0)/step)
  let k1 = s1 - r1
  let k0 = s0 - r0
  let dd = (k1 - k0)/2
  let dc = (k1 + k0)/2
  let ddc = dd[500, 999]
  let dcc = dc[500, 999]
  let ddpk = vecmax(abs(ddc))
  let dcpk = vecmax(abs(dcc))
  let settle = vecmax(abs(ddc - dd[0, 499]))
  * CM: both states' mean against its value just before CKD rises; the lower state's lowest point
  let cmm = (m1 + m0)/2
  let cmjump = cmm[0] - vecmin(cmm)
  let cmlow = min(vecmin(m1), vecmin(m0))
  let j = 0
  while j < 4
    let ja = wa[j]
    let jb = wb[j]
    if ja < 0 or jb > 499 or jb < ja
      echo kick bench: window $&j outside the cycle
      let fails = fails + 1
      let ja = 0
      let jb = 0
    end
    let ddw[j] = vecmax(abs(ddc[ja, jb]))
    let dcw[j] = vecmax(abs(dcc[ja, jb]))
    let j = j + 1
  end
  if pass < 2
    * expected: dd peak 3 mV, in E0's window 3, D1's 1.5, D0's and E1's 0; dc peak 10 mV, in
    * D0's window 10, elsewhere 0; no settling; CM jump 40 mV, lowest 1.20 V
    let bad = 0
    if abs(ddpk - 3e-3) > 1e-6 or abs(dcpk - 10e-3) > 1e-6 or settle > 1e-6
      let bad = 1
    end
    if abs(ddw[1] - 3e-3) > 1e-6 or abs(ddw[2] - 1.5e-3) > 1e-6 or ddw[0] > 1e-6 or ddw[3] > 1e-6
      let bad = 1
    end
    if abs(dcw[0] - 10e-3) > 1e-6 or dcw[1] > 1e-6 or dcw[2] > 1e-6 or dcw[3] > 1e-6
      let bad = 1
    end
    if abs(cmjump - 40e-3) > 1e-6 or abs(cmlow - 1.2) > 1e-6
      let bad = 1
    end
    if bad = 1
      echo kick bench: self-test $&pass failed
      let fails = fails + 1
    end
  else
    let res_pk[pass] = 1000*ddpk
    let res_d0[pass] = 1000*ddw[0]
    let res_e0[pass] = 1000*ddw[1]
    let res_d1[pass] = 1000*ddw[2]
    let res_e1[pass] = 1000*ddw[3]
    let res_vin[pass] = 1000*r1
    let res_cmj[pass] = 1000*cmjump
    let res_cml[pass] = cmlow
    let res_dcpk[pass] = 1000*dcpk
    let res_set[pass] = 1000*settle
    if pass = 2
      let dc_d0 = 1000*dcw[0]
      let dc_e0 = 1000*dcw[1]
      let dc_d1 = 1000*dcw[2]
      let dc_e1 = 1000*dcw[3]
    end
    if abs(r1 + r0) > 0.05*abs(r1 - r0) or r1 < 0
      echo kick bench: pass $&pass, the two states' inputs are not opposite
      let fails = fails + 1
    end
  end
  let pass = pass + 1
end
if res_vin[2] < 100 or res_vin[4] < 10 or res_vin[4] > 30
  echo kick bench: the DC inputs are not the stated ones
  let fails = fails + 1
end

let v_big = res_vin[2]
let v_small = res_vin[4]
let cmj = res_cmj[2]
let cml = res_cml[2]
let a_cmj = res_cmj[3]
let pk = res_pk[2]
let dd_d0 = res_d0[2]
let dd_e0 = res_e0[2]
let dd_d1 = res_d1[2]
let dd_e1 = res_e1[2]
let dcpk = res_dcpk[2]
let a_pk = res_pk[3]
let a_e0 = res_e0[3]
let a_d1 = res_d1[3]
let a_e1 = res_e1[3]
let s_pk = res_pk[4]
let s_d0 = res_d0[4]
let s_e0 = res_e0[4]
let s_d1 = res_d1[4]
let s_e1 = res_e1[4]
let s_dcpk = res_dcpk[4]
let sa_pk = res_pk[5]
let sa_e0 = res_e0[5]
let sa_d1 = res_d1[5]
let sa_e1 = res_e1[5]
let settle_mv = max(max(res_set[2], res_set[3]), max(res_set[4], res_set[5]))
let w_d0a = 1e12*wst[0]
let w_d0l = 1e12*(wen[0] - wst[0])
let w_e0a = 1e12*wst[1]
let w_e0l = 1e12*(wen[1] - wst[1])
let w_d1a = 1e12*wst[2]
let w_d1l = 1e12*(wen[2] - wst[2])
let w_e1a = 1e12*wst[3]
let w_e1l = 1e12*(wen[3] - wst[3])
echo kick_vin_mv = $&v_big
echo kick_small_vin_mv = $&v_small
echo kick_cm_jump_mv = $&cmj
echo kick_cm_min_v = $&cml
echo kick_alone_cm_jump_mv = $&a_cmj
echo kick_dd_peak_mv = $&pk
echo kick_dd_d0_mv = $&dd_d0
echo kick_dd_e0_mv = $&dd_e0
echo kick_dd_d1_mv = $&dd_d1
echo kick_dd_e1_mv = $&dd_e1
echo kick_dc_peak_mv = $&dcpk
echo kick_dc_d0_mv = $&dc_d0
echo kick_dc_e0_mv = $&dc_e0
echo kick_dc_d1_mv = $&dc_d1
echo kick_dc_e1_mv = $&dc_e1
echo kick_alone_dd_peak_mv = $&a_pk
echo kick_alone_dd_e0_mv = $&a_e0
echo kick_alone_dd_d1_mv = $&a_d1
echo kick_alone_dd_e1_mv = $&a_e1
echo kick_small_dd_peak_mv = $&s_pk
echo kick_small_dd_d0_mv = $&s_d0
echo kick_small_dd_e0_mv = $&s_e0
echo kick_small_dd_d1_mv = $&s_d1
echo kick_small_dd_e1_mv = $&s_e1
echo kick_small_dc_peak_mv = $&s_dcpk
echo kick_small_alone_dd_peak_mv = $&sa_pk
echo kick_small_alone_dd_e0_mv = $&sa_e0
echo kick_small_alone_dd_d1_mv = $&sa_d1
echo kick_small_alone_dd_e1_mv = $&sa_e1
echo kick_win_d0_start_ps = $&w_d0a
echo kick_win_d0_len_ps = $&w_d0l
echo kick_win_e0_start_ps = $&w_e0a
echo kick_win_e0_len_ps = $&w_e0l
echo kick_win_d1_start_ps = $&w_d1a
echo kick_win_d1_len_ps = $&w_d1l
echo kick_win_e1_start_ps = $&w_e1a
echo kick_win_e1_len_ps = $&w_e1l
echo kick_dd_settle_mv = $&settle_mv
echo kick_failures = $&fails
if fails > 0
  echo sa_kick_tb: a check failed
  quit 1
end
quit 0
.endc
.end
