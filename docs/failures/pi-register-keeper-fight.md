# pi registers: weak keepers that the slave could not overcome at ss

**Version that failed.** The first static version of the pi's retiming registers (xschem/pi.sch):
the C2MOS master-slave of before with two always-on keepers, weak inverters of n/p 0.42/1 um: one
from DY back to the master's node M (DY is the inverse of M while the slave is open), one from DX
back to DY. Then, with the first keeper replaced by a local latch on M (an inverter M -> MB and a
weak 0.42/1 inverter MB -> M, the n side also 0.42/2), the same DX -> DY keeper.

**What was seen.** `benches/blocks/pi_register.py --corner ss` (register 5 alone, its bit changing
at 31 moments from 400 ps before to 200 ps after CKR's mid-rise, both directions): with the first
version 62 of 62 copies wrong (the registered level never changed); with the second 60 of 62 wrong,
12 with a switch gate off both rails at the end of the period. In a copy with the nodes saved, DY
rose to 0.77 V while CKR was high and fell back when it fell: the slave's two series 1 um pfets
(ss, 100 C, CKRB's slow edge) did not pull DY past the keeper's nfet; in the first version M also
crept back to its old level through the keeper from the not yet flipped DY.

**Cause.** An always-on keeper fights the stage that writes its node; at ss the pfet stacks of the
master and the slave are the weak side, and a keeper fed from the register's own output holds the
old state until the output has changed, which it then cannot.

**Fix.** Clocked feedback, no fight: the master's node gets an inverter M -> MB (n 0.5 / p 1) and a
clocked inverter MB -> M that conducts while CKR is high (the master closed); DY gets a clocked
inverter DX -> DY that conducts while CKR is low (the slave closed). Every device n 0.5 / p 1 um,
L 0.15, as in the stages before. The same bench (as it was then: no wire on M, 10 fF on DY and DX,
a 214 ps CKR, each copy read 0.9 ns after CKR's mid-rise): 0 copies off a rail at the end of the
period (the worst 163.8 mV from its rail, DY still rising), 0 wrong a period later; the dynamic
register of before in the same deck (--no-keepers): 15 copies off a rail (worst 596.7 mV), 18
wrong. With the drawn wire these sizes were too weak: docs/failures/pi-register-drawn-wire.md.
