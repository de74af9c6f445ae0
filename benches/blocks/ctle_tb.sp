* ctle bench: stage 1 (ctle) and stage 2 (ctle2) in cascade, their AC and DC figures, output common
* mode and supply rejection, output impedance, and a 2 Gb/s PRBS7 eye through the channel.
* Corner lines: tt 1.8 V 27 C as written (the three lines after this header). ss and ff, as signoff's
* corners: the kit's section ss (ff) of combined/sky130.lib.spice with parameters_res_high and
* parameters_cap_high (res_low, cap_low) and rescap/res_high__cap_high (res_low__cap_low) in place of
* the nominal ones, .param vdd=1.71 (1.89), .temp 100 (0).
*
* Bias: each circuit has its own rx_bias (build/xschem/rx_bias.spice) fed by a 20 uA bench source into
* IREF, as the lane feeds the slice; IB_CTLE1 and IB_CTLE2 bias the two stages, and the outputs
* that no stage takes here go into diode-connected nfet_01v8 W=2 L=1 (the rx_bias bench's load).
* Circuit A (AC, DC, supply): a 100 ohm differential source (50 ohm a side, plain bench resistors) at
*   an input common mode of 1.25 V drives X1A (ctle), whose output drives X2A (ctle2) through about
*   8 fF of wire; one supply VDDA feeds both stages and rx_bias through 0 V sense sources.
* Circuit C (output impedance): a second ctle2, X2C, inputs at 1.275 V through 500 ohm a side, no
*   load: AC currents of +0.5 A into OUTP and -0.5 A into OUTN; V(OUTP)-V(OUTN) is then the
*   impedance of one side (its admittance Y = 1/Z).
* Circuit B (transient eye): the far-end source of the bench model (50 ohm a side, 1.6 Vppd open
*   circuit, 60 ps 20-80 % edges, PRBS7 x^7+x^6+1 from seed 1111111, 2 Gb/s) -> 100 nF board
*   capacitors a side -> channel/channel.sp -> rx_afe (spice/rx_afe.spice: rx_pad x2, rx_term, ctle,
*   ctle2 and their wire loads) -> the sampler load.
* Load of stage 2, a side: five sampler input gates (kit nfet_01v8 W=2 L=0.4, mult=5, source, drain
*   and body at VSS, about 6 fF each) and about 40 fF of wire (kit MIM 4.3 x 4.3 um to VSS).
*   Load of stage 1 in circuit A: stage 2's input and about 10 fF of wire a side (kit MIM 2 x 2 um).
*
* Figures (name = value lines; the deck quits with exit code 1 naming the figure when a measure fails):
*   ctle_dc_db, ctle_500m_db, ctle_1g_db, ctle_peak_db, ctle_peak_ghz, ctle_boost_db: stage 1 (X1A),
*     gain from its input pins to its output pins at 1 MHz, 500 MHz, 1 GHz and at the peak; boost =
*     gain at 1 GHz over gain at 1 MHz. ctle2_*: the same for stage 2 (X2A, loaded by the samplers);
*     ctle_casc_*: the cascade.
*   ctle1_vcm_v, ctle_vcm_v: output common mode of stage 1 and stage 2 at input CM 1.25 V;
*   ctle_vcm_lo_v, ctle_vcm_hi_v: stage 1 output CM at input CM 1.15 V and 1.40 V.
*   ctle_vref_v: V(IB) of stage 1, the common-mode reference; ctle_tg_v: its tail gate.
*   ctle_vcm_min_v, ctle_vcm_max_v: lowest and highest output CM of the two stages over VDD 1.71 to
*     1.89 V (DC sweep, 10 mV steps); ctle_cm_dc_rej_db: 20 log10 of the largest |dVcm/dVDD| of the
*     two stages over that sweep (end points); ctle_dm_dc_rej_db: the same for the differential output.
*   ctle_cm_psrr_1m_db, _10m_db, _100m_db: stage 2's output CM against an AC ripple on VDDA (input
*     source quiet); ctle_dm_psrr_*: its differential output against the same ripple.
*   ctle_idd_ma, ctle2_idd_ma: VDD current of each stage (its bias loop included, IB not: IB belongs
*     to rx_bias); ctle_casc_idd_ma: both.
*   ctle_compr_db, ctle_casc_compr_db: large-signal DC gain for -350 -> +350 mV differential
*     (700 mVppd) over the small-signal DC gain, stage 1 and cascade.
*   ctle2_rout_ohm, ctle2_cout_ff: stage 2's own output resistance a side (1 MHz) and output
*     capacitance a side (from the imaginary part of its admittance at 500 MHz), with no load.
*   ctle_eye_mv, ctle_eye_ui: eye at stage 2's output (the sampler input, circuit B), over
*     ctle_eye_bits bits after 30 settling bits: height = lowest one minus highest zero at the best
*     of 64 phases 1/32 UI apart; width = contiguous span of phases with positive height, in UI.
*   ctle_eye_best_phase_ui: the best phase, in UI after 1.75 ns past the start of each bit as sent.
*   ctle_eye_in_mvpp: differential peak-to-peak at stage 1's input pins during the eye bits.
* Run from benches/blocks (the includes are relative): ngspice -b ctle_tb.sp.
* The eye is that of the linear path alone: no sampler kickback, no noise, no jitter.
*
* PRBS7 bits as sent (bit k starts at k x 500 ps):
*   00000010000011000010100011110010001011001110101001111101000011100010010
*   01101101011011110110001101001011101110011001010101111111000000100000110
*   00010100011110010001011001110101001111101000011100010010011011010110111
*   10110001101001011101110011001010101111111000000100000110000101000111100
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

