* ctle bench: two ctle stages in cascade, AC and DC figures, and a 2 Gb/s PRBS7 eye through the channel.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, .temp 100; ff: lib ff, vdd=1.89, .temp 0.
*
* Circuit A (AC and DC figures): a 100 ohm differential source (50 ohm a side, plain bench resistors)
*   at an input common mode of 1.25 V drives X1A, whose output drives X2A through about 10 fF of wire.
* Circuit B (transient eye): the far-end source of the bench model (50 ohm a side, 800 mVppd into a
*   matched load, 1.6 Vppd open circuit, 60 ps 20-80 % edges, PRBS7 x^7+x^6+1 from seed 1111111,
*   2 Gb/s) -> 100 nF board capacitors a side -> channel/channel.sp -> 200 fF a side standing for
*   the pad and ESD load (rx_pad) -> 2 x 50 ohm to a centre tap held at 1.25 V (standing for rx_term)
*   -> X1B -> X2B. Bench-side resistors and capacitors are plain elements: they are not IP.
* In both circuits each ctle IB takes 20 uA from an ideal current source from VDD, standing for an
*   IB_CTLE output of rx_bias. Each stage has its own VDD source, so its supply current is measured
*   alone (the 20 uA of IB is not counted: it belongs to rx_bias).
* Load of stage 2, a side: five sampler input gates (kit nfet_01v8 W=2 L=0.4, mult=5, source, drain
*   and body at VSS, about 6 fF each) and about 40 fF of wire (kit MIM 4.3 x 4.3 um to VSS).
*   Load of stage 1: stage 2's input and about 10 fF of wire a side (kit MIM 2 x 2 um).
*
* Figures (name = value lines; a failed measurement prints -999):
*   ctle_dc_db, ctle_500m_db, ctle_1g_db, ctle_peak_db, ctle_peak_ghz: stage 1 of circuit A, gain
*     from its input pins to its output pins (differential), at 1 MHz, 500 MHz, 1 GHz and at the peak.
*   ctle_boost_db: stage 1 gain at 1 GHz over its gain at 1 MHz.
*   ctle2_*: the same for stage 2 (loaded by the samplers); ctle_casc_*: the cascade.
*   ctle_vcm_v, ctle1_vcm_v: output common mode of stage 2 and of stage 1 at an input CM of 1.25 V;
*   ctle_vcm_lo_v, ctle_vcm_hi_v: stage 1 output CM at input CM 1.15 V and 1.40 V.
*   ctle_vib_v: V(IB) of stage 1. ctle_idd_ma: VDD current of one stage (stage 1, mA);
*   ctle_casc_idd_ma: both stages.
*   ctle_compr_db: stage 1 large-signal DC gain for -350 mV -> +350 mV differential (700 mVppd)
*     over its small-signal DC gain; ctle_casc_compr_db: the same for the cascade.
*   ctle_eye_mv, ctle_eye_ui: eye at stage 2's output (the sampler input, circuit B), over
*     ctle_eye_bits bits after 30 settling bits: height = lowest one minus highest zero at the best
*     of 64 phases 1/32 UI apart; width = contiguous span of phases with positive height, in UI.
*   ctle_eye_best_phase_ui: the best phase, in UI after 1.75 ns past the start of each bit as sent.
*   ctle_eye_in_mvpp: differential peak-to-peak at stage 1's input pins during the eye bits.
* Run from benches/blocks (the includes are relative): ngspice -b ctle_tb.sp; about 1.5 minutes a corner.
* The eye is that of the linear path alone: no sampler kickback, no noise, no jitter.
*
* PRBS7 bits as sent (bit k starts at k x 500 ps):
*   00000010000011000010100011110010001011001110101001111101000011100010010
*   01101101011011110110001101001011101110011001010101111111000000100000110
*   00010100011110010001011001110101001111101000011100010010011011010110111
*   10110001101001011101110011001010101111111000000100000110000101000111100
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/ctle.spice
.include ../../channel/channel.sp
.param vdd=1.8
.temp 27

