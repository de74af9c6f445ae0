* sa_dac7_tb: the monitor sampler sa with its 7-bit threshold DAC sa_dac7
* Input-referred thresholds at codes 0, 14, 64, 114 and 127, the steps 63->64 and 64->65
* (the largest step near code 64), the DAC's output at every code (monotonicity, largest and
* smallest step) and the DAC's common mode and supply current.
* Run from the project root: ngspice -b benches/blocks/sa_dac7_tb.sp (after make netlists).
* Corner: tt, 1.8 V, 27 C as written. Another corner: the header that model/corners.py writes
* for it (the kit's section; at ss and ff sign-off's resistor and capacitor corners, high and low;
* .temp and vdd) in place of the three lines from .lib to .temp:
*   build/venv/bin/python -c "from model import corners; corners.header('ss', 'build/corners')"
*   sed '/^.lib /,/^.temp /c .include build/corners/header_ss.spice' benches/blocks/sa_dac7_tb.sp
*
* Bench models (not IP):
*  - VDD and VDDD: ideal supplies at {vdd}, one for the sampler, one for its DAC, so that
*    each current is read alone.
*  - CK: 1 GHz rail-to-rail square, 50 ps 20-80 % edges (83 ps 0-100 %), through 50 ohm.
*  - Input: each side an ideal ramp/step source through 500 ohm (the ctle's output
*    resistance) with a 20 fF kit MIM capacitor at the pin (the ctle's own output node);
*    common mode 1.25 V.  A 0 V source at each pin reads the current into the sampler.
*  - IB: from the rx_bias cell (its IB_TM output, the monitor DAC's bias in the slice), which
*    mirrors an ideal 20 uA IREF; rx_bias hangs on its own supply VDDB, so that VDD and VDDD
*    carry the sampler's and the DAC's own current alone. Its other nine outputs sink into nfet
*    diodes (W=2 L=1) like their blocks' inputs.
*  - Code inputs M0..M6: static CMOS levels (0 or vdd), the bits of one level VCODE (B sources).
*  - TRP/TRN: monitor.spice's wire loads, 17 fF a side, besides the sampler's trim pair.
*  - Load on QP and QN: a kit inverter (nfet 2 um / pfet 4 um, about 10 fF: the demux D input)
*    plus a 20 fF kit MIM capacitor (the wire).
*
* Threshold search: QP = 1 when V(INP)-V(INN) is above the threshold.  A slow rising ramp of
* the differential input is applied (first 4 mV/ns over +/-60 mV about 3 mV x (code - 64),
* over +/-260 mV at 8 mV/ns where that misses, then 0.2 mV/ns from 12 mV below to 2 mV above the
* first estimate, wide enough for a DAC output not yet settled when the first ramp starts);
* the threshold is the ramp value at the clock edge of the first decision QP = 1, to 0.2 mV.

.include build/xschem/sa.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa_dac7.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param vcm=1.25

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* clock through 50 ohm
VCK cks 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCK cks ck 50

* differential input, ramps set by the .control section
VIP ips 0 pulse({vcm} {vcm} 2.2n 10n 10n 1u 2u) ac 1
VIN ins 0 pulse({vcm} {vcm} 2.2n 10n 10n 1u 2u)
RIP ips inp 500
RIN ins inn 500
XCIP inp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCIN inn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
VSP inp inp_pin 0
VSN inn inn_pin 0

* bias and code
VDDB vddb 0 {vdd}
IREF vddb iref 20u
XBIAS iref bo1 bo2 bo3 bo4 bo5 bo6 bo7 bo8 bo9 ib vddb 0 rx_bias
XBD1 bo1 bo1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD2 bo2 bo2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD3 bo3 bo3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD4 bo4 bo4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD5 bo5 bo5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD6 bo6 bo6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD7 bo7 bo7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD8 bo8 bo8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD9 bo9 bo9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
VCODE vcode 0 64
* bit k of round(vcode) as a level, 0 or vdd
BM0 m0 0 v = {vdd}*(floor((v(vcode)+0.5)/1) - 2*floor((v(vcode)+0.5)/2))
BM1 m1 0 v = {vdd}*(floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4))
BM2 m2 0 v = {vdd}*(floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8))
BM3 m3 0 v = {vdd}*(floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16))
BM4 m4 0 v = {vdd}*(floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32))
BM5 m5 0 v = {vdd}*(floor((v(vcode)+0.5)/32) - 2*floor((v(vcode)+0.5)/64))
BM6 m6 0 v = {vdd}*(floor((v(vcode)+0.5)/64) - 2*floor((v(vcode)+0.5)/128))

XDAC m0 m1 m2 m3 m4 m5 m6 trp trn ib vddd 0 sa_dac7
XSA inp_pin inn_pin ck qp qn vdd 0 trp trn sa
* the DAC's output wires (monitor.spice C_WL_TRP/TRN)
CWP trp 0 17f
CWN trn 0 17f

