* rx_pad behavioural twin (bench model, not IP): the pad metal and ESD load as
* an ideal 200 fF from PAD to VSS; INT is PAD through 1 ohm. No diodes, no clamping.
.subckt rx_pad PAD INT VDD VSS
Cpad PAD VSS 200f
Rint PAD INT 1
.ends rx_pad
