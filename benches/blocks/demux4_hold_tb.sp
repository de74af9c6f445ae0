* demux4 hold bench: demux4's dynamic nodes left floating for 100 ns, at one corner.
* Corner lines: ss 1.71 V 100 C (as written: the corner of most leakage); tt: lib tt, vdd=1.8,
* temp 27; ff: lib ff, vdd=1.89, temp 0.
* demux4 alone. CK: 1 GHz rail-to-rail square, CK4: 250 MHz, rising 100 ps after CK rising edges
* 2, 6, 10 ... and falling 100 ps after edges 4, 8, 12 ... (div4 gives 86 to 132 ps over the
* corners); D, the sampler's QP stand-in, holds bit k = k mod 2 from 200 ps after CK rising edge k
* to 200 ps after edge k+1 (alternating bits: a floating node's pass gate sees the other level).
* Each is a PWL through 50 ohm with 50 ps 20-80 % edges, edge k (50 % at the source) at
* 0.5 ns + k ns but for two stops of 100 ns:
*   A: CK held low from its falling edge at 11.0 ns (after edge 10) to edge 11 at 111.5 ns. The
*      shift register's masters sh0_m..sh3_m float, holding the bits of edges 10..7 (sh1_m..sh3_m
*      with the other level at their pass gates; D holds bit 10, as QP does with no CK edge); CK4
*      is high from 10.6 ns to 112.6 ns (after edge 12), so the load masters ld0_m..ld3_m float too,
*      holding bits 6..9 with the other level at their pass gates.
*   B: CK held high from edge 20 (120.5 ns) to 221.0 ns. The shift register's slaves sh0_s..sh3_s
*      float, holding bits 19..16 (inverted) with the other level at their pass gates; CK4 is low,
*      so the load register's static slaves hold the nibble of edge 18 through the stop.
*   In operation a shift-register node floats about 0.51 ns and a load master 2 ns (ck_p and c4_p
*   high or low): the stops are 200 and 50 times those.
* Loads as in demux4_tb.sp: each Q a kit MIM capacitor of about 20 fF, CK4 one of about 25 fF.
* Check: on CK4 rising at edge n, Q0..Q3 take the bits of edges n-4 .. n-1 (Q0 the earliest); each
* Q is read 2 ns after edge n and again 0.2 ns before edge n+4 (after the stop where one lies
* between) and must be a clean level (below 20 % or above 80 % of VDD) equal to its bit: 8 nibbles,
* n = 6 .. 34, 64 reads.
* Figures: float_drift_mv_GROUP_T: the largest move of a group's floating nodes (sh_m, ld_m in stop
* A; sh_s in B) from 0.7 ns after the clock edge that left them floating (11.7 ns; 121.2 ns) to
* T later: 1 ns (twice a shift-register node's float), 2 ns (a load master's) and the whole stop
* (99.5 ns, written 100ns); float_from_mid_mv_GROUP_100ns: the nearest that a group's node comes
* to VDD / 2 at the end of its stop; hold_errors, hold_bits. Each node must be within 20 % of a
* rail at the start of its float, or the bench fails.
* Runs (ngspice, the schematic netlist of build/xschem, demux4 of 96 MOS), ss / tt / ff:
* hold_errors 0 of 64 at each; float_drift_mv_sh_m_1ns 1.19 / 0.20 / 0.32, _100ns 60.6 / 16.4 /
* 24.0; float_drift_mv_ld_m_2ns 3.15 / 0.12 / 0.11, _100ns 72.3 / 5.5 / 5.7;
* float_drift_mv_sh_s_1ns 6.89 / 2.11 / 3.74, _100ns 147.2 / 83.8 / 108.0; float_from_mid_mv at
* least 864 / 918 / 895 (VDD / 2 is 855 / 900 / 945 mV: after 100 ns at ss every node still lies
* at or beyond its rail). A pass gate's shutting leaves its node beyond the rail (at ss up to
* 0.18 V above VDD and 0.10 V below VSS on the shift slaves), from where it leaks back: the drifts
* are measured from there.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../build/xschem/demux4.spice
.param vdd=1.71
.temp 100

