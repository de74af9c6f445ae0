* sa_clkq_tb: clock-to-output of the sampler sa against overdrive, 5 mV down to 10 uV, and its
* margin against CK's falling crossing (where demux4 took QP before its shift-register clock got
* a delay chain; it now takes QP on its ck_p falling, 236 / 306 / 191 ps after CK's falling
* crossing at tt / ss / ff: benches/blocks/sampler_nibble.py measures that capture margin).
* Run from the project root: ngspice -b benches/blocks/sa_clkq_tb.sp (after make netlists).
* Corner: tt, 1.8 V, 27 C as written; for ss/ff use the lib section ss/ff, vdd 1.71/1.89 and
* temperature 100/0 C; vcm is the input common mode (1.20 to 1.35 V).
*
* Bench models (not IP), as in sa_tb.sp: ideal supplies; CK 1 GHz rail to rail, 50 ps 20-80 %
* edges, through 50 ohm; each input an ideal source through 500 ohm with a 20 fF kit MIM
* capacitor at the pin; IB an ideal 20 uA; the DAC sa_dac5 at code 16; QP/QN loaded by a kit
* inverter (the demux D input) and 20 fF.
*
* Method. A decision that changes QP is the one that matters to the demux (a repeated bit leaves
* QP where it is), so each case is a transition: the four CK edges before the test edge see a
* large input (-20 mV for a rising QP, +20 mV for a falling one), which sets the sampler's
* state, and the fifth edge (CK crossing near 4.54 ns) sees the test input. Its threshold in
* that state, thr_up (after 0s) or thr_dn (after 1s), is found first by bisection on the test
* input's decision (QP read at 5.45 ns, after the latch has settled and before the next edge,
* so that a late decision counts as the decision it is)
* to 0.15 uV (17 steps from +/-10 mV). The test input is then thr_up + od or thr_dn - od for
* od = 5 mV, 1 mV, 0.1 mV and 10 uV, and the bench prints the delay from CK's rising crossing
* to QP's mid-rail crossing, and the margin to CK's falling crossing (see above):
*   clkq_rise_ps_<od>, clkq_fall_ps_<od>, capture_margin_ps_<od> (the lesser of the two edges)
*   thr_up_mv, thr_dn_mv, and their difference (the hysteresis, to 0.5 uV)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/sa.spice
.include build/xschem/sa_dac5.spice

.param vdd=1.8
.param vcm=1.25
.temp 27

VDD vdd 0 {vdd}
VCK cks 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCK cks ck 50
VIP ips 0 pulse({vcm} {vcm} 4.0n 50p 50p 10n 20n)
VIN ins 0 pulse({vcm} {vcm} 4.0n 50p 50p 10n 20n)
RIP ips inp 500
RIN ins inn 500
XCIP inp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCIN inn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
IB vdd ib 20u
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
XDAC t0 t1 t2 t3 t4 trp trn ib vdd 0 sa_dac5
XSA inp inn ck qp qn vdd 0 trp trn sa
XLPN qpl qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLPP qpl qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XLNN qnl qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLNP qnl qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XCQP qp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCQN qn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1
* scalars that live across analyses are made in the const plot before the first analysis
let vc = 0
let vh = 0
let fails = 0
let dir = 0
let pre = 0
let lo = 0
let hi = 0
let mid = 0
let it = 0
let a1 = 0
let a2 = 0
let b1 = 0
let b2 = 0
let q = 0
let thrs = vector(2)
let ods = vector(4)
let tck = 0
let tckf = 0
let io = 0
let od = 0
let vt = 0
let del = 0
let marg = 0
let dl = vector(8)
let mg = vector(8)
let ods[0] = 5e-3
let ods[1] = 1e-3
let ods[2] = 1e-4
let ods[3] = 1e-5
op
let vc = v(ips)
let vh = v(vdd)/2
* dir 0: QP rises at the test edge (state after 0s); dir 1: QP falls (state after 1s)
let dir = 0
while dir < 2
  let pre = -0.02
  if dir = 1
    let pre = 0.02
  end
  let lo = -0.01
  let hi = 0.01
  let it = 0
  while it < 17
    let mid = (lo + hi)/2
    let a1 = vc + pre/2
    let a2 = vc + mid/2
    let b1 = vc - pre/2
    let b2 = vc - mid/2
    alter @vip[pulse] = [ $&a1 $&a2 4.0e-9 50e-12 50e-12 10e-9 20e-9 ]
    alter @vin[pulse] = [ $&b1 $&b2 4.0e-9 50e-12 50e-12 10e-9 20e-9 ]
    tran 2p 5.5n
    let q = -1
    meas tran q find v(qp) at=5.45e-9
    let q3 = -1
    meas tran q3 find v(qp) at=3.98e-9
    if q < -0.5 or q3 < -0.5
      echo bisection measure failed
      let fails = fails + 1
    end
    if (dir = 0 and q3 > vh) or (dir = 1 and q3 < vh)
      echo bisection: the sampler did not take the state set by the four edges
      let fails = fails + 1
    end
    * a decision of 1 at the test edge: the threshold lies below mid
    if q > vh
      let hi = mid
    else
      let lo = mid
    end
    destroy
    let it = it + 1
  end
  let thrs[dir] = (lo + hi)/2
  let dir = dir + 1
