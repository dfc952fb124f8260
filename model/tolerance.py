"""Notch tolerance: ideal series traps on node D"""

import sys
from typing import NamedTuple

import numpy as np
from scipy.constants import k as BOLTZMANN, zero_Celsius

from measure import measure, post
from measure.measure import MeasureError
from model import blocks as model_blocks, lna, node, pick, trim, twoport

TARGETS = {"trap24": 2.44e9, "trap52": 5.25e9}
SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))

# notch offsets searched, by count: 0 to 5 % in steps of 0.05 %
STEP = 0.0005
STEPS = 100

# a large in-band tone, for node D's swing and the trap currents
P_LARGE_DBM = -23.0
F_LARGE = 4.0e9
F_S11 = 4.0e9

# trap points that the bench reports: X0 of trap24 and trap52 in ohm, Q, f_self/f0
POINTS = [((x24, x52), q, 2.0) for x24, x52 in ((265.0, 767.0), (200.0, 600.0)) for q in (20.0, 30.0, 40.0)]


class Trap(NamedTuple):
    """An ideal series trap: a capacitor of reactance x0 at its target, a
    lossless inductor with its own parallel resonance at self_ratio times the
    notch, and a series loss of x0/q. self_ratio is inf for a plain series LC."""
    x0: float
    q: float
    self_ratio: float


def _trap(name, trap):
    try:
        x0, q, ratio = (float(value) for value in trap)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: need (x0, q, self_ratio), got {trap!r}") from None
    if not (np.isfinite(x0) and x0 > 0 and np.isfinite(q) and q > 0 and ratio > 1):
        raise MeasureError(f"{name}: x0 {x0} and q {q} must be positive and self_ratio {ratio} above 1")
    return Trap(x0, q, ratio)


def trap_admittance(freq, target, trap, offset=0.0):
    """Admittance of a trap built for `target` whose notch sits at target*(1 + offset).

    The tuning moves the inductor alone, so the capacitor and the loss stay
    those of the target. The inductor is taken as an admittance, which is
    finite at its own resonance, where the trap opens."""
    freq = twoport.sweep(freq)
    trap = _trap("trap", trap)
    if not (np.isfinite(offset) and abs(offset) < 0.5):
        raise MeasureError(f"offset {offset} is not a notch offset")
    capacitance = 1 / (2 * np.pi * target * trap.x0)
    omega = 2 * np.pi * freq
    omega0 = 2 * np.pi * target * (1 + offset)
    inductance = (1 - trap.self_ratio ** -2) / (omega0 ** 2 * capacitance)
    y_inductor = 1 / (1j * omega * inductance) + 1j * omega / ((trap.self_ratio * omega0) ** 2 * inductance)
    return y_inductor / (1 + y_inductor * (trap.x0 / trap.q + 1 / (1j * omega * capacitance)))


class Pieces(NamedTuple):
    """The chain either side of node D, the load at OUT and the temperature in kelvin."""
    freq: np.ndarray
    front: twoport.TwoPort
    back: twoport.TwoPort
    load: np.ndarray
    kelvin: float


def pieces(blocks):
    """Match and gain stage, follower and mixer load, from a block dict without trap tables."""
    blocks = lna.check_blocks(blocks, lna.CHAIN_KEYS)
    return Pieces(blocks["freq"], lna.front(blocks), lna.back(blocks), lna.load(blocks["freq"]),
                  blocks["temp_c"] + zero_Celsius)


def with_shunt(chain, y):
    """The chain with an ideal shunt admittance y, and its thermal noise, added at node D."""
    y = twoport.values("shunt", y, chain.freq.size)
    noise = 4 * BOLTZMANN * chain.kelvin * np.maximum(y.real, 0.0)
    return chain._replace(front=twoport.cascade(chain.front, twoport.shunt(y, noise, name="shunt")))


