# Chain model on networks with a known answer

import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN
from scipy.constants import zero_Celsius
from scipy.optimize import minimize_scalar

from measure.measure import MeasureError
from model import lna, match, node, twoport
from model.pick import CODES, F_REF, rejection_rows

FREQ = np.linspace(2e9, 6e9, 801)
OMEGA = 2 * np.pi * FREQ
T0 = 290.0
T_HOT = 85 + zero_Celsius
SEED = 20240611


def kt4(kelvin):
    return 4 * BOLTZMANN * kelvin


def random_complex(rng, shape, scale=1.0):
    return scale * (rng.standard_normal(shape) + 1j * rng.standard_normal(shape))


def random_noise(rng, points, scale):
    """Hermitian, positive semidefinite and correlated (N, 2, 2)."""
    root = random_complex(rng, (points, 2, 2))
    return scale * root @ twoport.hermitian(root)


def output_noise(gains, correlation):
    """PSD at the output from injections with the given correlation; gains (N, k)."""
    return np.einsum("ni,nij,nj->n", gains, correlation, np.conj(gains)).real


# Matrix conversions

def test_y_and_abcd_convert_both_ways():
    rng = np.random.default_rng(SEED)
    y = random_complex(rng, (9, 2, 2), 0.02)
    assert np.allclose(twoport.abcd_to_y(twoport.y_to_abcd(y)), y, rtol=1e-12, atol=0)

    print("a series impedance has the chain matrix [[1, Z], [0, 1]]")
    z = np.array([30 + 40j, 5 - 2j])
    y_series = twoport.matrix(1 / z, -1 / z, -1 / z, 1 / z)
    y_series[:, 1, 0] *= 1 + 1e-15
    expected = twoport.matrix(np.ones(2), z, np.zeros(2), np.ones(2))
    assert np.allclose(twoport.y_to_abcd(y_series), expected, atol=1e-9)


def test_noise_matrices_convert_both_ways():
    rng = np.random.default_rng(SEED)
    y = random_complex(rng, (9, 2, 2), 0.02)
    cy = random_noise(rng, 9, 1e-22)
    ca = twoport.cy_to_ca(y, cy)
    assert np.allclose(twoport.ca_to_cy(twoport.y_to_abcd(y), ca), cy, rtol=1e-10, atol=0)


def test_resistor_across_port_one_is_a_shunt_in_front():
    print("R across the input of a transconductor, as one Y and as a shunt then the transconductor")
    points, resistance, gm = 5, 200.0, 0.04
    zeros = np.zeros(points)
    y = twoport.matrix(zeros + 1 / resistance, zeros, zeros + gm, zeros)
    cy = twoport.matrix(zeros + kt4(T0) / resistance, zeros, zeros, zeros)
    whole = twoport.from_y(y, cy)
    parts = twoport.cascade(
        twoport.shunt(zeros + 1 / resistance, kt4(T0) / resistance),
        twoport.from_y(twoport.matrix(zeros, zeros, zeros + gm, zeros), np.zeros((points, 2, 2))))
    assert np.allclose(whole.abcd, parts.abcd, rtol=1e-12, atol=0)
    assert np.allclose(whole.ca, parts.ca, rtol=1e-12, atol=1e-40)


# Gain of a cascade

@pytest.mark.parametrize("order", ["resistors first", "transconductor first"])
def test_cascade_gain_depends_on_order(order):
    points = 3
    zeros = np.zeros(points)
    zs, r_series, r_shunt, gm = 50.0, 30.0, 120.0, 0.02
    yl = 1 / 400 + 1j * np.array([0.0, 1e-3, -2e-3])
    resistors = [twoport.series(zeros + r_series, T0), twoport.shunt(zeros + 1 / r_shunt)]
    transconductor = twoport.from_y(twoport.matrix(zeros, zeros, zeros + gm, zeros),
                                    np.zeros((points, 2, 2)))
    if order == "resistors first":
        stages = resistors + [transconductor]
        expected = r_shunt / (zs + r_series + r_shunt) * (-gm / yl)
    else:
        stages = [transconductor] + resistors
        expected = -gm / (1 / r_shunt + yl)
    gain = twoport.voltage_gain(twoport.cascade(*stages), zs, yl)
    print(f"{order}: gain {gain[0]:.4f}, closed form {expected[0]:.4f}")
    assert np.allclose(gain, expected, rtol=1e-12, atol=0)