*** circuit A: AC and DC
VDD1A vdd1a 0 {vdd}
VDD2A vdd2a 0 {vdd}
VDDBA vddba 0 {vdd}
VAP sap 0 dc 1.25 ac 0.5
VAN san 0 dc 1.25 ac -0.5
RAP sap ainp 50
RAN san ainn 50
IB1A vddba aib1 20u
IB2A vddba aib2 20u
X1A ainp ainn am1p am1n aib1 vdd1a 0 ctle
XW1AP am1p 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XW1AN am1n 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
X2A am1p am1n aoutp aoutn aib2 vdd2a 0 ctle
XSAP 0 aoutp 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XSAN 0 aoutn 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XW2AP aoutp 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XW2AN aoutn 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1

*** circuit B: PRBS7 through the channel
VDD1B vdd1b 0 {vdd}
VDD2B vdd2b 0 {vdd}
VDDBB vddbb 0 {vdd}
VFP fp 0 PWL(
+ 0p 0.50 3000p 0.50 3100p 1.30 3500p 1.30 3600p 0.50 6000p 0.50 6100p 1.30 7000p 1.30
+ 7100p 0.50 9000p 0.50 9100p 1.30 9500p 1.30 9600p 0.50 10000p 0.50 10100p 1.30 10500p 1.30
+ 10600p 0.50 12000p 0.50 12100p 1.30 14000p 1.30 14100p 0.50 15000p 0.50 15100p 1.30
+ 15500p 1.30 15600p 0.50 17000p 0.50 17100p 1.30 17500p 1.30 17600p 0.50 18000p 0.50
+ 18100p 1.30 19000p 1.30 19100p 0.50 20000p 0.50 20100p 1.30 21500p 1.30 21600p 0.50
+ 22000p 0.50 22100p 1.30 22500p 1.30 22600p 0.50 23000p 0.50 23100p 1.30 23500p 1.30
+ 23600p 0.50 24500p 0.50 24600p 1.30 27000p 1.30 27100p 0.50 27500p 0.50 27600p 1.30
+ 28000p 1.30 28100p 0.50 30000p 0.50 30100p 1.30 31500p 1.30 31600p 0.50 33000p 0.50
+ 33100p 1.30 33500p 1.30 33600p 0.50 34500p 0.50 34600p 1.30 35000p 1.30 35100p 0.50
+ 36000p 0.50 36100p 1.30 37000p 1.30 37100p 0.50 37500p 0.50 37600p 1.30 38500p 1.30
+ 38600p 0.50 39000p 0.50 39100p 1.30 39500p 1.30 39600p 0.50 40000p 0.50 40100p 1.30
+ 41000p 1.30 41100p 0.50 41500p 0.50 41600p 1.30 43500p 1.30 43600p 0.50 44000p 0.50
+ 44100p 1.30 45000p 1.30 45100p 0.50 46500p 0.50 46600p 1.30 47500p 1.30 47600p 0.50
+ 48000p 0.50 48100p 1.30 48500p 1.30 48600p 0.50 49500p 0.50 49600p 1.30 50000p 1.30
+ 50100p 0.50 50500p 0.50 50600p 1.30 52000p 1.30 52100p 0.50 52500p 0.50 52600p 1.30
+ 54000p 1.30 54100p 0.50 55000p 0.50 55100p 1.30 56000p 1.30 56100p 0.50 57000p 0.50
+ 57100p 1.30 57500p 1.30 57600p 0.50 58000p 0.50 58100p 1.30 58500p 1.30 58600p 0.50
+ 59000p 0.50 59100p 1.30 59500p 1.30 59600p 0.50 60000p 0.50 60100p 1.30 63500p 1.30
+ 63600p 0.50 66500p 0.50 66600p 1.30 67000p 1.30 67100p 0.50 69500p 0.50 69600p 1.30
+ 70500p 1.30 70600p 0.50 72500p 0.50 72600p 1.30 73000p 1.30 73100p 0.50 73500p 0.50
+ 73600p 1.30 74000p 1.30 74100p 0.50 75500p 0.50 75600p 1.30 77500p 1.30 77600p 0.50
+ 78500p 0.50 78600p 1.30 79000p 1.30 79100p 0.50 80500p 0.50 80600p 1.30 81000p 1.30
+ 81100p 0.50 81500p 0.50 81600p 1.30 82500p 1.30 82600p 0.50 83500p 0.50 83600p 1.30
+ 85000p 1.30 85100p 0.50 85500p 0.50 85600p 1.30 86000p 1.30 86100p 0.50 86500p 0.50
+ 86600p 1.30 87000p 1.30 87100p 0.50 88000p 0.50 88100p 1.30 90500p 1.30 90600p 0.50
+ 91000p 0.50 91100p 1.30 91500p 1.30 91600p 0.50 93500p 0.50 93600p 1.30 95000p 1.30
+ 95100p 0.50 96500p 0.50 96600p 1.30 97000p 1.30 97100p 0.50 98000p 0.50 98100p 1.30
+ 98500p 1.30 98600p 0.50 99500p 0.50 99600p 1.30 100500p 1.30 100600p 0.50 101000p 0.50
+ 101100p 1.30 102000p 1.30 102100p 0.50 102500p 0.50 102600p 1.30 103000p 1.30 103100p 0.50
+ 103500p 0.50 103600p 1.30 104500p 1.30 104600p 0.50 105000p 0.50 105100p 1.30 107000p 1.30
+ 107100p 0.50 107500p 0.50 107600p 1.30 108500p 1.30 108600p 0.50 110000p 0.50 110100p 1.30
+ 111000p 1.30 111100p 0.50 111500p 0.50 111600p 1.30 112000p 1.30 112100p 0.50 113000p 0.50
+ 113100p 1.30 113500p 1.30 113600p 0.50 114000p 0.50 114100p 1.30 115500p 1.30 115600p 0.50
+ 116000p 0.50 116100p 1.30 117500p 1.30 117600p 0.50 118500p 0.50 118600p 1.30 119500p 1.30
+ 119600p 0.50 120500p 0.50 120600p 1.30 121000p 1.30 121100p 0.50 121500p 0.50 121600p 1.30
+ 122000p 1.30 122100p 0.50 122500p 0.50 122600p 1.30 123000p 1.30 123100p 0.50 123500p 0.50
+ 123600p 1.30 127000p 1.30 127100p 0.50 130000p 0.50 130100p 1.30 130500p 1.30 130600p 0.50
+ 133000p 0.50 133100p 1.30 134000p 1.30 134100p 0.50 136000p 0.50 136100p 1.30 136500p 1.30
+ 136600p 0.50 137000p 0.50 137100p 1.30 137500p 1.30 137600p 0.50 139000p 0.50 139100p 1.30
+ 141000p 1.30 141100p 0.50 )
VFN fn 0 PWL(
+ 0p 1.30 3000p 1.30 3100p 0.50 3500p 0.50 3600p 1.30 6000p 1.30 6100p 0.50 7000p 0.50
+ 7100p 1.30 9000p 1.30 9100p 0.50 9500p 0.50 9600p 1.30 10000p 1.30 10100p 0.50 10500p 0.50
+ 10600p 1.30 12000p 1.30 12100p 0.50 14000p 0.50 14100p 1.30 15000p 1.30 15100p 0.50
+ 15500p 0.50 15600p 1.30 17000p 1.30 17100p 0.50 17500p 0.50 17600p 1.30 18000p 1.30
+ 18100p 0.50 19000p 0.50 19100p 1.30 20000p 1.30 20100p 0.50 21500p 0.50 21600p 1.30
+ 22000p 1.30 22100p 0.50 22500p 0.50 22600p 1.30 23000p 1.30 23100p 0.50 23500p 0.50
+ 23600p 1.30 24500p 1.30 24600p 0.50 27000p 0.50 27100p 1.30 27500p 1.30 27600p 0.50
+ 28000p 0.50 28100p 1.30 30000p 1.30 30100p 0.50 31500p 0.50 31600p 1.30 33000p 1.30
+ 33100p 0.50 33500p 0.50 33600p 1.30 34500p 1.30 34600p 0.50 35000p 0.50 35100p 1.30
+ 36000p 1.30 36100p 0.50 37000p 0.50 37100p 1.30 37500p 1.30 37600p 0.50 38500p 0.50
+ 38600p 1.30 39000p 1.30 39100p 0.50 39500p 0.50 39600p 1.30 40000p 1.30 40100p 0.50
+ 41000p 0.50 41100p 1.30 41500p 1.30 41600p 0.50 43500p 0.50 43600p 1.30 44000p 1.30
+ 44100p 0.50 45000p 0.50 45100p 1.30 46500p 1.30 46600p 0.50 47500p 0.50 47600p 1.30
+ 48000p 1.30 48100p 0.50 48500p 0.50 48600p 1.30 49500p 1.30 49600p 0.50 50000p 0.50
+ 50100p 1.30 50500p 1.30 50600p 0.50 52000p 0.50 52100p 1.30 52500p 1.30 52600p 0.50
+ 54000p 0.50 54100p 1.30 55000p 1.30 55100p 0.50 56000p 0.50 56100p 1.30 57000p 1.30
+ 57100p 0.50 57500p 0.50 57600p 1.30 58000p 1.30 58100p 0.50 58500p 0.50 58600p 1.30
+ 59000p 1.30 59100p 0.50 59500p 0.50 59600p 1.30 60000p 1.30 60100p 0.50 63500p 0.50
+ 63600p 1.30 66500p 1.30 66600p 0.50 67000p 0.50 67100p 1.30 69500p 1.30 69600p 0.50
+ 70500p 0.50 70600p 1.30 72500p 1.30 72600p 0.50 73000p 0.50 73100p 1.30 73500p 1.30
+ 73600p 0.50 74000p 0.50 74100p 1.30 75500p 1.30 75600p 0.50 77500p 0.50 77600p 1.30
+ 78500p 1.30 78600p 0.50 79000p 0.50 79100p 1.30 80500p 1.30 80600p 0.50 81000p 0.50
+ 81100p 1.30 81500p 1.30 81600p 0.50 82500p 0.50 82600p 1.30 83500p 1.30 83600p 0.50
+ 85000p 0.50 85100p 1.30 85500p 1.30 85600p 0.50 86000p 0.50 86100p 1.30 86500p 1.30
+ 86600p 0.50 87000p 0.50 87100p 1.30 88000p 1.30 88100p 0.50 90500p 0.50 90600p 1.30
+ 91000p 1.30 91100p 0.50 91500p 0.50 91600p 1.30 93500p 1.30 93600p 0.50 95000p 0.50
+ 95100p 1.30 96500p 1.30 96600p 0.50 97000p 0.50 97100p 1.30 98000p 1.30 98100p 0.50
+ 98500p 0.50 98600p 1.30 99500p 1.30 99600p 0.50 100500p 0.50 100600p 1.30 101000p 1.30
+ 101100p 0.50 102000p 0.50 102100p 1.30 102500p 1.30 102600p 0.50 103000p 0.50 103100p 1.30
+ 103500p 1.30 103600p 0.50 104500p 0.50 104600p 1.30 105000p 1.30 105100p 0.50 107000p 0.50
+ 107100p 1.30 107500p 1.30 107600p 0.50 108500p 0.50 108600p 1.30 110000p 1.30 110100p 0.50
+ 111000p 0.50 111100p 1.30 111500p 1.30 111600p 0.50 112000p 0.50 112100p 1.30 113000p 1.30
+ 113100p 0.50 113500p 0.50 113600p 1.30 114000p 1.30 114100p 0.50 115500p 0.50 115600p 1.30
+ 116000p 1.30 116100p 0.50 117500p 0.50 117600p 1.30 118500p 1.30 118600p 0.50 119500p 0.50
+ 119600p 1.30 120500p 1.30 120600p 0.50 121000p 0.50 121100p 1.30 121500p 1.30 121600p 0.50
+ 122000p 0.50 122100p 1.30 122500p 1.30 122600p 0.50 123000p 0.50 123100p 1.30 123500p 1.30
+ 123600p 0.50 127000p 0.50 127100p 1.30 130000p 1.30 130100p 0.50 130500p 0.50 130600p 1.30
+ 133000p 1.30 133100p 0.50 134000p 0.50 134100p 1.30 136000p 1.30 136100p 0.50 136500p 0.50
+ 136600p 1.30 137000p 1.30 137100p 0.50 137500p 0.50 137600p 1.30 139000p 1.30 139100p 0.50
+ 141000p 0.50 141100p 1.30 )
RFP fp fp1 50
RFN fn fn1 50
CBP fp1 chp 100n
CBN fn1 chn 100n
XCH chp chn binp binn channel
CPADP binp 0 200f
CPADN binn 0 200f
RTP binp bct 50
RTN binn bct 50
VCT bct 0 1.25
IB1B vddbb bib1 20u
IB2B vddbb bib2 20u
X1B binp binn bm1p bm1n bib1 vdd1b 0 ctle
XW1BP bm1p 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XW1BN bm1n 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
X2B bm1p bm1n boutp boutn bib2 vdd2b 0 ctle
XSBP 0 boutp 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XSBN 0 boutn 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XW2BP boutp 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XW2BN boutn 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1

