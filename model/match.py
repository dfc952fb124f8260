# Input match

import numpy as np

from model import twoport

INDUCTANCE = 2.9e-9
COIL_Q = 10.0
F_COIL = 4.0e9
WIRE_RFIN = 20e-15
WIRE_G = 15e-15 + 4e-15


def coil_resistance(inductance, q=COIL_Q):
    """Series resistance of the lumped coil, fixed so that its Q is q at F_COIL."""
    return 2 * np.pi * F_COIL * inductance / q


def match(freq, z_block, kelvin, inductance=INDUCTANCE, coil_q=COIL_Q):
    """RFIN to G: wire cap, blocking cap, coil, then the wire caps at G."""
    freq = twoport.sweep(freq)
    z_block = twoport.values("z_block", z_block, freq.size)
    if not (np.isfinite(inductance) and inductance > 0 and np.isfinite(coil_q) and coil_q > 0):
        raise twoport.MeasureError(f"coil: L = {inductance} H and Q = {coil_q} must be positive")
    omega = 2 * np.pi * freq
    coil = coil_resistance(inductance, coil_q) + 1j * omega * inductance
    return twoport.cascade(
        twoport.shunt(1j * omega * WIRE_RFIN, name="RFIN wire"),
        twoport.series(z_block, kelvin, name="z_block"),
        twoport.series(coil, kelvin, name="coil"),
        twoport.shunt(1j * omega * WIRE_G, name="G wire"))
