"""PRBS7, the polynomial x^7 + x^6 + 1, in Fibonacci form.

State s (7 bits, s6 the oldest); each step emits b = s6 xor s5 and shifts it in:
s <- ((s << 1) | b) & 0x7f. Any non-zero seed gives the maximal period of 127 bits.
"""

SEED = 0x7F  # the stated seed of the lane bench: all ones


def prbs7(count: int, seed: int = SEED) -> list[int]:
    """The first count bits of PRBS7 from the 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is a non-zero 7-bit number, not {seed}")
    if count < 0:
        raise ValueError("count must not be negative")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits
