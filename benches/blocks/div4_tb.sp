* div4 bench: divide-by-four with active-low reset, at one corner.
* Corner lines: tt 1.8 V 27 C (as written); ss: lib ss, vdd=1.71, temp 100; ff: lib ff, vdd=1.89, temp 0.
* CK: 1 GHz rail-to-rail square, 50 ps 20-80 % edges, through 50 ohm (the interpolator's CMOS
* buffer stands behind it in the slice). CK rises (50 % at the source) at 0.5 ns + k ns.
* Three divs on the same CK, each taking its own RSTB on CK (CKR = CK): XA and XB with SYNC = 1,
* as D0 (RSTB asynchronous, synchronised first): XA has RSTB released while CK is high
* (10.75 ns), XB while CK is low (11.25 ns); both take the release into the synchroniser's first
* flip-flop s1 on the CK rising edge at 11.5 ns, into s2 at 12.5 ns, into the retiming flip-flop
* rt1 at 13.5 ns, pass it on at CK falling (14.0 ns, rt2) and must first raise CK4 on the CK
* rising edge at 14.5 ns (edge 4 after the release). XC with SYNC = 0, as the other four
* dividers (RSTB already synchronous: rt1 takes it at once), released at 10.75 ns: rt1 at
* 11.5 ns, rt2 at 12.0 ns, its first CK4 rise on edge 2 (12.5 ns). The five dividers'
* alignment in the slice is div4_align.py's.
* Load on each CK4: a demux4 (its CK4 input, the real next stage) plus a kit MIM capacitor of
* about 23 fF standing in for the logic's register clock pin and the wire (about 30 fF in all).
* Figures: div4_clk_q_ps (CK 50 % at the pin to CK4 50 %, rising, steady state; worst of XA, XB),
* div4_duty_pct (CK4 high time over its period), div4_first_edge (which CK rising edge after
* release gave XA's and XB's first CK4 rise: 4 = the fourth; -1 when they differ),
* div4_first_edge_nosync (XC's: 2), div4_period_ns, div4_reset_max_mv (CK4 while held in reset,
* all three), div4_idd_ua (mean current from VDD of XA alone, with its CK4 and RSTBO loads),
* div4_idd_nosync_ua (XC's, with its CK4 load).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/xschem/div4.spice
.include ../../build/xschem/demux4.spice
.param vdd=1.8
.temp 27

Vdd vdd 0 {vdd}
Vdda vdd vdda 0
Vddb vdd vddb 0
Vddc vdd vddc 0
Vddl vdd vddl 0

* clock: 0-100 % edge 83 ps = 50 ps 20-80 %
Vck cks 0 PULSE(0 {vdd} 0.4583n 83.3p 83.3p 0.4167n 1n)
Rck cks ck 50
* resets, 50 ps 20-80 % edges, through 50 ohm
Vra rsas 0 PWL(0 0 10.708n 0 10.792n {vdd})
Rra rsas rstba 50
Vrb rsbs 0 PWL(0 0 11.208n 0 11.292n {vdd})
Rrb rsbs rstbb 50
Vrc rscs 0 PWL(0 0 10.708n 0 10.792n {vdd})
Rrc rscs rstbc 50

XA ck ck rstba vdd ck4a roa vdda 0 div4
XB ck ck rstbb vdd ck4b rob vddb 0 div4
XC ck ck rstbc 0 ck4c roc vddc 0 div4

* next stage: demux4 (CK4 input, CK input) and logic + wire stand-in
XLA 0 ck ck4a qa0 qa1 qa2 qa3 vddl 0 demux4
XLB 0 ck ck4b qb0 qb1 qb2 qb3 vddl 0 demux4
XCA ck4a 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCB ck4b 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XLC 0 ck ck4c qc0 qc1 qc2 qc3 vddl 0 demux4
XCC ck4c 0 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
* XA stands where D0 stands: its RSTBO carries the retimed reset along the bank to four
* dividers (about 24 fF of wire and 4 x 8 fF of RSTB pins): a kit MIM capacitor of about 56 fF.
XRA roa 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1

.control
set num_threads=1
tran 5p 30n
let half = 0.5 * v(vdd)[0]
let ok = 1

* --- reset: CK4 must stay low while RSTB is low (after the first 2 ns of start-up)
let rmax = -1
meas tran rmax max v(ck4a) from=2n to=10.7n
if rmax < 0
  let ok = 0
end
let rmaxb = -1
meas tran rmaxb max v(ck4b) from=2n to=11.2n
if rmaxb < 0
  let ok = 0
end
if rmaxb > rmax
  let rmax = rmaxb
end
let rmaxc = -1
meas tran rmaxc max v(ck4c) from=2n to=10.7n
if rmaxc < 0
  let ok = 0
end
if rmaxc > rmax
  let rmax = rmaxc
end

* --- XA: release while CK high
let trel = -1
meas tran trel when v(rstba)=$&half rise=1
let tck1 = -1
meas tran tck1 when v(ck)=$&half rise=1 from=$&trel
let t41 = -1
meas tran t41 when v(ck4a)=$&half rise=1 from=$&trel
if t41 < 0 or tck1 < 0 or trel < 0
  let ok = 0
end
let firsta = floor((t41 - tck1) / 1n) + 1
* steady state: third CK4 rise after release, and the CK rising edge just before it
let t43 = -1
meas tran t43 when v(ck4a)=$&half rise=3 from=$&trel
let tfrom = t43 - 0.999n
let tckp = -1
meas tran tckp when v(ck)=$&half rise=1 from=$&tfrom
let t4f = -1
meas tran t4f when v(ck4a)=$&half fall=1 from=$&t43
let t44 = -1
meas tran t44 when v(ck4a)=$&half rise=4 from=$&trel
if t43 < 0 or tckp < 0 or t4f < 0 or t44 < 0
  let ok = 0
end
let clkqa = (t43 - tckp) / 1p
let dutya = 100 * (t4f - t43) / (t44 - t43)
let pera = (t44 - t43) / 1n
* supply current of XA over three CK4 periods
let idda = -1
meas tran idda avg i(Vdda) from=16n to=28n

* --- XB: release while CK low
let trelb = -1
meas tran trelb when v(rstbb)=$&half rise=1
let tck1b = -1
meas tran tck1b when v(ck)=$&half rise=1 from=$&trelb
let t41b = -1
meas tran t41b when v(ck4b)=$&half rise=1 from=$&trelb
let t43b = -1
meas tran t43b when v(ck4b)=$&half rise=3 from=$&trelb
let tfromb = t43b - 0.999n
let tckpb = -1
meas tran tckpb when v(ck)=$&half rise=1 from=$&tfromb
let t4fb = -1
meas tran t4fb when v(ck4b)=$&half fall=1 from=$&t43b
let t44b = -1
meas tran t44b when v(ck4b)=$&half rise=4 from=$&trelb
if trelb < 0 or tck1b < 0 or t41b < 0 or t43b < 0 or tckpb < 0 or t4fb < 0 or t44b < 0
  let ok = 0
end
let firstb = floor((t41b - tck1b) / 1n) + 1
let clkqb = (t43b - tckpb) / 1p
let dutyb = 100 * (t4fb - t43b) / (t44b - t43b)

* --- XC: SYNC = 0, release while CK high
let trelc = -1
meas tran trelc when v(rstbc)=$&half rise=1
let tck1c = -1
meas tran tck1c when v(ck)=$&half rise=1 from=$&trelc
let t41c = -1
meas tran t41c when v(ck4c)=$&half rise=1 from=$&trelc
if trelc < 0 or tck1c < 0 or t41c < 0
  let ok = 0
end
let firstc = floor((t41c - tck1c) / 1n) + 1
let iddc = -1
meas tran iddc avg i(Vddc) from=16n to=28n
if iddc < 0
  let ok = 0
end
let iuc = iddc / 1u

* worst figures of the two
let clkq = clkqa
if clkqb > clkqa
  let clkq = clkqb
end
let duty = dutya
if abs(dutyb - 50) > abs(dutya - 50)
  let duty = dutyb
end
* first edge: the same for both, else -1
let first = firsta
if firstb <> firsta
  let first = -1
end
let rmv = rmax / 1m
let iua = idda / 1u
if idda < 0
  let ok = 0
end

echo "div4_clk_q_ps = $&clkq"
echo "div4_clk_q_ps_ck_high_release = $&clkqa"
echo "div4_clk_q_ps_ck_low_release = $&clkqb"
echo "div4_duty_pct = $&duty"
echo "div4_first_edge = $&first"
echo "div4_first_edge_ck_high_release = $&firsta"
echo "div4_first_edge_ck_low_release = $&firstb"
echo "div4_first_edge_nosync = $&firstc"
echo "div4_period_ns = $&pera"
echo "div4_reset_max_mv = $&rmv"
echo "div4_idd_ua = $&iua"
echo "div4_idd_nosync_ua = $&iuc"
echo "div4_measures_ok = $&ok"
if ok = 0
  echo "div4_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
