"""Trim pick: the codes that maximise the least rejection margin, in-band gain guarded"""

import numpy as np

from measure import measure
from measure.measure import MeasureError

CODES = 16
F_REF = 4.0e9
RESOLUTION_DB = 0.1

# rejection rows and their limits (dB), relative to the gain at 4 GHz
ROWS = {
    "rej_2g44_db": ("point", 2.44e9, None, 20.0),
    "rej_wlan24_db": ("band", 2.40e9, 2.48e9, 10.0),
    "rej_5g25_db": ("point", 5.25e9, None, 15.0),
    "rej_wlan52_db": ("band", 5.15e9, 5.35e9, 8.0),
}


# least in-band gain and its limit (dB); the pick must never buy rejection with it
GAIN_ROW = ("gain_min_db", 3.1e9, 4.8e9, 11.0)

LIMITS = {name: limit for name, (*_, limit) in ROWS.items()} | {GAIN_ROW[0]: GAIN_ROW[3]}


def rejection_rows(freq, gain_db):
    """Rejection of each row from one gain curve in dB."""
    reference = measure.value_at(freq, gain_db, F_REF)
    rows = {}
    for name, (kind, low, high, _) in ROWS.items():
        if kind == "point":
            rows[name] = float(reference - measure.value_at(freq, gain_db, low))
        else:
            rows[name] = float(reference - measure.band_max(freq, gain_db, low, high))
    return rows


def pick_rows(freq, gain_db):
    """The rejection rows and the least in-band gain of one gain curve in dB."""
    rows = rejection_rows(freq, gain_db)
    name, low, high, _ = GAIN_ROW
    rows[name] = float(measure.band_min(freq, gain_db, low, high))
    return rows


def margins(rows):
    """Row-minus-limit margins, least first, each with its row."""
    return sorted((rows[name] - limit, name) for name, limit in LIMITS.items())


def ranking(rows):
    """Sort key of one code pair: the in-band gain's shortfall below its limit
    first, then the rejection margins, least first. A pair that keeps the gain
    always beats one that loses it, whatever the rejection."""
    shortfall = min(rows[GAIN_ROW[0]] - GAIN_ROW[3], 0.0)
    return [shortfall] + sorted(rows[name] - limit for name, (*_, limit) in ROWS.items())


def better(key, other):
    """True when sorted margins `key` beat `other`: the first pair that differs
    by more than RESOLUTION_DB decides."""
    for mine, theirs in zip(key, other):
        if abs(mine - theirs) > RESOLUTION_DB:
            return mine > theirs
    return False


def _admittance_table(name, table, points):
    table = np.asarray(table)
    if table.shape != (CODES, points):
        raise MeasureError(f"{name}: need {CODES} codes of {points} points, got shape {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table == 0):
        raise MeasureError(f"{name}: missing, infinite or zero admittance")
    return table


def node_gain(gain_ref, z_ref, y24_ref, y52_ref, y24, y52):
    """Gain with other trap admittances at node D.

    Both traps hang from node D alone, so the gain scales with node D's
    impedance; the rest of the node is what is left of the reference
    admittance once the reference traps are taken out."""
    y_rest = 1 / z_ref - y24_ref - y52_ref
    return gain_ref * (1 / (y_rest + y24 + y52)) / z_ref


def pick(freq, gain_ref, z_ref, y24, y52, reference=(8, 8)):
    """Codes (code24, code52) that keep the in-band gain and have the largest
    least rejection margin; the least margin of all rows, its row and all rows.

    gain_ref and z_ref are the whole circuit's output over the source EMF and
    node D's impedance at the reference codes; y24 and y52 hold each trap's
    admittance at all 16 codes. Where the least margins tie within
    RESOLUTION_DB, the next least decides, and so on; full ties go to the
    lower codes."""
    freq = np.asarray(freq, dtype=float)
    points = freq.size
    if freq.ndim != 1 or points < 2 or not np.all(np.diff(freq) > 0):
        raise MeasureError("freq: need an increasing sweep")
    gain_ref = np.asarray(gain_ref)
    z_ref = np.asarray(z_ref)
    if gain_ref.shape != (points,) or z_ref.shape != (points,):
        raise MeasureError("gain_ref and z_ref must match the sweep")
    if not (np.all(np.isfinite(gain_ref)) and np.all(np.isfinite(z_ref))) or np.any(z_ref == 0):
        raise MeasureError("gain_ref or z_ref: missing, infinite or zero values")
    y24 = _admittance_table("y24", y24, points)
    y52 = _admittance_table("y52", y52, points)
    ref24, ref52 = reference
    if not (0 <= ref24 < CODES and 0 <= ref52 < CODES):
        raise MeasureError(f"reference codes {reference} outside 0..{CODES - 1}")

    best = None
    for code24 in range(CODES):
        for code52 in range(CODES):
            gain = node_gain(gain_ref, z_ref, y24[ref24], y52[ref52], y24[code24], y52[code52])
            rows = pick_rows(freq, measure.gain_db(gain))
            ranked = margins(rows)
            key = ranking(rows)
            if best is None or better(key, best[0]):
                best = (key, (code24, code52, ranked[0][0], ranked[0][1], rows))
    return best[1]