def _input_admittance(stage, load):
    """Admittance into a two-port's input with `load` at its output."""
    a, b, c, d = (stage.abcd[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    return (c + d * load) / (a + b * load)


def _node(chain, y24, y52):
    """Both traps at node D with their thermal noise."""
    noise = [4 * BOLTZMANN * chain.kelvin * np.maximum(y.real, 0.0) for y in (y24, y52)]
    return node.shunts(chain.freq, y24, y52, *noise)


def admittances(chain, traps, offsets=(0.0, 0.0)):
    """Admittance of each trap at its offset; None for a trap left out."""
    result = []
    for (name, target), trap, offset in zip(TARGETS.items(), traps, offsets):
        if trap is None:
            result.append(np.zeros(chain.freq.size, dtype=complex))
        else:
            result.append(trap_admittance(chain.freq, target, _trap(name, trap), offset))
    return result


def gain_db(chain, y24, y52):
    """The project's gain (OUT over half the source EMF) with the traps at node D."""
    whole = twoport.cascade(chain.front, _node(chain, y24, y52), chain.back)
    return measure.gain_db(twoport.voltage_gain(whole, lna.SOURCE_R, chain.load))


def rows_at(chain, traps, offsets):
    """The rejection rows and the least in-band gain with the notches at their offsets."""
    return pick.pick_rows(chain.freq, gain_db(chain, *admittances(chain, traps, offsets)))


class Tolerance(NamedTuple):
    """Largest offset of both notches at which every row holds, in all four
    sign pairs. failure names the first miss: offset, signs and row; None when
    every offset searched held. d_max is NaN when the rows miss on target."""
    d_max: float
    failure: tuple


def search(rows_for, limits=pick.LIMITS, step=STEP, steps=STEPS):
    """Tolerance from rows_for(offset24, offset52), searched from 0 by count."""
    if not (step > 0 and isinstance(steps, int) and steps > 0):
        raise MeasureError(f"search: step {step} and steps {steps} must be positive")
    for index in range(steps + 1):
        offset = index * step
        for sign24, sign52 in SIGNS if index else SIGNS[:1]:
            rows = rows_for(sign24 * offset, sign52 * offset)
            missing = [name for name in limits if name not in rows]
            if missing:
                raise MeasureError(f"search: rows lack {', '.join(missing)}")
            misses = [(rows[name] - limit, name) for name, limit in limits.items()
                      if not rows[name] >= limit]
            if misses:
                d_max = (index - 1) * step if index else float("nan")
                return Tolerance(d_max, (offset, (sign24, sign52), min(misses)[1]))
    return Tolerance(steps * step, None)


def tolerance(chain, traps, limits=pick.LIMITS, step=STEP, steps=STEPS):
    return search(lambda d24, d52: rows_at(chain, traps, (d24, d52)), limits, step, steps)


def on_target(chain, traps, p_dbm=P_LARGE_DBM):
    """Figures with both notches on target: in-band gain, S11, NF, node D's
    peak swing at a large 4 GHz tone and each trap's peak current there."""
    y24, y52 = admittances(chain, traps)
    node_d = _node(chain, y24, y52)
    whole = twoport.cascade(chain.front, node_d, chain.back)
    gain = measure.gain_db(twoport.voltage_gain(whole, lna.SOURCE_R, chain.load))
    nf = 10 * np.log10(twoport.noise_factor(whole, lna.SOURCE_R, twoport.T0))
    z_in = 1 / _input_admittance(whole, chain.load)
    s11 = measure.s_db((z_in - lna.SOURCE_R) / (z_in + lna.SOURCE_R))

    # node D's voltage over the EMF, with the traps and the follower as its load
    to_d = twoport.voltage_gain(chain.front, lna.SOURCE_R,
                                _input_admittance(twoport.cascade(node_d, chain.back), chain.load))
    emf = np.sqrt(8 * lna.SOURCE_R * 10 ** ((p_dbm - 30) / 10))
    swing = emf * np.abs(measure.value_at(chain.freq, to_d, F_LARGE))
    currents = [swing * np.abs(measure.value_at(chain.freq, y, F_LARGE)) for y in (y24, y52)]

    band = pick.GAIN_ROW[1:3]
    return {
        "gain_4g_db": float(measure.value_at(chain.freq, gain, pick.F_REF)),
        "gain_min_db": float(measure.band_min(chain.freq, gain, *band)),
        "s11_max_db": float(measure.band_max(chain.freq, s11, *band)),
        "s11_4g_db": float(measure.value_at(chain.freq, s11, F_S11)),
        "nf_4g_db": float(measure.value_at(chain.freq, nf, pick.F_REF)),
        "node_d_peak_mv": 1e3 * swing,
        "trap24_peak_ma": 1e3 * currents[0],
        "trap52_peak_ma": 1e3 * currents[1],
    }


def relief(chain):
    """Rejection rows of the chain without its traps."""
    return pick.rejection_rows(chain.freq, gain_db(chain, *admittances(chain, (None, None))))


def point_name(x0s, q, ratio):
    return f"{x0s[0]:g}_{x0s[1]:g}_q{q:g}" + ("" if ratio == 2.0 else f"_self{ratio:g}")


def main():
    try:
        workdir = trim.environment("SIGNOFF_DIR")
        header = trim.environment("SIGNOFF_HEADER")
        netlist = trim.environment("SIGNOFF_NETLIST")
        model_blocks.simulate_blocks(workdir, header, netlist, model_blocks.CHAIN_DECKS)
        chain = pieces(model_blocks.read_chain(workdir))

        # node D alone
        for name, value in relief(chain).items():
            post.emit(f"relief_{name[4:]}", value)

        # each trap point
        for index, (x0s, q, ratio) in enumerate(POINTS):
            traps = tuple(Trap(x0, q, ratio) for x0 in x0s)
            name = point_name(x0s, q, ratio)
            found = tolerance(chain, traps)
            if np.isnan(found.d_max):
                print(f"tolerance {name}: rows missed on target ({found.failure[2]})")
                post.emit(f"dmax_{name}_pct", 0.0)
            else:
                post.emit(f"dmax_{name}_pct", 100 * found.d_max)
                if found.failure is None:
                    print(f"tolerance {name}: every offset up to {100 * STEP * STEPS:g} % held")
                else:
                    offset, signs, row = found.failure
                    print(f"tolerance {name}: first miss {row} at {100 * offset:.2f} %, signs {signs}")
            if index == 0:
                for key, value in on_target(chain, traps).items():
                    post.emit(f"{key}", value)
    except MeasureError as error:
        print(f"tolerance bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