*** circuit A: AC, DC and supply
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

*** circuit C: stage 2's own output impedance (its IB from circuit A's rx_bias)
VCI cin 0 1.275
RCP cin cinp 500
RCN cin cinn 500
X2C cinp cinn coutp coutn cib vdda 0 ctle2
IZP 0 coutp dc 0 ac 0.5
IZN 0 coutn dc 0 ac -0.5

*** circuit B: PRBS7 through the channel and rx_afe
VDDB vddb 0 {vdd}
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
let bad = 0

* ---- operating point at input CM 1.25 V
op
let ctle1_vcm_v = (v(am1p)+v(am1n))/2
let ctle_vcm_v = (v(aoutp)+v(aoutn))/2
let ctle_vref_v = v(aib1)
let ctle_tg_v = v(x1a.tg)
let ctle_idd_ma = i(vs1a)*1000
let ctle2_idd_ma = i(vs2a)*1000
let ctle_casc_idd_ma = ctle_idd_ma + ctle2_idd_ma
echo ctle1_vcm_v = $&ctle1_vcm_v
echo ctle_vcm_v = $&ctle_vcm_v
echo ctle_vref_v = $&ctle_vref_v
echo ctle_tg_v = $&ctle_tg_v
echo ctle_idd_ma = $&ctle_idd_ma
echo ctle2_idd_ma = $&ctle2_idd_ma
echo ctle_casc_idd_ma = $&ctle_casc_idd_ma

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

* ---- supply: DC sweep of VDDA over 1.71 to 1.89 V
dc vdda 1.71 1.89 0.01
let c1 = (v(am1p)+v(am1n))/2
let c2 = (v(aoutp)+v(aoutn))/2
let d2 = v(aoutp)-v(aoutn)
let n = length(c1)
let ctle_vcm_min_v = vecmin(c1)
let ctle_vcm_max_v = vecmax(c1)
if vecmin(c2) < ctle_vcm_min_v
  let ctle_vcm_min_v = vecmin(c2)
end
if vecmax(c2) > ctle_vcm_max_v
  let ctle_vcm_max_v = vecmax(c2)
end
let s1 = abs(c1[n-1]-c1[0])/0.18
let s2 = abs(c2[n-1]-c2[0])/0.18
let sd = abs(d2[n-1]-d2[0])/0.18
if s2 > s1
  let s1 = s2
end
let ctle_cm_dc_rej_db = db(s1)
let ctle_dm_dc_rej_db = db(sd + 1e-12)
echo ctle_vcm_min_v = $&ctle_vcm_min_v
echo ctle_vcm_max_v = $&ctle_vcm_max_v
echo ctle_cm_dc_rej_db = $&ctle_cm_dc_rej_db
echo ctle_dm_dc_rej_db = $&ctle_dm_dc_rej_db

