* garbled channel for tests/test_model_channel.py: the sections do not chain from a to b
.param r = 1
.subckt channel INP INN OUTP OUTN
xp INP OUTP line
xn INN OUTN line
.ends channel
.subckt line a b
x0 a n1 section
x1 n2 b section
.ends line
.subckt section a b
r1 a b {r}
.ends section
