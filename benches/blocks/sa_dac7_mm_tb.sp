* sa_dac7_mm_tb: the DC output V(TRP) - V(TRN) of sa_dac7 at every code, its steps and their
* largest, in one fixed-seed mismatch sample (or at a corner, without mismatch).
* One run is one sample: the kit's tt_mm section (MC_MM_SWITCH=1) and the seed in the .options
* line below. The 20 fixed seeds 1..20, from the project root (after make netlists), two at a time:
*   mkdir -p build/dac7mm; for s in $(seq 1 20); do
*     sed "s/^.options seed=1$/.options seed=$s/" benches/blocks/sa_dac7_mm_tb.sp > build/dac7mm/s$s.sp
*   done; ls build/dac7mm/s*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'
* A corner without mismatch: the header that model/corners.py writes for it (the kit's tt, ss or
* ff section, ss and ff with sign-off's resistor and capacitor corners, high and low, .temp and
* vdd) in place of the four lines from .lib to .temp:
*   build/venv/bin/python -c "from model import corners; corners.header('ss', 'build/corners')"
*   sed '/^.lib /,/^.temp /c .include build/corners/header_ss.spice' benches/blocks/sa_dac7_mm_tb.sp
* Mismatch at a corner: the kit's combined library has a section NAME_mm beside each corner
* section (tt_mm, ss_mm, ff_mm ...) that differs from it in one line, .param MC_MM_SWITCH=1; that
* switch turns on every device's and resistor's mismatch term (models_fet, models_resistors:
* sw_mm_... x MC_MM_SWITCH x AGAUSS over sqrt(W L mult)) on top of the corner's own shifts. The
* _mm sections keep the nominal resistors and capacitors, and sign-off's ss and ff take theirs
* high and low, so a corner's sample is the header above with its MC_MM_SWITCH=0 line set to 1
* (at tt this is the tt_mm section: the same figures seed for seed) and the seed after it. The 20
* seeds of each corner C (tt, ss, ff), two at a time:
*   build/venv/bin/python -c "from model import corners; [corners.header(c, 'build/corners') for c in ('tt', 'ss', 'ff')]"
*   mkdir -p build/dac7mm; for c in tt ss ff; do
*     sed 's/^.param MC_MM_SWITCH=0$/.param MC_MM_SWITCH=1/' build/corners/header_$c.spice > build/dac7mm/header_${c}_mm.spice
*     for s in $(seq 1 20); do
*       sed "/^.lib /,/^.temp /c .include build/dac7mm/header_${c}_mm.spice" benches/blocks/sa_dac7_mm_tb.sp |
*         sed "/header_${c}_mm.spice$/a .options seed=$s" > build/dac7mm/${c}_s$s.sp
*     done
*   done; ls build/dac7mm/*_s*.sp | xargs -P 2 -I{} sh -c 'ngspice -b {} > {}.log 2>&1'
*   grep -c '^.param MC_MM_SWITCH=1$' build/dac7mm/header_*_mm.spice     (1 in each)
*   for c in tt ss ff; do grep -H dac7_step_max_win_mv build/dac7mm/${c}_s*.sp.log | sort -g -k3 | tail -1; done
* (a log without its figures or with dac7_failures above 0 is a failed sample). The 4.27 mV at ss
* of docs/failures/sa-dac7-step-corner.md came so: the ss header with the switch set, seeds 1..20,
* the DAC's largest step 4.525 mV (seed 5) times the trim gain 0.943 of sa_dac7_tb.sp at ss.
* The largest step at the sampler input is a figure here times the sampler's transfer slope at
* that corner (sa_dac7_tb.sp: its thresholds at codes 14 and 114 over the DAC's output there).
*
* Bench models (not IP):
*  - VDDD: ideal supply at {vdd} for the DAC.
*  - IB: the rx_bias cell (its IB_TM output, the monitor DAC's bias in the slice) mirroring an
*    ideal 20 uA IREF, on a supply of its own (VDDB); its other nine outputs sink into nfet
*    diodes (W=2 L=1) like their blocks' inputs.
*  - Load: TRP/TRN carry monitor.spice's wire loads (17 fF a side). The sampler's trim pair,
*    the DAC's next stage, is left out: at DC its gates draw no current, so the output is the
*    same with it (sa_dac7_tb.sp takes the thresholds through it).
*  - Code inputs M0..M6: the bits of one level VCODE (B sources, 0 or vdd) through 1 kohm (the
*    logic's output); a DC sweep of VCODE steps the code from 0 to 127.
*
* Figures (mV of V(TRP) - V(TRN), the DAC's own output; the threshold's step at the sampler's
* input is this times the sampler's transfer slope, about 0.95 to 1.05, see above):
*   dac7_code_<c>_mv          output at every code c
*   dac7_out_c0/c64/c127_mv   output at codes 0, 64, 127
*   dac7_step_max_mv          largest step of the 127
*   dac7_step_max_win_mv      largest step from code 19 to 109 (about +/-150 mV about code 64)
*   dac7_step_max_code        the upper code of that step
*   dac7_step_min_mv          smallest step of the 127
*   dac7_step_63_64_mv        the step from 63 to 64
*   dac7_nonmonotonic         steps of zero or less
*   dac7_cm_v, dac7_idd_ua    common mode and VDDD current at code 64; dac7_vib_v the IB pin
*   dac7_sink_vd_c64_v, _c127_v, dac7_sink_vdsat_v   bit 6's sink drain (MC6's, the upper device
*                             of its stack over MC6L) at codes 64, 127 and MC6's Vdsat;
*                             dac7_cmn_v, dac7_cmr_v; dac7_mpf_vsd_v and
*                             dac7_mpf_vdsat_v (MPF's headroom), all at code 64
*   dac7_iu_ua                the unit current at code 64 (bit 6's sink over its 64 units)
*   dac7_ref_rx_v, dac7_ref_err_mv   the replica resistor's top RX at code 64 and its distance from
*                             V(IB), the reference loop's error
*   dac7_failures             a sweep short of 128 points, code inputs that did not take their
*                             levels, or the reference loop more than 5 mV off (must be 0)

.include build/xschem/rx_bias.spice
.include build/xschem/sa_dac7.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.options seed=1
.param vdd=1.8
.temp 27

VDDD vddd 0 {vdd}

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
VCODE vcode 0 0
* the code as one level: bit k of round(vcode), 0 or vdd, through 1 kohm
BM0 sm0 0 v = {vdd}*(floor((v(vcode)+0.5)/1) - 2*floor((v(vcode)+0.5)/2))
RM0 sm0 m0 1k
BM1 sm1 0 v = {vdd}*(floor((v(vcode)+0.5)/2) - 2*floor((v(vcode)+0.5)/4))
RM1 sm1 m1 1k
BM2 sm2 0 v = {vdd}*(floor((v(vcode)+0.5)/4) - 2*floor((v(vcode)+0.5)/8))
RM2 sm2 m2 1k
BM3 sm3 0 v = {vdd}*(floor((v(vcode)+0.5)/8) - 2*floor((v(vcode)+0.5)/16))
RM3 sm3 m3 1k
BM4 sm4 0 v = {vdd}*(floor((v(vcode)+0.5)/16) - 2*floor((v(vcode)+0.5)/32))
RM4 sm4 m4 1k
BM5 sm5 0 v = {vdd}*(floor((v(vcode)+0.5)/32) - 2*floor((v(vcode)+0.5)/64))
RM5 sm5 m5 1k
BM6 sm6 0 v = {vdd}*(floor((v(vcode)+0.5)/64) - 2*floor((v(vcode)+0.5)/128))
RM6 sm6 m6 1k

XDAC m0 m1 m2 m3 m4 m5 m6 trp trn ib vddd 0 sa_dac7
CWP trp 0 17f
CWN trn 0 17f

.control
set num_threads=1
save all @m.xdac.xmc6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmpf.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdac.xmc6.msky130_fd_pr__nfet_01v8[id]
* the code level swept 0..127, each code's operating point from the one before
dc vcode 0 127 1
let fails = 0
let npts = length(v(trp))
if npts <> 128
  echo the sweep gave $&npts points, not 128
  let fails = 1
end
let dall = v(trp) - v(trn)
let cmall = (v(trp) + v(trn))/2
let iall = -i(vddd)*1e6
let iball = v(ib)
let m6all = v(m6)/v(vddd)
let m0all = v(m0)/v(vddd)
let dacv = vector(128)
let cmv = vector(128)
let ivd = vector(128)
let ibv = vector(128)
let bm = vector(128)
let bl = vector(128)
let code = 0
while code < 128
  let dacv[code] = dall[code]
  let cmv[code] = cmall[code]
  let ivd[code] = iall[code]
  let ibv[code] = iball[code]
  let bm[code] = m6all[code]
  let bl[code] = m0all[code]
  let code = code + 1
end
let st = 0
let smax = -1
let smaxw = -1
let smin = 1
let kmax = -1
let nonmono = 0
let code = 0
while code < 128
  let st = dacv[code]*1000
  echo dac7_code_$&code = $&st
  let code = code + 1
end
let code = 1
while code < 128
  let st = dacv[code] - dacv[code - 1]
  if st > smax
    let smax = st
  end
  if code >= 20 and code <= 109 and st > smaxw
    let smaxw = st
    let kmax = code
  end
  if st < smin
    let smin = st
  end
  if st <= 0
    let nonmono = nonmono + 1
  end
  let code = code + 1
end
let o0 = dacv[0]*1000
let o64 = dacv[64]*1000
let o127 = dacv[127]*1000
let s6364 = (dacv[64] - dacv[63])*1000
let smax_mv = smax*1000
let smaxw_mv = smaxw*1000
let smin_mv = smin*1000
let dcm = cmv[64]
let idd = ivd[64]
let vib = ibv[64]
* the bits as the sweep set them, read back at code 64 and 127 (a garbled code drive fails)
let b64 = bm[64]
let b127 = bl[127]
if b64 < 0.99 or b127 < 0.99 or bl[64] > 0.01
  echo the code inputs did not take the levels of codes 64 and 127
  let fails = fails + 1
end
* headroom: bit 6's sink, MC6 over MC6L (on, to ON, from code 64 up), and MPF
let vdsk = v(xdac.cs6)
let vdsatk = @m.xdac.xmc6.msky130_fd_pr__nfet_01v8[vdsat]
let vcmn = v(xdac.cmn)
let vcmr = v(xdac.cmr)
let vdsatp = @m.xdac.xmpf.msky130_fd_pr__pfet_01v8[vdsat]
let sk64 = vdsk[64]
let sk127 = vdsk[127]
let skdsat = vdsatk[64]
let cmn64 = vcmn[64]
let cmr64 = vcmr[64]
let mpfvds = v(vddd)[64] - vcmn[64]
let mpfdsat = abs(vdsatp[64])
* the unit current (bit 6's sink over its 64 units) and the reference loop: V(RX) across the
* replica resistor against V(IB), both at code 64
let idk = @m.xdac.xmc6.msky130_fd_pr__nfet_01v8[id]
let iu64 = idk[64]/64*1e6
let vrx = v(xdac.rx)
let rx64 = vrx[64]
let rxerr = (vrx[64] - ibv[64])*1000
if abs(rxerr) > 5
  echo the reference loop left V(RX) $&rxerr mV off V(IB)
  let fails = fails + 1
end
echo dac7_iu_ua = $&iu64
echo dac7_ref_rx_v = $&rx64
echo dac7_ref_err_mv = $&rxerr
echo dac7_sink_vd_c64_v = $&sk64
echo dac7_sink_vd_c127_v = $&sk127
echo dac7_sink_vdsat_v = $&skdsat
echo dac7_cmn_v = $&cmn64
echo dac7_cmr_v = $&cmr64
echo dac7_mpf_vsd_v = $&mpfvds
echo dac7_mpf_vdsat_v = $&mpfdsat
echo dac7_out_c0_mv = $&o0
echo dac7_out_c64_mv = $&o64
echo dac7_out_c127_mv = $&o127
echo dac7_step_max_mv = $&smax_mv
echo dac7_step_max_win_mv = $&smaxw_mv
echo dac7_step_max_code = $&kmax
echo dac7_step_min_mv = $&smin_mv
echo dac7_step_63_64_mv = $&s6364
echo dac7_nonmonotonic = $&nonmono
echo dac7_cm_v = $&dcm
echo dac7_idd_ua = $&idd
echo dac7_vib_v = $&vib
echo dac7_failures = $&fails
.endc
.end
