# Raw-file reader and the worst-of picks of the bench figures

import math

import numpy as np
import pytest

from model import post
from model.measure import MeasureError
from model.rawfile import read_raw

TAU = 1e3 * 1e-12
R_SERIES, L_SERIES, C_SERIES = 20.0, 5e-9, 0.5e-12


def write_raw(path, time, voltages, plot="Transient Analysis"):
    """Write an ASCII raw file in ngspice's layout."""
    names = ["time"] + list(voltages)
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Values:")
    for point, t in enumerate(time):
        lines.append(f" {point}\t{t:.15e}")
        lines += [f"\t{voltages[name][point]:.15e}" for name in voltages]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


# raw files that ngspice wrote
def test_rc_step_follows_its_time_constant(run_deck):
    plot, vectors, types = read_raw(run_deck("rc_step_raw.cir") / "rc_step.raw")
    assert plot == "Transient Analysis"
    assert types["v(out)"] == "voltage" and types["time"] == "time"
    time, out = vectors["time"], vectors["v(out)"]
    for t in (0.5e-9, 1e-9, 2e-9, 4e-9):
        expected = 1 - math.exp(-(t - 1e-12) / TAU)
        assert np.interp(t, time, out) == pytest.approx(expected, abs=5e-3)


def test_rlc_ac_raw_is_complex_with_the_right_sign(run_deck):
    _, vectors, _ = read_raw(run_deck("rlc_ac_raw.cir") / "rlc_ac.raw")
    freq = vectors["frequency"].real
    omega = 2 * np.pi * freq
    z = R_SERIES + 1j * omega * L_SERIES + 1 / (1j * omega * C_SERIES)
    expected = 50 / (z + 100)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6, atol=1e-9)
    # below resonance the series branch is capacitive, so v(out) leads the source
    assert np.angle(vectors["v(out)"][0]) > 0


# broken input
def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_raw_file_fails(tmp_path):
    path = write_raw(tmp_path / "cut.raw", [0.0, 1e-9, 2e-9], {"v(a)": [0.0, 0.5, 1.0]})
    text = path.read_text().splitlines()
    path.write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbled_raw_value_fails(tmp_path):
    path = write_raw(tmp_path / "bad.raw", [0.0, 1e-9], {"v(a)": [0.0, 0.5]})
    path.write_text(path.read_text().replace("5.000000000000000e-01", "5.0e-01x"))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_raw_header_without_counts_fails(tmp_path):
    path = write_raw(tmp_path / "head.raw", [0.0, 1e-9], {"v(a)": [0.0, 0.5]})
    path.write_text(path.read_text().replace("No. Points: 2\n", ""))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_binary_raw_file_fails(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_text("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
                    "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    with pytest.raises(MeasureError):
        read_raw(path)


# worst of the nodes
def test_largest_swing_picks_the_larger_node_in_either_order():
    time = np.linspace(0, 10e-9, 1001)
    small = 1e-3 * np.sin(2 * np.pi * 5e9 * time)
    large = 3e-3 * np.sin(2 * np.pi * 5e9 * time)
    for voltages in ({"v(a)": small, "v(b)": large}, {"v(a)": large, "v(b)": small}):
        swing, node = post.largest_swing(time, voltages, 2e-9)
        assert swing == pytest.approx(6e-3, rel=0.02)
        assert voltages[node] is large


# worst of the code states
def kick_records(folder, loud_states):
    time = np.linspace(12.5e-9, 15e-9, 501)
    quiet = 1.0 + 1e-6 * np.sin(2 * np.pi * 3e9 * time)
    for code in range(16):
        for end in (0, 15):
            for state in ((code, end), (end, code)):
                amplitude = loud_states.get(state)
                node = quiet if amplitude is None else 1.0 + amplitude * np.sin(2 * np.pi * 3e9 * time)
                write_raw(folder / f"kick_{state[0]}_{state[1]}.raw", time, {"v(d)": node, "v(out)": quiet})


def kick_figures(capsys):
    post.post_kick()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


@pytest.mark.parametrize("loud", [{(3, 0): 2e-3, (15, 9): 0.5e-3}, {(3, 0): 0.5e-3, (15, 9): 2e-3}])
def test_kick_reports_the_loudest_state(tmp_path, monkeypatch, capsys, loud):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kick_records(tmp_path, loud)
    figures = kick_figures(capsys)
    worst = max(loud, key=loud.get)
    assert figures["ring_pp_mv"] == pytest.approx(2 * 1e3 * loud[worst], rel=0.02)
    assert (figures["ring_code24"], figures["ring_code52"]) == worst


def test_kick_with_a_missing_state_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    kick_records(tmp_path, {})
    (tmp_path / "kick_7_15.raw").unlink()
    with pytest.raises(MeasureError):
        post.post_kick()


# least Rollett K over the code states
def stab_records(folder, coupled_states):
    freq = np.linspace(0.5e9, 15e9, 30)
    for code in range(16):
        for end in (0, 15):
            for state in ((code, end), (end, code)):
                x = coupled_states.get(state, 0.1)
                rows = ["frequency s_1_1 s_1_1 s_1_2 s_1_2 s_2_1 s_2_1 s_2_2 s_2_2"]
                rows += [f"{f:.6e} 0 0 {x} 0 {x} 0 0 0" for f in freq]
                (folder / f"stab_{state[0]}_{state[1]}.txt").write_text("\n".join(rows) + "\n")


def rollett_k_of_matched_pair(x):
    # S11 = S22 = 0 and S12 = S21 = x give K = (1 + x^4) / (2 x^2)
    return (1 + x ** 4) / (2 * x ** 2)


@pytest.mark.parametrize("coupled", [{(2, 15): 0.9, (0, 11): 0.5}, {(2, 15): 0.5, (0, 11): 0.9}])
def test_stab_reports_the_least_k_state(tmp_path, monkeypatch, capsys, coupled):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    stab_records(tmp_path, coupled)
    post.post_stab()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    worst = max(coupled, key=coupled.get)
    assert figures["k_min"] == pytest.approx(rollett_k_of_matched_pair(0.9), rel=1e-4)
    assert (figures["k_min_code24"], figures["k_min_code52"]) == worst
