# Trim pick on passive traps with a known notch

import numpy as np
import pytest

from measure.measure import MeasureError, gain_db
from model import pick as pick_module
from model import trim
from model.pick import CODES, node_gain, pick, pick_rows, rejection_rows

FREQ = np.linspace(2e9, 6e9, 4001)
OMEGA = 2 * np.pi * FREQ
R_NODE = 150.0
C_NODE = 0.2e-12
GM = 0.1

# series LC traps, Q 40 at the notch, f0 rising 2 % a code from code 0
L24, L52 = 17e-9, 23e-9
STEP = 1.02


def series_lc(l, f0, q=40.0):
    c = 1 / ((2 * np.pi * f0) ** 2 * l)
    r = 2 * np.pi * f0 * l / q
    return 1 / (r + 1j * OMEGA * l + 1 / (1j * OMEGA * c))


def traps(f24_code0, f52_code0):
    y24 = np.array([series_lc(L24, f24_code0 * STEP ** code) for code in range(CODES)])
    y52 = np.array([series_lc(L52, f52_code0 * STEP ** code) for code in range(CODES)])
    return y24, y52


def circuit(y24, y52, reference=(8, 8)):
    """Gain (output over EMF) and node impedance of a gm into node D."""
    y_rest = 1 / R_NODE + 1j * OMEGA * C_NODE
    z_ref = 1 / (y_rest + y24[reference[0]] + y52[reference[1]])
    return GM * z_ref, z_ref


def code0_for(target, code, fraction):
    """Code-0 notch that puts the target `fraction` of a step above `code`."""
    return target / STEP ** (code + fraction)


def test_node_gain_matches_the_network():
    y24, y52 = traps(2.1e9, 4.6e9)
    gain_ref, z_ref = circuit(y24, y52)
    expected = GM / (1 / R_NODE + 1j * OMEGA * C_NODE + y24[3] + y52[12])
    got = node_gain(gain_ref, z_ref, y24[8], y52[8], y24[3], y52[12])
    assert np.allclose(got, expected, rtol=1e-9, atol=0)


def test_rejection_rows_of_a_known_curve():
    freq = np.array([2.0e9, 2.40e9, 2.44e9, 2.48e9, 4.0e9, 5.15e9, 5.25e9, 5.35e9, 6.0e9])
    gain = np.array([10.0, 4.0, -6.0, 2.0, 20.0, 9.0, 1.0, 11.0, 15.0])
    rows = rejection_rows(freq, gain)
    assert rows["rej_2g44_db"] == pytest.approx(26.0)
    assert rows["rej_wlan24_db"] == pytest.approx(16.0)
    assert rows["rej_5g25_db"] == pytest.approx(19.0)
    assert rows["rej_wlan52_db"] == pytest.approx(9.0)


@pytest.mark.parametrize("code24, fraction24, code52, fraction52, expected", [
    (5, 0.3, 9, 0.7, (5, 10)),
    (5, 0.7, 9, 0.3, (6, 9)),
])
def test_pick_takes_the_nearer_code(code24, fraction24, code52, fraction52, expected):
    print(f"targets {fraction24} of a step above code {code24} and {fraction52} above code {code52}")
    y24, y52 = traps(code0_for(2.44e9, code24, fraction24), code0_for(5.25e9, code52, fraction52))
    gain_ref, z_ref = circuit(y24, y52)
    code_24, code_52, margin, row, rows = pick(FREQ, gain_ref, z_ref, y24, y52)
    assert (code_24, code_52) == expected
    assert margin == pytest.approx(min(rows[name] - limit for name, limit in pick_module.LIMITS.items()))


def test_pick_prediction_equals_the_direct_network():
    y24, y52 = traps(code0_for(2.44e9, 7, 0.5), code0_for(5.25e9, 6, 0.2))
    gain_ref, z_ref = circuit(y24, y52)
    code24, code52, _, _, rows = pick(FREQ, gain_ref, z_ref, y24, y52)
    direct = GM / (1 / R_NODE + 1j * OMEGA * C_NODE + y24[code24] + y52[code52])
    assert rows == pytest.approx(pick_rows(FREQ, gain_db(direct)), abs=1e-9)


def test_gain_row_of_a_known_curve():
    freq = np.array([2.0e9, 3.1e9, 3.5e9, 4.0e9, 4.8e9, 6.0e9])
    gain = np.array([30.0, 14.0, 12.5, 16.0, 13.0, -5.0])
    assert pick_rows(freq, gain)["gain_min_db"] == pytest.approx(12.5)


def spurious_high_codes(y24, first, f_spur):
    """trap24 with a second series resonance at f_spur from code `first` up."""
    y24 = y24.copy()
    y24[first:] += series_lc(10e-9, f_spur)
    return y24


@pytest.mark.parametrize("guarded", [True, False])
def test_pick_keeps_the_in_band_gain(guarded, monkeypatch):
    # target between codes 13 and 14; codes 12 and up also notch the band edge
    y24, y52 = traps(code0_for(2.44e9, 13, 0.5), code0_for(5.25e9, 8, 0.5))
    y24 = spurious_high_codes(y24, 12, 4.8e9)
    gain_ref, z_ref = circuit(y24, y52)
    if not guarded:
        monkeypatch.setattr(pick_module, "ranking", lambda rows: sorted(
            rows[name] - limit for name, (*_, limit) in pick_module.ROWS.items()))
    code24, code52, _, _, rows = pick(FREQ, gain_ref, z_ref, y24, y52)
    print(f"guarded {guarded}: codes {code24}/{code52}, least in-band gain {rows['gain_min_db']:.1f} dB")
    if guarded:
        assert code24 == 11
        assert rows["gain_min_db"] >= pick_module.GAIN_ROW[3]
    else:
        assert code24 >= 12
        assert rows["gain_min_db"] < pick_module.GAIN_ROW[3]


