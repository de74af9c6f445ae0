# sa_kick_tb: comparisons in `let` read as redirections, and a parameter named sgn

Seen: the first runs of the rewritten kick bench stopped at parse ("Expression err:
vcm+sgn*dv/2") and, once past it, printed "RHS invalid" for the self-test's synthetic states,
whose self-test then failed.

Cause: `sgn` is a function of ngspice's expressions, so a parameter of that name does not parse;
and in a control-language `let`, `<` and `>` are taken as input and output redirection, so
`(ph < 45)` tried to read a file and left the vector undefined (in `if` and `while` conditions
they are comparisons).

Fix: the parameter is `dstate`; every comparison inside a `let` uses `lt`, `ge` and the like.
The self-test now passes in both orders of the states, and fails, in copies of the deck, for a
swapped sum and difference, a missing half, a CM taken from one state only or as the higher of
two, a shifted window and a missing reference (the self-test part alone, no circuit).
