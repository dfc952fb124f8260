# Raw-file reader and the worst-of picks of the bench figures

import math

import numpy as np
import pytest

from measure import post
from measure.measure import MeasureError
from measure.rawfile import read_raw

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


# compression plateaus, from a synthetic one-transient record
def write_compress(folder, gains_db, envelope_levels=(-50, -29, -26, -23), ac_gain_db=None):
    """Output at each plateau's gain over the source's available voltage."""
    step = 2e-12
    segment, ramp = 10e-9, 0.5e-9
    time = np.arange(0, 4 * segment + step / 2, step)
    peaks = [math.sqrt(8 * 50 * 10 ** ((p - 30) / 10)) for p in envelope_levels]
    points_t = [0.0]
    points_v = [peaks[0]]
    for index, peak in enumerate(peaks):
        if index:
            points_t.append(index * segment + ramp)
            points_v.append(peak)
        points_t.append((index + 1) * segment)
        points_v.append(peak)
    envelope = np.interp(time, points_t, points_v)
    gain_now = np.array(gains_db)[np.minimum((time / segment).astype(int), 3)]
    source = envelope * np.sin(2 * np.pi * 4e9 * time)
    out = 0.5 * 10 ** (gain_now / 20) * source
    lines = ["time v(out) v(src) v(env)"]
    lines += [f"{t:.12e} {o:.12e} {s:.12e} {e:.12e}" for t, o, s, e in zip(time, out, source, envelope)]
    (folder / "compress.txt").write_text("\n".join(lines) + "\n")
    ac = gains_db[0] if ac_gain_db is None else ac_gain_db
    freq = np.linspace(3.95e9, 4.05e9, 11)
    lines = ["frequency v(out) v(out)"] + [f"{f:.6e} {0.5 * 10 ** (ac / 20):.12e} 0" for f in freq]
    (folder / "compress_ac.txt").write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("gains, deviation", [((20.0, 19.9, 19.5, 18.0), 2.0), ((18.0, 18.1, 18.5, 20.0), 2.0)])
def test_compress_reads_each_plateau(tmp_path, monkeypatch, capsys, gains, deviation):
    print(f"plateau gains {gains}")
    write_compress(tmp_path, gains)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.post_compress()
    found = figures(capsys.readouterr().out)
    assert found["gain_m50_db"] == pytest.approx(gains[0], abs=0.02)
    assert found["gain_m23_db"] == pytest.approx(gains[3], abs=0.02)
    assert found["gain_dev_db"] == pytest.approx(deviation, abs=0.03)
    assert found["ref_dev_db"] == pytest.approx(0.0, abs=0.02)


def test_compress_compares_the_segment_with_ac(tmp_path, monkeypatch, capsys):
    write_compress(tmp_path, (20.0, 20.0, 20.0, 20.0), ac_gain_db=20.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.post_compress()
    assert figures(capsys.readouterr().out)["ref_dev_db"] == pytest.approx(0.5, abs=0.02)


def test_compress_with_a_plateau_missing_fails(tmp_path, monkeypatch):
    write_compress(tmp_path, (20.0, 20.0, 20.0, 20.0), envelope_levels=(-50, -29, -29, -23))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="plateaus"):
        post.post_compress()


# above-band rejection and tilt from a known curve
def test_ac_rows_above_the_band(tmp_path, monkeypatch, capsys):
    freq = np.linspace(1e9, 8e9, 1401)
    gain_db = np.where((freq > 5.6e9) & (freq < 5.8e9), 23.0, 18.0)
    gain_db = gain_db + np.where((freq >= 3.1e9) & (freq <= 4.8e9), (freq - 3.1e9) / 1.7e9 * 3.0, 0.0)
    volts = 0.5 * 10 ** (gain_db / 20)
    lines = ["frequency v(out) v(out)"] + [f"{f:.9e} {v:.12e} 0" for f, v in zip(freq, volts)]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.post_ac()
    found = figures(capsys.readouterr().out)
    expected_4g = 18.0 + 0.9 / 1.7 * 3.0
    assert found["gain_4g_db"] == pytest.approx(expected_4g, abs=0.01)
    assert found["rej_above_db"] == pytest.approx(expected_4g - 23.0, abs=0.01)
    assert found["tilt_db"] == pytest.approx(3.0, abs=0.01)


