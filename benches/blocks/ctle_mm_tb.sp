* ctle mismatch bench: one fixed-seed mismatch sample of the two stages (circuit A of ctle_tb.sp):
* output offset, output common mode and the differential output's supply rejection.
* Models: the kit's tt_mm section (MC_MM_SWITCH=1), tt 1.8 V 27 C; the sample's seed is the
* .options seed line (seed 1 as written; each other sample changes that number alone).
* Circuit: as circuit A of benches/blocks/ctle_tb.sp: a 100 ohm differential source at 1.25 V, its
* inputs shorted (0 V differential), stage 1 (ctle), about 8 fF of wire, stage 2 (ctle2) into the
* sampler load (five nfet_01v8 W=2 L=0.4 gates and a kit MIM 4.3 x 4.3 um a side); rx_bias (with
* its own mismatch) from a 20 uA bench source into IREF biases both.
* Figures (name = value; exit code 1 when a measure fails):
*   ctle_mm_vos1_mv, ctle_mm_vos2_mv: differential output of stage 1 and of stage 2 at 1.8 V (mV),
*     the offset that reaches the samplers (stage 2) with the inputs shorted.
*   ctle_mm_vcm1_v, ctle_mm_vcm2_v: output CM of stage 1 and stage 2 at 1.8 V;
*   ctle_mm_vcm_min_v, ctle_mm_vcm_max_v: lowest and highest of them over VDD 1.71 to 1.89 V.
*   ctle_mm_dm_dc_rej_db: 20 log10 |d(V(OUTP)-V(OUTN))/dVDD| of stage 2 over 1.71 to 1.89 V.
*   ctle_mm_dm_psrr_1m_db, _10m_db, _100m_db: stage 2's differential output against a 1 V AC
*     ripple on VDDA, the input source quiet.
* Run from benches/blocks (the includes are relative): ngspice -b ctle_mm_tb.sp.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.options seed=1
.param vdd=1.8
.temp 27
.include ../../build/xschem/ctle.spice
.include ../../build/xschem/ctle2.spice
.include ../../build/xschem/rx_bias.spice

*** circuit A of ctle_tb.sp
VDDA vdda 0 {vdd}
VS1A vdda vdd1a 0
VS2A vdda vdd2a 0
VSBA vdda vddba 0
VAP sap 0 dc 1.25 ac 0.5
VAN san 0 dc 1.25 ac -0.5
RAP sap ainp 50
RAN san ainn 50
IREFA 0 airef 20u
XBA airef aib1 aib2 cib al3 al4 al5 al6 al7 al8 al9 vddba 0 rx_bias
XLA3 al3 al3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA4 al4 al4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA5 al5 al5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA6 al6 al6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA7 al7 al7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA8 al8 al8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XLA9 al9 al9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
X1A ainp ainn am1p am1n aib1 vdd1a 0 ctle
XW1AP am1p 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XW1AN am1n 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
X2A am1p am1n aoutp aoutn aib2 vdd2a 0 ctle2
XSAP 0 aoutp 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XSAN 0 aoutn 0 0 sky130_fd_pr__nfet_01v8 L=0.4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=5 m=5
XWAP aoutp 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1
XWAN aoutn 0 sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1 m=1


.control
set num_threads=1
set noaskquit
let bad = 0
op
let ctle_mm_vos1_mv = (v(am1p)-v(am1n))*1000
let ctle_mm_vos2_mv = (v(aoutp)-v(aoutn))*1000
let ctle_mm_vcm1_v = (v(am1p)+v(am1n))/2
let ctle_mm_vcm2_v = (v(aoutp)+v(aoutn))/2
echo ctle_mm_vos1_mv = $&ctle_mm_vos1_mv
echo ctle_mm_vos2_mv = $&ctle_mm_vos2_mv
echo ctle_mm_vcm1_v = $&ctle_mm_vcm1_v
echo ctle_mm_vcm2_v = $&ctle_mm_vcm2_v
dc vdda 1.71 1.89 0.01
let c1 = (v(am1p)+v(am1n))/2
let c2 = (v(aoutp)+v(aoutn))/2
let d2 = v(aoutp)-v(aoutn)
let n = length(c1)
if n < 19
  echo "ctle_mm_tb: the supply sweep stopped early"
  quit 1
end
let ctle_mm_vcm_min_v = vecmin(c1)
let ctle_mm_vcm_max_v = vecmax(c1)
if vecmin(c2) < ctle_mm_vcm_min_v
  let ctle_mm_vcm_min_v = vecmin(c2)
end
if vecmax(c2) > ctle_mm_vcm_max_v
  let ctle_mm_vcm_max_v = vecmax(c2)
end
let ctle_mm_dm_dc_rej_db = db(abs(d2[n-1]-d2[0])/0.18 + 1e-12)
echo ctle_mm_vcm_min_v = $&ctle_mm_vcm_min_v
echo ctle_mm_vcm_max_v = $&ctle_mm_vcm_max_v
echo ctle_mm_dm_dc_rej_db = $&ctle_mm_dm_dc_rej_db
alter @vap[acmag] = 0
alter @van[acmag] = 0
alter @vdda[acmag] = 1
ac dec 20 1e6 1e9
let pdm = db(v(aoutp)-v(aoutn))
let m_x = -999
meas ac m_x find pdm at=1e6
if m_x < -998
  echo "ctle_mm_tb: the supply measure at 1m failed"
  let bad = 1
end
let ctle_mm_dm_psrr_1m_db = m_x
echo ctle_mm_dm_psrr_1m_db = $&ctle_mm_dm_psrr_1m_db
let m_x = -999
meas ac m_x find pdm at=10e6
if m_x < -998
  echo "ctle_mm_tb: the supply measure at 10m failed"
  let bad = 1
end
let ctle_mm_dm_psrr_10m_db = m_x
echo ctle_mm_dm_psrr_10m_db = $&ctle_mm_dm_psrr_10m_db
let m_x = -999
meas ac m_x find pdm at=100e6
if m_x < -998
  echo "ctle_mm_tb: the supply measure at 100m failed"
  let bad = 1
end
let ctle_mm_dm_psrr_100m_db = m_x
echo ctle_mm_dm_psrr_100m_db = $&ctle_mm_dm_psrr_100m_db
if bad = 1
  echo "ctle_mm_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