.control
set num_threads=1
set noaskquit

* ---- operating point at input CM 1.25 V
op
let ctle_vcm_v = (v(aoutp)+v(aoutn))/2
let ctle1_vcm_v = (v(am1p)+v(am1n))/2
let ctle_vib_v = v(aib1)
let ctle_idd_ma = -i(vdd1a)*1000
let ctle_casc_idd_ma = -(i(vdd1a)+i(vdd2a))*1000
let vo1_0 = v(am1p)-v(am1n)
let vo2_0 = v(aoutp)-v(aoutn)
echo ctle_vcm_v = $&ctle_vcm_v
echo ctle1_vcm_v = $&ctle1_vcm_v
echo ctle_vib_v = $&ctle_vib_v
echo ctle_idd_ma = $&ctle_idd_ma
echo ctle_casc_idd_ma = $&ctle_casc_idd_ma
let cgg = @m.xsap.msky130_fd_pr__nfet_01v8[cgg]*1e15
echo ctle_load_cgg_ff = $&cgg

* ---- output CM at the ends of the input CM range
alter vap dc=1.15
alter van dc=1.15
op
let ctle_vcm_lo_v = (v(am1p)+v(am1n))/2
echo ctle_vcm_lo_v = $&ctle_vcm_lo_v
alter vap dc=1.40
alter van dc=1.40
op
let ctle_vcm_hi_v = (v(am1p)+v(am1n))/2
echo ctle_vcm_hi_v = $&ctle_vcm_hi_v
alter vap dc=1.25
alter van dc=1.25

