* ctle pulse bench: the cursors and the peak-distortion eye at the sampler input, from one bit sent
* through the channel into rx_afe (rx_pad x2, rx_term, ctle, ctle2) loaded by the samplers.
* Corner lines: tt 1.8 V 27 C as written (the three lines after this header); ss and ff as in
* ctle_tb.sp (signoff's corners: process section with res and cap high at ss, low at ff).
*
* Circuit: the far-end source of the bench model (50 ohm a side, 1.6 Vppd open circuit, 60 ps
* 20-80 % edges) sits at a 0 (-0.8 V differential, open circuit) and sends one 1 at 5 ns, 500 ps
* long; 100 nF board capacitors a side -> channel/channel.sp -> rx_afe -> the sampler load (five
* sampler input gates, kit nfet_01v8 W=2 L=0.4 mult=5 a side, and about 40 fF of wire, kit MIM
* 4.3 x 4.3 um). rx_bias (build/xschem/rx_bias.spice) from a 20 uA bench source into IREF biases
* both stages; its other outputs go into diode-connected nfet_01v8 W=2 L=1.
* Cursors: with v the differential output less its value at 5 ns (the settled 0), the response to
* a symbol of +/-0.8 V (open circuit) is p = v/2; h_k = p(t0 + k UI). For each phase t0 on a grid
* of 1/32 UI within one UI of the peak of p, the peak-distortion eye height is
* 2 (h_0 - sum over k = -3..40, k /= 0, of |h_k|); t0 is the phase where it is largest.
* Figures (name = value; the deck quits with exit code 1 naming the cause when a measure fails):
*   ctle_pulse_hm1_mv, ctle_pulse_h0_mv, ctle_pulse_h1_mv, ctle_pulse_h2_mv, ctle_pulse_h3_mv:
*     h-1, h0, h1, h2, h3 at t0, mV.
*   ctle_pulse_isi_mv: sum of |h_k| over k = -3..40, k /= 0; ctle_pulse_tail_mv: the part of it
*     from k = 4 on.
*   ctle_pulse_eye_mv: the peak-distortion eye height at t0 (the worst pattern of 44 bits, which a
*     PRBS7 of 127 bits does not hold in full: ctle_tb.sp's PRBS eye is the larger).
*   ctle_pulse_eye_ui: the span of phases around t0 where that height stays positive, in UI.
*   ctle_pulse_peak_ns: the time of p's peak after the bit left the far end.
* Run from benches/blocks (the includes are relative): ngspice -b ctle_pulse.sp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include ../../build/xschem/ctle.spice
.include ../../build/xschem/ctle2.spice
.include ../../build/xschem/rx_bias.spice
.include ../../build/xschem/rx_pad.spice
.include ../../build/xschem/rx_term.spice
.include ../../spice/rx_afe.spice
.include ../../channel/channel.sp

*** one bit through the channel and rx_afe
VDDB vddb 0 {vdd}
VFP fp 0 PWL(0 0.50 5000p 0.50 5100p 1.30 5500p 1.30 5600p 0.50)
VFN fn 0 PWL(0 1.30 5000p 1.30 5100p 0.50 5500p 0.50 5600p 1.30)
RFP fp fp1 50
RFN fn fn1 50
CBP fp1 chp 100n
CBN fn1 chn 100n
XCH chp chn bpadp bpadn channel
IREFB 0 biref 20u
XBB biref bib1 bib2 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 vddb 0 rx_bias
XLB2 bl2 bl2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB3 bl3 bl3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB4 bl4 bl4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB5 bl5 bl5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB6 bl6 bl6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB7 bl7 bl7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB8 bl8 bl8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLB9 bl9 bl9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XAFE bpadp bpadn boutp boutn bib1 bib2 vddb 0 rx_afe
XSBP 0 boutp 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XSBN 0 boutn 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XWBP boutp 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XWBN boutn 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1

.control
set num_threads=1
set noaskquit
save boutp boutn
tran 15.625p 30n
linearize v(boutp) v(boutn)
let vd = v(boutp)-v(boutn)
let nv = length(vd)
if nv < 1900
  echo "ctle_pulse: the transient stopped early"
  quit 1
end
* 32 points a UI from t = 0: index 320 is 5 ns
let p = (vd - vd[320])/2
let ipk = 0
let pk = vecmax(p)
let i = 0
while i < nv
  if p[i] >= pk
    let ipk = i
    break
  end
  let i = i + 1
end
if ipk < 352 or ipk > nv - 41*32
  echo "ctle_pulse: the pulse's peak lies outside the window"
  quit 1
end
let es = vector(64)*0
let j = 0
while j < 64
  let t0 = ipk - 32 + j
  let isi = 0
  let k = -3
  while k <= 40
    if k <> 0
      let isi = isi + abs(p[t0 + 32*k])
    end
    let k = k + 1
  end
  let es[j] = 2*(p[t0] - isi)
  let j = j + 1
end
let eb = vecmax(es)
let jb = 0
let j = 0
while j < 64
  if es[j] >= eb
    let jb = j
    break
  end
  let j = j + 1
end
let lo = jb
while lo > 0
  if es[lo-1] > 0
    let lo = lo - 1
  else
    break
  end
end
let hi = jb
while hi < 63
  if es[hi+1] > 0
    let hi = hi + 1
  else
    break
  end
end
let t0 = ipk - 32 + jb
let ctle_pulse_hm1_mv = p[t0-32]*1000
let ctle_pulse_h0_mv = p[t0]*1000
let ctle_pulse_h1_mv = p[t0+32]*1000
let ctle_pulse_h2_mv = p[t0+64]*1000
let ctle_pulse_h3_mv = p[t0+96]*1000
let isi = 0
let tail = 0
let k = -3
while k <= 40
  if k <> 0
    let isi = isi + abs(p[t0 + 32*k])
  end
  if k >= 4
    let tail = tail + abs(p[t0 + 32*k])
  end
  let k = k + 1
end
let ctle_pulse_isi_mv = isi*1000
let ctle_pulse_tail_mv = tail*1000
let ctle_pulse_eye_mv = eb*1000
let ctle_pulse_eye_ui = (hi - lo + 1)/32
if eb <= 0
  let ctle_pulse_eye_ui = 0
end
let ctle_pulse_peak_ns = ipk*15.625e-3 - 5
echo ctle_pulse_hm1_mv = $&ctle_pulse_hm1_mv
echo ctle_pulse_h0_mv = $&ctle_pulse_h0_mv
echo ctle_pulse_h1_mv = $&ctle_pulse_h1_mv
echo ctle_pulse_h2_mv = $&ctle_pulse_h2_mv
echo ctle_pulse_h3_mv = $&ctle_pulse_h3_mv
echo ctle_pulse_isi_mv = $&ctle_pulse_isi_mv
echo ctle_pulse_tail_mv = $&ctle_pulse_tail_mv
echo ctle_pulse_eye_mv = $&ctle_pulse_eye_mv
echo ctle_pulse_eye_ui = $&ctle_pulse_eye_ui
echo ctle_pulse_peak_ns = $&ctle_pulse_peak_ns
quit 0
.endc
.end
