# sa, sa_dac5, sa_dac7: behavioural twins with the opposite trim sign and a 1.2 V common mode

**Version that failed.** The twins of benches/behavioural as first written: the DAC twins drove
OP - ON = -(code - mid) x 3 mV about 1.2 V, and the sa twin took its threshold as
-(V(TRP) - V(TRN)).

**What was seen.** Each pair of twins alone obeyed the contract (a higher code raises the
threshold), but each twin had the opposite sign of its transistor cell: the transistor sa_dac5
gives OP - ON = -48.3 / 0 / +45.3 mV at codes 0 / 16 / 31 and the transistor sa puts its threshold
at about +1.09 x (V(TRP) - V(TRN)) (benches/blocks/sa_dac5_tb.sp and sa_tb.sp, tt, schematic:
-52.8 / 0.0 / +49.4 mV at the input). A twin DAC beside a transistor sa, or a transistor DAC
beside a twin sa, would have lowered the threshold with the code. The twin DAC's common mode was
1.2 V against the transistor DAC's 1.257 V (sa_dac5) and 1.254 V (sa_dac7), so a transistor sa
behind a twin DAC had its trim pair at another bias than in the slice.

**Cause.** The twins were written to the contract's end-to-end sign alone, with both inner signs
flipped, and the common mode was a round number, not the cell's.

**Fix.** The DAC twins drive OP = vmid + thr/2, ON = vmid - thr/2 (OP - ON rises with the code, as
in the transistor DACs), vmid 1.257 V (sa_dac5) and 1.254 V (sa_dac7), the transistor DACs'
common mode at tt; the sa twin decides on V(INP) - V(INN) - (V(TRP) - V(TRN)). Any mix of twin and
transistor cells now has the contract's sign. The transistor cells were not changed for the sign:
they already obeyed it.
