* rx_term bench: differential DC input resistance, common mode, and input impedance and SDD11 at the
* pads, with rx_term in the front end it terminates.
*
* Corner: the deck includes the corner header named by the environment variable SIGNOFF_HEADER
* (models, .temp, .param vdd), the header signoff gives a command bench; outside signoff,
* model/corners.py writes the same sections (tt; ss 1.71 V 100 C with res and cap high; ff 1.89 V
* 0 C with res and cap low). From the root:
*   make netlists
*   build/venv/bin/python -c "from pathlib import Path; from model import corners; \
*     corners.header('ss', Path('build/term'))"
*   SIGNOFF_HEADER=$PWD/build/term/header_ss.spice ngspice -b benches/blocks/rx_term_tb.sp
* Without the variable the include fails and ngspice stops (no corner is assumed).
*
* The far end is a bench source, 50 ohm a side; IREF an ideal 20 uA into each rx_bias (as the lane
* feeds the slice); rx_bias outputs that no stage takes here go into diode-connected nfet_01v8
* W=2 L=1 (the rx_bias bench's load). Every circuit with pads uses the front end as the slice
* has it (spice/rx_afe.spice: rx_pad x2, rx_term, ctle, ctle2 and their wire loads), ctle2 loaded
* by five sampler input gates (kit nfet_01v8 W=2 L=0.4, mult=5) and the bank's 37 fF of wire
* (kit MIM 4.3 x 4.3 um) a side.
* X1 (common mode): rx_term alone, inputs AC-coupled (100 nF) from a grounded source; the operating
*   point gives the common mode that the divider sets at INP and INN.        -> vcm_v, vcm_inn_v
* X2 (DC input resistance): the front end, PADP/PADN driven at DC +/-50 mV about the centre tap's
*   level (9/13 VDD) through 50 ohm a side; zero-volt sources sense both currents;
*   term_ohm = (V(PADP) - V(PADN)) / ((I(PADP) - I(PADN)) / 2), which leaves out the divider's
*   common-mode current (pads and ctle gates in it: the differential input resistance at DC).
* X4 (the cell alone): rx_term's INP/INN driven as X2 drives the pads; the same formula gives the
*   cell's own differential resistance (X2 less X4: the two pads' series metal).  -> term_cell_ohm
* X3 (impedance): the front end behind the board's 100 nF capacitors, an AC differential unit
*   from the source; Zdd = V(PADP, PADN) / ((I(PADP) - I(PADN)) / 2) and SDD11 against 100 ohm,
*   at 1, 2 and 4 GHz (pads 200 fF each in rx_pad).
* Figures (name = value): vcm_v, vcm_inn_v, term_ohm, term_cell_ohm, term_divider_ua (X1's divider),
*   zdd_re_ohm, zdd_im_ohm (1 GHz), sdd11_1ghz_db, sdd11_2ghz_db, sdd11_4ghz_db, term_measures_ok;
*   the deck quits with exit code 1 when a measure fails or lies outside a plausible range.

.include $SIGNOFF_HEADER
.include build/xschem/rx_term.spice
.include build/xschem/rx_pad.spice
.include build/xschem/ctle.spice
.include build/xschem/ctle2.spice
.include build/xschem/rx_bias.spice
.include spice/rx_afe.spice

.param vct={vdd*9/13}

Vdd vdd 0 {vdd}
Vdd1 vdd vdd1 0

* the rx_bias of a front end, with its unused outputs in diode loads
.subckt bias20 ib1 ib2 vdd
IREF vdd iref 20u
XB iref ib1 ib2 o3 o4 o5 o6 o7 o8 o9 o10 vdd 0 rx_bias
XL3 o3 o3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL4 o4 o4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL5 o5 o5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL6 o6 o6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL7 o7 o7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL8 o8 o8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL9 o9 o9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XL10 o10 o10 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
.ends bias20

* the sampler bank on ctle2's outputs: five input gates and the bank's wire, a side
.subckt bank outp outn
XSP 0 outp 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XSN 0 outn 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XCP outp 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XCN outn 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
.ends bank

* --- X1: common mode through the coupling capacitors, rx_term alone
Vs1p s1p 0 dc 0
Vs1n s1n 0 dc 0
Rs1p s1p c1p 50
Rs1n s1n c1n 50
Cc1p c1p inp1 100n
Cc1n c1n inn1 100n
X1 inp1 inn1 vdd1 0 rx_term

* --- X2: DC input resistance at the pads, the front end
Vs2p s2p 0 dc {vct+0.05}
Vs2n s2n 0 dc {vct-0.05}
Rs2p s2p a2p 50
Rs2n s2n a2n 50
Vm2p a2p padp2 0
Vm2n a2n padn2 0
XAFE2 padp2 padn2 out2p out2n ib21 ib22 vdd 0 rx_afe
XBIAS2 ib21 ib22 vdd bias20
XBANK2 out2p out2n bank

* --- X4: DC resistance of rx_term alone
Vs4p s4p 0 dc {vct+0.05}
Vs4n s4n 0 dc {vct-0.05}
Rs4p s4p a4p 50
Rs4n s4n a4n 50
Vm4p a4p inp4 0
Vm4n a4n inn4 0
X4 inp4 inn4 vdd 0 rx_term

* --- X3: input impedance at the pads, the front end behind the coupling capacitors
Vs3p s3p 0 dc 0 ac 0.5
Vs3n s3n 0 dc 0 ac -0.5
Rs3p s3p c3p 50
Rs3n s3n c3n 50
Cc3p c3p a3p 100n
Cc3n c3n a3n 100n
Vm3p a3p padp 0
Vm3n a3n padn 0
XAFE3 padp padn out3p out3n ib31 ib32 vdd 0 rx_afe
XBIAS3 ib31 ib32 vdd bias20
XBANK3 out3p out3n bank

.control
set num_threads=1
let ok = 1
op
let vcm = v(inp1)
let vcmn = v(inn1)
let idiv = i(Vdd1) / 1u
let rdiff = (v(padp2) - v(padn2)) / ((i(Vm2p) - i(Vm2n)) / 2)
let rcell = (v(inp4) - v(inn4)) / ((i(Vm4p) - i(Vm4n)) / 2)
if abs(vcm - vcmn) > 1m or vcm < 0.5 or rdiff < 50 or rdiff > 200 or rcell < 50 or rcell > rdiff
  let ok = 0
end
echo "vcm_v = $&vcm"
echo "vcm_inn_v = $&vcmn"
echo "term_ohm = $&rdiff"
echo "term_cell_ohm = $&rcell"
echo "term_divider_ua = $&idiv"

ac lin 80 0.05e9 4e9
let zdd = (v(padp) - v(padn)) / ((i(Vm3p) - i(Vm3n)) / 2)
let zre = real(zdd)
let zim = imag(zdd)
let gam = (zdd - 100) / (zdd + 100)
let s11 = 20 * log10(abs(gam))
let zre1 = -1
meas ac zre1 find zre at=1e9
let zim1 = 1
meas ac zim1 find zim at=1e9
let s11a = 1
meas ac s11a find s11 at=1e9
let s11b = 1
meas ac s11b find s11 at=2e9
let s11c = 1
meas ac s11c find s11 at=4e9
if zre1 < 0 or zim1 > 0 or s11a > 0 or s11b > 0 or s11c > 0
  let ok = 0
end
echo "zdd_re_ohm = $&zre1"
echo "zdd_im_ohm = $&zim1"
echo "sdd11_1ghz_db = $&s11a"
echo "sdd11_2ghz_db = $&s11b"
echo "sdd11_4ghz_db = $&s11c"
echo "term_measures_ok = $&ok"
if ok = 0
  echo "rx_term_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