* ---- AC at input CM 1.25 V
ac dec 100 1e6 20e9
let g1 = db((v(am1p)-v(am1n))/(v(ainp)-v(ainn)))
let g2 = db((v(aoutp)-v(aoutn))/(v(am1p)-v(am1n)))
let gc = db((v(aoutp)-v(aoutn))/(v(ainp)-v(ainn)))
let zd = (v(coutp)-v(coutn))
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
if m_dc < -998 or m_1g < -998 or m_500 < -998 or m_fpk < -998
  echo "ctle_tb: the AC measure of ctle failed"
  let bad = 1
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
if m_dc < -998 or m_1g < -998 or m_500 < -998 or m_fpk < -998
  echo "ctle_tb: the AC measure of ctle2 failed"
  let bad = 1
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
if m_dc < -998 or m_1g < -998 or m_500 < -998 or m_fpk < -998
  echo "ctle_tb: the AC measure of ctle_casc failed"
  let bad = 1
end
echo ctle_casc_dc_db = $&m_dc
echo ctle_casc_500m_db = $&m_500
echo ctle_casc_1g_db = $&m_1g
echo ctle_casc_peak_db = $&m_pk
echo ctle_casc_peak_ghz = $&m_fpk
echo ctle_casc_boost_db = $&m_boost
let a_ctle_casc = 10^(m_dc/20)
* stage 2's own output impedance (circuit C)
let rzd = real(zd)
let yse = 1/zd
let iy = imag(yse)
let m_r = -999
let m_iy = -999
meas ac m_r find rzd at=1e6
meas ac m_iy find iy at=500e6
let ctle2_rout_ohm = m_r
let ctle2_cout_ff = m_iy/(2*pi*500e6)*1e15
if m_r < -998 or m_iy < -998
  echo "ctle_tb: the output impedance measure failed"
  let bad = 1
end
echo ctle2_rout_ohm = $&ctle2_rout_ohm
echo ctle2_cout_ff = $&ctle2_cout_ff
set a1v = "$&a_ctle"
set acv = "$&a_ctle_casc"

* ---- supply rejection in AC: a 1 V ripple on VDDA, the input source quiet
alter @vap[acmag] = 0
alter @van[acmag] = 0
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vdda[acmag] = 1
ac dec 20 1e6 1e9
let pcm = db((v(aoutp)+v(aoutn))/2)
let pdm = db(v(aoutp)-v(aoutn))
let m_x = -999
meas ac m_x find pcm at=1e6
if m_x < -998
  echo "ctle_tb: the supply measure cm at 1m failed"
  let bad = 1
end
let ctle_cm_psrr_1m_db = m_x
echo ctle_cm_psrr_1m_db = $&ctle_cm_psrr_1m_db
let m_x = -999
meas ac m_x find pdm at=1e6
if m_x < -998
  echo "ctle_tb: the supply measure dm at 1m failed"
  let bad = 1
end
let ctle_dm_psrr_1m_db = m_x
echo ctle_dm_psrr_1m_db = $&ctle_dm_psrr_1m_db
let m_x = -999
meas ac m_x find pcm at=10e6
if m_x < -998
  echo "ctle_tb: the supply measure cm at 10m failed"
  let bad = 1
end
let ctle_cm_psrr_10m_db = m_x
echo ctle_cm_psrr_10m_db = $&ctle_cm_psrr_10m_db
let m_x = -999
meas ac m_x find pdm at=10e6
if m_x < -998
  echo "ctle_tb: the supply measure dm at 10m failed"
  let bad = 1
end
let ctle_dm_psrr_10m_db = m_x
echo ctle_dm_psrr_10m_db = $&ctle_dm_psrr_10m_db
let m_x = -999
meas ac m_x find pcm at=100e6
if m_x < -998
  echo "ctle_tb: the supply measure cm at 100m failed"
  let bad = 1
end
let ctle_cm_psrr_100m_db = m_x
echo ctle_cm_psrr_100m_db = $&ctle_cm_psrr_100m_db
let m_x = -999
meas ac m_x find pdm at=100e6
if m_x < -998
  echo "ctle_tb: the supply measure dm at 100m failed"
  let bad = 1
end
let ctle_dm_psrr_100m_db = m_x
echo ctle_dm_psrr_100m_db = $&ctle_dm_psrr_100m_db
alter @vdda[acmag] = 0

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
save boutp boutn xafe.intp xafe.intn
tran 15.625p 145n
let vd = v(boutp)-v(boutn)
let vi = v(xafe.intp)-v(xafe.intn)
let m_inpp = -999
meas tran m_inpp pp vi from=15n to=142n
if m_inpp < -998
  echo "ctle_tb: the input swing measure failed"
  let bad = 1
end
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
if bad = 1
  echo "ctle_tb: a measurement failed"
  quit 1
end
quit 0
.endc
.end