# Noise factor

@pytest.mark.parametrize("resistance", [50.0, 100.0])
def test_series_resistor_noise_figure(resistance):
    nf = 10 * np.log10(twoport.noise_factor(twoport.series(np.full(3, resistance), T0), 50.0))
    expected = 10 * math.log10(1 + resistance / 50)
    print(f"{resistance:g} ohm in series with 50 ohm: NF {nf[0]:.4f} dB, closed form {expected:.4f} dB")
    assert np.allclose(nf, expected, atol=1e-12)
    assert abs(nf[0] - 10 * math.log10(1 + resistance / 100)) > 0.5, "2kT in place of 4kT"
    assert abs(nf[0] - 10 * math.log10(1 + resistance / 25)) > 0.5, "8kT in place of 4kT"


@pytest.mark.parametrize("kelvin, expected_db", [(T_HOT, 3.49), (T0, 3.01)])
def test_matched_pad_noise_figure(kelvin, expected_db):
    loss = 2.0
    k = math.sqrt(loss)
    r_series = 50 * (k - 1) / (k + 1)
    r_shunt = 2 * 50 * k / (loss - 1)
    points = np.ones(4)
    pad = twoport.cascade(
        twoport.series(r_series * points, kelvin),
        twoport.shunt(points / r_shunt, kt4(kelvin) / r_shunt),
        twoport.series(r_series * points, kelvin))
    gain = twoport.voltage_gain(pad, 50.0, 1 / 50)
    assert np.allclose(np.abs(gain), 0.5 / k, rtol=1e-12), "pad is not matched at 3 dB"
    nf = 10 * np.log10(twoport.noise_factor(pad, 50.0))
    print(f"pad at {kelvin:.2f} K: NF {nf[0]:.4f} dB")
    assert np.allclose(nf, 10 * math.log10(1 + (loss - 1) * kelvin / T0), atol=1e-12)
    assert nf[0] == pytest.approx(expected_db, abs=0.005)


def test_correlated_noise_matches_nodal_solve():
    rng = np.random.default_rng(SEED)
    points = 12
    y = random_complex(rng, (points, 2, 2), 0.02)
    cy = random_noise(rng, points, 1e-22)
    zs = 50 + random_complex(rng, points, 20).real * 1 + 1j * np.linspace(-60, 60, points)
    yl = random_complex(rng, points, 0.01)
    assert abs(cy[0, 0, 1]) > 0.3 * math.sqrt(cy[0, 0, 0].real * cy[0, 1, 1].real), "weak correlation"

    # Solve the two nodes directly
    nodal = y.copy()
    nodal[:, 0, 0] += 1 / zs
    nodal[:, 1, 1] += yl
    out = np.linalg.inv(nodal)[:, 1, :]
    gain = out[:, 0] / zs
    emf_noise = output_noise(out, cy) / np.abs(gain) ** 2
    expected = 1 + emf_noise / (kt4(T0) * zs.real)

    stage = twoport.from_y(y, cy)
    factor = twoport.noise_factor(stage, zs)
    assert np.allclose(twoport.voltage_gain(stage, zs, yl), gain, rtol=1e-10, atol=0)
    assert np.allclose(factor, expected, rtol=1e-10, atol=0)

    print("a reactive source with the sign of Im Zs swapped gives another noise factor")
    swapped = twoport.noise_factor(stage, np.conj(zs))
    assert np.all(np.abs(swapped - factor)[zs.imag != 0] > 1e-3 * factor[zs.imag != 0])

    print("the quadratic form taken with [1, Zs] in place of [1, conj(Zs)] is caught")
    w = np.stack([np.ones(points), zs], axis=-1)
    wrong = 1 + np.einsum("ni,nij,nj->n", np.conj(w), stage.ca, w).real / (kt4(T0) * zs.real)
    assert not np.allclose(wrong, expected, rtol=1e-3)