* ---- AC at input CM 1.25 V
ac dec 100 1e6 20e9
let g1 = db((v(am1p)-v(am1n))/(v(ainp)-v(ainn)))
let g2 = db((v(aoutp)-v(aoutn))/(v(am1p)-v(am1n)))
let gc = db((v(aoutp)-v(aoutn))/(v(ainp)-v(ainn)))
let fr = real(frequency)
let npt = length(fr)
* ctle
let m_dc = -999
let m_500 = -999
let m_1g = -999
meas ac m_dc find g1 at=1e6
meas ac m_500 find g1 at=500e6
meas ac m_1g find g1 at=1e9
let m_pk = vecmax(g1)
let m_fpk = -999
let i = 0
while i < npt
  if g1[i] >= m_pk
    let m_fpk = fr[i]/1e9
    break
  end
  let i = i + 1
end
let m_boost = m_1g - m_dc
if m_dc < -998
  let m_boost = -999
end
if m_1g < -998
  let m_boost = -999
end
echo ctle_dc_db = $&m_dc
echo ctle_500m_db = $&m_500
echo ctle_1g_db = $&m_1g
echo ctle_peak_db = $&m_pk
echo ctle_peak_ghz = $&m_fpk
echo ctle_boost_db = $&m_boost
let a_ctle = 10^(m_dc/20)
* ctle2
let m_dc = -999
let m_500 = -999
let m_1g = -999
meas ac m_dc find g2 at=1e6
meas ac m_500 find g2 at=500e6
meas ac m_1g find g2 at=1e9
let m_pk = vecmax(g2)
let m_fpk = -999
let i = 0
while i < npt
  if g2[i] >= m_pk
    let m_fpk = fr[i]/1e9
    break
  end
  let i = i + 1