Vdd vdd 0 {vdd}
Vddm vdd vddm 0
Vck cks 0 PWL(0 0 0.4583n 0 0.5416n {vdd} 0.9584n {vdd} 1.0416n 0 1.4584n 0 1.5416n {vdd}
+ 1.9584n {vdd} 2.0417n 0 2.4583n 0 2.5417n {vdd} 2.9583n {vdd} 3.0417n 0 3.4583n 0 3.5417n
+ {vdd} 3.9583n {vdd} 4.0416n 0 4.4584n 0 4.5416n {vdd} 4.9584n {vdd} 5.0416n 0 5.4584n 0
+ 5.5416n {vdd} 5.9584n {vdd} 6.0416n 0 6.4584n 0 6.5416n {vdd} 6.9584n {vdd} 7.0416n 0 7.4584n
+ 0 7.5416n {vdd} 7.9584n {vdd} 8.0417n 0 8.4583n 0 8.5417n {vdd} 8.9583n {vdd} 9.0417n 0
+ 9.4583n 0 9.5417n {vdd} 9.9583n {vdd} 10.0417n 0 10.4583n 0 10.5417n {vdd} 10.9583n {vdd}
+ 11.0417n 0 111.4583n 0 111.5417n {vdd} 111.9583n {vdd} 112.0417n 0 112.4583n 0 112.5417n {vdd}
+ 112.9583n {vdd} 113.0417n 0 113.4583n 0 113.5417n {vdd} 113.9583n {vdd} 114.0417n 0 114.4583n
+ 0 114.5417n {vdd} 114.9583n {vdd} 115.0417n 0 115.4583n 0 115.5417n {vdd} 115.9583n {vdd}
+ 116.0417n 0 116.4583n 0 116.5417n {vdd} 116.9583n {vdd} 117.0417n 0 117.4583n 0 117.5417n
+ {vdd} 117.9583n {vdd} 118.0417n 0 118.4583n 0 118.5417n {vdd} 118.9583n {vdd} 119.0417n 0
+ 119.4583n 0 119.5417n {vdd} 119.9583n {vdd} 120.0417n 0 120.4583n 0 120.5417n {vdd} 220.9583n
+ {vdd} 221.0417n 0 221.4583n 0 221.5417n {vdd} 221.9583n {vdd} 222.0417n 0 222.4583n 0
+ 222.5417n {vdd} 222.9583n {vdd} 223.0417n 0 223.4583n 0 223.5417n {vdd} 223.9583n {vdd}
+ 224.0417n 0 224.4583n 0 224.5417n {vdd} 224.9583n {vdd} 225.0417n 0 225.4583n 0 225.5417n
+ {vdd} 225.9583n {vdd} 226.0417n 0 226.4583n 0 226.5417n {vdd} 226.9583n {vdd} 227.0417n 0
+ 227.4583n 0 227.5417n {vdd} 227.9583n {vdd} 228.0417n 0 228.4583n 0 228.5417n {vdd} 228.9583n
+ {vdd} 229.0417n 0 229.4583n 0 229.5417n {vdd} 229.9583n {vdd} 230.0417n 0 230.4583n 0
+ 230.5417n {vdd} 230.9583n {vdd} 231.0417n 0 231.4583n 0 231.5417n {vdd} 231.9583n {vdd}
+ 232.0417n 0 232.4583n 0 232.5417n {vdd} 232.9583n {vdd} 233.0417n 0 233.4583n 0 233.5417n
+ {vdd} 233.9583n {vdd} 234.0417n 0 234.4583n 0 234.5417n {vdd} 234.9583n {vdd} 235.0417n 0
+ 235.4583n 0 235.5417n {vdd} 235.9583n {vdd} 236.0417n 0 236.4583n 0 236.5417n {vdd} 236.9583n
+ {vdd} 237.0417n 0 237.4583n 0 237.5417n {vdd} 237.9583n {vdd} 238.0417n 0 238.4583n 0
+ 238.5417n {vdd} 238.9583n {vdd} 239.0417n 0)
Rck cks ck 50
Vc4 c4s 0 PWL(0 0 2.5583n 0 2.6417n {vdd} 4.5583n {vdd} 4.6416n 0 6.5583n 0 6.6416n {vdd}
+ 8.5583n {vdd} 8.6417n 0 10.5583n 0 10.6417n {vdd} 112.5583n {vdd} 112.6416n 0 114.5583n 0
+ 114.6416n {vdd} 116.5583n {vdd} 116.6416n 0 118.5583n 0 118.6416n {vdd} 120.5583n {vdd}
+ 120.6416n 0 222.5583n 0 222.6416n {vdd} 224.5583n {vdd} 224.6416n 0 226.5583n 0 226.6416n
+ {vdd} 228.5583n {vdd} 228.6416n 0 230.5583n 0 230.6416n {vdd} 232.5583n {vdd} 232.6416n 0
+ 234.5583n 0 234.6416n {vdd} 236.5583n {vdd} 236.6416n 0 238.5583n 0 238.6416n {vdd})
Rc4 c4s ck4 50
Vd ds 0 PWL(0 0 1.6583n 0 1.7416n {vdd} 2.6583n {vdd} 2.7417n 0 3.6583n 0 3.7417n {vdd} 4.6584n
+ {vdd} 4.7416n 0 5.6584n 0 5.7416n {vdd} 6.6584n {vdd} 6.7416n 0 7.6584n 0 7.7416n {vdd}
+ 8.6583n {vdd} 8.7416n 0 9.6583n 0 9.7416n {vdd} 10.6583n {vdd} 10.7416n 0 111.6583n 0
+ 111.7417n {vdd} 112.6583n {vdd} 112.7417n 0 113.6583n 0 113.7417n {vdd} 114.6583n {vdd}
+ 114.7417n 0 115.6583n 0 115.7417n {vdd} 116.6583n {vdd} 116.7417n 0 117.6583n 0 117.7417n
+ {vdd} 118.6583n {vdd} 118.7417n 0 119.6583n 0 119.7417n {vdd} 120.6583n {vdd} 120.7417n 0
+ 221.6583n 0 221.7416n {vdd} 222.6583n {vdd} 222.7416n 0 223.6583n 0 223.7416n {vdd} 224.6583n
+ {vdd} 224.7416n 0 225.6583n 0 225.7416n {vdd} 226.6583n {vdd} 226.7416n 0 227.6583n 0
+ 227.7416n {vdd} 228.6583n {vdd} 228.7416n 0 229.6583n 0 229.7416n {vdd} 230.6583n {vdd}
+ 230.7416n 0 231.6583n 0 231.7416n {vdd} 232.6583n {vdd} 232.7416n 0 233.6583n 0 233.7416n
+ {vdd} 234.6583n {vdd} 234.7416n 0 235.6583n 0 235.7416n {vdd} 236.6583n {vdd} 236.7416n 0
+ 237.6583n 0 237.7416n {vdd} 238.6583n {vdd} 238.7416n 0)
Rd ds d 50