def test_cascade_noise_matches_nodal_solve():
    rng = np.random.default_rng(SEED + 1)
    points = 12
    y1, y2 = random_complex(rng, (2, points, 2, 2), 0.02)
    cy1, cy2 = random_noise(rng, points, 1e-22), random_noise(rng, points, 3e-22)
    zs = 50.0 - 25j
    yl = 0.01 + 0.004j

    # Solve the three nodes directly
    nodal = np.zeros((points, 3, 3), dtype=complex)
    nodal[:, :2, :2] += y1
    nodal[:, 1:, 1:] += y2
    nodal[:, 0, 0] += 1 / zs
    nodal[:, 2, 2] += yl
    out = np.linalg.inv(nodal)[:, 2, :]
    gain = out[:, 0] / zs
    noise = output_noise(out[:, :2], cy1) + output_noise(out[:, 1:], cy2)
    expected = 1 + noise / np.abs(gain) ** 2 / (kt4(T0) * zs.real)

    whole = twoport.cascade(twoport.from_y(y1, cy1), twoport.from_y(y2, cy2))
    assert np.allclose(twoport.voltage_gain(whole, zs, yl), gain, rtol=1e-10, atol=0)
    assert np.allclose(twoport.noise_factor(whole, zs), expected, rtol=1e-10, atol=0)


@pytest.mark.parametrize("case", ["shape", "empty", "nan", "negative noise", "not hermitian"])
def test_two_port_rejects_bad_matrices(case):
    y = np.tile(np.array([[0.01, 0], [0.05, 0.002]], dtype=complex), (4, 1, 1))
    cy = np.tile(np.eye(2) * 1e-22, (4, 1, 1)).astype(complex)
    if case == "shape":
        y = y[:, :, :1]
    elif case == "empty":
        y, cy = y[:0], cy[:0]
    elif case == "nan":
        y[2, 1, 0] = np.nan
    elif case == "negative noise":
        cy[1, 1, 1] = -1e-22
    else:
        cy[3, 0, 1] = 1e-23
    with pytest.raises(MeasureError):
        twoport.from_y(y, cy)


# Input match

def test_coil_resistance_is_q10_at_4ghz():
    assert match.coil_resistance(2.9e-9) == pytest.approx(2 * math.pi * 4e9 * 2.9e-9 / 10)
    assert match.coil_resistance(2.9e-9, 20) == pytest.approx(match.coil_resistance(2.9e-9) / 2)


@pytest.mark.parametrize("kelvin, coil_q", [(T_HOT, 10.0), (T0, 10.0), (T0, 20.0)])
def test_match_against_closed_form(kelvin, coil_q):
    zs = 50.0
    z_block = 0.055 + 1 / (1j * OMEGA * 5e-12)
    branch = z_block + match.coil_resistance(2.9e-9, coil_q) + 1j * OMEGA * 2.9e-9
    y_rfin = 1j * OMEGA * 20e-15
    y_g = 1j * OMEGA * 19e-15
    network = match.match(FREQ, z_block, kelvin, coil_q=coil_q)

    # Open G: divider of the source, the RFIN cap and the branch into the G cap
    expected_gain = 1 / ((1 + branch * y_g) * (1 + zs * y_rfin) + zs * y_g)
    assert np.allclose(twoport.voltage_gain(network, zs, 0.0), expected_gain, rtol=1e-10, atol=0)

    # Branch noise reaches the EMF through the RFIN cap
    expected_factor = 1 + kt4(kelvin) * branch.real * np.abs(1 + zs * y_rfin) ** 2 / (kt4(T0) * zs)
    factor = twoport.noise_factor(network, zs)
    print(f"match at {kelvin:.2f} K, Q {coil_q:g}: NF at 4 GHz "
          f"{10 * np.log10(np.interp(4e9, FREQ, factor)):.4f} dB")
    assert np.allclose(factor, expected_factor, rtol=1e-10, atol=0)


# Whole chain on known blocks

