* garbled channel for tests/test_model_channel.py: a parameter names one never defined
.param r = {undefined_value*2}
.subckt channel INP INN OUTP OUTN
xp INP OUTP line
xn INN OUTN line
.ends channel
.subckt line a b
r1 a b {r}
.ends line