XDMX d ck ck4 q0 q1 q2 q3 vddm 0 demux4
XC4 ck4 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCQ0 q0 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ1 q1 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ2 q2 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
XCQ3 q3 0 sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1

.control
set num_threads=1
tran 5p 239.0000n
let vd = v(vdd)[0]
let lo = 0.2 * vd
let hi = 0.8 * vd
let ok = 1
compose pat values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose tk values 0.5000e-9 1.5000e-9 2.5000e-9 3.5000e-9 4.5000e-9 5.5000e-9 6.5000e-9 7.5000e-9 8.5000e-9 9.5000e-9 10.5000e-9 111.5000e-9 112.5000e-9 113.5000e-9 114.5000e-9 115.5000e-9 116.5000e-9 117.5000e-9 118.5000e-9 119.5000e-9 120.5000e-9 221.5000e-9 222.5000e-9 223.5000e-9 224.5000e-9 225.5000e-9 226.5000e-9 227.5000e-9 228.5000e-9 229.5000e-9 230.5000e-9 231.5000e-9 232.5000e-9 233.5000e-9 234.5000e-9 235.5000e-9 236.5000e-9 237.5000e-9 238.5000e-9
compose loads values 6 10 14 18 22 26 30 34
let nerr = 0
let nchk = 0
let j = 0
while j < length(loads)
  let n = loads[$&j]
  let r = 0
  while r < 2
    if r = 0
      let ts = tk[$&n] + 2n
    else
      let n4 = n + 4
      let ts = tk[$&n4] - 0.2n
    end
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
        echo "mismatch: load at edge $&n read $&r bit $&i (edge $&b) expected $&e read $&qv V"
      end
      let nchk = nchk + 1
      let i = i + 1
    end
    let r = r + 1
  end
  let j = j + 1
