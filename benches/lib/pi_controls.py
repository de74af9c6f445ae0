"""The interpolator's 18 control bits for a code, as rx_digital's decoder (rtl/rx_pi_ctl.sv) sends them.

The pi (xschem/pi.sch) takes no binary code: the logic decodes the 6-bit code c = 16 q + k
(q = c[5:4] the quadrant, k = c[3:0] the position in it) and sends, from flops,
  T1 .. T15  unit j steered to the Y pair when Tj = 1: Tj = (K >= j), K = k xor (c[4] ? 15 : 0)
             (the position counted from the other end in odd quadrants)
  T16        unit 16 steered to Y when 1: T16 = c[4]
  SELXN      0 when pair X takes CKIB (its select selX = c[5] xor c[4]), active low
  SELYN      0 when pair Y takes CKQB (selY = c[5]), active low
so that one code step moves one unit (within a quadrant unit k or k + 1, across a quadrant unit
16 with the select of the pair that then carries no unit), in both directions, 63 <-> 0 included.

PORTS is their order in the pi's port list, in rx_digital's *_ctl_o words (bit i = PORTS[i]) and
in rx_slice's ports (PID_T1 .. PID_SELYN, and so on).
"""

from __future__ import annotations

PORTS = tuple(f"T{j}" for j in range(1, 17)) + ("SELXN", "SELYN")


def controls(code: int) -> tuple[int, ...]:
    """The 18 control bits of code 0..63, in PORTS order."""
    if not isinstance(code, int) or not 0 <= code < 64:
        raise ValueError(f"an interpolator code is an integer 0..63, not {code!r}")
    p4, p5 = (code >> 4) & 1, (code >> 5) & 1
    k = code & 15
    pos = k ^ (15 if p4 else 0)
    therm = tuple(int(pos >= j) for j in range(1, 16))
    return therm + (p4, 1 - (p5 ^ p4), 1 - p5)


def word(code: int) -> int:
    """The controls of a code as an 18-bit word, bit i = PORTS[i] (rx_digital's *_ctl_o)."""
    return sum(bit << i for i, bit in enumerate(controls(code)))


_CODE_OF_WORD = {word(c): c for c in range(64)}


def code_of(value: int) -> int:
    """The code whose controls are the 18-bit word value; ValueError for a word that is no code's
    (a decoder fault or a word read between two codes)."""
    try:
        return _CODE_OF_WORD[value]
    except KeyError:
        raise ValueError(f"control word {value:#07x} is no interpolator code's") from None


def units_on_y(code: int) -> int:
    """How many of the 16 units the code steers to Y (k in even quadrants, 16 - k in odd)."""
    return sum(controls(code)[:16])