end
* delays against overdrive
let io = 0
while io < 4
  let od = ods[io]
  let dir = 0
  while dir < 2
    if dir = 0
      let pre = -0.02
      let vt = thrs[0] + od
    else
      let pre = 0.02
      let vt = thrs[1] - od
    end
    let a1 = vc + pre/2
    let a2 = vc + vt/2
    let b1 = vc - pre/2
    let b2 = vc - vt/2
    alter @vip[pulse] = [ $&a1 $&a2 4.0e-9 50e-12 50e-12 10e-9 20e-9 ]
    alter @vin[pulse] = [ $&b1 $&b2 4.0e-9 50e-12 50e-12 10e-9 20e-9 ]
    tran 1p 5.5n
    let tck = -1
    meas tran tck when v(ck)=vh rise=5
    let tckf = -1
    meas tran tckf when v(ck)=vh fall=5
    let tq = -1
    if dir = 0
      meas tran tq when v(qp)=vh rise=1 from=4.3e-9
    else
      meas tran tq when v(qp)=vh fall=1 from=4.3e-9
    end
    if tq < 0 or tck < 0 or tckf < 0
      echo clock-to-QP measure failed: od $&od dir $&dir
      let fails = fails + 1
      let dl[2*io + dir] = 0
      let mg[2*io + dir] = 0
    else
      let dl[2*io + dir] = (tq - tck)*1e12
      let mg[2*io + dir] = (tckf - tq)*1e12
    end
    destroy
    let dir = dir + 1
  end
  let io = io + 1
end
let tu = thrs[0]*1000
let tdn = thrs[1]*1000
let hy = (thrs[0] - thrs[1])*1000
let r5 = dl[0]
let f5 = dl[1]
let r1 = dl[2]
let f1 = dl[3]
let r01 = dl[4]
let f01 = dl[5]
let r001 = dl[6]
let f001 = dl[7]
let m5 = mg[0]
if mg[1] < m5
  let m5 = mg[1]
end
let m1 = mg[2]
if mg[3] < m1
  let m1 = mg[3]
end
let m01 = mg[4]
if mg[5] < m01
  let m01 = mg[5]
end
let m001 = mg[6]
if mg[7] < m001
  let m001 = mg[7]
end
echo thr_up_mv = $&tu
echo thr_dn_mv = $&tdn
echo hysteresis_mv = $&hy
echo clkq_rise_ps_5mv = $&r5
echo clkq_fall_ps_5mv = $&f5
echo capture_margin_ps_5mv = $&m5
echo clkq_rise_ps_1mv = $&r1
echo clkq_fall_ps_1mv = $&f1
echo capture_margin_ps_1mv = $&m1
echo clkq_rise_ps_100uv = $&r01
echo clkq_fall_ps_100uv = $&f01
echo capture_margin_ps_100uv = $&m01
echo clkq_rise_ps_10uv = $&r001
echo clkq_fall_ps_10uv = $&f001
echo capture_margin_ps_10uv = $&m001
echo clkq_failures = $&fails
.endc
.end
