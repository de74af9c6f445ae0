"""The statistical-eye model of the receiver slice: channel, front end, pulse response, eyes,
and the bit-level link that the logic's loops close around. SI units throughout (s, V, Hz)."""
