* rx_term bench: differential DC resistance, common mode, and input impedance behind two pads.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, temp 100; ff: lib ff, vdd=1.89, temp 0.
* The far end is a bench source, 50 ohm a side, through the board's 100 nF coupling capacitors
* (bench models, as in the lane).
* X1 (common mode): inputs AC-coupled from the source; the op gives the common mode that the
*   divider sets at INP and INN.                                  -> vcm_v
* X2 (resistance): INP, INN driven at DC, +/-50 mV about 1.25 V through 50 ohm; zero-volt sources
*   sense both currents; term_ohm = (V(INP) - V(INN)) / ((I(INP) - I(INN)) / 2), which leaves out
*   the common-mode current of the divider.                       -> term_ohm
* X3 (impedance): two rx_pad in front (PADP, PADN), rx_term on their INT nodes, and a stand-in for
*   the first ctle stage on INT: an nfet pair (nfet_01v8 10 um / 0.15 um a side, sources on a
*   300 ohm kit poly tail, drains on 400 ohm kit poly loads). AC differential unit from the
*   source; Zdd = V(PADP, PADN) / ((I(PADP) - I(PADN)) / 2) and SDD11 against 100 ohm, at 0.5, 1
*   and 2 GHz.                       -> zdd_re_ohm, zdd_im_ohm, sdd11_db (1 GHz), and the others
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/rx_term.spice
.include ../../build/xschem/rx_pad.spice
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vdd1 vdd vdd1 0

* --- X1: common mode through the coupling capacitors
Vs1p s1p 0 dc 0
Vs1n s1n 0 dc 0
Rs1p s1p c1p 50
Rs1n s1n c1n 50
Cc1p c1p inp1 100n
Cc1n c1n inn1 100n
X1 inp1 inn1 vdd1 0 rx_term

* --- X2: DC resistance
Vs2p s2p 0 dc 1.3
Vs2n s2n 0 dc 1.2
Rs2p s2p a2p 50
Rs2n s2n a2n 50
Vm2p a2p inp2 0
Vm2n a2n inn2 0
X2 inp2 inn2 vdd 0 rx_term

* --- X3: input impedance behind two pads, with the ctle stand-in
Vs3p s3p 0 dc 0 ac 0.5
Vs3n s3n 0 dc 0 ac -0.5
Rs3p s3p c3p 50
Rs3n s3n c3n 50
Cc3p c3p a3p 100n
Cc3n c3n a3n 100n
Vm3p a3p padp 0
Vm3n a3n padn 0
XPP padp intp vdd 0 rx_pad
XPN padn intn vdd 0 rx_pad
X3 intp intn vdd 0 rx_term
XM1 dp intp tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XM2 dn intn tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XRT tail 0 0 sky130_fd_pr__res_high_po W=5.73 L=4.0 mult=1 m=1
XRDP vdd dp 0 sky130_fd_pr__res_high_po W=5.73 L=5.76 mult=1 m=1
XRDN vdd dn 0 sky130_fd_pr__res_high_po W=5.73 L=5.76 mult=1 m=1

.control
set num_threads=1
let ok = 1
op
let vcm = v(inp1)
let vcmn = v(inn1)
let idiv = i(Vdd1) / 1u
let rdiff = (v(inp2) - v(inn2)) / ((i(Vm2p) - i(Vm2n)) / 2)
let vtail = v(tail)
let itail = v(tail) / 300 / 1m
if abs(vcm - vcmn) > 1m or vcm < 0.5 or rdiff < 50 or rdiff > 200
  let ok = 0
end
echo "vcm_v = $&vcm"
echo "vcm_inn_v = $&vcmn"
echo "term_ohm = $&rdiff"
echo "term_divider_ua = $&idiv"
echo "term_standin_tail_v = $&vtail"

ac lin 31 0.5e9 2e9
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
meas ac s11a find s11 at=0.5e9
let s11b = 1
meas ac s11b find s11 at=1e9
let s11c = 1
meas ac s11c find s11 at=2e9
if zre1 < 0 or zim1 > 0 or s11a > 0 or s11b > 0 or s11c > 0
  let ok = 0
end
echo "zdd_re_ohm = $&zre1"
echo "zdd_im_ohm = $&zim1"
echo "sdd11_db = $&s11b"
echo "sdd11_500mhz_db = $&s11a"
echo "sdd11_2ghz_db = $&s11c"
echo "term_measures_ok = $&ok"
if ok = 0
  echo "rx_term_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
