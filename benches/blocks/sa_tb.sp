* sa_tb: StrongARM sampler sa with its 5-bit offset DAC sa_dac5
* Thresholds at trim codes 0, 16 and 31, the clock-to-QP delay with 5 mV of overdrive,
* kickback at the input and at the DAC outputs, input capacitance and supply current.
* Run from the project root: ngspice -b benches/blocks/sa_tb.sp (after make netlists).
* Corner: tt, 1.8 V, 27 C, input common mode vcm 1.25 V as written; vcm may be set from 1.20 to
* 1.35 V (the ctle output's window); for ss/ff use the lib section ss/ff, vdd 1.71/1.89 and
* temperature 100/0 C.
*
* Bench models (not IP):
*  - VDD and VDDD: ideal supplies at {vdd}, one for the sampler, one for its DAC, so that
*    each current is read alone.
*  - CK: 1 GHz rail-to-rail square, 50 ps 20-80 % edges (83 ps 0-100 %), through 50 ohm.
*  - Input: each side an ideal ramp/step source through 500 ohm (the ctle's output
*    resistance) with a 20 fF kit MIM capacitor at the pin (the ctle's own output node);
*    common mode 1.25 V.  A 0 V source at each input pin and at CK reads the current into the
*    sampler (input and clock capacitance).
*  - IB: from the rx_bias cell (its IB_TD0 output, D0's DAC bias in the slice), which mirrors an
*    ideal 20 uA IREF; rx_bias hangs on its own supply VDDB, so that VDD and VDDD carry the
*    sampler's and the DAC's own current alone. Its other nine outputs sink into nfet diodes
*    (W=2 L=1) like their blocks' inputs.
*  - Code inputs T0..T4: static CMOS levels from ideal sources (0 or vdd).
*  - Load on QP and QN: a kit inverter (nfet 2 um / pfet 4 um, about 10 fF: the demux D input)
*    plus a 20 fF kit MIM capacitor (the wire).
*
* Threshold search: QP = 1 when V(INP)-V(INN) is above the threshold.  A slow rising ramp of
* the differential input is applied (first 4 mV/ns, then 0.2 mV/ns around the first estimate);
* the threshold is the ramp value at the clock edge of the first decision QP = 1, to 0.2 mV.
* The falling ramp at code 16 gives the hysteresis (threshold seen after decisions of 1).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/sa.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa_dac5.spice

.param vdd=1.8
.param vcm=1.25
.temp 27

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}

* clock through 50 ohm
VCK cks 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n) ac 0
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
XBIAS iref bo1 bo2 bo3 bo4 bo5 ib bo7 bo8 bo9 bo10 vddb 0 rx_bias
XBD1 bo1 bo1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD2 bo2 bo2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD3 bo3 bo3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD4 bo4 bo4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD5 bo5 bo5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD7 bo7 bo7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD8 bo8 bo8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD9 bo9 bo9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XBD10 bo10 bo10 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}

