# Two-port algebra with noise

from typing import NamedTuple

import numpy as np
from scipy.constants import k as BOLTZMANN

from measure.measure import MeasureError

T0 = 290.0

# relative slack on the Hermitian and positive semidefinite checks of a noise matrix
NOISE_SLACK = 1e-6


class TwoPort(NamedTuple):
    """Chain matrix and noise correlation matrix of a noisy two-port, each (N, 2, 2).

    [V1, I1] = abcd [V2, -I2] + [v, i], with I1 and I2 flowing into the ports and
    v, i a noise voltage and current in front of the noiseless network. The noise
    matrix is ca = <[v, i] [v, i]^H>, one-sided, in V^2/Hz, V A/Hz and A^2/Hz."""
    abcd: np.ndarray
    ca: np.ndarray


# Input checks

def matrices(name, m):
    try:
        m = np.asarray(m, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a numeric array ({error})") from None
    if m.ndim != 3 or m.shape[1:] != (2, 2):
        raise MeasureError(f"{name}: need shape (N, 2, 2), got {m.shape}")
    if m.shape[0] == 0:
        raise MeasureError(f"{name}: empty sweep")
    if not np.all(np.isfinite(m)):
        raise MeasureError(f"{name}: NaN or infinite entries")
    return m


def noise_matrices(name, c):
    """A noise correlation matrix: Hermitian, positive semidefinite."""
    c = matrices(name, c)
    scale = np.max(np.abs(c), axis=(1, 2))
    p1, p2 = c[:, 0, 0], c[:, 1, 1]
    slack = NOISE_SLACK * scale
    if np.any(np.abs(p1.imag) > slack) or np.any(np.abs(p2.imag) > slack) \
            or np.any(p1.real < -slack) or np.any(p2.real < -slack):
        raise MeasureError(f"{name}: negative or complex noise power on the diagonal")
    if np.any(np.abs(c[:, 0, 1] - np.conj(c[:, 1, 0])) > slack):
        raise MeasureError(f"{name}: not Hermitian")
    if np.any(np.abs(c[:, 0, 1]) ** 2 > p1.real * p2.real + NOISE_SLACK * scale ** 2):
        raise MeasureError(f"{name}: correlation above 1")
    return c


def values(name, x, points=None, real=False):
    """A scalar or one value a point, returned as `points` values (as many as given when None)."""
    try:
        x = np.asarray(x, dtype=float if real else complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not {'a real' if real else 'a numeric'} array ({error})") from None
    if points is None:
        x = np.atleast_1d(x)
        points = x.shape[0] if x.ndim == 1 else -1
    if x.ndim == 0:
        x = np.full(points, x)
    if x.shape != (points,) or points == 0:
        raise MeasureError(f"{name}: need a scalar or a 1-D sweep of {points} points, got shape {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{name}: NaN or infinite values")
    return x


def sweep(freq):
    """Frequencies in Hz, positive and strictly increasing."""
    try:
        freq = np.asarray(freq, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"freq: not a real array ({error})") from None
    if freq.ndim != 1 or freq.size == 0:
        raise MeasureError(f"freq: need a 1-D sweep, got shape {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasureError("freq: NaN, infinite or non-positive frequencies")
    if not np.all(np.diff(freq) > 0):
        raise MeasureError("freq: not strictly increasing")
    return freq


def temperature(name, kelvin):
    try:
        kelvin = float(kelvin)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: a single number in kelvin is needed") from None
    if not np.isfinite(kelvin) or kelvin <= 0:
        raise MeasureError(f"{name}: {kelvin} K is not a temperature")
    return kelvin


def matrix(a, b, c, d):
    """Stack four (N,) entries into (N, 2, 2)."""
    return np.stack([np.stack([a, b], axis=-1), np.stack([c, d], axis=-1)], axis=-2)


def hermitian(m):
    return np.conj(np.swapaxes(m, -1, -2))


def _points(*stages):
    counts = {stage.abcd.shape[0] for stage in stages} | {stage.ca.shape[0] for stage in stages}
    if len(counts) != 1:
        raise MeasureError(f"two-ports over unequal sweeps: {sorted(counts)} points")
    return counts.pop()


# Matrix conversions

def y_to_abcd(y, name="y"):
    y = matrices(name, y)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    if np.any(y21 == 0):
        raise MeasureError(f"{name}: y21 is 0, so the chain matrix is undefined")
    return matrix(-y22, -np.ones_like(y21), y12 * y21 - y11 * y22, -y11) / y21[:, None, None]


def abcd_to_y(abcd, name="abcd"):
    abcd = matrices(name, abcd)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    if np.any(b == 0):
        raise MeasureError(f"{name}: B is 0, so the admittance matrix is undefined")
    return matrix(d, b * c - a * d, -np.ones_like(b), a) / b[:, None, None]


def cy_to_ca(y, cy, y_name="y", cy_name="cy"):
    """Short-circuit noise currents (I = Y V + i at both ports) to chain noise."""
    abcd = y_to_abcd(y, y_name)
    cy = noise_matrices(cy_name, cy)
    if cy.shape != abcd.shape:
        raise MeasureError(f"{cy_name}: shape {cy.shape} differs from the admittance's {abcd.shape}")
    b, d = abcd[:, 0, 1], abcd[:, 1, 1]
    transform = matrix(np.zeros_like(b), b, np.ones_like(b), d)
    return transform @ cy @ hermitian(transform)


def ca_to_cy(abcd, ca, name="ca"):
    abcd = matrices("abcd", abcd)
    ca = noise_matrices(name, ca)
    if ca.shape != abcd.shape:
        raise MeasureError(f"{name}: shape {ca.shape} differs from the chain matrix's {abcd.shape}")
    b, d = abcd[:, 0, 1], abcd[:, 1, 1]
    if np.any(b == 0):
        raise MeasureError("abcd: B is 0, so the admittance form is undefined")
    transform = matrix(-d / b, np.ones_like(b), 1 / b, np.zeros_like(b))
    return transform @ ca @ hermitian(transform)


# Two-ports

def from_y(y, cy, y_name="y", cy_name="cy"):
    """A two-port from its admittance matrix and short-circuit noise currents."""
    return TwoPort(y_to_abcd(y, y_name), cy_to_ca(y, cy, y_name, cy_name))


def series(z, kelvin, name="z"):
    """A series impedance with the thermal noise of its real part."""
    kelvin = temperature(f"{name} temperature", kelvin)
    z = values(name, z)
    if np.any(z.real < -NOISE_SLACK * np.abs(z)):
        raise MeasureError(f"{name}: negative resistance has no thermal noise")

    # Clip the rounding residue of a lossless element
    resistance = np.maximum(z.real, 0.0)

    zeros, ones = np.zeros_like(z), np.ones_like(z)
    return TwoPort(matrix(ones, z, zeros, ones),
                   matrix(4 * BOLTZMANN * kelvin * resistance, zeros, zeros, zeros))


def shunt(y, noise=0.0, name="y"):
    """A shunt admittance with a noise current of `noise` A^2/Hz across it."""
    y = values(name, y)
    noise = values(f"{name} noise", noise, y.size, real=True)
    if np.any(noise < 0):
        raise MeasureError(f"{name} noise: negative noise power")
    zeros, ones = np.zeros_like(y), np.ones_like(y)
    return TwoPort(matrix(ones, zeros, y, ones), matrix(zeros, zeros, zeros, noise.astype(complex)))


def cascade(*stages):
    """Chain two-ports from input to output."""
    if not stages:
        raise MeasureError("cascade: no two-ports")
    stages = [TwoPort(matrices("abcd", stage.abcd), noise_matrices("ca", stage.ca)) for stage in stages]
    _points(*stages)
    abcd, ca = stages[0]
    for stage in stages[1:]:
        ca = ca + abcd @ stage.ca @ hermitian(abcd)
        abcd = abcd @ stage.abcd
    return TwoPort(abcd, ca)


# Gain and noise between a source and a load

def voltage_gain(stage, zs, yl):
    """Load voltage over the source EMF."""
    points = _points(stage)
    abcd = matrices("abcd", stage.abcd)
    zs = values("zs", zs, points)
    yl = values("yl", yl, points)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 1 / (a + b * yl + zs * (c + d * yl))


def input_noise(stage, zs):
    """Noise of the two-port referred to the source EMF, V^2/Hz.

    The EMF sees v + zs i, so the quadratic form takes w = [1, conj(zs)]:
    w^H ca w = <|v + zs i|^2>."""
    points = _points(stage)
    ca = noise_matrices("ca", stage.ca)
    zs = values("zs", zs, points)
    w = np.stack([np.ones_like(zs), np.conj(zs)], axis=-1)
    return np.einsum("ni,nij,nj->n", np.conj(w), ca, w).real


def noise_factor(stage, zs, t0=T0):
    """Noise factor from a source impedance zs at t0."""
    t0 = temperature("t0", t0)
    zs = values("zs", zs, _points(stage))
    if np.any(zs.real <= 0):
        raise MeasureError("zs: the source needs a positive resistance")
    return 1 + input_noise(stage, zs) / (4 * BOLTZMANN * t0 * zs.real)