end
let m_boost = m_1g - m_dc
if m_dc < -998
  let m_boost = -999
end
if m_1g < -998
  let m_boost = -999
end
echo ctle2_dc_db = $&m_dc
echo ctle2_500m_db = $&m_500
echo ctle2_1g_db = $&m_1g
echo ctle2_peak_db = $&m_pk
echo ctle2_peak_ghz = $&m_fpk
echo ctle2_boost_db = $&m_boost
let a_ctle2 = 10^(m_dc/20)
* ctle_casc
let m_dc = -999
let m_500 = -999
let m_1g = -999
meas ac m_dc find gc at=1e6
meas ac m_500 find gc at=500e6
meas ac m_1g find gc at=1e9
let m_pk = vecmax(gc)
let m_fpk = -999
let i = 0
while i < npt
  if gc[i] >= m_pk
    let m_fpk = fr[i]/1e9
    break
  end
  let i = i + 1
end
let m_boost = m_1g - m_dc
if m_dc < -998
  let m_boost = -999
end
if m_1g < -998
  let m_boost = -999
end
echo ctle_casc_dc_db = $&m_dc
echo ctle_casc_500m_db = $&m_500
echo ctle_casc_1g_db = $&m_1g
echo ctle_casc_peak_db = $&m_pk
echo ctle_casc_peak_ghz = $&m_fpk
echo ctle_casc_boost_db = $&m_boost
let a_ctle_casc = 10^(m_dc/20)
set a1v = "$&a_ctle"
set acv = "$&a_ctle_casc"

