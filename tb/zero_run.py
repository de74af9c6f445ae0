"""A run of zeros placed in a PRBS7 stream as the slice receives it, and where in the checker's
words such a run reaches a length (tb/cocotb_logic.py's prbs_zero_run).

The slice's data stream: CK250 period p gives 8 bits, bit 8 p + 2 k = D0's nibble bit k and
8 p + 2 k + 1 = D1's (rtl/rx_gearbox.sv's word order, earliest first); a 125 MHz word is two
periods, so a word starts at a multiple of 8 bits, and which multiple (the word's phase, 0 or 8
of 16) is the gearbox's. Replacing bits of the stream by zeros, a locked PRBS checker counts
each replaced one as a mismatch; rx_prbs_check drops its lock on a word with 8 or more, so a
run is placed where no 16 bits that start at a multiple of 8 (either phase of the words) hold
more than `max_per_word` of the ones replaced. The run is bounded by ones (the stream's own)
so that it holds exactly its length.
"""

from __future__ import annotations

from collections.abc import Sequence

PERIOD_BITS = 8  # data bits a CK250 period (D0 and D1, four each)
WORD_BITS = 16


class ZeroRunError(ValueError):
    """A stream that is not PRBS7, or no place for a run within the bits given."""


def prbs7_continue(bits: Sequence[int], count: int) -> list[int]:
    """The stream `bits` continued by `count` bits of b[n] = b[n-7] ^ b[n-6]. The bits given
    (at least 14, each 0 or 1) must obey the recurrence throughout, else ZeroRunError."""
    bits = [int(b) for b in bits]
    if len(bits) < 14 or any(b not in (0, 1) for b in bits):
        raise ZeroRunError(f"need at least 14 bits of 0 and 1, not {len(bits)}")
    wrong = [n for n in range(7, len(bits)) if bits[n] != bits[n - 7] ^ bits[n - 6]]
    if wrong:
        raise ZeroRunError(f"the stream breaks PRBS7's recurrence at {len(wrong)} bits (first at {wrong[0]})")
    out = list(bits)
    for _ in range(count):
        out.append(out[-7] ^ out[-6])
    return out


def ones_per_word(bits: Sequence[int], start: int, length: int) -> int:
    """The most ones of bits[start : start + length] that any 16 bits starting at a multiple of
    8 hold."""
    most = 0
    for word in range((start // PERIOD_BITS - 1) * PERIOD_BITS, start + length, PERIOD_BITS):
        lo, hi = max(word, start), min(word + WORD_BITS, start + length)
        most = max(most, sum(bits[lo:hi]) if hi > lo else 0)
    return most


def plan_zero_run(bits: Sequence[int], first: int, length: int, max_per_word: int) -> int:
    """The first start s >= first such that bits[s - 1] and bits[s + length] are ones (the run
    of zeros at s .. s + length - 1 is exactly `length` long) and no 16 bits that start at a
    multiple of 8 hold more than max_per_word of the ones the run replaces."""
    if length < 1 or first < 1:
        raise ZeroRunError(f"a run needs length >= 1 and a start after bit 0, not {length}, {first}")
    for start in range(first, len(bits) - length):
        if bits[start - 1] == 1 and bits[start + length] == 1 and \
                ones_per_word(bits, start, length) <= max_per_word:
            return start
    raise ZeroRunError(f"no place for a run of {length} zeros with at most {max_per_word} ones a word "
                       f"in bits {first} .. {len(bits) - 1}")


def flips(bits: Sequence[int], start: int, length: int) -> list[tuple[int, str, int]]:
    """(period, field, mask) of the ones in bits[start : start + length], each nibble once:
    flipping them makes the run zeros."""
    masks: dict[tuple[int, str], int] = {}
    for n in range(start, start + length):
        if bits[n]:
            period, slot = divmod(n, PERIOD_BITS)
            key = (period, "d0" if slot % 2 == 0 else "d1")
            masks[key] = masks.get(key, 0) | 1 << (slot // 2)
    return [(period, field, mask) for (period, field), mask in sorted(masks.items())]


def stream_bits(nibbles: Sequence[tuple[int, int]]) -> list[int]:
    """The data stream of the periods' (D0, D1) nibbles, earliest first."""
    out = []
    for d0, d1 in nibbles:
        for k in range(4):
            out += [(d0 >> k) & 1, (d1 >> k) & 1]
    return out


def run_word(words: Sequence[int], length: int) -> int:
    """The index of the first word in which the stream of words (16 bits each, bit 0 the
    earliest) holds `length` consecutive zeros, that is the word holding the length-th zero of
    a run; -1 where no run is that long."""
    if length < 1:
        raise ZeroRunError(f"a run length is at least 1, not {length}")
    run = 0
    for index, word in enumerate(words):
        if not 0 <= word < 1 << WORD_BITS:
            raise ZeroRunError(f"word {index} is {word!r}, not a 16-bit word")
        for k in range(WORD_BITS):
            run = 0 if (word >> k) & 1 else run + 1
            if run >= length:
                return index
    return -1


def longest_run(words: Sequence[int]) -> int:
    """The longest run of zeros in the stream of 16-bit words."""
    run = most = 0
    for word in words:
        for k in range(WORD_BITS):
            run = 0 if (word >> k) & 1 else run + 1
            most = max(most, run)
    return most
