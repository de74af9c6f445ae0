"""The far-end transmitter of the lane bench (a bench model, not IP).

A 100 ohm differential source, 50 ohm a side: each side's open-circuit voltage is
cm +/- swing_open/4 (1.6 Vppd open circuit, so 800 mVppd into a matched 100 ohm load), with
straight edges of 100 ps from 0 to 100 %, i.e. 60 ps from 20 to 80 %. The source sits at the
midpoint until t_start, so that ngspice's operating point charges the board's coupling
capacitors to the pattern's mean, then sends bit k over [t_start + k UI, t_start + (k+1) UI),
each edge starting at its bit's boundary.
"""

UI = 500e-12  # s, 2 Gb/s
EDGE = 100e-12  # s, 0 to 100 %; 60 ps from 20 to 80 %
SWING_OPEN = 1.6  # V peak to peak, differential, open circuit


def levels(bits: list[int], t_start: float, ui: float = UI, edge: float = EDGE) -> list[tuple[float, float]]:
    """The differential open-circuit voltage (V) as PWL points (s, V): +swing/2 for a 1, -swing/2 for a 0."""
    if edge >= ui:
        raise ValueError("the edge must be shorter than the UI")
    half = SWING_OPEN / 2
    points, last = [(0.0, 0.0), (t_start, 0.0)], 0.0
    for index, bit in enumerate(bits):
        value = half if bit else -half
        when = t_start + index * ui
        if value != last:
            points += [(when, last), (when + edge, value)]
        last = value
    return points


def pwl(points: list[tuple[float, float]], cm: float, sign: int) -> str:
    """One side's PWL argument list: cm + sign * v/2, folded onto SPICE continuation lines."""
    pairs = [f"{when:.6e} {cm + sign * value / 2:.6f}" for when, value in points]
    lines = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(lines) + " )"
