* pi_tb.sp: bench of the phase interpolator pi (xschem/pi.sch), all 64 codes.
* Run from the repository root after `make netlists`:  ngspice -b benches/blocks/pi_tb.sp
* Corner: the four lines marked CORNER (model section, supply, temperature, and vs, the
* code level in .control) are tt / 1.8 V / 27 C here; ss / 1.71 V / 100 C and
* ff / 1.89 V / 0 C are the same deck with those four lines changed.
* Sources: the four 1 GHz clocks are rail-to-rail squares with 50 ps 20-80 % edges
* through 50 ohm, Q lagging I by 250 ps; they start at mid-rail (0.9 V, both pairs
* balanced, so the operating point is the running average of every AC-coupled node)
* and begin toggling within the first 2 ns. P0..P5: DC sources through 1 kohm.
* IB: an ideal 20 uA source from VDD stands in for the rx_bias pmos mirror output.
* Loads: OUT and OUTB each drive a kit inverter of 10/20 um (about 35 to 40 fF of
* gate, the sampler, div4 and demux4 clock inputs) and a 3.7 x 3.7 um kit MIM
* capacitor (about 30 fF, the wire).
* Per code: one 10 ns transient; the phase is the delay of OUT's first rising 0.9 V
* crossing after 7.5 ns from the CKI rising 0.9 V crossing that precedes it by less than
* one period, in degrees of 1 ns. The same delay one period earlier checks settling
* (pi_settle_max_deg). This is a design bench: at 8 ns the AC-coupled nodes are still
* settling from the start (the code-0 delay is about 6 ps short of its settled value at
* 9 ns, benches/pi/run_pi.py's settle_up.txt), so its phases are not the sign-off ones;
* those come from the sign-off bench benches/pi/run_pi.py, after 40 ns of settling and
* with the code stepped live.
* Figures: pi_nonmonotonic_steps (steps <= 0 over the 64 steps, 63 -> 0 included),
* pi_inl_deg (largest distance from the line of slope 5.625 deg/code whose offset
* is the least-squares best fit), pi_dnl_max_deg (largest |step - 5.625|),
* pi_duty_pct (OUT duty of the code farthest from 50 %), pi_tr_max_ps and
* pi_tf_max_ps (OUT 20-80 % edges), pi_idd_ma (largest mean current into the pi's
* VDD pin over the codes; the 20 uA of IB is not included).

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* CORNER: model section above, supply and temperature below
.param vsup=1.8
.temp 27
.include ../../build/xschem/pi.spice

.param tr0=83.3p
VDD vdd 0 'vsup'
VMEAS vdd vddpi 0

* clock sources: vsup-level squares, rising mid-points of CKI at n * 1 ns
VCKI  scki  0 PWL(0 'vsup/2' 0.758n 'vsup/2' 0.8n 0 0.958n 0 1.042n 'vsup' 1.458n 'vsup' 1.542n 0 1.958n 0) r=0.958n
VCKQ  sckq  0 PWL(0 'vsup/2' 1.008n 'vsup/2' 1.05n 0 1.208n 0 1.292n 'vsup' 1.708n 'vsup' 1.792n 0 2.208n 0) r=1.208n
VCKIB sckib 0 PWL(0 'vsup/2' 1.258n 'vsup/2' 1.3n 0 1.458n 0 1.542n 'vsup' 1.958n 'vsup' 2.042n 0 2.458n 0) r=1.458n
VCKQB sckqb 0 PWL(0 'vsup/2' 1.508n 'vsup/2' 1.55n 0 1.708n 0 1.792n 'vsup' 2.208n 'vsup' 2.292n 0 2.708n 0) r=1.708n
RCKI  scki  cki  50
RCKQ  sckq  ckq  50
RCKIB sckib ckib 50
RCKQB sckqb ckqb 50

* code bits, static, through 1 kohm (values set per code in .control)
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0
RB0 b0 p0 1k
RB1 b1 p1 1k
RB2 b2 p2 1k
RB3 b3 p3 1k
RB4 b4 p4 1k
RB5 b5 p5 1k

* bias: ideal 20 uA from VDD, standing in for rx_bias
IIB vdd ib 20u

XPI cki ckib ckq ckqb p0 p1 p2 p3 p4 p5 out outb ib vddpi 0 pi

* next stage stand-ins: a kit inverter (sampler, div4 and demux4 clock gates) and a
* kit MIM capacitor (wire) on each output
XLP1 lo out vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLN1 lo out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XCW1 out 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
XLP2 lob outb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLN2 lob outb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XCW2 outb 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

.control
set num_threads=1
save cki out outb vmeas#branch
let vs = 1.8
* CORNER: vs equals vsup
let ncode = 64
let ph = 0 * vector(64)
let phe = 0 * vector(64)
let duty = 0 * vector(64)
let trv = 0 * vector(64)
let tfv = 0 * vector(64)
let iddv = 0 * vector(64)
let boff = 0 * vector(64)
let nfail = 0
let c = 0
while c < ncode
  let b0 = vs * (c - 2 * floor(c / 2))
  let b1 = vs * (floor(c / 2) - 2 * floor(c / 4))
  let b2 = vs * (floor(c / 4) - 2 * floor(c / 8))
  let b3 = vs * (floor(c / 8) - 2 * floor(c / 16))
  let b4 = vs * (floor(c / 16) - 2 * floor(c / 32))
  let b5 = vs * (floor(c / 32) - 2 * floor(c / 64))
  alter vb0 dc = $&b0
  alter vb1 dc = $&b1
  alter vb2 dc = $&b2
  alter vb3 dc = $&b3
  alter vb4 dc = $&b4
  alter vb5 dc = $&b5
  tran 5p 10n
  let vh = vs / 2
  let v2 = 0.2 * vs
  let v8 = 0.8 * vs
  * each meas result is preset to -1 so that a failed meas shows
  let tck = -1
  let tck0 = -1
  let tout = -1
  let tout0 = -1
  let toutb = -1
  let tfall = -1
  let tnext = -1
  let trise = -1
  let tfal = -1
  let iavg = 0
  * OUT's rising crossings after 6.5 ns and one period later; each is timed against the
  * CKI rising crossing that precedes it by less than one period (the first after OUT - 1 ns)
  meas tran tout0 when v(out)=$&vh rise=1 td=6.5n
  let tw = tout0 + 0.5n
  meas tran tout when v(out)=$&vh rise=1 td=$&tw
  let tw = tout0 - 1n
  meas tran tck0 when v(cki)=$&vh rise=1 td=$&tw
  let tw = tout - 1n
  meas tran tck when v(cki)=$&vh rise=1 td=$&tw
  meas tran toutb when v(outb)=$&vh rise=1 td=$&tout
  meas tran tfall when v(out)=$&vh fall=1 td=$&tout
  let tn = tout + 0.1n
  meas tran tnext when v(out)=$&vh rise=1 td=$&tn
  let tw = tout - 0.2n
  meas tran trise trig v(out) val=$&v2 rise=1 td=$&tw targ v(out) val=$&v8 rise=1 td=$&tw
  let tw = tfall - 0.2n
  meas tran tfal trig v(out) val=$&v8 fall=1 td=$&tw targ v(out) val=$&v2 fall=1 td=$&tw
  let t1 = tck0
  let t2 = tck0 + 2n
  meas tran iavg avg vmeas#branch from=$&t1 to=$&t2
  if tck < 0 or tck0 < 0 or tout < 0 or tout0 < 0 or toutb < 0 or tfall < 0 or tnext < 0 or trise < 0 or tfal < 0 or iavg <= 0
    let nfail = nfail + 1
    echo "pi_tb: a measurement failed at code $&c"
  end
  let pc = (tout - tck) * 360e9
  let pc = pc - 360 * floor(pc / 360)
  let ph[c] = pc
  let pe = (tout0 - tck0) * 360e9
  let pe = pe - 360 * floor(pe / 360)
  let phe[c] = pe
  let bo = (toutb - tout - 0.5n) * 1e12
  let boff[c] = bo
  let dty = 100 * (tfall - tout) / (tnext - tout)
  let duty[c] = dty
  let rc = trise * 1e12
  let trv[c] = rc
  let fc = tfal * 1e12
  let tfv[c] = fc
  let ic = iavg * 1e3
  let iddv[c] = ic
  echo "code $&c phase_deg $&pc outb_offset_ps $&bo duty_pct $&dty tr_ps $&rc tf_ps $&fc idd_ma $&ic"
  destroy all
  let c = c + 1
end

* phase steps, the wrap 63 -> 0 included, each wrapped into (-180, 180]
let step = 0 * vector(64)
let phu = 0 * vector(64)
let nonmono = 0
let setl = 0
let phu[0] = ph[0]
let c = 0
while c < ncode
  let cn = c + 1 - ncode * floor((c + 1) / ncode)
  let p1 = ph[cn]
  let p0 = ph[c]
  let s = p1 - p0
  let s = s - 360 * floor((s + 180) / 360)
  let step[c] = s
  if s <= 0
    let nonmono = nonmono + 1
  end
  if c < ncode - 1
    let pu = phu[c]
    let phu[c + 1] = pu + s
  end
  let p1 = ph[c]
  let p0 = phe[c]
  let e = p1 - p0
  let e = e - 360 * floor((e + 180) / 360)
  if abs(e) > setl
    let setl = abs(e)
  end
  let c = c + 1
end
let err = phu - 5.625 * vector(64)
let err = err - mean(err)
let inl = vecmax(abs(err))
let dnl = vecmax(abs(step - 5.625))
let dev = abs(duty - 50)
let dutyw = 50
let devmax = vecmax(dev)
let c = 0
while c < ncode
  let dv = dev[c]
  if dv >= devmax
    let dutyw = duty[c]
  end
  let c = c + 1
end
let pu = phu[63]
let p1 = step[63]
let p0 = phu[0]
let span = pu + p1 - p0
let boffmax = vecmax(abs(boff))
let trmax = vecmax(trv)
let tfmax = vecmax(tfv)
let iddmax = vecmax(iddv)
let iddmin = vecmin(iddv)
echo "pi_meas_failures = $&nfail"
echo "pi_span_deg = $&span"
echo "pi_settle_max_deg = $&setl"
echo "pi_nonmonotonic_steps = $&nonmono"
echo "pi_inl_deg = $&inl"
echo "pi_dnl_max_deg = $&dnl"
echo "pi_duty_pct = $&dutyw"
echo "pi_tr_max_ps = $&trmax"
echo "pi_tf_max_ps = $&tfmax"
echo "pi_outb_offset_max_ps = $&boffmax"
echo "pi_idd_ma = $&iddmax"
echo "pi_idd_min_ma = $&iddmin"
.endc
.end