def rows_of(gain, rejection):
    rows = {name: limit + rejection for name, (*_, limit) in pick_module.ROWS.items()}
    rows["gain_min_db"] = gain
    return rows


@pytest.mark.parametrize("winner, loser", [
    (rows_of(12.0, -5.0), rows_of(10.5, -1.0)),
    (rows_of(10.0, -8.0), rows_of(9.0, -1.0)),
    (rows_of(11.5, -1.0), rows_of(16.0, -2.0)),
])
def test_ranking_puts_the_gain_first(winner, loser):
    assert pick_module.better(pick_module.ranking(winner), pick_module.ranking(loser))
    assert not pick_module.better(pick_module.ranking(loser), pick_module.ranking(winner))


def test_pick_rejects_a_short_table():
    y24, y52 = traps(2.1e9, 4.6e9)
    gain_ref, z_ref = circuit(y24, y52)
    with pytest.raises(MeasureError, match="16 codes"):
        pick(FREQ, gain_ref, z_ref, y24[:15], y52)


def test_pick_rejects_a_missing_value():
    y24, y52 = traps(2.1e9, 4.6e9)
    gain_ref, z_ref = circuit(y24, y52)
    y52[4, 100] = np.nan
    with pytest.raises(MeasureError, match="y52"):
        pick(FREQ, gain_ref, z_ref, y24, y52)


def write_tables(folder, codes=CODES, garble=None):
    y24, y52 = traps(2.1e9, 4.6e9)
    gain_ref, z_ref = circuit(y24, y52)

    def write(name, columns):
        header = "frequency " + " ".join(f"{column} {column}" for column in columns)
        rows = [" ".join([f"{f:.9e}"] + [f"{v.real:.12e} {v.imag:.12e}" for v in values])
                for f, *values in zip(FREQ, *columns.values())]
        (folder / name).write_text(header + "\n" + "\n".join(rows) + "\n")

    write("pick_gain.txt", {"v(out)": gain_ref})
    write("pick_node.txt", {"v(xdut.d)": z_ref})
    for code in range(codes):
        write(f"pick_trap_{code}.txt", {"i(vt24)": -y24[code], "i(vt52)": -y52[code]})
    if garble:
        path = folder / garble
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return y24, y52


def test_tables_read_back(tmp_path):
    y24, y52 = write_tables(tmp_path)
    freq, _, _, read24, read52 = trim.read_tables(tmp_path)
    assert np.allclose(freq, FREQ)
    assert np.allclose(read24, y24, rtol=1e-9)
    assert np.allclose(read52, y52, rtol=1e-9)


def test_tables_with_a_code_missing_fail(tmp_path):
    write_tables(tmp_path, codes=15)
    with pytest.raises(MeasureError, match="pick_trap_15"):
        trim.read_tables(tmp_path)


def test_tables_with_a_garbled_line_fail(tmp_path):
    write_tables(tmp_path, garble="pick_trap_3.txt")
    with pytest.raises(MeasureError, match="not numeric"):
        trim.read_tables(tmp_path)


def test_nominal_header_drops_mismatch_only():
    header = "\n".join([
        "* tt sample 3",
        ".lib /kit/cornerMOSlv.lib mos_tt_mismatch",
        ".lib /kit/cornerRES.lib res_typ_mismatch",
        ".lib /kit/cornerDIO.lib dio_tt",
        ".option seed=3 method=gear",
    ])
    lines = trim.nominal_header(header).splitlines()
    assert lines[1] == ".lib /kit/cornerMOSlv.lib mos_tt"
    assert lines[2] == ".lib /kit/cornerRES.lib res_typ"
    assert lines[3:] == [".lib /kit/cornerDIO.lib dio_tt", ".option seed=3 method=gear"]


def test_compose_puts_the_codes_last(tmp_path, monkeypatch):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param code24=8 code52=8\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text("* tt\n.temp 27\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    text = trim.compose("bench.sp", "h.spice", "n.spice", ".param code24=3 code52=12")
    assert text.index(".param code24=3") > text.index(".param code24=8")
    assert text.index(".param code24=3") < text.index(".control")
    assert text.splitlines()[:3] == ["title", ".include h.spice", ".include n.spice"]


def test_compose_states_the_header_params_after_the_deck(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text(
        "title\n.param p_blocker=-40 vdd=1.2\nr1 a 0 1\n.control\nop\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text("* ss\n.lib m.lib mos_ss\n.param vdd=1.08\n.PARAM p_blocker=-20\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    monkeypatch.chdir(tmp_path)
    text = trim.compose("bench.sp", "h.spice", "n.spice", ".param code24=3 code52=12")
    lines = text.splitlines()
    print("composed:", lines)
    assert lines.index(".param vdd=1.08") > lines.index(".param p_blocker=-40 vdd=1.2")
    assert lines.index(".PARAM p_blocker=-20") > lines.index(".param p_blocker=-40 vdd=1.2")
    assert lines.index(".param code24=3 code52=12") < lines.index(".control")
    assert ".lib m.lib mos_ss" not in lines


def test_compose_without_control_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("title\nr1 a 0 1\n.end\n")
    monkeypatch.setattr(trim, "ROOT", tmp_path)
    with pytest.raises(MeasureError, match="no .control"):
        trim.compose("bench.sp", "h.spice", "n.spice")
