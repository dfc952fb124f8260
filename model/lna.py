# Whole chain from RFIN to the mixer input

import numpy as np
from scipy.constants import zero_Celsius

from measure import measure
from measure.measure import MeasureError
from model import node, pick, twoport
from model.match import COIL_Q, match
from model.pick import CODES

SOURCE_R = 50.0
WIRE_OUT = 8e-15
MIXER_C = 200e-15
MIXER_R = 2e3

# block keys: kind and shape, with N the sweep's length
BLOCK_KEYS = {
    "freq": ("sweep", None),
    "temp_c": ("temperature", None),
    "z_block": ("complex", ("N",)),
    "stage_y": ("complex", ("N", 2, 2)),
    "stage_cy": ("noise matrix", ("N", 2, 2)),
    "drv_y": ("complex", ("N", 2, 2)),
    "drv_cy": ("noise matrix", ("N", 2, 2)),
    "trap24_y": ("complex", (CODES, "N")),
    "trap52_y": ("complex", (CODES, "N")),
    "trap24_in": ("noise power", (CODES, "N")),
    "trap52_in": ("noise power", (CODES, "N")),
}

# the blocks on either side of node D, without the trap tables
CHAIN_KEYS = {key: value for key, value in BLOCK_KEYS.items() if not key.startswith("trap")}


def _entry(key, value, kind, shape, points):
    try:
        array = np.asarray(value, dtype=float if kind == "noise power" else complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{key}: not a {kind} array ({error})") from None
    expected = tuple(points if size == "N" else size for size in shape)
    if array.shape != expected:
        raise MeasureError(f"{key}: need shape {expected}, got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{key}: NaN or infinite values")
    if kind == "noise power" and np.any(array < 0):
        raise MeasureError(f"{key}: negative noise power")
    if kind == "noise matrix":
        array = twoport.noise_matrices(key, array)
    return array


def check_blocks(blocks, keys=BLOCK_KEYS):
    """The block dict with every entry of `keys` checked and converted."""
    if not isinstance(blocks, dict):
        raise MeasureError(f"blocks: need a dict, got {type(blocks).__name__}")
    missing = [key for key in keys if key not in blocks]
    if missing:
        raise MeasureError(f"blocks: missing {', '.join(missing)}")

    # Check the sweep and the temperature first, since every shape hangs on the sweep
    freq = twoport.sweep(blocks["freq"])
    if freq.size < 2:
        raise MeasureError("freq: need at least 2 points")
    try:
        temp_c = float(blocks["temp_c"])
    except (TypeError, ValueError):
        raise MeasureError("temp_c: a single number in Celsius is needed") from None
    if not np.isfinite(temp_c) or temp_c <= -zero_Celsius:
        raise MeasureError(f"temp_c: {temp_c} C is not a temperature")

    checked = {"freq": freq, "temp_c": temp_c}
    for key, (kind, shape) in keys.items():
        if shape is not None:
            checked[key] = _entry(key, blocks[key], kind, shape, freq.size)
    return checked


def _code(name, code):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code < CODES:
        raise MeasureError(f"{name}: {code!r} is not a code 0 to {CODES - 1}")
    return int(code)


def load(freq):
    """Wire and mixer input at OUT, noiseless since the mixer owns its noise."""
    return 2j * np.pi * freq * (WIRE_OUT + MIXER_C) + 1 / MIXER_R


def front(blocks, coil_q=COIL_Q):
    """RFIN to node D: the match and the gain stage, from checked blocks."""
    return twoport.cascade(
        match(blocks["freq"], blocks["z_block"], blocks["temp_c"] + zero_Celsius, coil_q=coil_q),
        twoport.from_y(blocks["stage_y"], blocks["stage_cy"], "stage_y", "stage_cy"))


def back(blocks):
    """Node D to OUT: the follower, from checked blocks."""
    return twoport.from_y(blocks["drv_y"], blocks["drv_cy"], "drv_y", "drv_cy")


def chain(blocks, code24, code52, coil_q=COIL_Q, checked=False):
    """RFIN to OUT as one two-port at the given codes."""
    if not checked:
        blocks = check_blocks(blocks)
    code24 = _code("code24", code24)
    code52 = _code("code52", code52)
    return twoport.cascade(
        front(blocks, coil_q),
        node.shunts(blocks["freq"], blocks["trap24_y"][code24], blocks["trap52_y"][code52],
                    blocks["trap24_in"][code24], blocks["trap52_in"][code52]),
        back(blocks))


def _gain(blocks, code24, code52, coil_q):
    whole = chain(blocks, code24, code52, coil_q, checked=True)
    return whole, twoport.voltage_gain(whole, SOURCE_R, load(blocks["freq"]))


def evaluate(blocks, code24, code52, coil_q=COIL_Q):
    """Gain, noise figure and rejection rows at one code pair.

    gain is the voltage at OUT over the source EMF, gain_db the project's gain
    (over half the EMF) and nf_db the noise figure from a 50 ohm source at 290 K."""
    blocks = check_blocks(blocks)
    whole, gain = _gain(blocks, code24, code52, coil_q)
    gain_db = measure.gain_db(gain, 1.0)
    nf_db = 10 * np.log10(twoport.noise_factor(whole, SOURCE_R, twoport.T0))
    return {
        "freq": blocks["freq"],
        "gain": gain,
        "gain_db": gain_db,
        "nf_db": nf_db,
        "rows": pick.rejection_rows(blocks["freq"], gain_db),
    }


def notch_tables(blocks, code24=8, code52=8, coil_q=COIL_Q):
    """Notch of each trap at all its codes, the other trap held at its given code."""
    blocks = check_blocks(blocks)
    code24 = _code("code24", code24)
    code52 = _code("code52", code52)
    gains24 = [measure.gain_db(_gain(blocks, code, code52, coil_q)[1]) for code in range(CODES)]
    gains52 = [measure.gain_db(_gain(blocks, code24, code, coil_q)[1]) for code in range(CODES)]
    return {
        "trap24": node.notch_table(blocks["freq"], gains24, "trap24"),
        "trap52": node.notch_table(blocks["freq"], gains52, "trap52"),
    }