* next stage stand-in: demux D input (kit inverter) plus 20 fF of wire (kit MIM)
XLPN qpl qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLPP qpl qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XLNN qnl qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLNP qnl qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XCQP qp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCQN qn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1
* scalars that live across analyses are made in the const plot before the first analysis
let vs = 0
let vh = 0
let vc = 0
let ibv = 0
let tck0 = 0
let td = 0
let ncode = 7
let codes = vector(7)
let thr = vector(7)
let dacv = vector(128)
let fails = 0
let ic = 0
let code = 0
let b = 0
let bit = 0
let k = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let v5 = 0
let v6 = 0
let lo = 0
let hi = 0
let tr = 0
let pass = 0
let est = 0
let exp = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let tstop = 0
let tk = 0
let dcm = 0
let idac_ua = 0
let smax = 0
let smin = 0
let st = 0
let nonmono = 0
let gain = 0
let lsb = 0
let step1 = 0
let step2 = 0
let stepmax = 0
let dsmax = 0
let dsmin = 0
let t0 = 0
let t14 = 0
let t64 = 0
let t114 = 0
let t127 = 0
op
let vs = v(vdd)
let vh = vs/2
let vc = v(ips)
let ibv = v(ib)
let tck0 = 0.5e-9 + 0.083e-9/2
let td = 2.2e-9
let codes[0] = 64
let codes[1] = 63
let codes[2] = 65
let codes[3] = 0
let codes[4] = 14
let codes[5] = 114
let codes[6] = 127

* DAC output at every code (DC, with the sampler as its load): one sweep of the code, each
* code's operating point from the one before
dc vcode 0 127 1
let dall = v(trp) - v(trn)
let cmall = (v(trp) + v(trn))/2
let iall = -i(vddd)*1e6
if length(dall) <> 128
  echo the code sweep did not give 128 points
  let fails = fails + 1
end
let code = 0
while code < 128
  let dacv[code] = dall[code]
  let code = code + 1
end
let dcm = cmall[64]
let idac_ua = iall[64]
destroy
let smax = -1
let smin = 1
let code = 1
while code < 128
  let st = dacv[code] - dacv[code - 1]
  if st > smax
    let smax = st
  end
  if st < smin
    let smin = st
  end
  if st <= 0
    let nonmono = nonmono + 1
  end
  let code = code + 1
end

* thresholds
let ic = 0
while ic < ncode
  let code = codes[ic]
  alter vcode dc = $&code
  let exp = 0.003*(code - 64)
  let lo = exp - 0.06
  let hi = exp + 0.06
  let tr = 30e-9
  let pass = 1
  let est = 0
  while pass < 4
    let a1 = vc + lo/2
    let a2 = vc + hi/2
    let b1 = vc - lo/2
    let b2 = vc - hi/2
    alter @vip[pulse] = [ $&a1 $&a2 $&td $&tr 10e-9 1e-6 2e-6 ]
    alter @vin[pulse] = [ $&b1 $&b2 $&td $&tr 10e-9 1e-6 2e-6 ]
    let tstop = td + tr
    tran 5p $&tstop
    let q0 = -1
    meas tran q0 find v(qp) at=2.1e-9
    let tq = -1
    meas tran tq when v(qp)=vh rise=1 from=2.2e-9
    if q0 < -0.5 or q0 > vh or tq < 0
      if pass = 1
        * outside the first window: one wide pass
        let lo = -0.26
        let hi = 0.26
        let tr = 65e-9
        let pass = 2
      else
        echo threshold search failed: code $&code pass $&pass q0 $&q0 tq $&tq
        let fails = fails + 1
        let est = 0
        let pass = 4
      end
    else
      let tk = tck0 + floor((tq - tck0)/1e-9)*1e-9
      let est = lo + (hi - lo)*(tk - td)/tr
      let lo = est - 0.012
      let hi = est + 0.002
      let tr = 70e-9
      if pass = 3
        let pass = 4
      else
        let pass = 3
      end
    end
    destroy
  end
  let thr[ic] = est
  let ic = ic + 1
end
let t64 = thr[0]*1000
let t0 = thr[3]*1000
let t14 = thr[4]*1000
let t114 = thr[5]*1000
let t127 = thr[6]*1000
let step1 = (thr[0] - thr[1])*1000
let step2 = (thr[2] - thr[0])*1000
let stepmax = step1
if step2 > step1
  let stepmax = step2
end
let lsb = (thr[6] - thr[3])/127*1000
let gain = (thr[6] - thr[3])/(dacv[127] - dacv[0])
let dsmax = smax*gain*1000
let dsmin = smin*gain*1000

echo sa_dac7_vib_v = $&ibv
echo sa7_thr_c0_mv = $&t0
echo sa7_thr_c14_mv = $&t14
echo sa7_thr_c64_mv = $&t64
echo sa7_thr_c114_mv = $&t114
echo sa7_thr_c127_mv = $&t127
echo sa7_step_63_64_mv = $&step1
echo sa7_step_64_65_mv = $&step2
echo sa7_step_max_c64_mv = $&stepmax
echo sa7_lsb_mv = $&lsb
echo sa7_trim_gain = $&gain
echo sa7_dac_step_max_mv = $&dsmax
echo sa7_dac_step_min_mv = $&dsmin
echo sa7_dac_nonmonotonic = $&nonmono
echo sa_dac7_cm_v = $&dcm
echo sa_dac7_idd_ua = $&idac_ua
echo sa7_tb_failures = $&fails
.endc
.end
