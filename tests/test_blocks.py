# Model block tests

import shutil

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from measure.measure import MeasureError, read_wrdata
from model.blocks import CHECK_DB, GRID, read_blocks, read_two_port, trap_noise, two_port_y

T_DECK = 333.15
T_SYNTHETIC = 300.15
OMEGA = 2 * np.pi * GRID

# noise terminations of the model decks: R, series L, series C
TERMINATIONS = [(20, 1e-15, 1e-3), (200, 1e-15, 1e-3), (50, 4e-9, 1e-3), (100, 1e-15, 1e-12),
                (1e3, 1e-15, 1e-3), (60, 3e-9, 1e-3)]
SHORT = 1e-3 + 1 / (1j * OMEGA * 1e-3)
LOAD = 100 + 1 / (1j * OMEGA * 1e-3)


# Closed forms

def pi_y():
    """RLC pi: 100 ohm at port 1, 200 ohm || 0.5 pF at port 2, 50 ohm + 2 nH between."""
    series = 1 / (50 + 1j * OMEGA * 2e-9)
    y = np.empty((GRID.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + series
    y[:, 1, 1] = 1 / 200 + 1j * OMEGA * 0.5e-12 + series
    y[:, 0, 1] = y[:, 1, 0] = -series
    return y


def gm_y():
    """The pi with a noiseless 40 mS transconductance from port 1 to port 2."""
    y = pi_y()
    y[:, 1, 0] += 40e-3
    return y


def thermal_cy(y, kelvin):
    return 2 * BOLTZMANN * kelvin * (y + np.conj(np.swapaxes(y, 1, 2)))


def tee_arms():
    """RL tee: 30 ohm + 2 nH to port 1, 80 ohm to port 2, both silent; 40 ohm shared."""
    return 30 + 1j * OMEGA * 2e-9, 80.0, 40.0


def tee_y():
    arm1, arm2, shared = tee_arms()
    z = np.empty((GRID.size, 2, 2), dtype=complex)
    z[:, 0, 0] = arm1 + shared
    z[:, 1, 1] = arm2 + shared
    z[:, 0, 1] = z[:, 1, 0] = shared
    return np.linalg.inv(z)


def tee_cy(kelvin):
    """Only the shared resistor is noisy: its noise voltage at the middle node,
    with both ports shorted, drives both short-circuit currents."""
    arm1, arm2, shared = tee_arms()
    parallel = arm1 * arm2 / (arm1 + arm2)
    middle = 4 * BOLTZMANN * kelvin * shared * np.abs(parallel / (shared + parallel)) ** 2
    cy = np.empty((GRID.size, 2, 2), dtype=complex)
    cy[:, 0, 0] = middle / np.abs(arm1) ** 2
    cy[:, 1, 1] = middle / arm2 ** 2
    cy[:, 0, 1] = middle / (arm1 * np.conj(arm2))
    cy[:, 1, 0] = np.conj(cy[:, 0, 1])
    return cy


def trap_y(capacitance):
    return 1 / (20 + 1 / (1j * OMEGA * capacitance))


# Simulated passive networks

@pytest.fixture(scope="module")
def pi_deck(run_deck):
    return read_two_port(run_deck("blocks_pi.cir"), "blocks_pi")


@pytest.fixture(scope="module")
def gm_deck(run_deck):
    return read_two_port(run_deck("blocks_gm.cir"), "blocks_gm")


@pytest.fixture(scope="module")
def tee_deck(run_deck):
    return read_two_port(run_deck("blocks_tee.cir"), "blocks_tee")


def test_pi_y_matches_closed_form(pi_deck):
    y, _, _ = pi_deck
    np.testing.assert_allclose(y, pi_y(), rtol=1e-3)


def test_pi_cy_is_thermal_at_the_deck_temperature(pi_deck):
    _, cy, check_db = pi_deck
    expected = thermal_cy(pi_y(), T_DECK)
    np.testing.assert_allclose(cy, expected, rtol=0.01)
    assert np.all(cy[:, 0, 1].real < 0)
    assert check_db < 0.01


def test_pi_cy_neither_doubled_nor_at_290_k(pi_deck):
    _, cy, _ = pi_deck
    for wrong in (2 * thermal_cy(pi_y(), T_DECK), thermal_cy(pi_y(), 290.0)):
        assert np.max(np.abs(cy[:, 0, 0] / wrong[:, 0, 0] - 1)) > 0.1


def test_gm_y_is_not_reciprocal(gm_deck):
    y, _, _ = gm_deck
    np.testing.assert_allclose(y, gm_y(), rtol=1e-3)


def test_gm_cy_is_the_resistors_own(gm_deck):
    # with both ports shorted the transconductance carries no noise current
    _, cy, check_db = gm_deck
    np.testing.assert_allclose(cy, thermal_cy(pi_y(), T_DECK), rtol=0.01)
    assert check_db < 0.01


def test_tee_y_matches_closed_form(tee_deck):
    y, _, _ = tee_deck
    np.testing.assert_allclose(y, tee_y(), rtol=1e-3)


def test_tee_shared_resistor_correlates_the_ports(tee_deck):
    _, cy, _ = tee_deck
    expected = tee_cy(T_DECK)
    np.testing.assert_allclose(cy, expected, rtol=0.01)
    # the inductive arm puts the port 1 current behind port 2's
    assert np.all(cy[:, 0, 1].real > 0) and np.all(cy[:, 0, 1].imag < 0)
    correlation = np.abs(cy[:, 0, 1]) ** 2 / (cy[:, 0, 0].real * cy[:, 1, 1].real)
    np.testing.assert_allclose(correlation, 1, rtol=0.02)


def test_trap_noise_of_series_rc_is_thermal(run_deck):
    folder = run_deck("blocks_trap.cir")
    table = read_wrdata(folder / "blocks_trap.txt", ["v24", "i24", "e24"])
    onoise = read_wrdata(folder / "blocks_trap_n.txt", ["onoise_spectrum"])["onoise_spectrum"]
    y = 1 / (30 + 1 / (1j * OMEGA * 2e-12))
    np.testing.assert_allclose(table["i24"] / table["v24"], y, rtol=1e-3)
    noise = trap_noise(table["v24"], table["i24"], table["e24"], onoise)
    np.testing.assert_allclose(noise, 4 * BOLTZMANN * T_DECK * y.real, rtol=0.01)


# Synthetic run folder

def write_table(path, scale_name, scale, columns):
    names = [scale_name]
    data = [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in np.array(data).T]
    path.write_text("\n".join(lines) + "\n")


def port_run(y, z_terminations, emf):
    """Port voltages and currents of Y behind terminations z with EMFs emf."""
    t = np.zeros_like(y)
    t[:, 0, 0] = 1 / z_terminations[0]
    t[:, 1, 1] = 1 / z_terminations[1]
    v = np.linalg.solve(y + t, (t @ emf[..., None]))[..., 0]
    return v, (y @ v[..., None])[..., 0], t


def write_two_port(folder, prefix, y, cy):
    ones, zeros = np.ones(GRID.size, dtype=complex), np.zeros(GRID.size, dtype=complex)
    for run, emf in ((1, (ones, zeros)), (2, (zeros, ones))):
        emf = np.stack(emf, axis=-1)
        v, i, _ = port_run(y, (SHORT, SHORT), emf)
        write_table(folder / f"{prefix}_y{run}.txt", "frequency", GRID,
                    {"v1": v[:, 0], "v2": v[:, 1], "i1": i[:, 0], "i2": i[:, 1],
                     "e1": emf[:, 0], "e2": emf[:, 1]})
    emf = np.stack((ones, zeros), axis=-1)
    for k, (r, l, c) in enumerate(TERMINATIONS, start=1):
        source = r + 1j * OMEGA * l + 1 / (1j * OMEGA * c) + 1 / (1j * OMEGA * 1e-3)
        v, i, t = port_run(y, (source, LOAD), emf)
        write_table(folder / f"{prefix}_t{k}.txt", "frequency", GRID,
                    {"v1": v[:, 0], "v2": v[:, 1], "i1": i[:, 0], "i2": i[:, 1],
                     "e1": emf[:, 0], "e2": emf[:, 1]})
        a = np.linalg.inv(y + t)[:, 1, :]
        power = np.einsum("ni,nij,nj->n", a, cy, np.conj(a)).real
        write_table(folder / f"{prefix}_n{k}.txt", "frequency", GRID,
                    {"onoise_spectrum": np.sqrt(power)})


def synthetic_traps():
    codes = np.arange(16)[:, None]
    y24 = trap_y((1 + codes / 8) * 1e-12)
    y52 = trap_y((1 + codes / 8) * 0.3e-12)
    # ten times the thermal noise, as an active trap would have
    return {"24": (y24, 40 * BOLTZMANN * T_SYNTHETIC * y24.real),
            "52": (y52, 40 * BOLTZMANN * T_SYNTHETIC * y52.real)}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("blocks")
    write_table(folder / "model_temp.txt", "v-sweep", np.array([0.0, 1.0]),
                {"v(temp_c)": np.array([27.0, 27.0])})
    z_block = 0.055 + 1 / (1j * OMEGA * 5e-12)
    write_table(folder / "model_cblock.txt", "frequency", GRID,
                {"e1": np.ones(GRID.size, dtype=complex), "i1": 1 / z_block})
    write_two_port(folder, "model_stage", gm_y(), thermal_cy(pi_y(), T_SYNTHETIC))
    write_two_port(folder, "model_drv", tee_y(), tee_cy(T_SYNTHETIC))

    # each trap behind 100 ohm from 1 V
    traps = synthetic_traps()
    for code in range(16):
        columns = {}
        for trap, (y, _) in traps.items():
            v = (1 / 100) / (y[code] + 1 / 100) + 0j
            columns.update({f"v{trap}": v, f"i{trap}": y[code] * v,
                            f"e{trap}": np.ones(GRID.size, dtype=complex)})
            write_table(folder / f"model_traps_n{trap}_{code}.txt", "frequency", GRID,
                        {"onoise_spectrum": np.sqrt(traps[trap][1][code]) / np.abs(y[code] + 1 / 100)})
        write_table(folder / f"model_traps_{code}.txt", "frequency", GRID, columns)
    return folder


def test_two_port_y_holds_behind_any_termination():
    # 50 and 200 ohm terminations leave the voltage matrix far from diagonal
    ones, zeros = np.ones(GRID.size, dtype=complex), np.zeros(GRID.size, dtype=complex)
    runs = []
    for emf in ((ones, zeros), (zeros, ones)):
        v, i, _ = port_run(gm_y(), (50 + 0 * OMEGA, 200 + 0 * OMEGA), np.stack(emf, axis=-1))
        runs.append((v, i))
    np.testing.assert_allclose(two_port_y(*runs), gm_y(), rtol=1e-9)


@pytest.fixture
def damaged(synthetic, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(synthetic, folder)
    return folder


def test_read_blocks_returns_the_contract(synthetic):
    blocks = read_blocks(synthetic)
    shapes = {"freq": (801,), "z_block": (801,), "stage_y": (801, 2, 2), "stage_cy": (801, 2, 2),
              "drv_y": (801, 2, 2), "drv_cy": (801, 2, 2), "trap24_y": (16, 801),
              "trap52_y": (16, 801), "trap24_in": (16, 801), "trap52_in": (16, 801)}
    assert set(blocks) == set(shapes) | {"temp_c"}
    assert isinstance(blocks["temp_c"], float) and blocks["temp_c"] == 27.0
    for name, shape in shapes.items():
        assert blocks[name].shape == shape, name
    assert not np.iscomplexobj(blocks["trap24_in"]) and not np.iscomplexobj(blocks["freq"])

    np.testing.assert_allclose(blocks["freq"], GRID)
    np.testing.assert_allclose(blocks["z_block"], 0.055 + 1 / (1j * OMEGA * 5e-12), rtol=1e-6)
    np.testing.assert_allclose(blocks["stage_y"], gm_y(), rtol=1e-6)
    np.testing.assert_allclose(blocks["drv_y"], tee_y(), rtol=1e-6)
    np.testing.assert_allclose(blocks["stage_cy"], thermal_cy(pi_y(), T_SYNTHETIC), rtol=1e-4)
    np.testing.assert_allclose(blocks["drv_cy"], tee_cy(T_SYNTHETIC), rtol=1e-4)
    for trap, (y, noise) in synthetic_traps().items():
        np.testing.assert_allclose(blocks[f"trap{trap}_y"], y, rtol=1e-6)
        np.testing.assert_allclose(blocks[f"trap{trap}_in"], noise, rtol=1e-6)


@pytest.mark.parametrize("name", ["model_temp.txt", "model_cblock.txt", "model_stage_y1.txt",
                                  "model_drv_t3.txt", "model_stage_n6.txt", "model_traps_15.txt",
                                  "model_traps_n52_0.txt"])
def test_missing_file_fails(damaged, name):
    (damaged / name).unlink()
    with pytest.raises(MeasureError, match=name):
        read_blocks(damaged)


@pytest.mark.parametrize("name", ["model_drv_y2.txt", "model_traps_n24_7.txt", "model_cblock.txt"])
def test_truncated_sweep_fails(damaged, name):
    lines = (damaged / name).read_text().splitlines()
    (damaged / name).write_text("\n".join(lines[:-100]) + "\n")
    with pytest.raises(MeasureError, match=name):
        read_blocks(damaged)


def test_line_cut_short_fails(damaged):
    path = damaged / "model_stage_t2.txt"
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasureError, match="model_stage_t2.txt"):
        read_blocks(damaged)


def replace_field(path, line, field, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, line, field, text", [
    ("model_stage_n3.txt", 300, 1, "nan"),
    ("model_traps_4.txt", 12, 3, "1.0e+0x"),
    ("model_drv_t1.txt", 0, 3, "vx"),
    ("model_temp.txt", 2, 1, "85.0"),
    ("model_traps_n24_9.txt", 500, 1, "-1.0e-10"),
])
def test_garbled_file_fails(damaged, name, line, field, text):
    replace_field(damaged / name, line, field, text)
    with pytest.raises(MeasureError, match=name):
        read_blocks(damaged)


def test_real_column_where_complex_is_needed_fails(damaged):
    path = damaged / "model_drv_y1.txt"
    lines = [line.split() for line in path.read_text().splitlines()]
    # drop the imaginary half of i1
    path.write_text("\n".join(" ".join(fields[:6] + fields[7:]) for fields in lines) + "\n")
    with pytest.raises(MeasureError, match="model_drv_y1.txt"):
        read_blocks(damaged)


def test_port_voltages_of_zero_fail(damaged):
    path = damaged / "model_stage_y1.txt"
    table = read_wrdata(path)
    table["v1"] = table["v1"] * 0
    table["v2"] = table["v2"] * 0
    write_table(path, "frequency", table.pop("frequency"), table)
    with pytest.raises(MeasureError, match="model_stage_y1.txt"):
        read_blocks(damaged)


def scale_check_noise(folder, point, db):
    path = folder / "model_stage_n6.txt"
    table = read_wrdata(path, ["onoise_spectrum"])
    onoise = table["onoise_spectrum"]
    onoise[point] *= 10 ** (db / 20)
    write_table(path, "frequency", table["frequency"], {"onoise_spectrum": onoise})


@pytest.mark.parametrize("point", [0, -1])
@pytest.mark.parametrize("db", [CHECK_DB + 0.05, -CHECK_DB - 0.05])
def test_noise_fit_missing_its_check_fails(damaged, point, db):
    scale_check_noise(damaged, point, db)
    with pytest.raises(MeasureError, match="model_stage_n6.txt"):
        read_blocks(damaged)


@pytest.mark.parametrize("point", [0, -1])
@pytest.mark.parametrize("db", [CHECK_DB - 0.05, -CHECK_DB + 0.05])
def test_noise_fit_within_its_check_passes(damaged, point, db):
    scale_check_noise(damaged, point, db)
    _, _, check_db = read_two_port(damaged, "model_stage")
    assert check_db == pytest.approx(abs(db), abs=1e-3)
