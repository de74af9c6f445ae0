# sampler bench: a comparison in `let` wrote a file

**Version that failed.** The control section of the sampler bench's threshold session set each
decision with `let dec1 = mq1 > vh`.

**What was seen.** Schematic, tt, the first dev run: the session ran on, a file named `vh`
appeared in the run folder, and no decision was set.

**Cause.** In ngspice's control language `>` on a command line redirects its output; only
`if` and `while` parse it as a comparison.

**Fix.** `let dec1 = mq1 gt vh`. The bench's other comparisons stand in `if` and `while` lines.
