"""tafnotch bench figures"""

import glob
import os
import re
import sys

import numpy as np

from measure import measure
from measure.measure import MeasureError
from measure.rawfile import read_raw

BAND = (3.1e9, 4.8e9)
F_REF = 4.0e9
F_WLAN24 = 2.44e9
F_WLAN52 = 5.25e9
WLAN24 = (2.40e9, 2.48e9)
WLAN52 = (5.15e9, 5.35e9)
ABOVE_BAND = (5.5e9, 6.0e9)
COMPRESS_LEVELS = ("m50", "m29", "m26", "m23")
COMPRESS_WINDOW = 5e-9
STABILITY_SPAN = (0.5e9, 15e9)
CODE_STATES = 64
KICK_WINDOW = 2e-9
RAMP_WINDOW = 20e-9
SLOW_WINDOW = 0.5e-6


def emit(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_file(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def state_files(pattern, suffix):
    """Files of a code-state loop, keyed by (code24, code52)."""
    found = {}
    for path in sorted(glob.glob(run_file(pattern))):
        match = re.search(r"_(\d+)_(\d+)\." + suffix + "$", path)
        if match:
            found[(int(match.group(1)), int(match.group(2)))] = path
    expected = {(c, end) for c in range(16) for end in (0, 15)} | {(end, c) for c in range(16) for end in (0, 15)}
    missing = expected - set(found)
    if missing:
        raise MeasureError(f"{pattern}: {len(missing)} code states missing, e.g. {sorted(missing)[0]}")
    return found


def node_voltages(path):
    _, vectors, types = read_raw(path)
    time = vectors.get("time")
    if time is None:
        raise MeasureError(f"{path}: no time vector")
    voltages = {name: vector.real for name, vector in vectors.items() if types[name] == "voltage"}
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return time.real, voltages


def tone_gain_db(data, freqs, t_start, t_stop):
    """Gain of each tone, output over the source's available voltage."""
    out = measure.tone_amplitudes(data["time"], data["v(out)"], freqs, t_start, t_stop)
    emf = measure.tone_amplitudes(data["time"], data["v(src)"], freqs, t_start, t_stop)
    return [float(measure.gain_db(o, e)) for o, e in zip(out, emf)]


# small-signal gain and rejection
def band_rows(name, column, prefix):
    """Gain at 4 GHz and across the band, and each WLAN row below the 4 GHz gain."""
    data = measure.read_wrdata(run_file(name), ["frequency", column])
    freq, gain = data["frequency"], measure.gain_db(data[column])
    reference = measure.value_at(freq, gain, F_REF)
    emit("gain_4g_db", reference)
    emit("gain_min_db", measure.band_min(freq, gain, *BAND))
    emit(f"{prefix}_2g44_db", measure.rejection_db(reference, measure.value_at(freq, gain, F_WLAN24)))
    emit(f"{prefix}_wlan24_db", measure.rejection_db(reference, measure.band_max(freq, gain, *WLAN24)))
    emit(f"{prefix}_5g25_db", measure.rejection_db(reference, measure.value_at(freq, gain, F_WLAN52)))
    emit(f"{prefix}_wlan52_db", measure.rejection_db(reference, measure.band_max(freq, gain, *WLAN52)))
    return freq, gain, reference


def post_ac():
    freq, gain, reference = band_rows("ac.txt", "v(out)", "rej")
    emit("rej_above_db", measure.rejection_db(reference, measure.band_max(freq, gain, *ABOVE_BAND)))
    emit("tilt_db", measure.band_max(freq, gain, *BAND) - measure.band_min(freq, gain, *BAND))


# the circuit without its traps against its own 4 GHz gain
def post_relief():
    band_rows("relief.txt", "v(outn)", "relief")


# noise figure and the notch's cost
def post_noise():
    figures = []
    for name in ("noise.txt", "noise_notrap.txt"):
        data = measure.read_wrdata(run_file(name), ["frequency", "inoise_spectrum"])
        figures.append(measure.nf_added_db(measure.value_at(data["frequency"], data["inoise_spectrum"], F_REF)))
    emit("nf_4g_db", figures[0])
    emit("nf_notrap_4g_db", figures[1])
    emit("notch_nf_db", figures[0] - figures[1])


# input match
def post_sp():
    data = measure.read_wrdata(run_file("sp.txt"), ["frequency", "s_1_1"])
    emit("s11_max_db", measure.band_max(data["frequency"], measure.s_db(data["s_1_1"]), *BAND))


# three-tone transient
def post_func():
    data = measure.read_wrdata(run_file("func_ac.txt"), ["frequency", "v(out)"])
    small = measure.value_at(data["frequency"], measure.gain_db(data["v(out)"]), F_REF)
    data = measure.read_wrdata(run_file("func.txt"), ["time", "v(out)", "v(src)"])
    wanted, low, high = tone_gain_db(data, [F_REF, F_WLAN24, F_WLAN52], data["time"][0], data["time"][-1])
    emit("gain_4g_db", wanted)
    emit("gain_ss_db", small)
    emit("sup_2g44_db", wanted - low)
    emit("sup_5g25_db", wanted - high)
    emit("desense_db", abs(small - wanted))


# compression at 4 GHz
def plateaus(time, envelope, window):
    """Windows of the last `window` seconds of each stretch of constant envelope."""
    time = np.asarray(time)
    envelope = np.asarray(envelope)
    flat = np.abs(np.diff(envelope)) <= 1e-9 * np.max(np.abs(envelope))
    found = []
    start = None
    for index, still in enumerate(flat):
        if still and start is None:
            start = index
        if start is not None and (not still or index == flat.size - 1):
            stop = index + 1 if still else index
            if time[stop] - time[start] >= window:
                found.append((time[stop] - window, time[stop], float(envelope[stop])))
            start = None
    return found


def post_compress():
    data = measure.read_wrdata(run_file("compress_ac.txt"), ["frequency", "v(out)"])
    small_ac = measure.value_at(data["frequency"], measure.gain_db(data["v(out)"]), F_REF)
    emit("gain_ac_db", small_ac)
    data = measure.read_wrdata(run_file("compress.txt"), ["time", "v(out)", "v(src)", "v(env)"])
    levels = plateaus(data["time"], data["v(env)"], COMPRESS_WINDOW)
    if len(levels) != len(COMPRESS_LEVELS):
        raise MeasureError(f"compress.txt: {len(levels)} plateaus of the tone, need {len(COMPRESS_LEVELS)}")
    if [level[2] for level in levels] != sorted(level[2] for level in levels):
        raise MeasureError("compress.txt: the plateaus do not rise")
    gains = {}
    for name, (start, stop, _) in zip(COMPRESS_LEVELS, levels):
        (gains[name],) = tone_gain_db(data, [F_REF], start, stop)
        emit(f"gain_{name}_db", gains[name])
        for node in sorted(data):
            if node.startswith("v(xdut."):
                swing = measure.tone_amplitude(data["time"], data[node], F_REF, start, stop)
                emit(f"swing_{name}_{node[7:-1].replace('.', '_')}_mv", 1e3 * swing)
    small = gains[COMPRESS_LEVELS[0]]
    emit("ref_dev_db", abs(small - small_ac))
    for name in COMPRESS_LEVELS[1:]:
        emit(f"dev_{name}_db", abs(gains[name] - small))
    emit("gain_dev_db", abs(gains[COMPRESS_LEVELS[-1]] - small))


# Rollett K over the code states
def post_stab():
    worst = None
    for state, path in state_files("stab_*_*.txt", "txt").items():
        data = measure.read_wrdata(path, ["frequency", "s_1_1", "s_1_2", "s_2_1", "s_2_2"])
        k = measure.rollett_k(data["s_1_1"], data["s_1_2"], data["s_2_1"], data["s_2_2"])
        least = measure.band_min(data["frequency"], k, *STABILITY_SPAN)
        if worst is None or least < worst[0]:
            worst = (least, state)
    emit("k_min", worst[0])
    emit("k_min_code24", worst[1][0])
    emit("k_min_code52", worst[1][1])


def largest_swing(time, voltages, window):
    stop = time[-1]
    return max((measure.peak_to_peak(time, v, stop - window, stop), name) for name, v in voltages.items())


# ringing after a current kick
def post_kick():
    worst = None
    for state, path in state_files("kick_*_*.raw", "raw").items():
        time, voltages = node_voltages(path)
        swing, node = largest_swing(time, voltages, KICK_WINDOW)
        if worst is None or swing > worst[0]:
            worst = (swing, node, state)
    emit("ring_pp_mv", 1e3 * worst[0])
    emit("ring_code24", worst[2][0])
    emit("ring_code52", worst[2][1])
    print(f"ring_node: {worst[1]}")


# supply ramp: ringing and the state it settles in
def floating_nets():
    """Nets that the extracted cells tie to ground only through signoff's 1e15 ohm
    Rfloat: conductors with no DC path, such as an rppd body's own node."""
    path = run_file("cells.spice")
    if not os.path.exists(path):
        return set()
    found = set()
    for line in open(path, errors="replace"):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("rfloat") and float(words[3]) >= 1e12:
            found.add(words[1].lower())
    return found


def post_ramp():
    ring, offset, swept = None, None, None
    floating = floating_nets()
    for codes in ("0_0", "15_15"):
        time, voltages = node_voltages(run_file(f"ramp_{codes}.raw"))

        # A net with no DC path holds whatever charge the ramp left on it, so it
        # has no operating point to return to.
        skipped = sorted(name for name in voltages if name[2:-1].split(".")[-1].lower() in floating)
        for name in skipped:
            del voltages[name]
        if skipped:
            print(f"ramp: {len(skipped)} nets without a DC path left out at codes {codes}, e.g. {skipped[0]}")
        _, op_vectors, _ = read_raw(run_file(f"ramp_op_{codes}.raw"))
        swing = largest_swing(time, voltages, RAMP_WINDOW)
        if ring is None or swing[0] > ring[0]:
            ring = swing
        stop = time[-1]
        for name, v in voltages.items():
            if name not in op_vectors:
                raise MeasureError(f"ramp_op_{codes}.raw lacks {name}")
            shift = abs(measure.window_mean(time, v, stop - RAMP_WINDOW, stop) - op_vectors[name][0].real)
            if offset is None or shift > offset[0]:
                offset = (shift, name, codes)

        # the state a slow supply ramp ends in
        slow_time, slow = node_voltages(run_file(f"ramp_slow_{codes}.raw"))
        missing = set(voltages) - set(slow)
        if missing:
            raise MeasureError(f"ramp_slow_{codes}.raw lacks {len(missing)} nodes of the ramp, e.g. {sorted(missing)[0]}")
        stop = slow_time[-1]
        for name in voltages:
            shift = abs(measure.window_mean(slow_time, slow[name], stop - SLOW_WINDOW, stop) - op_vectors[name][0].real)
            if swept is None or shift > swept[0]:
                swept = (shift, name, codes)
    emit("ring_pp_mv", 1e3 * ring[0])
    emit("ramp_dev_mv", 1e3 * offset[0])
    emit("slow_dev_mv", 1e3 * swept[0])
    emit("op_dev_mv", 1e3 * max(offset[0], swept[0]))
    print(f"ring_node: {ring[1]}")
    print(f"ramp_dev_node: {offset[1]} at codes {offset[2]}")
    print(f"slow_dev_node: {swept[1]} at codes {swept[2]}")


# supply power
def post_power():
    data = measure.read_wrdata(run_file("power.txt"), ["time", "v(vdd)", "i(vdd)"])
    power = -data["v(vdd)"] * data["i(vdd)"]
    emit("power_mw", 1e3 * measure.window_mean(data["time"], power, data["time"][0], data["time"][-1]))


TRIMMED = ("func", "ac", "noise", "sp", "compress", "midcode")

BENCHES = {
    "ac": post_ac,
    "midcode": post_ac,
    "relief": post_relief,
    "noise": post_noise,
    "sp": post_sp,
    "func": post_func,
    "compress": post_compress,
    "stab": post_stab,
    "kick": post_kick,
    "ramp": post_ramp,
    "power": post_power,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
