* rx_term behavioural twin (bench model, not IP): 50 ohm from each input to a centre
* tap; the tap is held at 1.25 V through 10 kohm from an ideal source and AC-grounded
* by 2 pF to VSS. Ideal, linear resistors (no poly head resistance, no tolerance).
.subckt rx_term INP INN VDD VSS
Rp INP CT 50
Rn INN CT 50
Rcm CT VCMT 10k
Vcm VCMT VSS 1.25
Cct CT VSS 2p
.ends rx_term
