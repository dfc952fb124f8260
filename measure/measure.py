# Measurements on ngspice results

import math
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.interpolate import CubicSpline

MIN_PERIODS = 3
MIN_POINTS_PER_PERIOD = 20
MAX_RAW_STEP_PER_PERIOD = 0.125


class MeasureError(Exception):
    pass


# Input checks

def _array(name, x, allow_complex=False):
    try:
        a = np.asarray(x)
    except Exception as error:
        raise MeasureError(f"{name}: not an array ({error})") from None
    if a.dtype.kind == "c":
        if not allow_complex:
            raise MeasureError(f"{name}: complex values where real ones are needed")
    elif a.dtype.kind in "biuf":
        a = a.astype(float)
    else:
        raise MeasureError(f"{name}: non-numeric values (dtype {a.dtype})")
    if a.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise MeasureError(f"{name}: NaN or infinite values")
    return a


def _scalar(name, x):
    a = _array(name, x)
    if a.ndim != 0:
        raise MeasureError(f"{name}: a single number is needed, got shape {a.shape}")
    return float(a)


def _same_shape(**arrays):
    shapes = {name: a.shape for name, a in arrays.items()}
    if len(set(shapes.values())) != 1:
        raise MeasureError(f"unequal shapes: {shapes}")


def _sweep(scale_name, scale, y, allow_complex=True):
    """Return a 1-D scale in increasing order with its values."""
    scale = _array(scale_name, scale)
    y = _array("y", y, allow_complex)
    _same_shape(**{scale_name: scale, "y": y})
    if scale.ndim != 1 or scale.size < 2:
        raise MeasureError(f"{scale_name}: need a 1-D sweep of at least 2 points")
    step = np.diff(scale)
    if np.all(step < 0):
        return scale[::-1], y[::-1]
    if not np.all(step > 0):
        raise MeasureError(
            f"{scale_name}: not strictly monotonic (repeated or joined sweeps?)")
    return scale, y


def _interpolate(scale, y, x):
    if np.iscomplexobj(y):
        return np.interp(x, scale, y.real) + 1j * np.interp(x, scale, y.imag)
    return np.interp(x, scale, y)


# ngspice wrdata files

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Group the header into vectors
    names = [name.lower() for name in lines[0].split()]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line (set wr_vecnames before wrdata)")
    groups = []
    for index, name in enumerate(names):
        if groups and groups[-1][0] == name:
            groups[-1][1].append(index)
        else:
            groups.append((name, [index]))
    seen = set()
    for name, indices in groups:
        if name in seen:
            raise MeasureError(
                f"{path}: column {name!r} appears twice apart "
                "(set wr_singlescale before wrdata)")
        if len(indices) > 2:
            raise MeasureError(f"{path}: column {name!r} appears {len(indices)} times")
        seen.add(name)

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = sorted({names[j] for j in np.nonzero(~np.isfinite(table))[1]})
        raise MeasureError(f"{path}: NaN or infinite values in {', '.join(bad)}")

    # Build one array a vector
    vectors = {}
    for name, indices in groups:
        if len(indices) == 2:
            vectors[name] = table[:, indices[0]] + 1j * table[:, indices[1]]
        else:
            vectors[name] = table[:, indices[0]]

    if isinstance(columns, str):
        columns = [columns]
    missing = [name for name in (columns or []) if name.lower() not in vectors]
    if missing:
        raise MeasureError(
            f"{path}: missing column(s) {', '.join(missing)}; "
            f"present: {', '.join(vectors)}")
    return vectors


# Gain and S-parameters

def _db20(name, x):
    magnitude = np.abs(_array(name, x, allow_complex=True))
    if np.any(magnitude == 0):
        raise MeasureError(f"{name}: zero magnitude has no dB value")
    return 20 * np.log10(magnitude)


def gain_db(v_out, v_emf=1.0):
    """Output voltage over the available voltage of a 50 ohm source (half its EMF)."""
    v_out = _array("v_out", v_out, allow_complex=True)
    v_emf = _array("v_emf", v_emf, allow_complex=True)
    if np.any(v_emf == 0):
        raise MeasureError("v_emf: zero source EMF")
    if v_emf.ndim != 0:
        _same_shape(v_out=v_out, v_emf=v_emf)
    return _db20("v_out", v_out) - 20 * np.log10(np.abs(v_emf) / 2)


def s_db(s):
    return _db20("s", s)


def rejection_db(gain_ref_db, gain_db):
    """Positive when the gain lies below the in-band reference."""
    reference = _array("gain_ref_db", gain_ref_db)
    gain = _array("gain_db", gain_db)
    if reference.ndim != 0 and gain.ndim != 0:
        _same_shape(gain_ref_db=reference, gain_db=gain)
    return reference - gain


def rollett_k(s11, s12, s21, s22):
    s11, s12, s21, s22 = (_array(name, s, allow_complex=True) for name, s in
                          (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22)))
    _same_shape(s11=s11, s12=s12, s21=s21, s22=s22)
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("rollett_k: |s12 s21| is 0, K is undefined")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


# Sweeps

def value_at(freq, y, f):
    freq, y = _sweep("freq", freq, y)
    f = _array("f", f)
    if np.any(f < freq[0]) or np.any(f > freq[-1]):
        raise MeasureError(
            f"value_at: {np.array2string(f)} Hz outside the sweep "
            f"{freq[0]:g} to {freq[-1]:g} Hz")
    return _interpolate(freq, y, f)


