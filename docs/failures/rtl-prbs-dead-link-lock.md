# rtl: a PRBS checker that locked on a dead link and never on a swapped pair

**Version that failed.** rx_prbs_check locking after 4 consecutive words without a mismatch,
each bit predicted from the received bits, with no test of what it predicted from; no way to
check an inverted stream.

**What was seen.** The logic bench's new `dead_link` case (the far end all zeros) on a copy with
that checker: `dead_link.prbs7` checker locked in 2000 of 2000 cycles and `dead_link.prbs31` in
1996 of 2000, STATUS prbs_locked 1, 0 errors: a dead lane reported as a clean one. The
`swapped_pair` case (the far end's bits inverted) never locked, as it should, but nothing could
lock it again: locked after -1 cycles of 16 with CTRL 0x0022, in both modes.

**Cause.** Zero predicts zero in both recurrences (b[n-7] ^ b[n-6], b[n-31] ^ b[n-28]), so an
all-zero stream has no mismatch at all; an inverted stream fails both at every bit (1 ^ 1 = 0
against the inverted 1), which is right, but the checker had no polarity.

**Fix.** A word counts towards the lock only if the history after it holds a one (4 words are
64 bits, more than the 31-bit history, so no earlier stream can carry a lock into a dead one);
the lock drops after 31 consecutive received zeros (neither sequence holds more than 30);
CTRL[5] prbs_invert inverts the received bits before the check, and a change of it restarts the
hunt. The same copy with the repaired checker: `dead_link` not locked in either mode, the CDR's
flag down throughout; `swapped_pair` unlocked over 2000 cycles, and with the bit locked after 7
(PRBS7) and 8 (PRBS31) cycles with 0 errors in 16,000 bits.
