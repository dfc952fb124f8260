"""Notch tolerance: ideal traps, the offset search and node D's swing"""

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.measure import MeasureError
from model import blocks as model_blocks, lna, node, tolerance, twoport

F24 = tolerance.TARGETS["trap24"]
FREQ = np.linspace(2e9, 6e9, 801)
R_D = 100.0
GM = 0.1
R_IN = 60.0


def node_pieces(r_d=R_D, gm=GM):
    """A transconductor with a resistive input into a resistor at node D, with
    OUT tied to node D through a noiseless through line."""
    points = FREQ.size
    y = np.zeros((points, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / R_IN
    y[:, 1, 0] = gm
    y[:, 1, 1] = 1 / r_d
    quiet = np.zeros((points, 2, 2), dtype=complex)
    through = twoport.TwoPort(twoport.matrix(*(np.full(points, v, dtype=complex) for v in (1, 0, 0, 1))), quiet)
    return tolerance.Pieces(FREQ, twoport.from_y(y, quiet), through, np.zeros(points, dtype=complex), 300.0)


def series_rlc(freq, x0, q, offset):
    """The same trap written from L, C and R: C and R fixed, L tuned."""
    omega = 2 * np.pi * freq
    capacitance = 1 / (2 * np.pi * F24 * x0)
    inductance = 1 / ((2 * np.pi * F24 * (1 + offset)) ** 2 * capacitance)
    return x0 / q + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def rejection_2g44(offset, x0, q):
    """Rejection at 2.44 GHz of the series RLC trap on R_D and node D's wire cap."""
    def node_z(f):
        return 1 / (1 / R_D + 2j * np.pi * f * node.WIRE_D + 1 / series_rlc(np.array([f]), x0, q, offset)[0])
    return 20 * np.log10(abs(node_z(4e9)) / abs(node_z(F24)))


# ideal trap

def test_trap_on_target_is_its_loss():
    print("trap: admittance at the notch is Q/X0")
    y = tolerance.trap_admittance(np.array([F24]), F24, (265.0, 20.0, np.inf))
    assert y[0] == pytest.approx(20.0 / 265.0, rel=1e-9)


def test_trap_capacitor_below_the_notch():
    print("trap: far below the notch the trap is its capacitor, 1/(w0 X0)")
    freq = np.array([1e6])
    z = 1 / tolerance.trap_admittance(freq, F24, (265.0, 20.0, 2.0))
    capacitance = -1 / (2 * np.pi * freq[0] * z[0].imag)
    assert capacitance == pytest.approx(1 / (2 * np.pi * F24 * 265.0), rel=1e-3)


@pytest.mark.parametrize("ratio, slope", [(np.inf, 1.0), (2.0, 4.0 / 3.0)])
def test_trap_reactance_slope(ratio, slope):
    print(f"trap: slope (w/2) dX/dw at the notch is {slope:.3f} X0 with f_self/f0 = {ratio}")
    step = 1e-5 * F24
    freq = np.array([F24 - step, F24 + step])
    reactance = (1 / tolerance.trap_admittance(freq, F24, (265.0, 20.0, ratio))).imag
    assert F24 / 2 * np.diff(reactance)[0] / (2 * step) == pytest.approx(slope * 265.0, rel=1e-4)


def test_trap_opens_at_its_self_resonance():
    print("trap: no current at f_self")
    y = tolerance.trap_admittance(np.array([2 * F24]), F24, (265.0, 20.0, 2.0))
    assert abs(y[0]) < 1e-12


@pytest.mark.parametrize("offset", [0.02, -0.02])
def test_trap_offset_moves_the_notch_its_way(offset):
    print(f"trap: offset {offset:+.2f} moves the notch to {1 + offset:.2f} times the target")
    freq = np.linspace(0.9 * F24, 1.1 * F24, 20001)
    y = tolerance.trap_admittance(freq, F24, (265.0, 40.0, np.inf), offset)
    assert freq[np.argmax(np.abs(y))] == pytest.approx(F24 * (1 + offset), rel=2e-4)


@pytest.mark.parametrize("trap", [(0.0, 20.0, 2.0), (265.0, -1.0, 2.0), (265.0, 20.0, 1.0), ("x", 20.0, 2.0), (265.0, 20.0)])
def test_trap_rejects_bad_values(trap):
    print(f"trap: {trap!r} is refused")
    with pytest.raises(MeasureError):
        tolerance.trap_admittance(FREQ, F24, trap)


# offset search

def rows_with_edges(low24, high24, low52, high52):
    """Two rows that fail once trap24 leaves low24..high24 or trap52 leaves low52..high52."""
    def rows(offset24, offset52):
        return {
            "a": min(offset24 - low24, high24 - offset24),
            "b": min(offset52 - low52, high52 - offset52),
        }
    return rows


@pytest.mark.parametrize("edges, d_max, signs, row", [
    ((-0.0123, 0.03, -0.03, 0.0087), 0.0085, (1, 1), "b"),
    ((-0.0087, 0.03, -0.03, 0.0123), 0.0085, (-1, 1), "a"),
    ((-0.03, 0.0211, -0.0156, 0.03), 0.0155, (1, -1), "b"),
])
def test_search_finds_the_nearer_edge(edges, d_max, signs, row):
    print(f"search: edges {edges} give d_max {d_max}")
    found = tolerance.search(rows_with_edges(*edges), {"a": 0.0, "b": 0.0})
    assert found.d_max == pytest.approx(d_max, abs=1e-12)
    assert found.failure[1] == signs and found.failure[2] == row


def test_search_misses_on_target():
    print("search: rows missed on target give NaN")
    found = tolerance.search(rows_with_edges(0.001, 0.03, -0.03, 0.03), {"a": 0.0, "b": 0.0})
    assert np.isnan(found.d_max) and found.failure[0] == 0.0


def test_search_holds_everywhere():
    print("search: no miss within the range reports the range")
    found = tolerance.search(rows_with_edges(-1, 1, -1, 1), {"a": 0.0, "b": 0.0}, step=0.001, steps=10)
    assert found.d_max == pytest.approx(0.01) and found.failure is None


def test_search_needs_its_rows():
    print("search: a row missing from the rows fails")
    with pytest.raises(MeasureError):
        tolerance.search(rows_with_edges(-1, 1, -1, 1), {"a": 0.0, "c": 0.0})


# one trap on a resistive node

@pytest.mark.parametrize("x0, q", [(265.0, 40.0), (530.0, 40.0), (265.0, 20.0)])
def test_series_trap_on_resistor(x0, q):
    limit = 14.0
    edges = [brentq(lambda d: rejection_2g44(d, x0, q) - limit, 0.0, sign * 0.2) for sign in (1, -1)]
    expected = np.floor(min(abs(e) for e in edges) / tolerance.STEP + 1e-9) * tolerance.STEP
    print(f"one trap: X0 {x0} Q {q} on {R_D} ohm, rejection edges {edges}, d_max {expected}")
    found = tolerance.tolerance(node_pieces(), ((x0, q, np.inf), None), {"rej_2g44_db": limit})
    assert found.d_max == pytest.approx(expected, abs=1e-12)


def test_series_trap_x0_doubled_is_seen():
    print("one trap: doubling X0 moves d_max")
    base = tolerance.tolerance(node_pieces(), ((265.0, 40.0, np.inf), None), {"rej_2g44_db": 14.0})
    doubled = tolerance.tolerance(node_pieces(), ((530.0, 40.0, np.inf), None), {"rej_2g44_db": 14.0})
    assert abs(base.d_max - doubled.d_max) > 4 * tolerance.STEP


def test_node_swing_and_trap_current():
    print("on target: node D's swing at -23 dBm and the trap current at 4 GHz")
    trap = (265.0, 20.0, 2.0)
    figures = tolerance.on_target(node_pieces(), (trap, None))
    emf = np.sqrt(8 * 50 * 10 ** ((-23 - 30) / 10))
    y_trap = tolerance.trap_admittance(np.array([4e9]), F24, trap)[0]
    y_node = 1 / R_D + 2j * np.pi * 4e9 * node.WIRE_D + y_trap
    swing = GM * emf * R_IN / (R_IN + lna.SOURCE_R) / abs(y_node)
    assert figures["node_d_peak_mv"] == pytest.approx(1e3 * swing, rel=1e-6)
    assert figures["trap24_peak_ma"] == pytest.approx(1e3 * swing * abs(y_trap), rel=1e-6)
    assert figures["trap52_peak_ma"] == 0.0


def test_relief_of_a_flat_node():
    print("relief: a resistive node gives no rejection")
    rows = tolerance.relief(node_pieces())
    assert all(abs(value) < 0.01 for value in rows.values())


def test_shunt_at_node_d():
    print("shunt: 100 ohm across 100 ohm at node D about halves the gain")
    chain = node_pieces()
    bare = tolerance.gain_db(chain, *tolerance.admittances(chain, (None, None)))
    loaded = tolerance.with_shunt(chain, np.full(FREQ.size, 1 / R_D, dtype=complex))
    halved = tolerance.gain_db(loaded, *tolerance.admittances(loaded, (None, None)))
    y_node = 1 / R_D + 2j * np.pi * FREQ * node.WIRE_D
    assert np.allclose(bare - halved, 20 * np.log10(np.abs(y_node + 1 / R_D) / np.abs(y_node)), atol=1e-6)


def test_shunt_garbled():
    print("shunt: a shunt of the wrong length fails")
    with pytest.raises(MeasureError):
        tolerance.with_shunt(node_pieces(), np.ones(3))


# block tables

def test_pieces_missing_block():
    print("pieces: a block dict without the follower fails")
    with pytest.raises(MeasureError):
        tolerance.pieces({"freq": FREQ, "temp_c": 27.0})


def test_pieces_garbled_block():
    print("pieces: a stage table of the wrong shape fails")
    blocks = {"freq": FREQ, "temp_c": 27.0, "z_block": np.ones(FREQ.size),
              "stage_y": np.ones((3, 2, 2)), "stage_cy": np.zeros((FREQ.size, 2, 2)),
              "drv_y": np.ones((FREQ.size, 2, 2)), "drv_cy": np.zeros((FREQ.size, 2, 2))}
    with pytest.raises(MeasureError):
        tolerance.pieces(blocks)


def test_read_chain_empty_folder(tmp_path):
    print("read_chain: a folder without the block files fails")
    with pytest.raises(MeasureError):
        model_blocks.read_chain(tmp_path)
