* sa_kick_tb: kickback of the five samplers of the slice on their shared input pair.
* Chain (IP cells from build/xschem): rx_term -> ctle (stage 1) -> ctle (stage 2) -> SIP/SIN ->
* five sa: D0 (CKD), D1 (CKDB), E0 (CKE, 90 degrees after CKD), E1 (CKEB), MON (CKM = CKD's
* phase, the monitor at the data phase); each with its DAC (sa_dac5 at code 16 on D0 D1 E0 E1,
* sa_dac7 at code 64 on MON), rx_bias feeding the ctle stages and the DACs from IREF; each sa's
* QP/QN loaded by a kit inverter (demux D input) and 20 fF.
* The sampler bank's distribution wire, 37 fF a side (rx_slice.spice), and rx_afe's wire loads
* stand on the nets. So the samplers see the ctle's real output impedance.
* Run from the project root: ngspice -b benches/blocks/sa_kick_tb.sp (after make netlists).
* Corner: tt, 1.8 V, 27 C as written; for ss/ff use the lib section ss/ff, vdd 1.71/1.89,
* temperature 100/0 C and vcm 1.184/1.308 (rx_term's centre tap at those corners).
*
* Bench models (not IP): VDD ideal; IREF an ideal 20 uA; the far end as a differential source
* through 50 ohm a side, DC-coupled at rx_term's centre-tap level vcm; the four clocks
* rail-to-rail 1 GHz squares with 50 ps 20-80 % edges through 50 ohm (the pi output buffers);
* codes static CMOS levels.
* Stimulus: the far end holds +dv (all samplers decide 1) from 0 to 8 ns, then -dv (all decide
* 0) to 16 ns, so that the decision-dependent part of the kickback shows.
* Figures (at the sampler input SIP/SIN, after the far end has settled):
*   kick_cm_jump_mv     largest drop of the input common mode below its value just before CKD
*                       rises, over a CKD cycle (D0 and MON evaluate together)
*   kick_cm_min_v       lowest input common mode over two cycles (against the samplers' floor)
*   kick_diff_mv        largest excursion of V(SIP)-V(SIN) from its value just before a clock edge,
*                       over one 1 ns cycle, in the worse of the two data states
*   kick_diff_data_mv   the decision-dependent part: the excursion's change between the two data
*                       states (half the difference of the excursions at the same time), largest

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/rx_term.spice
.include build/xschem/ctle.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa.spice
.include build/xschem/sa_dac5.spice
.include build/xschem/sa_dac7.spice

.param vdd=1.8
.param vcm=1.246
.param dv=0.06
.temp 27

VDD vdd 0 {vdd}
IREF vdd iref 20u
XBIAS iref ib1 ib2 ibp1 ibp2 ibp3 ibd0 ibd1 ibe0 ibe1 ibm vdd 0 rx_bias
XD1 ibp1 ibp1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD2 ibp2 ibp2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD3 ibp3 ibp3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1

VFP fps 0 pwl(0 {vcm+dv/2} 8n {vcm+dv/2} 8.1n {vcm-dv/2})
VFN fns 0 pwl(0 {vcm-dv/2} 8n {vcm-dv/2} 8.1n {vcm+dv/2})
RFP fps intp 50
RFN fns intn 50
XTERM intp intn vdd 0 rx_term
XC1 intp intn m1p m1n ib1 vdd 0 ctle
XC2 m1p m1n sip sin ib2 vdd 0 ctle
C_WL_INTP intp 0 10f
C_WL_INTN intn 0 10f
C_WL_M1P m1p 0 8f
C_WL_M1N m1n 0 8f
C_WL_SIP sip 0 41f
C_WL_SIN sin 0 41f

* clocks: CKD rises at 0.5 ns + k ns, CKE 250 ps later; CKDB, CKEB their complements
VCKD ckds 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
VCKDB ckdbs 0 pulse({vdd} 0 0.5n 83p 83p 417p 1n)
VCKE ckes 0 pulse(0 {vdd} 0.75n 83p 83p 417p 1n)
VCKEB ckebs 0 pulse({vdd} 0 0.75n 83p 83p 417p 1n)
VCKM ckms 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCKD ckds ckd 50
RCKDB ckdbs ckdb 50
RCKE ckes cke 50
RCKEB ckebs ckeb 50
RCKM ckms ckm 50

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

.options method=gear
.control
set num_threads=1
* scalars that live across plots are made in the const plot before the first analysis
let fails = 0
let jump = 0
let cmlow = 0
let kdiff = 0
let kdd = 0
let base1 = 0
let base0 = 0
tran 2p 15.5n
let vh = 0.5*v(vdd)
let cm = (v(sip) + v(sin))/2
let vd = v(sip) - v(sin)
* state 1 (all 1): the CKD cycle from 6.45 to 7.45 ns (CKD crossing at 6.54 ns);
* state 0 (all 0): the same phase 8 ns later
meas tran cm1b find cm at=6.5n
meas tran cm1m min cm from=6.45n to=7.45n
meas tran cm0b find cm at=14.5n
meas tran cm0m min cm from=14.45n to=15.45n
meas tran cmmin min cm from=6.45n to=7.45n
meas tran cmmin0 min cm from=14.45n to=15.45n
meas tran d1b find vd at=6.5n
meas tran d1max max vd from=6.45n to=7.45n
meas tran d1min min vd from=6.45n to=7.45n
meas tran d0b find vd at=14.5n
meas tran d0max max vd from=14.45n to=15.45n
meas tran d0min min vd from=14.45n to=15.45n
meas tran q1 find v(qpd0) at=7.4n
meas tran q0 find v(qpd0) at=15.4n
meas tran qm1 find v(qpm) at=7.4n
meas tran qe1 find v(qpe0) at=7.4n
meas tran qd1 find v(qpd1) at=7.4n
meas tran qf1 find v(qpe1) at=7.4n
if q1 < vh or q0 > vh or qm1 < vh or qe1 < vh or qd1 < vh or qf1 < vh
  echo kick bench: the samplers did not decide as driven
  let fails = fails + 1
end
let jump1 = (cm1b - cm1m)*1000
let jump0 = (cm0b - cm0m)*1000
let jump = jump1
if jump0 > jump1
  let jump = jump0
end
let cmlow = cmmin
if cmmin0 < cmmin
  let cmlow = cmmin0
end
let ex1 = 1000*(d1max - d1b)
if (d1b - d1min) > (d1max - d1b)
  let ex1 = 1000*(d1b - d1min)
end
let ex0 = 1000*(d0max - d0b)
if (d0b - d0min) > (d0max - d0b)
  let ex0 = 1000*(d0b - d0min)
end
let kdiff = ex1
if ex0 > ex1
  let kdiff = ex0
end
let base1 = d1b
let base0 = d0b
* decision-dependent part: the two states' deviations at the same phase, on a 2 ps grid
linearize vd
let ia = 6.45e-9/2e-12
let ib = 14.45e-9/2e-12
let w1 = vd[ia,ia+500]
let w0 = vd[ib,ib+500]
let dd = abs((w1 - base1) + (w0 - base0))/2
let kdd = vecmax(dd)*1000
echo kick_cm_jump_mv = $&jump
echo kick_cm_min_v = $&cmlow
echo kick_diff_mv = $&kdiff
echo kick_diff_data_mv = $&kdd
echo kick_failures = $&fails
.endc
.end