end
* sh_m: from 11.7000 ns, 1 ns and 99.5 ns later
let ds_sh_m = 0
let dl_sh_m = 0
let mid_sh_m = 10000
foreach node sh0_m sh1_m sh2_m sh3_m
  let v0 = -1
  let v1 = -1
  let v2 = -1
  meas tran v0 find v(xdmx.$node) at=11.7000n
  meas tran v1 find v(xdmx.$node) at=12.7000n
  meas tran v2 find v(xdmx.$node) at=111.2000n
  if v0 < -0.5 or v1 < -0.5 or v2 < -0.5
    let ok = 0
  end
  if v0 > 0.8 * vd or v0 < 0.2 * vd
    let x = 0
  else
    let ok = 0
    echo "$node not at a rail at the start of its float: $&v0 V"
  end
  let a = abs(v1 - v0) / 1m
  let b = abs(v2 - v0) / 1m
  if a > ds_sh_m
    let ds_sh_m = a
  end
  if b > dl_sh_m
    let dl_sh_m = b
  end
  let c = abs(v2 - vd / 2) / 1m
  if c < mid_sh_m
    let mid_sh_m = c
  end
end
echo "float_drift_mv_sh_m_1ns = $&ds_sh_m"
echo "float_drift_mv_sh_m_100ns = $&dl_sh_m"
echo "float_from_mid_mv_sh_m_100ns = $&mid_sh_m"
* ld_m: from 11.7000 ns, 2 ns and 99.5 ns later
let ds_ld_m = 0
let dl_ld_m = 0
let mid_ld_m = 10000
foreach node ld0_m ld1_m ld2_m ld3_m
  let v0 = -1
  let v1 = -1
  let v2 = -1
  meas tran v0 find v(xdmx.$node) at=11.7000n
  meas tran v1 find v(xdmx.$node) at=13.7000n
  meas tran v2 find v(xdmx.$node) at=111.2000n
  if v0 < -0.5 or v1 < -0.5 or v2 < -0.5
    let ok = 0
  end
  if v0 > 0.8 * vd or v0 < 0.2 * vd
    let x = 0
  else
    let ok = 0
    echo "$node not at a rail at the start of its float: $&v0 V"
  end
  let a = abs(v1 - v0) / 1m
  let b = abs(v2 - v0) / 1m
  if a > ds_ld_m
    let ds_ld_m = a
  end
  if b > dl_ld_m
    let dl_ld_m = b
  end
  let c = abs(v2 - vd / 2) / 1m
  if c < mid_ld_m
    let mid_ld_m = c
  end
end
echo "float_drift_mv_ld_m_2ns = $&ds_ld_m"
echo "float_drift_mv_ld_m_100ns = $&dl_ld_m"
echo "float_from_mid_mv_ld_m_100ns = $&mid_ld_m"
* sh_s: from 121.2000 ns, 1 ns and 99.5 ns later
let ds_sh_s = 0
let dl_sh_s = 0
let mid_sh_s = 10000
foreach node sh0_s sh1_s sh2_s sh3_s
  let v0 = -1
  let v1 = -1
  let v2 = -1
  meas tran v0 find v(xdmx.$node) at=121.2000n
  meas tran v1 find v(xdmx.$node) at=122.2000n
  meas tran v2 find v(xdmx.$node) at=220.7000n
  if v0 < -0.5 or v1 < -0.5 or v2 < -0.5
    let ok = 0
  end
  if v0 > 0.8 * vd or v0 < 0.2 * vd
    let x = 0
  else
    let ok = 0
    echo "$node not at a rail at the start of its float: $&v0 V"
  end
  let a = abs(v1 - v0) / 1m
  let b = abs(v2 - v0) / 1m
  if a > ds_sh_s
    let ds_sh_s = a
  end
  if b > dl_sh_s
    let dl_sh_s = b
  end
  let c = abs(v2 - vd / 2) / 1m
  if c < mid_sh_s
    let mid_sh_s = c
  end
end
echo "float_drift_mv_sh_s_1ns = $&ds_sh_s"
echo "float_drift_mv_sh_s_100ns = $&dl_sh_s"
echo "float_from_mid_mv_sh_s_100ns = $&mid_sh_s"

echo "hold_errors = $&nerr"
echo "hold_bits = $&nchk"
echo "hold_measures_ok = $&ok"
if ok = 0
  echo "demux4_hold_tb: a measurement failed"
  quit 1
end
if nerr > 0
  quit 1
end
quit 0
.endc
.end
