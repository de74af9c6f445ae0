* rx_bias bench: the ten 20 uA outputs into their loads, output compliance, VDD current, at one corner.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, temp 100; ff: lib ff, vdd=1.89, temp 0.
* IREF: an ideal 20 uA bench source from VDD into IREF stands in for the reference that the
* slice receives from outside (the specification's 20 uA into the slice).
* X1: every IB_* output through a zero-volt sense source into a diode-connected nfet_01v8
* W=2 L=1 to VSS, the stand-in for the diode-connected input nfet of each block's bias.
*   ib_min_ua, ib_max_ua   smallest and largest of the ten output currents
*   ib_vmin_v, ib_vmax_v   lowest and highest V(IB) of the ten loads
*   bias_idd_ua            current into the block's VDD pin (the IREF source excluded)
*   iref_v                 V(IREF), the reference's diode
* X2: the same block, nine outputs into the same loads, IB_TM forced by a swept voltage source:
*   ib_045_ua, ib_090_ua   IB_TM current at 0.45 V and at 0.90 V (the contract's range of V(IB))
*   ib_rout_mohm           (0.90 - 0.45) V / (I(0.45) - I(0.90))
*   ib_comp_v              highest V(IB_TM) at which IB_TM is still within 1 % of its 0.45 V value
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/rx_bias.spice
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vdd1 vdd vdd1 0
Vdd2 vdd vdd2 0
Iref1 vdd iref1 dc 20u
Iref2 vdd iref2 dc 20u

X1 iref1 a_ib_ctle1 a_ib_ctle2 a_ib_pid a_ib_pie a_ib_pim a_ib_td0 a_ib_td1 a_ib_te0 a_ib_te1 a_ib_tm vdd1 0 rx_bias
V_ib_ctle1 a_ib_ctle1 l_ib_ctle1 0
XL_ib_ctle1 l_ib_ctle1 l_ib_ctle1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_ctle2 a_ib_ctle2 l_ib_ctle2 0
XL_ib_ctle2 l_ib_ctle2 l_ib_ctle2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_pid a_ib_pid l_ib_pid 0
XL_ib_pid l_ib_pid l_ib_pid 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_pie a_ib_pie l_ib_pie 0
XL_ib_pie l_ib_pie l_ib_pie 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_pim a_ib_pim l_ib_pim 0
XL_ib_pim l_ib_pim l_ib_pim 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_td0 a_ib_td0 l_ib_td0 0
XL_ib_td0 l_ib_td0 l_ib_td0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_td1 a_ib_td1 l_ib_td1 0
XL_ib_td1 l_ib_td1 l_ib_td1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_te0 a_ib_te0 l_ib_te0 0
XL_ib_te0 l_ib_te0 l_ib_te0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_te1 a_ib_te1 l_ib_te1 0
XL_ib_te1 l_ib_te1 l_ib_te1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
V_ib_tm a_ib_tm l_ib_tm 0
XL_ib_tm l_ib_tm l_ib_tm 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

X2 iref2 b_ib_ctle1 b_ib_ctle2 b_ib_pid b_ib_pie b_ib_pim b_ib_td0 b_ib_td1 b_ib_te0 b_ib_te1 b_ib_tm vdd2 0 rx_bias
XM_ib_ctle1 b_ib_ctle1 b_ib_ctle1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_ctle2 b_ib_ctle2 b_ib_ctle2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_pid b_ib_pid b_ib_pid 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_pie b_ib_pie b_ib_pie 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_pim b_ib_pim b_ib_pim 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_td0 b_ib_td0 b_ib_td0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_td1 b_ib_td1 b_ib_td1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_te0 b_ib_te0 b_ib_te0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM_ib_te1 b_ib_te1 b_ib_te1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
Vsw b_ib_tm 0 dc 0.45

.control
set num_threads=1
let ok = 1
op
let ib = vector(10)
let vb = vector(10)
let ib[0] = i(V_ib_ctle1) / 1u
let vb[0] = v(l_ib_ctle1)
let ib[1] = i(V_ib_ctle2) / 1u
let vb[1] = v(l_ib_ctle2)
let ib[2] = i(V_ib_pid) / 1u
let vb[2] = v(l_ib_pid)
let ib[3] = i(V_ib_pie) / 1u
let vb[3] = v(l_ib_pie)
let ib[4] = i(V_ib_pim) / 1u
let vb[4] = v(l_ib_pim)
let ib[5] = i(V_ib_td0) / 1u
let vb[5] = v(l_ib_td0)
let ib[6] = i(V_ib_td1) / 1u
let vb[6] = v(l_ib_td1)
let ib[7] = i(V_ib_te0) / 1u
let vb[7] = v(l_ib_te0)
let ib[8] = i(V_ib_te1) / 1u
let vb[8] = v(l_ib_te1)
let ib[9] = i(V_ib_tm) / 1u
let vb[9] = v(l_ib_tm)
let ibmin = vecmin(ib)
let ibmax = vecmax(ib)
let vbmin = vecmin(vb)
let vbmax = vecmax(vb)
let idd = i(Vdd1) / 1u
let viref = v(iref1)
if ibmin < 1 or vbmin < 0.1
  let ok = 0
end
print ib vb
echo "ib_min_ua = $&ibmin"
echo "ib_max_ua = $&ibmax"
echo "ib_vmin_v = $&vbmin"
echo "ib_vmax_v = $&vbmax"
echo "bias_idd_ua = $&idd"
echo "iref_v = $&viref"

dc Vsw 0 1.9 0.005
let itm = i(Vsw) / 1u
let i045 = -1
meas dc i045 find itm at=0.45
let i090 = -1
meas dc i090 find itm at=0.9
let ilim = 0.99 * i045
let vcomp = -1
meas dc vcomp when itm=$&ilim fall=last
if i045 < 0 or i090 < 0 or vcomp < 0
  let ok = 0
end
let rout = (0.9 - 0.45) / ((i045 - i090) * 1u) / 1e6
echo "ib_045_ua = $&i045"
echo "ib_090_ua = $&i090"
echo "ib_rout_mohm = $&rout"
echo "ib_comp_v = $&vcomp"
echo "bias_measures_ok = $&ok"
if ok = 0
  echo "rx_bias_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