def series_trap(freq, f0, inductance=5e-9, resistance=2.0, kelvin=T0):
    """Admittance and noise current of a series RLC."""
    omega = 2 * np.pi * freq
    capacitance = 1 / ((2 * np.pi * f0) ** 2 * inductance)
    y = 1 / (resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    return y, kt4(kelvin) * y.real


def known_blocks(freq=FREQ, temp_c=85.0, f24=None, f52=None, r24=2.0, r52=2.0, seed=None):
    """Blocks from lumped networks; random correlated stage and follower noise when seeded."""
    omega = 2 * np.pi * freq
    points = freq.size
    kelvin = temp_c + zero_Celsius
    zeros = np.zeros(points)
    stage_y = twoport.matrix(1j * omega * 150e-15 + 1e-4, -1j * omega * 5e-15,
                             zeros + 0.06, 1 / 400 + 1j * omega * 60e-15)
    drv_y = twoport.matrix(1j * omega * 20e-15, zeros, zeros - 0.03,
                           0.03 + 1e-3 + 1j * omega * 40e-15)
    if seed is None:
        stage_cy = twoport.matrix(zeros, zeros, zeros, zeros + kt4(kelvin) * 0.06)
        drv_cy = twoport.matrix(zeros, zeros, zeros, zeros + kt4(kelvin) * 0.03)
    else:
        rng = np.random.default_rng(seed)
        stage_cy = random_noise(rng, points, kt4(kelvin) * 0.02)
        drv_cy = random_noise(rng, points, kt4(kelvin) * 0.01)
    f24 = 2.1e9 * 1.02 ** np.arange(CODES) if f24 is None else f24
    f52 = 4.6e9 * 1.02 ** np.arange(CODES) if f52 is None else f52
    traps24 = [series_trap(freq, f, resistance=r24, kelvin=kelvin) for f in f24]
    traps52 = [series_trap(freq, f, inductance=4e-9, resistance=r52, kelvin=kelvin) for f in f52]
    return {
        "freq": freq,
        "temp_c": temp_c,
        "z_block": 0.055 + 1 / (1j * omega * 5e-12),
        "stage_y": stage_y,
        "stage_cy": stage_cy,
        "drv_y": drv_y,
        "drv_cy": drv_cy,
        "trap24_y": np.array([y for y, _ in traps24]),
        "trap52_y": np.array([y for y, _ in traps52]),
        "trap24_in": np.array([noise for _, noise in traps24]),
        "trap52_in": np.array([noise for _, noise in traps52]),
    }


def nodal_chain(blocks, code24, code52):
    """Gain over the EMF and noise factor from a direct solve of RFIN, G, D and OUT."""
    freq = blocks["freq"]
    omega = 2 * np.pi * freq
    kelvin = blocks["temp_c"] + zero_Celsius
    zs = 50.0
    branch = blocks["z_block"] + match.coil_resistance(2.9e-9) + 1j * omega * 2.9e-9
    y_traps = blocks["trap24_y"][code24] + blocks["trap52_y"][code52]

    nodal = np.zeros((freq.size, 4, 4), dtype=complex)
    nodal[:, 0, 0] += 1 / zs + 1j * omega * 20e-15
    nodal[:, :2, :2] += np.array([[1, -1], [-1, 1]]) / branch[:, None, None]
    nodal[:, 1, 1] += 1j * omega * 19e-15
    nodal[:, 1:3, 1:3] += blocks["stage_y"]
    nodal[:, 2, 2] += y_traps + 1j * omega * 15e-15
    nodal[:, 2:, 2:] += blocks["drv_y"]
    nodal[:, 3, 3] += 1j * omega * 208e-15 + 1 / 2e3
    out = np.linalg.inv(nodal)[:, 3, :]
    gain = out[:, 0] / zs

    noise = (np.abs(out[:, 0] - out[:, 1]) ** 2 * kt4(kelvin) * branch.real / np.abs(branch) ** 2
             + output_noise(out[:, 1:3], blocks["stage_cy"])
             + np.abs(out[:, 2]) ** 2 * (blocks["trap24_in"][code24] + blocks["trap52_in"][code52])
             + output_noise(out[:, 2:], blocks["drv_cy"]))
    return gain, 1 + noise / np.abs(gain) ** 2 / (kt4(T0) * zs)


@pytest.mark.parametrize("code24, code52", [(3, 12), (12, 3)])
def test_chain_matches_nodal_solve(code24, code52):
    blocks = known_blocks(seed=SEED)
    result = lna.evaluate(blocks, code24, code52)
    gain, factor = nodal_chain(blocks, code24, code52)
    print(f"codes {code24}/{code52}: gain at 4 GHz {np.interp(4e9, FREQ, result['gain_db']):.3f} dB, "
          f"NF {np.interp(4e9, FREQ, result['nf_db']):.3f} dB")
    assert np.allclose(result["gain"], gain, rtol=1e-9, atol=0)
    assert np.allclose(result["gain_db"], 20 * np.log10(2 * np.abs(gain)), atol=1e-9)
    assert np.allclose(result["nf_db"], 10 * np.log10(factor), atol=1e-9)
    assert result["rows"] == pytest.approx(rejection_rows(FREQ, 20 * np.log10(2 * np.abs(gain))))


def test_chain_noise_follows_the_corner_temperature():
    cold = lna.evaluate(known_blocks(temp_c=-40.0), 8, 8)["nf_db"]
    hot = lna.evaluate(known_blocks(temp_c=85.0), 8, 8)["nf_db"]
    assert np.all(hot > cold + 0.3), "the blocks' noise does not scale with the corner"


# Notch search

def trap_at_node(f0, resistance, r_node=150.0, gm=0.05):
    """Gain in dB of a transconductor into a resistor shunted by a series trap."""
    y_trap, _ = series_trap(FREQ, f0, resistance=resistance)
    return 20 * np.log10(np.abs(gm / (1 / r_node + y_trap)))


def closed_depth(f0, resistance, r_node=150.0):
    """Gain at F_REF over the gain at f0, where the trap is a plain resistor."""
    y_ref, _ = series_trap(np.array([F_REF]), f0, resistance=resistance)
    at_ref = np.abs(1 / (1 / r_node + y_ref[0]))
    at_notch = r_node * resistance / (r_node + resistance)
    return 20 * math.log10(at_ref / at_notch)


def test_series_trap_notch_sits_at_f0():
    f0 = 2.44e9
    found = node.notch(FREQ, trap_at_node(f0, 2.0), *node.WINDOWS["trap24"])
    expected = closed_depth(f0, 2.0)
    print(f"notch {found.freq / 1e9:.5f} GHz, {found.depth_db:.3f} dB deep; closed form {expected:.3f} dB")
    assert found.found
    assert found.freq == pytest.approx(f0, rel=1e-3)
    assert found.depth_db == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("f0", [1.8e9, 3.2e9])
def test_notch_outside_its_window_is_not_found(f0):
    found = node.notch(FREQ, trap_at_node(f0, 2.0), *node.WINDOWS["trap24"])
    print(f"trap at {f0 / 1e9:g} GHz: {found}")
    assert not found.found
    assert math.isnan(found.freq) and math.isnan(found.depth_db)


def test_notch_inside_is_found_below_a_lower_window_edge():
    gain = trap_at_node(2.44e9, 30.0) + np.where(FREQ < 2.1e9, -30.0 * (2.1e9 - FREQ) / 1e8, 0.0)
    found = node.notch(FREQ, gain, *node.WINDOWS["trap24"])
    assert gain[0] < np.interp(2.44e9, FREQ, gain), "edge should lie below the notch"
    assert found.found and found.freq == pytest.approx(2.44e9, rel=1e-3)


@pytest.mark.parametrize("r24, r52", [(2.0, 10.0), (10.0, 2.0)])
def test_two_notches_with_unequal_depths(r24, r52):
    f24, f52 = 2.44e9, 5.25e9
    y24, _ = series_trap(FREQ, f24, resistance=r24)
    y52, _ = series_trap(FREQ, f52, inductance=4e-9, resistance=r52)
    gain = 20 * np.log10(np.abs(0.05 / (1 / 150.0 + y24 + y52)))
    notch24 = node.notch(FREQ, gain, *node.WINDOWS["trap24"])
    notch52 = node.notch(FREQ, gain, *node.WINDOWS["trap52"])

    # Take the closed form from a fine search of the same network
    def gain_at(f):
        a, _ = series_trap(np.array([f]), f24, resistance=r24)
        b, _ = series_trap(np.array([f]), f52, inductance=4e-9, resistance=r52)
        return 20 * np.log10(np.abs(0.05 / (1 / 150.0 + a[0] + b[0])))

    for found, f0 in ((notch24, f24), (notch52, f52)):
        bottom = minimize_scalar(gain_at, bounds=(f0 * 0.98, f0 * 1.02), method="bounded",
                                 options={"xatol": 1e3})
        expected = gain_at(F_REF) - bottom.fun
        print(f"R {r24:g}/{r52:g} ohm: notch {found.freq / 1e9:.5f} GHz, {found.depth_db:.3f} dB, "
              f"closed form {bottom.x / 1e9:.5f} GHz, {expected:.3f} dB")
        assert found.found
        assert found.freq == pytest.approx(bottom.x, rel=1e-3)
        assert found.depth_db == pytest.approx(expected, abs=0.01)
    deeper = notch24 if r24 < r52 else notch52
    shallower = notch52 if r24 < r52 else notch24
    assert deeper.depth_db > shallower.depth_db + 10


def test_notch_tables_through_the_chain():
    f24 = 2.6e9 * 1.02 ** np.arange(CODES)
    f52 = 4.3e9 * 1.02 ** np.arange(CODES)
    blocks = known_blocks(f24=f24, f52=f52)
    tables = lna.notch_tables(blocks, code24=5, code52=5)
    for trap, f0 in (("trap24", f24), ("trap52", f52)):
        low, high = node.WINDOWS[trap]
        table = tables[trap]
        inside = (f0 > low + 10e6) & (f0 < high - 10e6)
        print(f"{trap}: found at codes {np.nonzero(table.found)[0].tolist()}")
        assert np.array_equal(table.found, inside), f"{trap}: notches found at the wrong codes"
        assert np.allclose(table.freq[inside], f0[inside], rtol=1e-3, atol=0)
        assert np.all(np.isnan(table.freq[~inside])) and np.all(np.isnan(table.depth_db[~inside]))
        assert np.all(table.depth_db[inside] > 10)

    print("trap24 depth at code 3 against a fine search of the direct solve")
    fine = np.linspace(f24[3] * 0.99, f24[3] * 1.01, 2001)
    fine_blocks = known_blocks(freq=np.concatenate([fine, [F_REF]]), f24=f24, f52=f52)
    gain, _ = nodal_chain(fine_blocks, 3, 5)
    expected = 20 * np.log10(np.abs(gain[-1] / gain[:-1]).max())
    assert tables["trap24"].depth_db[3] == pytest.approx(expected, abs=0.01)


# Block dict checks

def garble(blocks, case):
    key, change = case
    if change == "missing":
        del blocks[key]
    elif change == "short":
        blocks[key] = blocks[key][:-1]
    elif change == "nan":
        blocks[key] = np.array(blocks[key], dtype=complex if np.iscomplexobj(blocks[key]) else float)
        blocks[key].flat[7] = np.nan
    elif change == "negative":
        blocks[key] = -blocks[key]
    elif change == "reversed":
        blocks[key] = blocks[key][::-1]
    elif change == "text":
        blocks[key] = "nokit"
    return blocks


@pytest.mark.parametrize("case", [
    ("stage_cy", "missing"), ("trap52_in", "missing"), ("freq", "reversed"), ("freq", "nan"),
    ("temp_c", "text"), ("z_block", "short"), ("stage_y", "short"), ("drv_y", "nan"),
    ("drv_cy", "negative"), ("trap24_y", "short"), ("trap52_y", "nan"), ("trap24_in", "negative"),
    ("trap52_in", "text"),
], ids=lambda case: "-".join(case))
def test_garbled_blocks_fail(case):
    blocks = garble(known_blocks(), case)
    with pytest.raises(MeasureError, match=case[0]):
        lna.evaluate(blocks, 8, 8)


@pytest.mark.parametrize("code", [-1, 16, 2.0, None])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(MeasureError, match="code24"):
        lna.evaluate(known_blocks(), code, 8)
