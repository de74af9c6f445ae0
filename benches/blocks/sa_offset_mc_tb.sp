* sa_offset_mc_tb: untrimmed offset of a data sampler (sa + sa_dac5 at code 16) behind its two
* ctle stages, with the kit's mismatch: the offset that the trim search has to cover.
* One run is one mismatch sample: the tt_mm section (MC_MM_SWITCH=1) and a fixed seed in the
* .options line below. The 20 fixed seeds 1..20, from the project root (after make netlists):
*   mkdir -p build/sa/mc; for s in $(seq 1 20); do
*     sed "s/^.options seed=1$/.options seed=$s/" benches/blocks/sa_offset_mc_tb.sp > build/sa/mc/s$s.sp
*     ngspice -b build/sa/mc/s$s.sp > build/sa/mc/s$s.log; done
* (the deck's includes are relative to the project root: run ngspice from there).
* Without mismatch (nominal devices), replace tt_mm by tt.
*
* Chain (IP cells from build/xschem): rx_term -> ctle (stage 1) -> ctle (stage 2) -> sa, with
* sa_dac5 at code 16 on TRP/TRN, rx_bias feeding both ctle stages and the DAC from IREF.
* The wire loads of rx_afe.spice (10, 8, 4 fF) and of the sampler bank (37 fF a side,
* rx_slice.spice) stand on the nets.
* Bench models (not IP): VDD ideal at 1.8 V; IREF an ideal 20 uA (the slice's reference);
* the far end at electrical idle: a differential source through 50 ohm a side, DC-coupled at
* rx_term's own centre-tap level (1.246 V at tt), so that the term's divider carries no current;
* the same source ramps the differential slowly for the threshold search. CK 1 GHz rail to rail, 50 ps 20-80 % edges, through 50 ohm; T0..T4 static CMOS levels.
* Load on QP/QN: a kit inverter (demux D input) and 20 fF (wire).
*
* Figures (mV, at the sampler input = ctle stage 2's differential output):
*   mc_ctle_out_mv   ctle cascade's output differential at idle (the ctle's own offset)
*   mc_sa_thr_mv     the sampler's threshold at code 16 (V(SIP)-V(SIN) at the clock edge of the
*                    first decision QP = 1 on a rising ramp, to 0.6 mV)
*   mc_offset_mv     the offset that calibration sees: mc_sa_thr_mv - mc_ctle_out_mv (the code
*                    search moves the threshold onto the idle input)

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.options seed=1
.include build/xschem/rx_term.spice
.include build/xschem/ctle.spice
.include build/xschem/rx_bias.spice
.include build/xschem/sa.spice
.include build/xschem/sa_dac5.spice

.param vdd=1.8
.param vcm=1.246
.temp 27

VDD vdd 0 {vdd}
IREF vdd iref 20u
XBIAS iref ib1 ib2 ibp1 ibp2 ibp3 ibt ibx1 ibx2 ibx3 ibx4 vdd 0 rx_bias
* unused mirror outputs into diodes like their blocks' (nfet W=2 L=1)
XD1 ibp1 ibp1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD2 ibp2 ibp2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD3 ibp3 ibp3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD4 ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD5 ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD6 ibx3 ibx3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XD7 ibx4 ibx4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1

* far end at idle, ramped by the control section
VFP fps 0 pulse({vcm} {vcm} 2.2n 10n 10n 1u 2u)
VFN fns 0 pulse({vcm} {vcm} 2.2n 10n 10n 1u 2u)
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

VCK cks 0 pulse(0 {vdd} 0.5n 83p 83p 417p 1n)
RCK cks ck 50
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
XDAC t0 t1 t2 t3 t4 trp trn ibt vdd 0 sa_dac5
XSA sip sin ck qp qn vdd 0 trp trn sa
XLPN qpl qp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLPP qpl qp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XLNN qnl qn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
XLNP qnl qn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
XCQP qp 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XCQN qn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1

.control
set num_threads=1
let vs = 0
let vh = 0
let vout0 = 0
let vc = 0
let b1 = 0
let b2 = 0
let tck0 = 0
let td = 0
let lo = 0
let hi = 0
let tr = 0
let pass = 0
let est = 0
let tk = 0
let vthr = 0
let fails = 0
let a1 = 0
let a2 = 0
let tstop = 0
let gest = 0.58
let octle = 0
let osa = 0
let ocal = 0
op
let vs = v(vdd)
let vh = vs/2
let vout0 = v(sip) - v(sin)
let vc = v(fps)
let tck0 = 0.5e-9 + 0.083e-9/2
let td = 2.2e-9
* pass 1: +/-250 mV at the far end over 60 ns; pass 2: 40 mV below to 30 mV above the
* estimate (far-end volts) over 70 ns, 1 mV a clock cycle at the far end, about 0.6 mV at
* the sampler input (ctle cascade gain about 0.58 at DC); the window is wide because the
* ctle's zero adds a slope-dependent shift to a ramp (pass 1's slope is 8 times pass 2's)
let lo = -0.25
let hi = 0.25
let tr = 60e-9
let pass = 1
while pass < 3
  let a1 = vc + lo/2
  let a2 = vc + hi/2
  let b1 = vc - lo/2
  let b2 = vc - hi/2
  alter @vfp[pulse] = [ $&a1 $&a2 $&td $&tr 10e-9 1e-6 2e-6 ]
  alter @vfn[pulse] = [ $&b1 $&b2 $&td $&tr 10e-9 1e-6 2e-6 ]
  let tstop = td + tr
  tran 5p $&tstop
  let q0 = -1
  meas tran q0 find v(qp) at=2.1e-9
  let tq = -1
  meas tran tq when v(qp)=vh rise=1 from=2.2e-9
  if q0 < -0.5 or q0 > vh or tq < 0
    echo threshold search failed: pass $&pass q0 $&q0 tq $&tq
    let fails = fails + 1
    let pass = 3
  else
    let tk = tck0 + floor((tq - tck0)/1e-9)*1e-9
    let tks = tk - 30e-12
    let vd = v(sip) - v(sin)
    let vx = -1
    meas tran vx find vd at=$&tks
    if vx = -1
      echo threshold read failed: pass $&pass
      let fails = fails + 1
    end
    let vthr = vx
    let est = lo + (hi - lo)*(tk - td)/tr
    let lo = est - 0.04
    let hi = est + 0.03
    let tr = 70e-9
    let pass = pass + 1
  end
  destroy
end
let octle = vout0*1000
let osa = vthr*1000
let ocal = (vthr - vout0)*1000
echo mc_ctle_out_mv = $&octle
echo mc_sa_thr_mv = $&osa
echo mc_offset_mv = $&ocal
echo mc_failures = $&fails
.endc
.end
