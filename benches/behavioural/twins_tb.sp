* twins_tb: the receiver lane closed on the behavioural twins (bench models, not IP),
* from a 2 Gb/s pattern source to the five samplers' nibbles. Prints twins_errors = N.
*
* Source: PRBS7 (x^7 + x^6 + 1, seed 1111111, first bit the seed's oldest), 320 bits at
*   2 Gb/s from 2.0 ns, 50 ohm a side, 1.6 Vppd open circuit (800 mVppd into the
*   matched 100 ohm), 60 ps 20-80 % edges (100 ps linear ramps), common mode 1.25 V and
*   DC-coupled (no channel and no coupling capacitors: this bench checks the twins'
*   logic and timing, not equalisation).
* Clocks: CKI/CKIB/CKQ/CKQB 1 GHz rail-to-rail, 50 ps 20-80 % edges, each through
*   50 ohm, Q 250 ps after I; CKI's first rising crossing at 1.0 ns.
* IREF: an ideal 20 uA source from VDD into rx_bias (the slice's reference input).
* Codes: data and monitor PI 7, edge PI 23 (90 degrees later), all offset
*   DACs at no shift (sa_dac5 16, sa_dac7 64). RSTB rises at 5 ns.
* Dividers: wired as in rx_slice.spice (CK, CKR): D0 (CKD, CKDB) takes RSTB and passes
*   its RSTBO on as R1 to the other four, D1 (CKDB, CKE), E0 (CKE, CKE), E1 (CKEB, CKE),
*   monitor (CKM, CKM); the other four RSTBO unused.
* Loads: each PI output 70 fF (sampler, div4 and demux4 gates plus wire), each sampler
*   output 10 fF, each CK4 and nibble bit 20 fF, R1 20 fF.
* Check: the source's open-circuit differential voltage is read at each bit's centre
*   (the bits sent); each sampler's nibbles, read 300 ps after its CK4 rising edges,
*   are unrolled into its decision stream (Q0 first). D0, D1 and the monitor must equal
*   the bits sent at the best of six latencies; an edge sample must equal one of the
*   two bits around the boundary that D0's latency points to. Each stream's delay from
*   its matched bit's centre (data) or boundary (edges) at the source to its sampling
*   edge must lie within 100 ps of D0's. twins_errors counts the wrong decisions, plus
*   every decision of a stream whose delay is off; the first two nibbles after reset
*   are dropped. No CK4 edge: the check cannot run, prints 100000 and exits 1.
* The data PI code puts its sampling edge about 10 ps after the bit centre as delayed
*   through the chain (the twins' crossings arrive about 6 ps after the source's).
* Run: ngspice -b benches/behavioural/twins_tb.sp (from any folder); VDD is vsup.
.param vsup=1.8
.include ctle.spice
.include rx_pad.spice
.include rx_term.spice
.include rx_bias.spice
.include pi.spice
.include sa.spice
.include sa_dac5.spice
.include sa_dac7.spice
.include div4.spice
.include demux4.spice

Vdd vdd 0 {vsup}
* far end
Vfp fps 0 PWL(
+ 0n 1.65 5.45n 1.65 5.55n 0.85 8.45n 0.85 8.55n 1.65 8.95n 1.65 9.05n 0.85 11.45n 0.85
+ 11.55n 1.65 12.45n 1.65 12.55n 0.85 14.45n 0.85 14.55n 1.65 14.95n 1.65 15.05n 0.85
+ 15.45n 0.85 15.55n 1.65 15.95n 1.65 16.05n 0.85 17.45n 0.85 17.55n 1.65 19.45n 1.65
+ 19.55n 0.85 20.45n 0.85 20.55n 1.65 20.95n 1.65 21.05n 0.85 22.45n 0.85 22.55n 1.65
+ 22.95n 1.65 23.05n 0.85 23.45n 0.85 23.55n 1.65 24.45n 1.65 24.55n 0.85 25.45n 0.85
+ 25.55n 1.65 26.95n 1.65 27.05n 0.85 27.45n 0.85 27.55n 1.65 27.95n 1.65 28.05n 0.85
+ 28.45n 0.85 28.55n 1.65 28.95n 1.65 29.05n 0.85 29.95n 0.85 30.05n 1.65 32.45n 1.65
+ 32.55n 0.85 32.95n 0.85 33.05n 1.65 33.45n 1.65 33.55n 0.85 35.45n 0.85 35.55n 1.65
+ 36.95n 1.65 37.05n 0.85 38.45n 0.85 38.55n 1.65 38.95n 1.65 39.05n 0.85 39.95n 0.85
+ 40.05n 1.65 40.45n 1.65 40.55n 0.85 41.45n 0.85 41.55n 1.65 42.45n 1.65 42.55n 0.85
+ 42.95n 0.85 43.05n 1.65 43.95n 1.65 44.05n 0.85 44.45n 0.85 44.55n 1.65 44.95n 1.65
+ 45.05n 0.85 45.45n 0.85 45.55n 1.65 46.45n 1.65 46.55n 0.85 46.95n 0.85 47.05n 1.65
+ 48.95n 1.65 49.05n 0.85 49.45n 0.85 49.55n 1.65 50.45n 1.65 50.55n 0.85 51.95n 0.85
+ 52.05n 1.65 52.95n 1.65 53.05n 0.85 53.45n 0.85 53.55n 1.65 53.95n 1.65 54.05n 0.85
+ 54.95n 0.85 55.05n 1.65 55.45n 1.65 55.55n 0.85 55.95n 0.85 56.05n 1.65 57.45n 1.65
+ 57.55n 0.85 57.95n 0.85 58.05n 1.65 59.45n 1.65 59.55n 0.85 60.45n 0.85 60.55n 1.65
+ 61.45n 1.65 61.55n 0.85 62.45n 0.85 62.55n 1.65 62.95n 1.65 63.05n 0.85 63.45n 0.85
+ 63.55n 1.65 63.95n 1.65 64.05n 0.85 64.45n 0.85 64.55n 1.65 64.95n 1.65 65.05n 0.85
+ 65.45n 0.85 65.55n 1.65 68.95n 1.65 69.05n 0.85 71.95n 0.85 72.05n 1.65 72.45n 1.65
+ 72.55n 0.85 74.95n 0.85 75.05n 1.65 75.95n 1.65 76.05n 0.85 77.95n 0.85 78.05n 1.65
+ 78.45n 1.65 78.55n 0.85 78.95n 0.85 79.05n 1.65 79.45n 1.65 79.55n 0.85 80.95n 0.85
+ 81.05n 1.65 82.95n 1.65 83.05n 0.85 83.95n 0.85 84.05n 1.65 84.45n 1.65 84.55n 0.85
+ 85.95n 0.85 86.05n 1.65 86.45n 1.65 86.55n 0.85 86.95n 0.85 87.05n 1.65 87.95n 1.65
+ 88.05n 0.85 88.95n 0.85 89.05n 1.65 90.45n 1.65 90.55n 0.85 90.95n 0.85 91.05n 1.65
+ 91.45n 1.65 91.55n 0.85 91.95n 0.85 92.05n 1.65 92.45n 1.65 92.55n 0.85 93.45n 0.85
+ 93.55n 1.65 95.95n 1.65 96.05n 0.85 96.45n 0.85 96.55n 1.65 96.95n 1.65 97.05n 0.85
+ 98.95n 0.85 99.05n 1.65 100.5n 1.65 100.6n 0.85 102n 0.85 102.1n 1.65 102.5n 1.65 102.6n 0.85
+ 103.5n 0.85 103.6n 1.65 104n 1.65 104.1n 0.85 105n 0.85 105.1n 1.65 106n 1.65 106.1n 0.85
+ 106.5n 0.85 106.6n 1.65 107.5n 1.65 107.6n 0.85 108n 0.85 108.1n 1.65 108.5n 1.65 108.6n 0.85
+ 109n 0.85 109.1n 1.65 110n 1.65 110.1n 0.85 110.5n 0.85 110.6n 1.65 112.5n 1.65 112.6n 0.85
+ 113n 0.85 113.1n 1.65 114n 1.65 114.1n 0.85 115.5n 0.85 115.6n 1.65 116.5n 1.65 116.6n 0.85
+ 117n 0.85 117.1n 1.65 117.5n 1.65 117.6n 0.85 118.5n 0.85 118.6n 1.65 119n 1.65 119.1n 0.85
+ 119.5n 0.85 119.6n 1.65 121n 1.65 121.1n 0.85 121.4n 0.85 121.5n 1.65 123n 1.65 123.1n 0.85
+ 123.9n 0.85 124n 1.65 124.9n 1.65 125n 0.85 125.9n 0.85 126n 1.65 126.5n 1.65 126.6n 0.85
+ 127n 0.85 127.1n 1.65 127.4n 1.65 127.5n 0.85 128n 0.85 128.1n 1.65 128.4n 1.65 128.5n 0.85
+ 128.9n 0.85 129.1n 1.65 132.4n 1.65 132.6n 0.85 135.4n 0.85 135.5n 1.65 135.9n 1.65
+ 136.1n 0.85 138.4n 0.85 138.6n 1.65 139.4n 1.65 139.6n 0.85 141.4n 0.85 141.5n 1.65
+ 141.9n 1.65 142.1n 0.85 142.5n 0.85 142.6n 1.65 142.9n 1.65 143.1n 0.85 144.4n 0.85
+ 144.6n 1.65 146.4n 1.65 146.6n 0.85 147.4n 0.85 147.5n 1.65 147.9n 1.65 148.1n 0.85
+ 149.5n 0.85 149.6n 1.65 149.9n 1.65 150n 0.85 150.4n 0.85 150.6n 1.65 151.4n 1.65 151.6n 0.85
+ 152.4n 0.85 152.6n 1.65 153.9n 1.65 154.1n 0.85 154.5n 0.85 154.6n 1.65 154.9n 1.65
+ 155.1n 0.85 155.5n 0.85 155.6n 1.65 155.9n 1.65 156.1n 0.85 156.9n 0.85 157n 1.65 159.4n 1.65
+ 159.5n 0.85 159.9n 0.85 160.1n 1.65 160.5n 1.65 160.6n 0.85)
Vfn fns 0 PWL(
+ 0n 0.85 5.45n 0.85 5.55n 1.65 8.45n 1.65 8.55n 0.85 8.95n 0.85 9.05n 1.65 11.45n 1.65
+ 11.55n 0.85 12.45n 0.85 12.55n 1.65 14.45n 1.65 14.55n 0.85 14.95n 0.85 15.05n 1.65
+ 15.45n 1.65 15.55n 0.85 15.95n 0.85 16.05n 1.65 17.45n 1.65 17.55n 0.85 19.45n 0.85
+ 19.55n 1.65 20.45n 1.65 20.55n 0.85 20.95n 0.85 21.05n 1.65 22.45n 1.65 22.55n 0.85
+ 22.95n 0.85 23.05n 1.65 23.45n 1.65 23.55n 0.85 24.45n 0.85 24.55n 1.65 25.45n 1.65
+ 25.55n 0.85 26.95n 0.85 27.05n 1.65 27.45n 1.65 27.55n 0.85 27.95n 0.85 28.05n 1.65
+ 28.45n 1.65 28.55n 0.85 28.95n 0.85 29.05n 1.65 29.95n 1.65 30.05n 0.85 32.45n 0.85
+ 32.55n 1.65 32.95n 1.65 33.05n 0.85 33.45n 0.85 33.55n 1.65 35.45n 1.65 35.55n 0.85
+ 36.95n 0.85 37.05n 1.65 38.45n 1.65 38.55n 0.85 38.95n 0.85 39.05n 1.65 39.95n 1.65
+ 40.05n 0.85 40.45n 0.85 40.55n 1.65 41.45n 1.65 41.55n 0.85 42.45n 0.85 42.55n 1.65
+ 42.95n 1.65 43.05n 0.85 43.95n 0.85 44.05n 1.65 44.45n 1.65 44.55n 0.85 44.95n 0.85
+ 45.05n 1.65 45.45n 1.65 45.55n 0.85 46.45n 0.85 46.55n 1.65 46.95n 1.65 47.05n 0.85
+ 48.95n 0.85 49.05n 1.65 49.45n 1.65 49.55n 0.85 50.45n 0.85 50.55n 1.65 51.95n 1.65
+ 52.05n 0.85 52.95n 0.85 53.05n 1.65 53.45n 1.65 53.55n 0.85 53.95n 0.85 54.05n 1.65
+ 54.95n 1.65 55.05n 0.85 55.45n 0.85 55.55n 1.65 55.95n 1.65 56.05n 0.85 57.45n 0.85
+ 57.55n 1.65 57.95n 1.65 58.05n 0.85 59.45n 0.85 59.55n 1.65 60.45n 1.65 60.55n 0.85
+ 61.45n 0.85 61.55n 1.65 62.45n 1.65 62.55n 0.85 62.95n 0.85 63.05n 1.65 63.45n 1.65
+ 63.55n 0.85 63.95n 0.85 64.05n 1.65 64.45n 1.65 64.55n 0.85 64.95n 0.85 65.05n 1.65
+ 65.45n 1.65 65.55n 0.85 68.95n 0.85 69.05n 1.65 71.95n 1.65 72.05n 0.85 72.45n 0.85
+ 72.55n 1.65 74.95n 1.65 75.05n 0.85 75.95n 0.85 76.05n 1.65 77.95n 1.65 78.05n 0.85
+ 78.45n 0.85 78.55n 1.65 78.95n 1.65 79.05n 0.85 79.45n 0.85 79.55n 1.65 80.95n 1.65
+ 81.05n 0.85 82.95n 0.85 83.05n 1.65 83.95n 1.65 84.05n 0.85 84.45n 0.85 84.55n 1.65
+ 85.95n 1.65 86.05n 0.85 86.45n 0.85 86.55n 1.65 86.95n 1.65 87.05n 0.85 87.95n 0.85
+ 88.05n 1.65 88.95n 1.65 89.05n 0.85 90.45n 0.85 90.55n 1.65 90.95n 1.65 91.05n 0.85
+ 91.45n 0.85 91.55n 1.65 91.95n 1.65 92.05n 0.85 92.45n 0.85 92.55n 1.65 93.45n 1.65
+ 93.55n 0.85 95.95n 0.85 96.05n 1.65 96.45n 1.65 96.55n 0.85 96.95n 0.85 97.05n 1.65
+ 98.95n 1.65 99.05n 0.85 100.5n 0.85 100.6n 1.65 102n 1.65 102.1n 0.85 102.5n 0.85 102.6n 1.65
+ 103.5n 1.65 103.6n 0.85 104n 0.85 104.1n 1.65 105n 1.65 105.1n 0.85 106n 0.85 106.1n 1.65
+ 106.5n 1.65 106.6n 0.85 107.5n 0.85 107.6n 1.65 108n 1.65 108.1n 0.85 108.5n 0.85 108.6n 1.65
+ 109n 1.65 109.1n 0.85 110n 0.85 110.1n 1.65 110.5n 1.65 110.6n 0.85 112.5n 0.85 112.6n 1.65
+ 113n 1.65 113.1n 0.85 114n 0.85 114.1n 1.65 115.5n 1.65 115.6n 0.85 116.5n 0.85 116.6n 1.65
+ 117n 1.65 117.1n 0.85 117.5n 0.85 117.6n 1.65 118.5n 1.65 118.6n 0.85 119n 0.85 119.1n 1.65
+ 119.5n 1.65 119.6n 0.85 121n 0.85 121.1n 1.65 121.4n 1.65 121.5n 0.85 123n 0.85 123.1n 1.65
+ 123.9n 1.65 124n 0.85 124.9n 0.85 125n 1.65 125.9n 1.65 126n 0.85 126.5n 0.85 126.6n 1.65
+ 127n 1.65 127.1n 0.85 127.4n 0.85 127.5n 1.65 128n 1.65 128.1n 0.85 128.4n 0.85 128.5n 1.65
+ 128.9n 1.65 129.1n 0.85 132.4n 0.85 132.6n 1.65 135.4n 1.65 135.5n 0.85 135.9n 0.85
+ 136.1n 1.65 138.4n 1.65 138.6n 0.85 139.4n 0.85 139.6n 1.65 141.4n 1.65 141.5n 0.85
+ 141.9n 0.85 142.1n 1.65 142.5n 1.65 142.6n 0.85 142.9n 0.85 143.1n 1.65 144.4n 1.65
+ 144.6n 0.85 146.4n 0.85 146.6n 1.65 147.4n 1.65 147.5n 0.85 147.9n 0.85 148.1n 1.65
+ 149.5n 1.65 149.6n 0.85 149.9n 0.85 150n 1.65 150.4n 1.65 150.6n 0.85 151.4n 0.85 151.6n 1.65
+ 152.4n 1.65 152.6n 0.85 153.9n 0.85 154.1n 1.65 154.5n 1.65 154.6n 0.85 154.9n 0.85
+ 155.1n 1.65 155.5n 1.65 155.6n 0.85 155.9n 0.85 156.1n 1.65 156.9n 1.65 157n 0.85 159.4n 0.85
+ 159.5n 1.65 159.9n 1.65 160.1n 0.85 160.5n 0.85 160.6n 1.65)
Rfp fps padp 50
Rfn fns padn 50
* clocks (83.3 ps 0-100 % ramps = 50 ps 20-80 %)
Vci cis 0 PULSE(0 {vsup} 0.95835n 83.3p 83.3p 416.7p 1n)
Vcib cibs 0 PULSE({vsup} 0 0.95835n 83.3p 83.3p 416.7p 1n)
Vcq cqs 0 PULSE(0 {vsup} 1.20835n 83.3p 83.3p 416.7p 1n)
Vcqb cqbs 0 PULSE({vsup} 0 1.20835n 83.3p 83.3p 416.7p 1n)
Rci cis cki 50
Rcib cibs ckib 50
Rcq cqs ckq 50
Rcqb cqbs ckqb 50
Vrst rstb 0 PWL(0 0 5n 0 5.1n {vsup})
Iref vdd iref 20u

* front end
Xpadp padp intp vdd 0 rx_pad
Xpadn padn intn vdd 0 rx_pad
Xterm intp intn vdd 0 rx_term
Xctle1 intp intn c1p c1n ib_ctle1 vdd 0 ctle
Xctle2 c1p c1n c2p c2n ib_ctle2 vdd 0 ctle
Xbias iref ib_ctle1 ib_ctle2 ib_pid ib_pie ib_pim ib_td0 ib_td1 ib_te0 ib_te1 ib_tm vdd 0 rx_bias

* interpolators
Vpid0 pid0 0 {vsup}
Vpid1 pid1 0 {vsup}
Vpid2 pid2 0 {vsup}
Vpid3 pid3 0 0
Vpid4 pid4 0 0
Vpid5 pid5 0 0
Vpie0 pie0 0 {vsup}
Vpie1 pie1 0 {vsup}
Vpie2 pie2 0 {vsup}
Vpie3 pie3 0 0
Vpie4 pie4 0 {vsup}
Vpie5 pie5 0 0
Vpim0 pim0 0 {vsup}
Vpim1 pim1 0 {vsup}
Vpim2 pim2 0 {vsup}
Vpim3 pim3 0 0
Vpim4 pim4 0 0
Vpim5 pim5 0 0
Xpid cki ckib ckq ckqb pid0 pid1 pid2 pid3 pid4 pid5 ckd ckdb ib_pid vdd 0 pi
Xpie cki ckib ckq ckqb pie0 pie1 pie2 pie3 pie4 pie5 cke ckeb ib_pie vdd 0 pi
Xpim cki ckib ckq ckqb pim0 pim1 pim2 pim3 pim4 pim5 ckm ckmb ib_pim vdd 0 pi
Cckd ckd 0 70f
Cckdb ckdb 0 70f
Ccke cke 0 70f
Cckeb ckeb 0 70f
Cckm ckm 0 70f
Cckmb ckmb 0 70f

* offset DAC codes: 16 (no shift) on the data and edge samplers, 64 on the monitor
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vsup}
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vm4 m4 0 0
Vm5 m5 0 0
Vm6 m6 0 {vsup}
* sampler D0
Xdac_d0 t0 t1 t2 t3 t4 op_d0 on_d0 ib_td0 vdd 0 sa_dac5
Xsa_d0 c2p c2n ckd qp_d0 qn_d0 vdd 0 op_d0 on_d0 sa
Xdiv_d0 ckd ckdb rstb vdd ck4_d0 r1 vdd 0 div4
Xdmx_d0 qp_d0 ckd ck4_d0 q0_d0 q1_d0 q2_d0 q3_d0 vdd 0 demux4
Cqp_d0 qp_d0 0 10f
Cqn_d0 qn_d0 0 10f
Cck4_d0 ck4_d0 0 20f
Cr1 r1 0 20f
Cq0_d0 q0_d0 0 20f
Cq1_d0 q1_d0 0 20f
Cq2_d0 q2_d0 0 20f
Cq3_d0 q3_d0 0 20f
* sampler D1
Xdac_d1 t0 t1 t2 t3 t4 op_d1 on_d1 ib_td1 vdd 0 sa_dac5
Xsa_d1 c2p c2n ckdb qp_d1 qn_d1 vdd 0 op_d1 on_d1 sa
Xdiv_d1 ckdb cke r1 0 ck4_d1 rstbo_d1 vdd 0 div4
Xdmx_d1 qp_d1 ckdb ck4_d1 q0_d1 q1_d1 q2_d1 q3_d1 vdd 0 demux4
Cqp_d1 qp_d1 0 10f
Cqn_d1 qn_d1 0 10f
Cck4_d1 ck4_d1 0 20f
Cq0_d1 q0_d1 0 20f
Cq1_d1 q1_d1 0 20f
Cq2_d1 q2_d1 0 20f
Cq3_d1 q3_d1 0 20f
* sampler E0
Xdac_e0 t0 t1 t2 t3 t4 op_e0 on_e0 ib_te0 vdd 0 sa_dac5
Xsa_e0 c2p c2n cke qp_e0 qn_e0 vdd 0 op_e0 on_e0 sa
Xdiv_e0 cke cke r1 0 ck4_e0 rstbo_e0 vdd 0 div4
Xdmx_e0 qp_e0 cke ck4_e0 q0_e0 q1_e0 q2_e0 q3_e0 vdd 0 demux4
Cqp_e0 qp_e0 0 10f
Cqn_e0 qn_e0 0 10f
Cck4_e0 ck4_e0 0 20f
Cq0_e0 q0_e0 0 20f
Cq1_e0 q1_e0 0 20f
Cq2_e0 q2_e0 0 20f
Cq3_e0 q3_e0 0 20f
* sampler E1
Xdac_e1 t0 t1 t2 t3 t4 op_e1 on_e1 ib_te1 vdd 0 sa_dac5
Xsa_e1 c2p c2n ckeb qp_e1 qn_e1 vdd 0 op_e1 on_e1 sa
Xdiv_e1 ckeb cke r1 0 ck4_e1 rstbo_e1 vdd 0 div4
Xdmx_e1 qp_e1 ckeb ck4_e1 q0_e1 q1_e1 q2_e1 q3_e1 vdd 0 demux4
Cqp_e1 qp_e1 0 10f
Cqn_e1 qn_e1 0 10f
Cck4_e1 ck4_e1 0 20f
Cq0_e1 q0_e1 0 20f
Cq1_e1 q1_e1 0 20f
Cq2_e1 q2_e1 0 20f
Cq3_e1 q3_e1 0 20f
* monitor sampler
Xdac_mn m0 m1 m2 m3 m4 m5 m6 op_mn on_mn ib_tm vdd 0 sa_dac7
Xsa_mn c2p c2n ckm qp_mn qn_mn vdd 0 op_mn on_mn sa
Xdiv_mn ckm ckm r1 0 ck4_mn rstbo_mn vdd 0 div4
Xdmx_mn qp_mn ckm ck4_mn q0_mn q1_mn q2_mn q3_mn vdd 0 demux4
Cqp_mn qp_mn 0 10f
Cqn_mn qn_mn 0 10f
Cck4_mn ck4_mn 0 20f
Cq0_mn q0_mn 0 20f
Cq1_mn q1_mn 0 20f
Cq2_mn q2_mn 0 20f
Cq3_mn q3_mn 0 20f

.control
set num_threads=1
tran 10p 168.0n 0 2p
meas tran ivdd avg i(vdd) from=10n to=167.0n
* --- the check ---
foreach s d0 d1 e0 e1 mn
let t4_$s = -1
meas tran t4_$s when v(ck4_$s)=0.9 rise=1
end
linearize fps fns ck4_d0 q0_d0 q1_d0 q2_d0 q3_d0 q0_d1 q1_d1 q2_d1 q3_d1 q0_e0 q1_e0 q2_e0 q3_e0 q0_e1 q1_e1 q2_e1 q3_e1 q0_mn q1_mn q2_mn q3_mn
let fail = 0
let tb0 = 2n
let ui = 500p
let dt = 10p
let nb = 320
let tend = tran1.time[length(tran1.time)-1]
* the bits sent: the source's open-circuit differential voltage at each bit's centre
let vsrc = fps - fns
let bits = vector(nb)
let n = 0
while n < nb
let idx = floor((tb0 + (n+0.5)*ui)/dt + 0.5)
let bits[n] = vsrc[idx] gt 0
let n = n + 1
end
let errs = 0
let ncmp = 0
let dly_d0 = 0
foreach s d0 d1 mn e0 e1
let t4 = tran1.t4_$s
if t4 le 0
echo "twins: no CK4 edge from sampler $s"
let fail = 1
end
strcmp cmp_e0 $s e0
strcmp cmp_e1 $s e1
strcmp cmp_d0 $s d0
strcmp cmp_d1 $s d1
let isedge = ($cmp_e0 = 0) | ($cmp_e1 = 0)
let isd0 = ($cmp_d0 = 0)
let isdata01 = ($cmp_d0 = 0) | ($cmp_d1 = 0)
if fail = 0
let qv0 = q0_$s
let qv1 = q1_$s
let qv2 = q2_$s
let qv3 = q3_$s
let nj = floor((tend - 1n - t4)/4n)
let ns = (nj - 2)*4
let dec = vector(ns)
let j = 2
while j < nj
let idx = floor((t4 + j*4n + 300p)/dt + 0.5)
let k = (j - 2)*4
let dec[k] = qv0[idx] gt 0.9
let dec[k+1] = qv1[idx] gt 0.9
let dec[k+2] = qv2[idx] gt 0.9
let dec[k+3] = qv3[idx] gt 0.9
let j = j + 1
end
* decision i was taken on the CK edge at te0 + i * 1 ns
let te0 = t4 - 50p + 4n
let nz = floor((te0 - tb0)/ui)
let best = 1e9
let bestl = -1
let bestc = 0
let l = 0
let lend = 6
if isedge
* an edge sample is checked against the bit boundary that D0's latency points to
let l = nz - floor((te0 - dly_d0 - tb0)/ui - 1 + 0.5)
let lend = l + 1
end
while l < lend
let bad = 0
let cmp = 0
let i = 0
while i < ns
let n = nz + 2*i - l
if (n ge 0) & (n lt nb - 1)
let cmp = cmp + 1
if isedge
if (dec[i] ne bits[n]) & (dec[i] ne bits[n+1])
let bad = bad + 1
end
else
if dec[i] ne bits[n]
let bad = bad + 1
end
end
end
let i = i + 1
end
if bad lt best
let best = bad
let bestl = l
let bestc = cmp
end
let l = l + 1
end
* apparent delay from the matched bit's centre (data) or from the boundary after it
* (edges) at the source to the sampling edge
let nm = nz - bestl
let dly = te0 - (tb0 + (nm + 0.5)*ui)
if isedge
let dly = te0 - (tb0 + (nm + 1)*ui)
end
if isd0
let dly_d0 = dly
end
let dlyps = dly*1e12
let off = abs(dly - dly_d0)
if off gt 100p
echo "twins: sampler $s latency inconsistent with D0's"
let best = bestc
end
echo "twins_$s: decisions compared $&bestc, wrong $&best, delay from source $&dlyps ps"
let errs = errs + best
if isdata01
let ncmp = ncmp + bestc
end
end
end
if fail ne 0
echo "twins: the check could not run"
echo "twins_errors = 100000"
quit 1
end
let iua = -tran1.ivdd*1e6
echo "twins_data_bits_compared = $&ncmp"
echo "twins_ivdd_uA = $&iua"
echo "twins_errors = $&errs"
.endc
.end
