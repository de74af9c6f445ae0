* sampler: one data or edge sampler of the slice with its trim DAC, divider and demux.
*   INP/INN -> sa (evaluates on CK rising) -> QP -> demux4 (takes QP on a delayed CK falling
*   edge, 736 ps after CK rises at tt, 806 at ss; loads on CK4 rising)
*   sa_dac5 (code T0..T4, offset binary, 16 = no trim) -> TRP/TRN -> sa's trim pair
*   div4: CK -> CK4 (250 MHz); its reset RSTB (synchronised first on CKR where SYNC is high)
*   retimed on CKR rising, then on CK falling
* Ports: INP INN   the sampler input (ctle stage 2's output)
*        CK        this sampler's 1 GHz clock from its pi
*        CKR       the clock on whose rising edge div4 takes its reset in (rx_slice.spice says
*                  which clock each sampler gets, and why)
*        RSTB      divider reset in, active low: the slice's RSTB (sampler D0) or D0's RSTBO
*        SYNC      high where RSTB is asynchronous (sampler D0, the slice's pin): div4 passes
*                  its rise through a two-flop synchroniser on CKR first; low where RSTB is
*                  D0's RSTBO, already synchronous (the other samplers): no synchroniser
*        T0..T4    trim code, LSB first
*        IB        20 uA from rx_bias for the DAC
*        Q0..Q3    the nibble: Q0 the earliest of four bits, Q3 the latest, loaded on CK4 rising
*        CK4       this sampler's divided clock
*        RSTBO     the reset retimed on CKR (div4's first retiming flip-flop), active low: D0's
*                  goes to the other four dividers; the others' are unused
* Floorplan (um; estimated, nothing is drawn), from the devices' area (benches/lib/footprint.py on
* the schematic netlists: the kit generators' device boxes, three times over for spacing, wells,
* taps and wiring, the MIMs over the MOS; the drawn pi came to 11 times its boxes with a tap
* ring round every device and wiring channels between its rows):
*   the sampler's row, 140 x 25 (3,510 um2: sa 234, demux4 434 and div4 502 um2 of boxes), from
*   the input spine at its left end: sa (28 wide), demux4 (52), div4 (60); the pi's clock
*   enters at its right end (rx_slice.spice's pi column is right of the bank);
*   its DAC sa_dac5 (209 MOS, 3,026 um2 of boxes, 1,021 um2 of gate; its three MIMs, 996 um2
*   of plate, over them) is not in the row: at 120 x 76 um it would make the row 250 x 50 and
*   the input spine twice as long, with the clocks across the DAC. The four samplers' DACs
*   stand in a column of their own, 120 x 304, left of the spine above the front end
*   (rx_slice.spice), their outputs TRP/TRN DC nets routed across the spine to the trim pairs.
* Wire loads (C_WL_*), 0.2 fF a um of route plus 2 fF of pins:
*   QP sa -> demux4's input 20 um (6 fF); QN 20 um to a stub of the same length, so that the SR
*   latch sees equal loads (6 fF); CK4 div4 -> demux4 30 um (8 fF); CK from the row's right end
*   to the sa, past div4 and demux4, 126 um (27 fF); CKR from the right end to div4 30 um
*   (8 fF); TRP/TRN from the DAC column across the spine to the trim pair: 75 um for E0's DAC,
*   the lowest of the column, up to 228 um for E1's, the highest; the level takes the shortest,
*   75 um (17 fF), under which the trim pair's kick-back moves TRP/TRN the most: the longer
*   routes add capacitance on a DC node that the logic sets between training steps.
.subckt sampler INP INN CK CKR RSTB SYNC T0 T1 T2 T3 T4 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac T0 T1 T2 T3 T4 TRP TRN IB VDD VSS sa_dac5
xdiv CK CKR RSTB SYNC CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 6f
C_WL_QN QN VSS 6f
C_WL_TRP TRP VSS 17f
C_WL_TRN TRN VSS 17f
C_WL_CK4 CK4 VSS 8f
C_WL_CK CK VSS 27f
C_WL_CKR CKR VSS 8f
.ends sampler
