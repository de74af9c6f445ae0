* sa_dac5_tb: the 5-bit offset DAC sa_dac5 of a data or edge sampler, loaded by its sa
* DC output OP-ON at all 32 codes (offset binary, 16 = no shift): span, smallest and largest
* step, monotonicity; common mode, V(IB) and supply current; settling of OP-ON after a code step.
* Input-referred thresholds of the pair sa + sa_dac5 are measured in sa_tb.sp.
* Run from the project root: ngspice -b benches/blocks/sa_dac5_tb.sp (after make netlists).
* Corner: tt, 1.8 V, 27 C as written; for ss/ff use the lib section ss/ff, vdd 1.71/1.89 and
* temperature 100/0 C.
*
* Bench models (not IP):
*  - VDD (sampler) and VDDD (DAC): ideal supplies at {vdd}.
*  - IB: from the rx_bias cell (its IB_TD0 output, D0's DAC bias in the slice), which mirrors an
*    ideal 20 uA IREF; rx_bias hangs on its own supply VDDB, so that VDD and VDDD carry the
*    sampler's and the DAC's own current alone. Its other nine outputs sink into nfet diodes
*    (W=2 L=1) like their blocks' inputs.
*  - Code inputs T0..T4: ideal sources at 0 or vdd (static CMOS levels); for the settling run
*    T4 steps with 100 ps edges.
*  - Load: the sampler sa (its TRP/TRN gates), clocked at 1 GHz through 50 ohm, inputs at 1.25 V
*    through 500 ohm, so that its kickback reaches the DAC as in the slice.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/sa.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa_dac5.spice

.param vdd=1.8
.param vcm=1.25
.temp 27

VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VCK cks 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCK cks ck 50
VIP ips 0 {vcm}
VIN ins 0 {vcm}
RIP ips inp 500
RIN ins inn 500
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
VT0 t0 0 dc 0 pulse(0 0 5n 100p 100p 20n 40n)
VT1 t1 0 dc 0 pulse(0 0 5n 100p 100p 20n 40n)
VT2 t2 0 dc 0 pulse(0 0 5n 100p 100p 20n 40n)
VT3 t3 0 dc 0 pulse(0 0 5n 100p 100p 20n 40n)
VT4 t4 0 dc 0 pulse(0 0 5n 100p 100p 20n 40n)
XDAC t0 t1 t2 t3 t4 trp trn ib vddd 0 sa_dac5
XSA inp inn ck qp qn vdd 0 trp trn sa
XCQP qp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCQN qn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1
* scalars that live across analyses are made in the const plot before the first analysis
let vs = 0
let vh = 0
let dacv = vector(32)
let code = 0
let b = 0
let v0 = 0
let v1 = 0
let v2 = 0
let v3 = 0
let v4 = 0
let dcm = 0
let ibv = 0
let idac = 0
let st = 0
let smax = 0
let smin = 0
let nonmono = 0
let d0 = 0
let d16 = 0
let d31 = 0
let lsb = 0
let tset = 0
let fails = 0
op
let vs = v(vdd)
let vh = vs/2
let ibv = v(ib)
let code = 0
while code < 32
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
  let dacv[code] = v(trp) - v(trn)
  if code = 16
    let dcm = (v(trp) + v(trn))/2
    let idac = -i(vddd)*1e6
  end
  destroy
  let code = code + 1
end
let smax = -1
let smin = 1
let code = 1
while code < 32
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
let d0 = dacv[0]*1000
let d16 = dacv[16]*1000
let d31 = dacv[31]*1000
let lsb = (dacv[31] - dacv[0])/31*1000
let smax = smax*1000
let smin = smin*1000

* settling: code 15 -> 16 -> 15 (every bit switches), sampler clocked; OP-ON within
* 0.5 LSB of its final value, from the T4 edge at 5 ns
alter vt0 dc = $&vs
alter vt1 dc = $&vs
alter vt2 dc = $&vs
alter vt3 dc = $&vs
alter @vt0[pulse] = [ $&vs 0 5e-9 100e-12 100e-12 20e-9 40e-9 ]
alter @vt1[pulse] = [ $&vs 0 5e-9 100e-12 100e-12 20e-9 40e-9 ]
alter @vt2[pulse] = [ $&vs 0 5e-9 100e-12 100e-12 20e-9 40e-9 ]
alter @vt3[pulse] = [ $&vs 0 5e-9 100e-12 100e-12 20e-9 40e-9 ]
alter @vt4[pulse] = [ 0 $&vs 5e-9 100e-12 100e-12 20e-9 40e-9 ]
tran 5p 25n
let dd = v(trp) - v(trn)
meas tran dfin avg dd from=20e-9 to=25e-9
let err = abs(dd - dfin)
let tol = abs(lsb)/2000
let ts = -1
meas tran ts when err=tol fall=last from=5e-9 to=20e-9
if ts < 0
  echo settling measure failed
  let fails = fails + 1
else
  let tset = (ts - 5e-9)*1e9
end

echo sa_dac5_vib_v = $&ibv
echo sa_dac5_out_c0_mv = $&d0
echo sa_dac5_out_c16_mv = $&d16
echo sa_dac5_out_c31_mv = $&d31
echo sa_dac5_out_lsb_mv = $&lsb
echo sa_dac5_out_step_max_mv = $&smax
echo sa_dac5_out_step_min_mv = $&smin
echo sa_dac5_nonmonotonic = $&nonmono
echo sa_dac5_cm_v = $&dcm
echo sa_dac5_idd_ua = $&idac
echo sa_dac5_settle_ns = $&tset
echo sa_dac5_tb_failures = $&fails
.endc
.end
