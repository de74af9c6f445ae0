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
* Wire loads (C_WL_*), from the floorplan in rx_slice.spice (a sampler is a 60 x 25 um row:
* sa, DAC above it, div4 and demux4 behind it), 0.2 fF a um plus 2 fF of pins:
*   QP 10 um (4 fF); QN 10 um to a stub of the same length, so that the SR latch sees equal
*   loads (4 fF); TRP/TRN 10 um (4 fF); CK4 div4 -> demux4 10 um (4 fF); CK inside the row,
*   sa + div4 + demux4, 40 um (10 fF); CKR to div4, 10 um (4 fF).
.subckt sampler INP INN CK CKR RSTB SYNC T0 T1 T2 T3 T4 IB Q0 Q1 Q2 Q3 CK4 RSTBO VDD VSS
xsa INP INN CK QP QN VDD VSS TRP TRN sa
xdac T0 T1 T2 T3 T4 TRP TRN IB VDD VSS sa_dac5
xdiv CK CKR RSTB SYNC CK4 RSTBO VDD VSS div4
xdmx QP CK CK4 Q0 Q1 Q2 Q3 VDD VSS demux4
C_WL_QP QP VSS 4f
C_WL_QN QN VSS 4f
C_WL_TRP TRP VSS 4f
C_WL_TRN TRN VSS 4f
C_WL_CK4 CK4 VSS 4f
C_WL_CK CK VSS 10f
C_WL_CKR CKR VSS 4f
.ends sampler