XDAC t0 t1 t2 t3 t4 trp trn ib vddd 0 sa_dac5
VSCK ck ck_pin 0
XSA inp_pin inn_pin ck_pin qp qn vdd 0 trp trn sa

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
let codes = vector(3)
let thr = vector(3)
let dacd = vector(3)
let dacc = vector(3)
let fails = 0
let ic = 0
let code = 0
let b = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let lo = 0
let hi = 0
let tr = 0
let pass = 0
let est = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let tstop = 0
let tk = 0
let thrdn = 0
let hyst = 0
let tcr = 0
let tcf = 0
let dr = 0
let df = 0
let clkq = 0
let kdiff = 0
let kcm = 0
let ktr = 0
let ktres = 0
let isa_ua = 0
let idac_ua = 0
let cpre = 0
let ceval = 0
let cck = 0
let thr0 = 0
let thr16 = 0
let thr31 = 0
let gain = 0
let lsb = 0
let dcm = 0
let ddiff16 = 0
* supply level, for the code sources and the thresholds of the measures
op
let vs = v(vdd)
let vh = vs/2
let vc = v(ips)
let ibv = v(ib)
echo sa_dac5_vib_v = $&ibv
let tck0 = 0.5e-9 + 0.083e-9/2
let td = 2.2e-9
let codes[0] = 0
let codes[1] = 16
let codes[2] = 31
let fails = 0
let ic = 0
while ic < 3
  let code = codes[ic]
  * offset-binary code on T0..T4
  let b = code
  let v0 = vs*(b - 2*floor(b/2))
  let b = floor(b/2)
  let v1 = vs*(b - 2*floor(b/2))
  let b = floor(b/2)
  let v2 = vs*(b - 2*floor(b/2))
  let b = floor(b/2)
  let v3 = vs*(b - 2*floor(b/2))
  let b = floor(b/2)
  let v4 = vs*(b - 2*floor(b/2))
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  op
  let dacd[ic] = v(trp) - v(trn)
  let dacc[ic] = (v(trp) + v(trn))/2
  * pass 1: -120 mV to +120 mV at 4 mV/ns; pass 2: estimate -6 mV to +2 mV at 0.2 mV/ns
  let lo = -0.12
  let hi = 0.12
  let tr = 60e-9
  let pass = 1
  let est = 0
  while pass < 3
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
      echo threshold search failed: code $&code pass $&pass q0 $&q0 tq $&tq
      let fails = fails + 1
      let est = 0
      let pass = 3
    else
      let tk = tck0 + floor((tq - tck0)/1e-9)*1e-9
      let est = lo + (hi - lo)*(tk - td)/tr
      let lo = est - 0.006
      let hi = est + 0.002
      let tr = 40e-9
      let pass = pass + 1
    end
  end
  let thr[ic] = est
  let ic = ic + 1
end
let thr0 = thr[0]*1000
let thr16 = thr[1]*1000
let thr31 = thr[2]*1000
let gain = (thr[2] - thr[0])/(dacd[2] - dacd[0])
let lsb = (thr[2] - thr[0])/31*1000
let dcm = dacc[1]
let ddiff16 = dacd[1]*1000

* hysteresis: falling fine ramp at code 16, from thr16 + 6 mV to thr16 - 2 mV
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&vs
let hi = thr[1] + 0.006
let lo = thr[1] - 0.002
let tr = 40e-9
let a1 = vc + hi/2
let a2 = vc + lo/2
let b1 = vc - hi/2
let b2 = vc - lo/2
alter @vip[pulse] = [ $&a1 $&a2 $&td $&tr 10e-9 1e-6 2e-6 ]
alter @vin[pulse] = [ $&b1 $&b2 $&td $&tr 10e-9 1e-6 2e-6 ]
let tstop = td + tr
tran 5p $&tstop
let q0 = -1
meas tran q0 find v(qp) at=2.1e-9
let tq = -1
meas tran tq when v(qp)=vh fall=1 from=2.2e-9
if q0 < vh or tq < 0
  echo hysteresis search failed
  let fails = fails + 1
else
  let tk = tck0 + floor((tq - tck0)/1e-9)*1e-9
  let thrdn = hi + (lo - hi)*(tk - td)/tr
  let hyst = (thr[1] - thrdn)*1000
end

* clock-to-QP: input at thr16 +/- 5 mV, alternating each clock cycle (changes in precharge)
let a1 = vc + (thr[1] - 0.005)/2
let a2 = vc + (thr[1] + 0.005)/2
let b1 = vc - (thr[1] - 0.005)/2
let b2 = vc - (thr[1] + 0.005)/2
alter @vip[pulse] = [ $&a1 $&a2 1.2e-9 20e-12 20e-12 0.98e-9 2e-9 ]
alter @vin[pulse] = [ $&b1 $&b2 1.2e-9 20e-12 20e-12 0.98e-9 2e-9 ]
tran 2p 8.5n
* CK edges at tck0 + k ns: +5 mV at k = 1, 3, 5, 7; -5 mV at k = 2, 4, 6
let tcr = tck0 + 7e-9
let tcf = tck0 + 6e-9
let tqr = -1
meas tran tqr when v(qp)=vh rise=1 from=$&tcr
let tqf = -1
meas tran tqf when v(qp)=vh fall=1 from=$&tcf
let tckr = -1
meas tran tckr when v(ck)=vh rise=8
let tckf = -1
meas tran tckf when v(ck)=vh rise=7
if tqr < 0 or tqf < 0 or tckr < 0 or tckf < 0
  echo clock-to-QP measure failed
  let fails = fails + 1
