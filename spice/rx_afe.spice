* rx_afe: the analog front end of the receiver slice, from the two pads to the sampler input.
*   PADP/PADN -> rx_pad x2 -> rx_term -> ctle (stage 1) -> ctle2 (stage 2) -> OUTP/OUTN
* The two stages are two cells that differ in their degeneration (xschem/ctle.sch, xschem/ctle2.sch):
* stage 1 the low zero (118 MHz), stage 2 the higher (556 MHz), split against the channel's pulse.
* Each stage holds its own output CM at about 1.27 V against a reference made from its IB.
* Ports: PADP PADN  the receiver's pads (200 fF each, in rx_pad)
*        OUTP OUTN  ctle stage 2's outputs: the sampler input, where the eye is measured
*        IB1 IB2    20 uA bias from rx_bias into each ctle stage (each IB pin sits near 1.29 V)
*        VDD VSS
* Wire loads (C_WL_*): estimated routing capacitance, one a net between blocks, from the
* slice's floorplan in rx_slice.spice at 0.2 fF a um of route plus 2 fF of pins a net;
* they stand until the slice is extracted.
*   INTP/INTN  pad -> termination -> ctle 1 input: 40 um of wide metal       10 fF
*   M1P/M1N    ctle 1 -> ctle 2: 30 um                                        8 fF
*   OUTP/OUTN  ctle 2's output stub before the sampler bank (the bank's own
*              distribution is in rx_slice)                                   4 fF
.subckt rx_afe PADP PADN OUTP OUTN IB1 IB2 VDD VSS
xpadp PADP INTP VDD VSS rx_pad
xpadn PADN INTN VDD VSS rx_pad
xterm INTP INTN VDD VSS rx_term
xctle1 INTP INTN M1P M1N IB1 VDD VSS ctle
xctle2 M1P M1N OUTP OUTN IB2 VDD VSS ctle2
C_WL_INTP INTP VSS 10f
C_WL_INTN INTN VSS 10f
C_WL_M1P M1P VSS 8f
C_WL_M1N M1N VSS 8f
C_WL_OUTP OUTP VSS 4f
C_WL_OUTN OUTN VSS 4f
.ends rx_afe
