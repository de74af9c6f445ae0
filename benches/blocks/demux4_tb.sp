* demux4 bench: div4 + demux4 together, at one corner.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, temp 100; ff: lib ff, vdd=1.89, temp 0.
* CK: 1 GHz rail-to-rail square, 50 ps 20-80 % edges, through 50 ohm (the interpolator's CMOS
* buffer stands behind it in the slice); CK rising edge k (50 % at the source) at 0.5 ns + k ns.
* RSTB (div4) released at 6.75 ns through 50 ohm; div4's CKR is CK here and SYNC low (no
* synchroniser, as in D1, E0, E1 and the monitor), so its rt1 takes the release on edge 7
* (7.5 ns), its rt2 on CK falling at 8 ns, and CK4 first rises on edge 8 (8.5 ns), then on
* every fourth edge after it (8, 12, 16 ...). RSTBO (ro) drives a 2 fF stub.
* D: the sampler's QP stand-in, a PWL through 50 ohm with 50 ps 20-80 % edges, holding bit k
* (vector pat below, PRBS7 x^7 + x^6 + 1 from seed 1011010) from 200 ps after CK rising edge k
* to 200 ps after edge k+1.
* Check: on CK4 rising at edge n the demux loads the bits of edges n-4 .. n-1 into Q0 .. Q3
* (Q0 the earliest). Each Q is read 2 ns after the CK4 edge (mid 250 MHz cycle) and must be a
* clean level (below 20 % or above 80 % of VDD) equal to its bit; 18 nibbles, n = 8 .. 76.
* Loads: each Q drives a kit MIM capacitor of about 20 fF (logic input register and wire); CK4
* drives the demux4 and a kit MIM capacitor of about 25 fF (logic clock pin and wire).
* Figures: demux_errors, demux_nibbles, ck_cin_ff (charge drawn on CK by div4 + demux4 over a CK
* rising edge / VDD, mean of four edges; ck_cin_div4_ff and ck_cin_demux4_ff split it),
* div4_idd_ua and demux4_idd_ua (mean supply currents, 8 CK4 periods).
* Run at tt (ngspice, the schematic netlists of build/xschem): demux_errors 0 of 18 nibbles;
* ck_cin_ff 22.2 (div4 19.0, its CK and CKR together, with its synchroniser and SYNC low;
* demux4 3.2); div4_idd_ua 78.0 (71.6 before the synchroniser); demux4_idd_ua 118.9 (94.3 before
* demux4's shift-register clock got its delay chain, which left ck_cin_ff as it was); these
* figures from one run with both changes; CK4 first
* rising 106 ps after edge 8 (a meas added to a copy of the deck, before the synchroniser, whose
* SYNC low leaves that path as it was). Before div4's reset retiming (ports CK RSTB CK4, same
* bench): 13.6 (10.4; 3.2), 63.3 and 92.7, CK4 first on edge 7.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/div4.spice
.include ../../build/xschem/demux4.spice
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vddd vdd vddd 0
Vddm vdd vddm 0

Vck cks 0 PULSE(0 {vdd} 0.4583n 83.3p 83.3p 0.4167n 1n)
Rck cks ck 50
* ammeters on CK into each block
Vickd ck ckd 0
Vickm ck ckm 0
Vr rss 0 PWL(0 0 6.7083n 0 6.7917n {vdd})
Rr rss rstb 50
Vd ds 0 PWL(0 0 0.6583n 0 0.7417n {vdd} 2.6583n {vdd} 2.7416n 0 3.6583n 0 3.7416n {vdd}
+ 7.6584n {vdd} 7.7417n 0 8.6583n 0 8.7416n {vdd} 10.6583n {vdd} 10.7416n 0 13.6583n 0
+ 13.7416n {vdd} 15.6583n {vdd} 15.7416n 0 16.6583n 0 16.7416n {vdd} 17.6583n {vdd}
+ 17.7416n 0 19.6583n 0 19.7416n {vdd} 20.6583n {vdd} 20.7416n 0 21.6583n 0 21.7416n {vdd}
+ 24.6583n {vdd} 24.7416n 0 25.6583n 0 25.7416n {vdd} 28.6583n {vdd} 28.7416n 0 30.6583n 0
+ 30.7416n {vdd} 32.6584n {vdd} 32.7417n 0 34.6584n 0 34.7417n {vdd} 35.6584n {vdd}
+ 35.7417n 0 36.6584n 0 36.7417n {vdd} 37.6584n {vdd} 37.7417n 0 38.6584n 0 38.7417n {vdd}
+ 39.6584n {vdd} 39.7417n 0 40.6584n 0 40.7417n {vdd} 47.6584n {vdd} 47.7417n 0 53.6584n 0
+ 53.7417n {vdd} 54.6584n {vdd} 54.7417n 0 59.6584n 0 59.7417n {vdd} 61.6584n {vdd}
+ 61.7417n 0 65.6583n 0 65.7416n {vdd} 66.6583n {vdd} 66.7416n 0 67.6583n 0 67.7416n {vdd}
+ 68.6583n {vdd} 68.7416n 0 71.6583n 0 71.7416n {vdd} 75.6583n {vdd} 75.7416n 0 77.6583n 0
+ 77.7416n {vdd} 78.6583n {vdd} 78.7416n 0)
Rd ds d 50

