"""tb/zero_run.py: placing a run of zeros in the slice's PRBS7 stream and finding the word in
which a run reaches its length."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import zero_run  # noqa: E402
from prbs import prbs7  # noqa: E402


def test_the_word_that_holds_the_nth_zero():
    # bit 0 of word 0 a one, then 15 zeros, 16 in word 1: the 31st zero is word 1's last bit
    words = [0x0001, 0x0000, 0x0001]
    assert zero_run.run_word(words, 31) == 1
    assert zero_run.run_word(words, 30) == 1
    assert zero_run.run_word(words, 32) == -1
    assert zero_run.longest_run(words) == 31
    # 14 zeros after word 0's bit 1, 16, then word 2's bit 0: 31 zeros reached in word 2
    words = [0x0002, 0x0000, 0x0002]
    assert zero_run.run_word(words, 31) == 2
    assert zero_run.run_word(words, 30) == 1
    assert zero_run.longest_run(words) == 31
    assert zero_run.run_word([0xFFFF, 0xFFFF], 1) == -1


def test_a_garbled_word_or_length_fails():
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.run_word([0x10000], 3)
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.run_word([0], 0)


def test_prbs7_continued_and_a_broken_stream_refused():
    bits = prbs7(300)
    assert zero_run.prbs7_continue(bits[:100], 200) == bits
    broken = list(bits[:100])
    broken[50] ^= 1
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.prbs7_continue(broken, 10)
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.prbs7_continue(bits[:13], 10)


def test_a_planned_run_is_bounded_by_ones_and_spares_every_word():
    bits = prbs7(127 * 4)
    for length in (30, 31):
        start = zero_run.plan_zero_run(bits, 20, length, 7)
        assert start >= 20 and bits[start - 1] == 1 and bits[start + length] == 1
        zeroed = list(bits)
        for period, field, mask in zero_run.flips(bits, start, length):
            for k in range(4):
                if mask >> k & 1:
                    n = 8 * period + 2 * k + (field == "d1")
                    assert zeroed[n] == 1
                    zeroed[n] = 0
        assert zeroed[start:start + length] == [0] * length
        assert sum(bits[start:start + length]) == sum(a != b for a, b in zip(bits, zeroed))
        for phase in (0, 8):  # the words at either phase: none with more than 7 replaced ones
            for w in range(phase, len(bits) - 16, 16):
                assert sum(a != b for a, b in zip(bits[w:w + 16], zeroed[w:w + 16])) <= 7
        words = [sum(b << k for k, b in enumerate(zeroed[w:w + 16])) for w in range(0, len(zeroed) - 15, 16)]
        assert zero_run.longest_run(words) == length


def test_ones_per_word_counts_both_phases():
    bits = [0] * 8 + [1] * 8 + [1] * 8 + [0] * 8  # a run over bits 4 .. 27
    assert zero_run.ones_per_word(bits, 4, 24) == 16  # the word of bits 8 .. 23
    assert zero_run.ones_per_word(bits, 12, 8) == 8
    assert zero_run.ones_per_word(bits, 0, 8) == 0


def test_no_place_fails():
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.plan_zero_run([1] * 80, 1, 30, 7)  # every 16 bits replace 16 ones
    with pytest.raises(zero_run.ZeroRunError):
        zero_run.plan_zero_run([1] * 80, 0, 30, 7)


def test_stream_order_and_flips():
    # period 0: D0 nibble 0b0001 (bit 0), D1 nibble 0b1000 (bit 7)
    assert zero_run.stream_bits([(0b0001, 0b1000)]) == [1, 0, 0, 0, 0, 0, 0, 1]
    bits = [1, 0, 0, 0, 0, 0, 0, 1] + [0, 1, 1, 0, 0, 0, 0, 0]
    assert zero_run.flips(bits, 0, 16) == [(0, "d0", 0b0001), (0, "d1", 0b1000), (1, "d0", 0b0010), (1, "d1", 0b0001)]
