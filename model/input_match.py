"""The slice's differential input impedance and its return loss against 100 ohm, from the front
end's AC run (model/frontend.py: Z_in = (V(PADP) - V(PADN)) / I_d at the pads, the samplers held
in reset).

Units: Hz, ohm, dB.

    Gamma = (Z - Z0) / (Z + Z0),   return_loss_db = 20 log10 |Gamma|   (Z0 = 100 ohm)

return_loss_db is SDD11 in dB: negative, the more so the better the match (100 ohm gives none,
-inf dB; 50 ohm gives 20 log10(1/3) = -9.54 dB). Z at a frequency between the grid's bins (24.4
MHz apart on model/pulse.py's GRID) is taken linearly between its two neighbours, its real and
imaginary parts each. The worst return loss is the largest over the grid's frequencies from its
DC stand-in (f_dc) to Nyquist, 1 GHz, that frequency included.

match_lines() gives bench `model`'s lines, at each frequency of FREQS (tag in MHz):
  zin_<f>mhz_re_ohm, zin_<f>mhz_im_ohm   Z_in's real and imaginary parts
  return_loss_<f>mhz_db                 20 log10 |Gamma|
  return_loss_worst_db, return_loss_worst_mhz   the largest over DC..Nyquist and where
"""

from __future__ import annotations

import numpy as np

Z0 = 100.0  # ohm: the link's differential reference
NYQUIST = 1e9  # Hz: 2 Gb/s NRZ
FREQS = (100e6, 500e6, 1e9, 2e9)  # Hz: where a link's user reads the match


class MatchError(ValueError):
    """An impedance that gives no figure: not finite, off the grid, or not one a frequency."""


def return_loss_db(z, z0: float = Z0) -> np.ndarray:
    """20 log10 |(z - z0) / (z + z0)| in dB, z in ohm (complex, any shape). A z that is not
    finite, or z = -z0, raises MatchError."""
    z = np.asarray(z, complex)
    if not np.all(np.isfinite(z)) or np.any(z + z0 == 0) or z0 <= 0:
        raise MatchError(f"no return loss of {z} against {z0} ohm")
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs((z - z0) / (z + z0)))


def at(freqs: np.ndarray, z: np.ndarray, f: float) -> complex:
    """Z at f (Hz), linear between the two grid frequencies around it; MatchError for an f
    off the grid, a grid that does not rise, or a z that is not one a frequency or not finite."""
    freqs, z = np.asarray(freqs, float), np.asarray(z, complex)
    if freqs.ndim != 1 or freqs.shape != z.shape or len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise MatchError(f"{z.shape} impedances at {freqs.shape} frequencies, or frequencies that do not rise")
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(freqs))):
        raise MatchError("the impedance or its frequencies are not finite")
    if not freqs[0] <= f <= freqs[-1]:
        raise MatchError(f"{f:.4g} Hz lies off the grid's {freqs[0]:.4g} to {freqs[-1]:.4g} Hz")
    return complex(np.interp(f, freqs, z.real) + 1j * np.interp(f, freqs, z.imag))


def worst(freqs: np.ndarray, z: np.ndarray, f_to: float = NYQUIST) -> tuple[float, float]:
    """The largest return loss (dB) over the grid's frequencies up to f_to (Hz), f_to itself
    included, and its frequency (Hz)."""
    freqs, z = np.asarray(freqs, float), np.asarray(z, complex)
    inside = freqs < f_to
    points = np.append(freqs[inside], f_to)
    values = np.append(z[inside], at(freqs, z, f_to))
    loss = return_loss_db(values)
    index = int(np.argmax(loss))
    return float(loss[index]), float(points[index])


def match_lines(freqs: np.ndarray, z: np.ndarray) -> list[str]:
    """Bench `model`'s lines of the input match (the module's docstring)."""
    lines = []
    for f in FREQS:
        value = at(freqs, z, f)
        tag = f"{f / 1e6:.0f}mhz"
        lines += [f"zin_{tag}_re_ohm = {value.real:.2f}", f"zin_{tag}_im_ohm = {value.imag:.2f}",
                  f"return_loss_{tag}_db = {float(return_loss_db(value)):.2f}"]
    loss, where = worst(freqs, z)
    lines += [f"return_loss_worst_db = {loss:.2f}", f"return_loss_worst_mhz = {where / 1e6:.1f}"]
    return lines
