"""PRBS31 for the logic's benches, the polynomial x^31 + x^28 + 1, in Fibonacci form (PRBS7 is
benches/lib/prbs.py's).

State s (31 bits, s30 the oldest); each step emits b = s30 xor s27 and shifts it in:
s <- ((s << 1) | b) & (2^31 - 1), so b[n] = b[n-31] xor b[n-28] (rtl/rx_prbs_check.sv's rule).
"""

from __future__ import annotations

import numpy as np

SEED31 = 0x7FFFFFFF  # all ones


def prbs31(count: int, seed: int = SEED31) -> np.ndarray:
    """The first count bits of PRBS31 from the 31-bit seed, as a uint8 array."""
    if not 0 < seed < (1 << 31):
        raise ValueError(f"a PRBS31 seed is a non-zero 31-bit number, not {seed}")
    if count < 0:
        raise ValueError("count must not be negative")
    history = [(seed >> (30 - i)) & 1 for i in range(31)]  # oldest first: s30 .. s0
    bits = np.empty(count + 31, np.uint8)
    bits[:31] = history
    for n in range(31, count + 31):
        bits[n] = bits[n - 31] ^ bits[n - 28]
    return bits[31:]