# passive relief: a 4 GHz tank alone and with series traps, against the closed form
TANK = (200.0, 1e-9, 1.58e-12)
TRAPS = ((5.0, 10e-9, 0.4152e-12), (5.0, 5e-9, 0.1895e-12))


def network_gain_db(f, traps):
    """Gain over the available voltage of a 50 ohm source into the shunt network."""
    omega = 2 * np.pi * f
    resistance, inductance, capacitance = TANK
    admittance = 1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    for r, l, c in traps:
        admittance = admittance + 1 / (r + 1j * omega * l + 1 / (1j * omega * c))
    impedance = 1 / admittance
    return 20 * np.log10(np.abs(2 * impedance / (impedance + 50)))


def write_relief(folder, freq, gain_db, column="v(outn)"):
    volts = 0.5 * 10 ** (np.asarray(gain_db) / 20)
    lines = [f"frequency {column} {column}"] + [f"{f:.9e} {v:.12e} 0" for f, v in zip(freq, volts)]
    (folder / "relief.txt").write_text("\n".join(lines) + "\n")


# the worst of each band lies at opposite edges in the two networks
@pytest.mark.parametrize("deck, traps, worst", [
    ("relief_tank.cir", (), {"gain_min_db": 3.1e9, "relief_wlan24_db": 2.48e9, "relief_wlan52_db": 5.15e9}),
    ("relief_traps.cir", TRAPS, {"gain_min_db": 4.8e9, "relief_wlan24_db": 2.40e9, "relief_wlan52_db": 5.35e9}),
])
def test_relief_of_a_passive_network(run_deck, monkeypatch, capsys, deck, traps, worst):
    print(f"relief of {deck}")
    monkeypatch.setenv("SIGNOFF_DIR", str(run_deck(deck)))
    post.post_relief()
    found = figures(capsys.readouterr().out)
    reference = network_gain_db(4e9, traps)
    expected = {
        "gain_4g_db": reference,
        "gain_min_db": network_gain_db(worst["gain_min_db"], traps),
        "relief_2g44_db": reference - network_gain_db(2.44e9, traps),
        "relief_wlan24_db": reference - network_gain_db(worst["relief_wlan24_db"], traps),
        "relief_5g25_db": reference - network_gain_db(5.25e9, traps),
        "relief_wlan52_db": reference - network_gain_db(worst["relief_wlan52_db"], traps),
    }
    assert sorted(found) == sorted(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-3), name


def test_relief_reads_the_copy_not_the_whole_circuit(tmp_path, monkeypatch):
    freq = np.linspace(1e9, 8e9, 701)
    write_relief(tmp_path, freq, network_gain_db(freq, ()), column="v(out)")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="v\\(outn\\)"):
        post.post_relief()


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "short"])
def test_relief_with_unusable_input_fails(tmp_path, monkeypatch, capsys, damage):
    freq = np.linspace(1e9, 8e9, 701)
    if damage == "short":
        freq = freq[freq <= 5.3e9]
    if damage != "missing":
        write_relief(tmp_path, freq, network_gain_db(freq, ()))
    path = tmp_path / "relief.txt"
    if damage == "empty":
        path.write_text("")
    if damage == "garbled":
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "relief"]) == 1
    assert "post relief: " in capsys.readouterr().err


