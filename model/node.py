# Node D: traps and notch search

from typing import NamedTuple

import numpy as np

from measure import measure
from measure.measure import MeasureError
from model import twoport
from model.pick import F_REF

WIRE_D = 15e-15
WINDOWS = {"trap24": (2.0e9, 3.0e9), "trap52": (4.5e9, 6.0e9)}


class Notch(NamedTuple):
    """Notch frequency in Hz and depth in dB below the gain at F_REF; NaN both when not found."""
    freq: float
    depth_db: float
    found: bool


def shunts(freq, y24, y52, in24, in52):
    """Both traps at one code each and the wire cap, as one shunt two-port."""
    freq = twoport.sweep(freq)
    y24 = twoport.values("y24", y24, freq.size)
    y52 = twoport.values("y52", y52, freq.size)
    in24 = twoport.values("in24", in24, freq.size, real=True)
    in52 = twoport.values("in52", in52, freq.size, real=True)
    for name, noise in (("in24", in24), ("in52", in52)):
        if np.any(noise < 0):
            raise MeasureError(f"{name}: negative noise power")

    # Add the trap noise currents as powers, because the traps share no device
    return twoport.shunt(y24 + y52 + 2j * np.pi * freq * WIRE_D, in24 + in52, name="node D")


def _vertex(freq, gain_db):
    """Minimum of a parabola through three points of the gain in linear power.

    Near a series trap's zero the output power grows with the square of the
    detuning, so a parabola in power finds the bottom between sweep points where
    one in dB would not. A parabola that dips below zero power falls back to the
    sampled point."""
    centre = freq[1]
    scale = freq[2] - freq[0]
    x = (freq - centre) / scale
    power = 10 ** (gain_db / 10)
    a, b, c = np.polyfit(x, power, 2)
    if a <= 0:
        return centre, gain_db[1]
    x_min = np.clip(-b / (2 * a), x[0], x[2])
    power_min = (a * x_min + b) * x_min + c
    if power_min <= 0:
        return centre, gain_db[1]
    return centre + x_min * scale, 10 * np.log10(power_min)


def notch(freq, gain_db, low, high, f_ref=F_REF):
    """The lowest gain minimum strictly inside low..high.

    A minimum on the window's edge is a notch outside the window, or none, and
    is reported as not found."""
    freq = twoport.sweep(freq)
    gain_db = twoport.values("gain_db", gain_db, freq.size, real=True)
    if not (freq[0] <= low < high <= freq[-1]):
        raise MeasureError(f"notch window {low:g} to {high:g} Hz outside the sweep "
                           f"{freq[0]:g} to {freq[-1]:g} Hz")
    reference = float(measure.value_at(freq, gain_db, f_ref))

    # Find the interior local minima
    inside = np.nonzero((freq >= low) & (freq <= high))[0]
    if inside.size < 3:
        raise MeasureError(f"notch window {low:g} to {high:g} Hz holds {inside.size} points, need 3")
    gain = gain_db[inside]
    minima = np.nonzero((gain[1:-1] < gain[:-2]) & (gain[1:-1] <= gain[2:]))[0] + 1
    if minima.size == 0:
        return Notch(float("nan"), float("nan"), False)

    # Refine the lowest between its neighbours
    lowest = inside[minima[np.argmin(gain[minima])]]
    neighbours = slice(lowest - 1, lowest + 2)
    f_notch, gain_notch = _vertex(freq[neighbours], gain_db[neighbours])
    return Notch(float(f_notch), float(reference - gain_notch), True)


class NotchTable(NamedTuple):
    """One row a code."""
    freq: np.ndarray
    depth_db: np.ndarray
    found: np.ndarray


def notch_table(freq, gains_db, trap):
    """Notches of one trap from the gain curve at each of its codes."""
    if trap not in WINDOWS:
        raise MeasureError(f"trap: {trap!r} is not one of {', '.join(WINDOWS)}")
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.ndim != 2:
        raise MeasureError(f"gains_db: need one gain curve a code, got shape {gains_db.shape}")
    notches = [notch(freq, gain, *WINDOWS[trap]) for gain in gains_db]
    return NotchTable(*(np.array(column) for column in zip(*notches)))
