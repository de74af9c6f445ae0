# rx_term bench: the ss and ff runs kept nominal resistors

Seen: rx_term's sheet stated 103.0 ohm at ss (100 C) and 99.4 ohm at ff (0 C) from
benches/blocks/rx_term_tb.sp, whose ss and ff lines swapped only the transistor section of the
kit's library (its plain `ss` and `ff` sections load res_nom and cap_nom). signoff's corners put
the resistor and capacitor corners with them (ss: high, ff: low).

Cause: the bench's corner lines named the library section alone; the passive corners that
model/corners.py and signoff swap in were not there, so only temperature moved the poly.

Fix: the bench includes the corner header named by SIGNOFF_HEADER (the header signoff gives a
command bench; model/corners.py writes the same outside signoff), and measures at the pads with
the front end as the slice has it. Schematic, benches/blocks/rx_term_tb.sp: the cell's differential
resistance 100.1 / 116.9 / 85.4 ohm at tt / ss / ff, at the pads 102.0 / 119.5 / 86.8 ohm; SDD11 at
1 GHz -28.1 / -19.9 / -22.3 dB (the plain sections had given -28.6 / -26.5 / -29.6 dB with the ctle
stand-in of the earlier bench).