XDIV ckd ckd rstb 0 ck4 ro vddd 0 div4
C_WL_RO ro 0 2f
XDMX d ckm ck4 q0 q1 q2 q3 vddm 0 demux4

XC4 ck4 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCQ0 q0 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ1 q1 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ2 q2 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ3 q3 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1

.control
set num_threads=1
tran 5p 79n
let vd = v(vdd)[0]
let lo = 0.2 * vd
let hi = 0.8 * vd
let ok = 1
compose pat values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0
let k1 = 8
let nnib = 18
let nerr = 0
let nchk = 0
let j = 0
while j < nnib
  let n = k1 + 4 * j
  let ts = 0.5n + n * 1n + 2n
  let i = 0
  while i < 4
    let b = n - 4 + i
    let e = pat[$&b]
    let qv = -1
    if i = 0
      meas tran qv find v(q0) at=$&ts
    end
    if i = 1
      meas tran qv find v(q1) at=$&ts
    end
    if i = 2
      meas tran qv find v(q2) at=$&ts
    end
    if i = 3
      meas tran qv find v(q3) at=$&ts
    end
    let got = -1
    if qv > hi
      let got = 1
    end
    if qv < lo and qv > -0.5
      let got = 0
    end
    if qv < -0.5
      let ok = 0
    end
    if got <> e
      let nerr = nerr + 1
      echo "mismatch: nibble $&j bit $&i (edge $&b) expected $&e read $&qv V"
    end
    let i = i + 1
  end
  let nchk = nchk + 1
  let j = j + 1
end

* input capacitance on CK: charge into CK over four rising edges (40 .. 43), / VDD
let qsd = 0
let qsm = 0
let m = 40
while m < 44
  let ta = 0.4583n + m * 1n - 20p
  let tb = ta + 0.45n
  let qe = -1
  meas tran qe integ i(Vickd) from=$&ta to=$&tb
  if qe < 0
    let ok = 0
  end
  let qsd = qsd + qe
  let qe = -1
  meas tran qe integ i(Vickm) from=$&ta to=$&tb
  if qe < 0
    let ok = 0
  end
  let qsm = qsm + qe
  let m = m + 1
end
let cind = qsd / 4 / vd / 1f
let cinm = qsm / 4 / vd / 1f
let cin = cind + cinm

let id = -1
meas tran id avg i(Vddd) from=39.5n to=71.5n
let im = -1
meas tran im avg i(Vddm) from=39.5n to=71.5n
if id < 0 or im < 0
  let ok = 0
end
let idu = id / 1u
let imu = im / 1u

echo "demux_errors = $&nerr"
echo "demux_nibbles = $&nchk"
echo "ck_cin_ff = $&cin"
echo "ck_cin_div4_ff = $&cind"
echo "ck_cin_demux4_ff = $&cinm"
echo "div4_idd_ua = $&idu"
echo "demux4_idd_ua = $&imu"
echo "demux_measures_ok = $&ok"
if ok = 0
  echo "demux4_tb: a measurement failed"
  quit 1
end
if nerr > 0
  quit 1
end
quit 0
.endc
.end
