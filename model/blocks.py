"""LNA model blocks at one corner"""

from pathlib import Path

import numpy as np

from measure.measure import MeasureError, read_wrdata
from model import trim
from model.pick import CODES

CHAIN_DECKS = ("model_match", "model_stage", "model_drv")
DECKS = CHAIN_DECKS + ("model_traps",)
TWO_PORTS = {"stage": "model_stage", "drv": "model_drv"}
TRAPS = ("24", "52")

# the pick's sweep, ac lin 801 2e9 6e9
GRID = np.linspace(2e9, 6e9, 801)
GRID_RTOL = 1e-7

# terminations 1 to 5 fit the noise, the last one checks the fit
TERMINATIONS = 6
CHECK_DB = 0.2

PORT_COLUMNS = ["v1", "v2", "i1", "i2", "e1", "e2"]


# Extraction

def two_port_y(drive1, drive2):
    """Y from two ac runs, each a (v, i) pair of (N, 2) port voltages and currents.

    Stacking the runs as columns gives I = Y V, so Y = I V^-1, whatever the
    undriven port's termination was."""
    v = np.stack([drive1[0], drive2[0]], axis=-1)
    i = np.stack([drive1[1], drive2[1]], axis=-1)
    return i @ np.linalg.inv(v)


def termination_admittance(v, i, emf):
    """Admittance behind a port: the current into the port is (emf - v) Yt."""
    return i / (emf - v)


def noise_transfer(y, y_source, y_load):
    """(a1, a2) with V2 = a1 j1 + a2 j2 for noise currents j injected at the ports.

    The port voltages are V = (Y + diag(Ys, Yl))^-1 J, so a is the second row
    of that inverse."""
    terminated = y.copy()
    terminated[:, 0, 0] += y_source
    terminated[:, 1, 1] += y_load
    z = np.linalg.inv(terminated)
    return z[:, 1, 0], z[:, 1, 1]


def noise_rows(a1, a2):
    """Rows of |V2|^2 = |a1|^2 C11 + |a2|^2 C22 + 2 Re(a1 a2* C12) for the
    unknowns (C11, C22, Re C12, Im C12)."""
    cross = a1 * np.conj(a2)
    return np.stack([np.abs(a1) ** 2, np.abs(a2) ** 2, 2 * cross.real, -2 * cross.imag], axis=-1)


def fit_cy(rows, power):
    """CY (N, 2, 2) from rows (N, K, 4) and output noise powers (N, K).

    Each termination's equation is divided by its own power, so the least
    squares fit weighs relative errors alike."""
    weighted = rows / power[..., None]
    x = np.einsum("nuk,nk->nu", np.linalg.pinv(weighted), np.ones(power.shape))
    c12 = x[:, 2] + 1j * x[:, 3]
    cy = np.empty((len(x), 2, 2), dtype=complex)
    cy[:, 0, 0] = x[:, 0]
    cy[:, 1, 1] = x[:, 1]
    cy[:, 0, 1] = c12
    cy[:, 1, 0] = np.conj(c12)
    return cy


def predicted_power(rows, cy):
    """Output noise power (N, K) that CY gives for rows (N, K, 4)."""
    x = np.stack([cy[:, 0, 0].real, cy[:, 1, 1].real, cy[:, 0, 1].real, cy[:, 0, 1].imag], axis=-1)
    return np.einsum("nku,nu->nk", rows, x)


def trap_noise(v, i, emf, onoise):
    """Short-circuit noise current of a one-port, <|i|^2> = |v|^2 |Y + Yt|^2."""
    return onoise ** 2 * np.abs(i / v + termination_admittance(v, i, emf)) ** 2


# Reading

def _table(workdir, name, columns, complex_columns=()):
    path = Path(workdir) / name
    table = read_wrdata(path, ["frequency", *columns])
    freq = table["frequency"]
    if freq.shape != GRID.shape or not np.allclose(freq, GRID, rtol=GRID_RTOL, atol=0):
        raise MeasureError(f"{path}: sweep is not ac lin {GRID.size} {GRID[0]:g} {GRID[-1]:g}")
    real = [name for name in complex_columns if not np.iscomplexobj(table[name])]
    if real:
        raise MeasureError(f"{path}: column(s) {', '.join(real)} should be complex")
    return table


def _ports(workdir, name):
    table = _table(workdir, name, PORT_COLUMNS, PORT_COLUMNS)
    v = np.stack([table["v1"], table["v2"]], axis=-1)
    i = np.stack([table["i1"], table["i2"]], axis=-1)
    emf = np.stack([table["e1"], table["e2"]], axis=-1)
    return v, i, emf


def _noise(workdir, name):
    onoise = _table(workdir, name, ["onoise_spectrum"])["onoise_spectrum"]
    if np.iscomplexobj(onoise) or np.any(onoise <= 0):
        raise MeasureError(f"{Path(workdir) / name}: output noise must be real and positive")
    return onoise


def _finite(name, *arrays):
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasureError(f"{name}: singular data, the result is not finite")