* ---- large-signal DC transfer, 700 mVppd differential at the input
alter vap dc=1.425
alter van dc=1.075
op
let vo1_p = v(am1p)-v(am1n)
let vo2_p = v(aoutp)-v(aoutn)
set vo1p = "$&vo1_p"
set vo2p = "$&vo2_p"
alter vap dc=1.075
alter van dc=1.425
op
let vo1_m = v(am1p)-v(am1n)
let vo2_m = v(aoutp)-v(aoutn)
alter vap dc=1.25
alter van dc=1.25
let ctle_compr_db = db(abs($vo1p - vo1_m)/(0.7*$a1v))
let ctle_casc_compr_db = db(abs($vo2p - vo2_m)/(0.7*$acv))
echo ctle_compr_db = $&ctle_compr_db
echo ctle_casc_compr_db = $&ctle_casc_compr_db

* ---- transient: PRBS7 through the channel, eye at stage 2's output
save boutp boutn binp binn
tran 15.625p 145n
let vd = v(boutp)-v(boutn)
let vi = v(binp)-v(binn)
let m_inpp = -0.999
meas tran m_inpp pp vi from=15n to=142n
let ctle_eye_in_mvpp = m_inpp*1000
echo ctle_eye_in_mvpp = $&ctle_eye_in_mvpp
set tplot = $curplot
setplot new
let nb = 284
let skip = 30
* the bits as sent: PRBS7 x^7+x^6+1, seed 1111111, new bit = s6 xor s5, shifted in at s0;
* use = 1 for the bits compared (after the settling bits)
let bit = vector(nb)*0
let use = vector(nb)*0
let s0 = 1
let s1 = 1
let s2 = 1
let s3 = 1
let s4 = 1
let s5 = 1
let s6 = 1
let k = 0
while k < nb
  let nbit = abs(s6 - s5)
  let s6 = s5
  let s5 = s4
  let s4 = s3
  let s3 = s2
  let s2 = s1
  let s1 = s0
  let s0 = nbit
  let bit[k] = nbit
  if k >= skip
    let use[k] = 1
  end
  let k = k + 1
end
let one = bit*use
let zero = (1-bit)*use
* phase j: bit k sampled at 1.75 ns + j/32 UI + k UI
let hs = vector(64)*0
let j = 0
while j < 64
  let ts = vector(nb)*500e-12 + 1.75e-9 + j*500e-12/32
  setscale ts
  let y = interpolate({$tplot}.vd)
  let mn1 = vecmin(y*one + 10*(1-one))
  let mx0 = vecmax(y*zero - 10*(1-zero))
  let hs[j] = mn1 - mx0
  let j = j + 1
end
let ctle_eye_mv = vecmax(hs)*1000
let jb = 0
let j = 0
while j < 64
  if hs[j] >= vecmax(hs)
    let jb = j
  end
  let j = j + 1
end
let lo = jb
while lo > 0
  if hs[lo-1] > 0
    let lo = lo - 1
  else
    break
  end
end
let hi = jb
while hi < 63
  if hs[hi+1] > 0
    let hi = hi + 1
  else
    break
  end
end
let ctle_eye_ui = (hi - lo + 1)/32
if ctle_eye_mv <= 0
  let ctle_eye_ui = 0
end
let ctle_eye_bits = nb - skip
echo ctle_eye_mv = $&ctle_eye_mv
echo ctle_eye_ui = $&ctle_eye_ui
let ctle_eye_best_phase_ui = jb/32
echo ctle_eye_best_phase_ui = $&ctle_eye_best_phase_ui
echo ctle_eye_bits = $&ctle_eye_bits
.endc
.end
