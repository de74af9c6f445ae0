* garbled channel for tests/test_model_channel.py: a section holds a source, not R, L or C
.param r = 1
.subckt channel INP INN OUTP OUTN
xp INP OUTP line
xn INN OUTN line
.ends channel
.subckt line a b
r1 a m {r}
v1 m b dc 0
.ends line