def read_two_port(workdir, prefix):
    """Y and CY (N, 2, 2) of a two-port deck's files, and the fit's check in dB.

    Fails when the check termination's predicted noise misses its simulated
    noise by more than CHECK_DB."""
    drive1, drive2 = (_ports(workdir, f"{prefix}_y{run}.txt")[:2] for run in (1, 2))
    try:
        y = two_port_y(drive1, drive2)
    except np.linalg.LinAlgError:
        y = np.full((GRID.size, 2, 2), np.nan)
    _finite(f"{prefix}_y1.txt and {prefix}_y2.txt", y)

    # one equation a termination
    rows, power = [], []
    for k in range(1, TERMINATIONS + 1):
        v, i, emf = _ports(workdir, f"{prefix}_t{k}.txt")
        y_source = termination_admittance(v[:, 0], i[:, 0], emf[:, 0])
        y_load = termination_admittance(v[:, 1], i[:, 1], emf[:, 1])
        try:
            rows.append(noise_rows(*noise_transfer(y, y_source, y_load)))
        except np.linalg.LinAlgError:
            rows.append(np.full((GRID.size, 4), np.nan))
        power.append(_noise(workdir, f"{prefix}_n{k}.txt") ** 2)
        _finite(f"{prefix}_t{k}.txt", rows[-1])
    rows = np.stack(rows, axis=1)
    power = np.stack(power, axis=1)

    # fit on all but the last, check on the last
    check = f"{prefix}_n{TERMINATIONS}.txt"
    cy = fit_cy(rows[:, :-1], power[:, :-1])
    predicted = predicted_power(rows[:, -1:], cy)[:, 0]
    _finite(f"{prefix}_t*.txt and {prefix}_n*.txt", cy, predicted)
    if np.any(predicted <= 0):
        raise MeasureError(f"{Path(workdir) / check}: fitted CY predicts no noise for the check termination")
    check_db = float(np.max(np.abs(10 * np.log10(predicted / power[:, -1]))))
    if check_db > CHECK_DB:
        raise MeasureError(f"{Path(workdir) / check}: noise fit misses the check termination "
                           f"by {check_db:.3f} dB, more than {CHECK_DB} dB")
    return y, cy, check_db


def read_traps(workdir):
    """Each trap's admittance (16, N) and short-circuit noise current (16, N), by trap."""
    admittance = {trap: [] for trap in TRAPS}
    noise = {trap: [] for trap in TRAPS}
    for code in range(CODES):
        columns = [f"{kind}{trap}" for trap in TRAPS for kind in ("v", "i", "e")]
        table = _table(workdir, f"model_traps_{code}.txt", columns, columns)
        for trap in TRAPS:
            v, i, emf = (table[f"{kind}{trap}"] for kind in ("v", "i", "e"))
            onoise = _noise(workdir, f"model_traps_n{trap}_{code}.txt")
            admittance[trap].append(i / v)
            noise[trap].append(trap_noise(v, i, emf, onoise))
            _finite(f"model_traps_{code}.txt", admittance[trap][-1], noise[trap][-1])
    return ({trap: np.array(admittance[trap]) for trap in TRAPS},
            {trap: np.array(noise[trap]) for trap in TRAPS})


def read_temperature(workdir):
    path = Path(workdir) / "model_temp.txt"
    temperature = read_wrdata(path, ["v(temp_c)"])["v(temp_c)"]
    if np.iscomplexobj(temperature) or np.ptp(temperature) != 0:
        raise MeasureError(f"{path}: temperature must be one real value")
    return float(temperature[0])


def _read_chain(workdir):
    cblock = _table(workdir, "model_cblock.txt", ["e1", "i1"], ["e1", "i1"])
    blocks = {"freq": GRID.copy(), "temp_c": read_temperature(workdir),
              "z_block": cblock["e1"] / cblock["i1"]}
    _finite("model_cblock.txt", blocks["z_block"])
    checks = {}
    for block, prefix in TWO_PORTS.items():
        blocks[f"{block}_y"], blocks[f"{block}_cy"], checks[block] = read_two_port(workdir, prefix)
    return blocks, checks


def _read(workdir):
    blocks, checks = _read_chain(workdir)
    admittance, noise = read_traps(workdir)
    for trap in TRAPS:
        blocks[f"trap{trap}_y"] = admittance[trap]
        blocks[f"trap{trap}_in"] = noise[trap]
    return blocks, checks


def read_blocks(workdir):
    """The blocks from the finished files of the model decks in workdir."""
    return _read(workdir)[0]


def read_chain(workdir):
    """The match, stage, follower and temperature, without the trap tables."""
    return _read_chain(workdir)[0]


# Running

def simulate_blocks(workdir, header, netlist, decks=DECKS):
    """Run the model decks on the corner's nominal models, one at a time."""
    nominal = Path(workdir) / "header_nominal.spice"
    nominal.write_text(trim.nominal_header(Path(header).read_text()))
    for deck in decks:
        trim.simulate(deck, trim.compose(f"benches/{deck}.sp", nominal, netlist), workdir)


def run_blocks(workdir, header, netlist):
    simulate_blocks(workdir, header, netlist)
    return read_blocks(workdir)