end
let dr = (tqr - tckr)*1e12
let df = (tqf - tckf)*1e12
let clkq = dr
if df > dr
  let clkq = df
end
* kickback over one cycle (evaluation and precharge from 6.54 ns, source constant)
let kd = (v(inp) - v(inn)) - (v(ips) - v(ins))
let kc = (v(inp) + v(inn))/2 - vc
let kt = v(trp) - v(trn)
meas tran kdmax max kd from=6.5e-9 to=7.15e-9
meas tran kdmin min kd from=6.5e-9 to=7.15e-9
meas tran kcmax max kc from=6.5e-9 to=7.15e-9
meas tran kcmin min kc from=6.5e-9 to=7.15e-9
meas tran ktmax max kt from=6.5e-9 to=7.15e-9
meas tran ktmin min kt from=6.5e-9 to=7.15e-9
meas tran ktc find kt at=7.5e-9
meas tran ktc0 find kt at=6.5e-9
let kdiff = 1000*abs(kdmax)
if abs(kdmin) > abs(kdmax)
  let kdiff = 1000*abs(kdmin)
end
let kcm = 1000*abs(kcmax)
if abs(kcmin) > abs(kcmax)
  let kcm = 1000*abs(kcmin)
end
let ktr = 1000*abs(ktmax - ktc0)
if abs(ktmin - ktc0) > abs(ktmax - ktc0)
  let ktr = 1000*abs(ktmin - ktc0)
end
let ktres = 1000*(ktc - ktc0)
meas tran isa avg i(vdd) from=4.5e-9 to=8.5e-9
meas tran idac avg i(vddd) from=4.5e-9 to=8.5e-9
let isa_ua = -isa*1e6
let idac_ua = -idac*1e6

* input capacitance at 100 MHz: precharge (CK low) and after a decision (CK high)
alter @vip[pulse] = [ $&vc $&vc 1 1n 1n 1u 2u ]
alter @vin[pulse] = [ $&vc $&vc 1 1n 1n 1u 2u ]
ac lin 1 100meg 100meg
let cpre = abs(imag(i(vsp)))/(2*pi*1e8)*1e15
alter @vip[acmag] = 0
alter @vck[acmag] = 1
ac lin 1 100meg 100meg
let cck = abs(imag(i(vsck)))/(2*pi*1e8)*1e15
alter @vip[acmag] = 1
alter @vck[acmag] = 0
alter @vck[pulse] = [ $&vs $&vs 1 1n 1n 1u 2u ]
let a1 = vc + 0.01
let b1 = vc - 0.01
alter @vip[pulse] = [ $&a1 $&a1 1 1n 1n 1u 2u ]
alter @vin[pulse] = [ $&b1 $&b1 1 1n 1n 1u 2u ]
ac lin 1 100meg 100meg
let ceval = abs(imag(i(vsp)))/(2*pi*1e8)*1e15

echo sa_thr_c0_mv = $&thr0
echo sa_thr_c16_mv = $&thr16
echo sa_thr_c31_mv = $&thr31
echo sa_trim_lsb_mv = $&lsb
echo sa_trim_gain = $&gain
echo sa_dac5_cm_v = $&dcm
echo sa_dac5_diff_c16_mv = $&ddiff16
echo sa_hysteresis_mv = $&hyst
echo sa_clk_q_rise_ps = $&dr
echo sa_clk_q_fall_ps = $&df
echo sa_clk_q_ps = $&clkq
echo sa_kick_diff_mv = $&kdiff
echo sa_kick_cm_mv = $&kcm
echo sa_kick_trim_mv = $&ktr
echo sa_kick_trim_residual_mv = $&ktres
echo sa_cin_precharge_ff = $&cpre
echo sa_cin_evaluate_ff = $&ceval
echo sa_cck_ff = $&cck
echo sa_idd_ua = $&isa_ua
echo sa_dac5_idd_ua = $&idac_ua
echo sa_tb_failures = $&fails
.endc
.end