def _interval(kind, low, high, unit, scale, scale_name):
    """Check that low..high is a forward interval that lies within the scale."""
    low = _scalar(f"{kind} start", low)
    high = _scalar(f"{kind} stop", high)
    if not low < high:
        raise MeasureError(f"{kind} {low:g} to {high:g} {unit} is empty or reversed")
    if low < scale[0] or high > scale[-1]:
        raise MeasureError(
            f"{kind} {low:g} to {high:g} {unit} outside the {scale_name} "
            f"{scale[0]:g} to {scale[-1]:g} {unit}")
    return low, high


def _band(freq, y, f_lo, f_hi):
    freq, y = _sweep("freq", freq, y, allow_complex=False)
    f_lo, f_hi = _interval("band", f_lo, f_hi, "Hz", freq, "sweep")
    inside = (freq > f_lo) & (freq < f_hi)
    edges = _interpolate(freq, y, np.array([f_lo, f_hi]))
    return np.concatenate(([edges[0]], y[inside], [edges[1]]))


def band_min(freq, y, f_lo, f_hi):
    return float(np.min(_band(freq, y, f_lo, f_hi)))


def band_max(freq, y, f_lo, f_hi):
    return float(np.max(_band(freq, y, f_lo, f_hi)))


# Noise

def _noise_ratio(name, inoise, rs, t0):
    """Input-referred noise power over the source resistor's noise power at t0."""
    inoise = _array(name, inoise)
    rs = _scalar("rs", rs)
    t0 = _scalar("t0", t0)
    if np.any(inoise <= 0):
        raise MeasureError(f"{name}: non-positive noise density")
    if rs <= 0 or t0 <= 0:
        raise MeasureError(f"{name}: rs = {rs} and t0 = {t0} must be positive")
    return inoise ** 2 / (4 * BOLTZMANN * t0 * rs)


def nf_db(inoise_emf, rs=50.0, t0=290.0):
    """Noise figure from the input-referred noise density referred to the source EMF."""
    return 10 * np.log10(_noise_ratio("inoise_emf", inoise_emf, rs, t0))


def nf_added_db(inoise_added, rs=50.0, t0=290.0):
    """Noise figure from the added noise alone, referred to the source EMF (source resistor noiseless)."""
    return 10 * np.log10(1 + _noise_ratio("inoise_added", inoise_added, rs, t0))


# Transients

def _record(t, v):
    t = _array("t", t)
    v = _array("v", v)
    _same_shape(t=t, v=v)
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("t: need a 1-D record of at least 2 points")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("t: time is not strictly increasing")
    return t, v


def _window(t, t_start, t_stop):
    return _interval("window", t_start, t_stop, "s", t, "record")


def tone_amplitudes(t, v, freqs, t_start, t_stop):
    """Peak amplitude of each tone, fitted jointly with a constant."""
    t, v = _record(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    freqs = _array("freqs", freqs).ravel()
    if np.any(freqs <= 0):
        raise MeasureError("freqs: tone frequencies must be positive")
    span = t_stop - t_start

    # Check the window against the tones
    if span * freqs.min() < MIN_PERIODS:
        raise MeasureError(
            f"window of {span:g} s holds {span * freqs.min():.2f} periods of "
            f"{freqs.min():g} Hz, need {MIN_PERIODS}")
    if freqs.size > 1 and np.min(np.diff(np.sort(freqs))) * span < 1:
        raise MeasureError("freqs: tones closer than 1/window cannot be told apart")

    # Check the raw time steps
    first = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    last = min(np.searchsorted(t, t_stop, side="left"), t.size - 1)
    period = 1 / freqs.max()
    largest_step = np.max(np.diff(t[first:last + 1]))
    if largest_step > MAX_RAW_STEP_PER_PERIOD * period:
        raise MeasureError(
            f"too few samples: a {largest_step:g} s step against a {period:g} s period "
            f"(limit {MAX_RAW_STEP_PER_PERIOD} period, set TMAX)")

    # Resample on a uniform grid
    # A cubic spline is used because linear interpolation attenuates a tone by about
    # (pi f h)^2 / 3, which is 0.9 % at 5.25 GHz with the 10 ps steps of a bench.
    margin_first = max(first - 3, 0)
    margin_last = min(last + 4, t.size)
    spline = CubicSpline(t[margin_first:margin_last], v[margin_first:margin_last])
    points = max(math.ceil(span * freqs.max() * MIN_POINTS_PER_PERIOD), last - first + 1)
    grid = t_start + span * np.arange(points) / points
    samples = spline(grid)

    # Fit a constant and a cosine and sine per tone
    phase = 2 * np.pi * np.outer(grid - t_start, freqs)
    design = np.column_stack([np.ones(points), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(design, samples, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("tone fit is singular")
    tones = freqs.size
    return list(np.hypot(coefficients[1:1 + tones], coefficients[1 + tones:]))


def tone_amplitude(t, v, f, t_start, t_stop):
    """Peak amplitude of one tone. Other tones leak in unless they complete whole
    periods in the window; fit them together with tone_amplitudes otherwise."""
    return tone_amplitudes(t, v, [_scalar("f", f)], t_start, t_stop)[0]


def peak_to_peak(t, v, t_start, t_stop):
    """Max minus min over the window, the interpolated edge values included."""
    t, v = _record(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    values = np.concatenate((np.interp([t_start, t_stop], t, v), v[inside]))
    return float(np.max(values) - np.min(values))


def window_mean(t, v, t_start, t_stop):
    """Time-weighted mean over the window, so that dense time steps carry no extra weight."""
    t, v = _record(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.trapezoid(values, times) / (t_stop - t_start))
