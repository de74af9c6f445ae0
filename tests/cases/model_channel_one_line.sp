* garbled channel for tests/test_model_channel.py: one line only, the other side missing
.param r = 1
.subckt channel INP INN OUTP OUTN
xp INP OUTP line
.ends channel
.subckt line a b
r1 a b {r}
.ends line