# blocker desense: small-signal minus the wanted tone, as a magnitude
@pytest.mark.parametrize("small, tone", [(20.0, 19.3), (19.3, 20.0)])
def test_func_desense_is_a_magnitude(tmp_path, monkeypatch, capsys, small, tone):
    time = np.arange(0, 20e-9, 2e-12)
    emf = 1e-3 * np.sin(2 * np.pi * 4e9 * time) + 1e-2 * np.sin(2 * np.pi * 2.44e9 * time) \
        + 1e-2 * np.sin(2 * np.pi * 5.25e9 * time)
    out = 0.5 * (10 ** (tone / 20) * 1e-3 * np.sin(2 * np.pi * 4e9 * time)
                 + 10 ** ((tone - 25) / 20) * 1e-2 * np.sin(2 * np.pi * 2.44e9 * time)
                 + 10 ** ((tone - 18) / 20) * 1e-2 * np.sin(2 * np.pi * 5.25e9 * time))
    lines = ["time v(out) v(src)"] + [f"{t:.12e} {o:.12e} {s:.12e}" for t, o, s in zip(time, out, emf)]
    (tmp_path / "func.txt").write_text("\n".join(lines) + "\n")
    lines = ["frequency v(out) v(out)"] + [f"{f:.6e} {0.5 * 10 ** (small / 20):.12e} 0"
                                           for f in (3.99e9, 4e9, 4.01e9)]
    (tmp_path / "func_ac.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.post_func()
    found = figures(capsys.readouterr().out)
    assert found["sup_2g44_db"] == pytest.approx(25.0, abs=0.01)
    assert found["sup_5g25_db"] == pytest.approx(18.0, abs=0.01)
    assert found["desense_db"] == pytest.approx(0.7, abs=0.01)


# supply ramp: the fast and the slow ramp's ends against the operating point
def ramp_records(folder, slow_end, stray=None):
    """Ramp records of a circuit that starts; stray adds a net that sits at that
    level after every ramp and at 0 V in the operating point."""
    time = np.linspace(0, 200e-9, 2001)
    slow_time = np.linspace(0, 21e-6, 2101)
    for codes in ("0_0", "15_15"):
        op = {"v(vdd)": [1.2], "v(ref)": [0.6]}
        settled = {"v(vdd)": np.minimum(time / 20e-9, 1) * 1.2, "v(ref)": np.minimum(time / 20e-9, 1) * 0.6}
        rise = np.minimum(slow_time / 20e-6, 1)
        slow = {"v(vdd)": rise * 1.2, "v(ref)": rise * slow_end[codes]}
        if stray is not None:
            op[STRAY_NODE] = [0.0]
            settled[STRAY_NODE] = np.full_like(time, stray)
            slow[STRAY_NODE] = np.full_like(slow_time, stray)
        write_raw(folder / f"ramp_op_{codes}.raw", [0.0], op, plot="Operating Point")
        write_raw(folder / f"ramp_{codes}.raw", time, settled)
        write_raw(folder / f"ramp_slow_{codes}.raw", slow_time, slow)


@pytest.mark.parametrize("slow_end", [{"0_0": 0.0, "15_15": 0.6}, {"0_0": 0.6, "15_15": 0.0}])
def test_ramp_catches_a_dead_slow_ramp_in_either_code_set(tmp_path, monkeypatch, capsys, slow_end):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_records(tmp_path, slow_end)
    post.post_ramp()
    found = figures(capsys.readouterr().out)
    assert found["ramp_dev_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["slow_dev_mv"] == pytest.approx(600.0, rel=1e-3)
    assert found["op_dev_mv"] == pytest.approx(600.0, rel=1e-3)


STRAY_NODE = "v(xdut.xai.net_1_5_2_0)"


@pytest.mark.parametrize("listed, expected_mv", [(True, 0.0), (False, 300.0)])
def test_ramp_leaves_out_only_a_listed_net_without_dc_path(tmp_path, monkeypatch, capsys, listed, expected_mv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_records(tmp_path, {"0_0": 0.6, "15_15": 0.6}, stray=0.3)
    if listed:
        (tmp_path / "cells.spice").write_text(".subckt xai a b\nRfloat0 net_1_5_2_0 0 1e15\n.ends\n")
    post.post_ramp()
    found = figures(capsys.readouterr().out)
    assert found["op_dev_mv"] == pytest.approx(expected_mv, rel=1e-3, abs=1e-6)


def test_ramp_without_its_slow_ramp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ramp_records(tmp_path, {"0_0": 0.6, "15_15": 0.6})
    (tmp_path / "ramp_slow_15_15.raw").unlink()
    with pytest.raises(MeasureError):
        post.post_ramp()
