# Measurement code tests

import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from measure.measure import (
    MeasureError, band_max, band_min, gain_db, nf_added_db, nf_db, peak_to_peak, read_wrdata,
    rejection_db, rollett_k, s_db, tone_amplitude, tone_amplitudes, value_at, window_mean)

DB_TOLERANCE = 0.05
FACTOR_TWO_DB = 20 * math.log10(2)

# Series RLC between 50 ohm ports
R_SERIES, L_SERIES, C_SERIES = 20.0, 5e-9, 0.5e-12
F_RESONANCE = 1 / (2 * math.pi * math.sqrt(L_SERIES * C_SERIES))
CHECK_FREQS = [2.44e9, 3.1e9, F_RESONANCE, 4.0e9, 4.8e9, 5.2525e9]

# Matched 3 dB pad at 85 C
PAD_LOSS = 10 ** 0.3
T0 = 290.0
T_HOT = 358.15


def series_impedance(f):
    omega = 2 * np.pi * np.asarray(f)
    return R_SERIES + 1j * omega * L_SERIES + 1 / (1j * omega * C_SERIES)


def rlc_gain_db(f):
    return 20 * np.log10(np.abs(100 / (series_impedance(f) + 100)))


def rlc_s11_db(f):
    z = series_impedance(f)
    return 20 * np.log10(np.abs(z / (z + 100)))


def db(x):
    return 20 * np.log10(np.abs(x))


@pytest.fixture(scope="module")
def rlc_ac(run_deck):
    return read_wrdata(run_deck("rlc_ac.cir") / "rlc_ac.txt", columns=["frequency", "v(out)"])


@pytest.fixture(scope="module")
def rlc_sp(run_deck):
    return read_wrdata(run_deck("rlc_sp.cir") / "rlc_sp.txt",
                       columns=["frequency", "s_1_1", "s_2_1"])


def write(path, text):
    path.write_text(text)
    return path


# RLC gain and S11 in ngspice

@pytest.mark.parametrize("f", CHECK_FREQS, ids=lambda f: f"{f / 1e9:.4f}GHz")
def test_rlc_ac_gain_matches_closed_form(rlc_ac, f):
    gain = value_at(rlc_ac["frequency"], gain_db(rlc_ac["v(out)"]), f)
    expected = rlc_gain_db(f)
    assert abs(gain - expected) < DB_TOLERANCE, \
        f"gain at {f:g} Hz reads {gain:.4f} dB, closed form {expected:.4f} dB"


def test_rlc_gain_neither_6db_off_nor_sign_swapped(rlc_ac):
    gain = value_at(rlc_ac["frequency"], gain_db(rlc_ac["v(out)"]), F_RESONANCE)
    expected = 20 * math.log10(100 / 120)
    assert abs(gain - expected) < DB_TOLERANCE, \
        f"gain at resonance reads {gain:.4f} dB, closed form {expected:.4f} dB"
    assert abs(gain - (expected - FACTOR_TWO_DB)) > 5, "gain is 6 dB low (full EMF as reference)"
    assert abs(gain - (expected + FACTOR_TWO_DB)) > 5, "gain is 6 dB high"
    assert gain < 0, f"a passive network reads {gain:.3f} dB of gain (sign of the dB swapped)"


@pytest.mark.parametrize("f", CHECK_FREQS, ids=lambda f: f"{f / 1e9:.4f}GHz")
def test_rlc_sp_s11_matches_closed_form(rlc_sp, f):
    s11 = s_db(value_at(rlc_sp["frequency"], rlc_sp["s_1_1"], f))
    expected = rlc_s11_db(f)
    assert abs(s11 - expected) < DB_TOLERANCE, \
        f"S11 at {f:g} Hz reads {s11:.4f} dB, closed form {expected:.4f} dB"


def test_rlc_sp_s21_agrees_with_ac_gain(rlc_ac, rlc_sp):
    ac = gain_db(rlc_ac["v(out)"])
    sp = s_db(rlc_sp["s_2_1"])
    assert np.array_equal(rlc_ac["frequency"], rlc_sp["frequency"]), "sweeps differ"
    worst = np.max(np.abs(ac - sp))
    assert worst < 0.01, f".ac gain and .sp S21 differ by up to {worst:.4f} dB"


@pytest.mark.parametrize("band, where", [
    ((2.0e9, 3.1e9), "first"),
    ((3.1e9, 4.8023e9), "last"),
    ((2.5e9, 4.0e9), "inside"),
])
def test_rlc_band_min_and_max_match_closed_form(rlc_ac, rlc_sp, band, where):
    dense = np.linspace(*band, 20001)
    freq = rlc_ac["frequency"]
    gain = gain_db(rlc_ac["v(out)"])
    s11 = s_db(rlc_sp["s_1_1"])
    checks = [
        ("least gain", band_min(freq, gain, *band), rlc_gain_db(dense).min()),
        ("largest gain", band_max(freq, gain, *band), rlc_gain_db(dense).max()),
        ("least S11", band_min(freq, s11, *band), rlc_s11_db(dense).min()),
        ("largest S11", band_max(freq, s11, *band), rlc_s11_db(dense).max()),
    ]
    for label, measured, expected in checks:
        assert abs(measured - expected) < DB_TOLERANCE, \
            f"{label} over {band} ({where}) reads {measured:.4f} dB, closed form {expected:.4f} dB"


def test_gain_db_takes_half_the_emf_as_reference():
    assert gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12), "0.5 V out of a 1 V EMF is 0 dB"
    assert gain_db(1.0, 1.0) == pytest.approx(FACTOR_TWO_DB), "1 V out of a 1 V EMF is +6.02 dB"
    assert gain_db(0.1j, 2.0) == pytest.approx(-20.0), "0.1 V out of a 2 V EMF is -20 dB"
    assert np.allclose(gain_db(np.array([0.5, 5.0]), 1.0), [0.0, 20.0]), "array in, array out"


# Sweeps with unequal values in both orders

@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_band_min_and_max_pick_the_worst_in_either_order(order):
    freq = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([-3.0, 2.0, 4.0, 6.0, 8.0])
    if order == "worst last":
        y = y[::-1]
    assert band_min(freq, y, 1.0, 5.0) == -3.0, f"band_min ({order})"
    assert band_max(freq, -y, 1.0, 5.0) == 3.0, f"band_max ({order})"
    assert band_min(freq, y, 1.5, 4.5) == pytest.approx(-0.5), \
        f"band_min ({order}) must include the interpolated edge"
    assert band_max(freq, -y, 1.5, 4.5) == pytest.approx(0.5), \
        f"band_max ({order}) must include the interpolated edge"


def test_value_at_interpolates_and_accepts_a_falling_scale():
    freq = np.array([1.0, 2.0, 4.0])
    y = np.array([10.0, 20.0, 0.0])
    assert value_at(freq, y, 3.0) == pytest.approx(10.0), "midpoint of 20 and 0"
    assert value_at(freq[::-1], y[::-1], 1.5) == pytest.approx(15.0), "falling scale"
    assert value_at(freq, y * 1j, 1.5) == pytest.approx(15.0j), "complex values"


def test_rejection_is_positive_below_the_reference():
    assert rejection_db(18.0, -4.0) == pytest.approx(22.0), "notch 22 dB below 18 dB"
    assert rejection_db(18.0, 20.0) == pytest.approx(-2.0), "gain above the reference is negative"
    assert np.allclose(rejection_db(16.0, np.array([-10.0, 1.0])), [26.0, 15.0]), "array"


# Rollett K

def test_rollett_k_of_series_resistor_matches_ngspice_and_closed_form(run_deck):
    sp = read_wrdata(run_deck("series_r_sp.cir") / "series_r_sp.txt",
                     columns=["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    s11, s21 = 30 / 130, 100 / 130
    assert np.allclose(sp["s_1_1"], s11, atol=1e-6), "S11 of a 30 ohm series resistor"
    assert np.allclose(sp["s_2_1"], s21, atol=1e-6), "S21 of a 30 ohm series resistor"

    # A single series element sits exactly on K = 1
    closed = rollett_k(s11, s21, s21, s11)
    simulated = rollett_k(sp["s_1_1"], sp["s_1_2"], sp["s_2_1"], sp["s_2_2"])
    assert closed == pytest.approx(1.0, abs=1e-12), f"closed-form K is {closed}"
    assert np.allclose(simulated, 1.0, atol=1e-6), f"K from ngspice is {simulated}"


def test_rollett_k_of_lossy_pad_is_above_one(run_deck):
    sp = read_wrdata(run_deck("pad_sp.cir") / "pad_sp.txt",
                     columns=["s_1_1", "s_1_2", "s_2_1", "s_2_2"])
    s21 = 10 ** -0.15
    expected = (1 + s21 ** 4) / (2 * s21 ** 2)
    assert np.allclose(np.abs(sp["s_2_1"]), s21, atol=1e-6), "S21 of the 3 dB pad"
    k = rollett_k(sp["s_1_1"], sp["s_1_2"], sp["s_2_1"], sp["s_2_2"])
    assert np.all(k > 1), f"a lossy passive pad reads K = {k.min():.4f}"
    assert np.allclose(k, expected, atol=1e-6), f"K = {k[0]:.6f}, closed form {expected:.6f}"


def test_rollett_k_of_active_two_port_is_below_one():
    # Delta = 0.25 - 0.6 = -0.35, so K = (1 - 0.25 - 0.25 + 0.1225) / 1.2
    k = rollett_k(0.5, 0.2, 3.0, 0.5)
    assert k == pytest.approx(0.51875), f"K = {k}; 1.019 means the sign inside delta is swapped"


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_least_k_is_found_in_either_order(order):
    freq = np.array([0.5e9, 5e9, 15e9])
    s11 = np.array([0.5, 0.0, 0.3])
    s12 = np.array([0.2, 10 ** -0.15, 0.1])
    s21 = np.array([3.0, 10 ** -0.15, 2.0])
    s22 = np.array([0.5, 0.0, 0.3])
    if order == "worst last":
        s11, s12, s21, s22 = (s[::-1] for s in (s11, s12, s21, s22))
    k = rollett_k(s11, s12, s21, s22)
    assert band_min(freq, k, 0.5e9, 15e9) == pytest.approx(0.51875), f"least K ({order})"


def test_rollett_k_is_undefined_for_a_unilateral_two_port():
    with pytest.raises(MeasureError, match="undefined"):
        rollett_k(np.array([0.5, 0.5]), np.array([0.1, 0.0]), np.array([3.0, 3.0]),
                  np.array([0.5, 0.5]))


# Noise figure

def test_nf_of_source_noise_alone_is_0db_and_double_power_is_3db():
    source = math.sqrt(4 * BOLTZMANN * T0 * 50)
    assert nf_db(source) == pytest.approx(0.0, abs=1e-9), "source noise alone is 0 dB"
    assert nf_db(source * math.sqrt(2)) == pytest.approx(3.0103, abs=1e-4), \
        "twice the noise power is 3.01 dB (not 6.02 dB)"
    assert np.allclose(nf_db(np.array([source, 2 * source])), [0.0, 6.0206]), "array"


def pad_nf_db(run_deck, variant):
    name = f"pad_noise_{variant}"
    noise = read_wrdata(run_deck(f"{name}.cir") / f"{name}.txt", columns=["inoise_spectrum"])
    nf = nf_db(noise["inoise_spectrum"])
    assert np.ptp(nf) < 1e-6, f"a resistive pad reads an NF that varies with frequency: {nf}"
    return float(nf[0])


def test_pad_nf_at_85c_with_source_at_290k_through_dtemp(run_deck):
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * T_HOT / T0)
    nf = pad_nf_db(run_deck, "dtemp")
    assert abs(nf - 3.49) < 0.02, f"pad NF reads {nf:.4f} dB, expected 3.49 dB"
    assert abs(nf - expected) < 0.02, f"pad NF reads {nf:.4f} dB, closed form {expected:.4f} dB"


def test_pad_nf_with_source_at_circuit_temperature_reads_differently(run_deck):
    expected = 10 * math.log10(PAD_LOSS * T_HOT / T0)
    nf = pad_nf_db(run_deck, "circuit_temp")
    assert abs(nf - 3.49) > 0.3, f"a source at 85 C must not read the 290 K answer ({nf:.4f} dB)"
    assert abs(nf - expected) < 0.02, f"pad NF reads {nf:.4f} dB, closed form {expected:.4f} dB"


def test_pad_nf_at_85c_from_added_noise_with_silent_source(run_deck):
    expected = 10 * math.log10(1 + (PAD_LOSS - 1) * T_HOT / T0)
    noise = read_wrdata(run_deck("pad_noise_quiet_source.cir") / "pad_noise_quiet_source.txt",
                        columns=["inoise_spectrum"])
    nf = float(nf_added_db(noise["inoise_spectrum"])[0])
    assert abs(nf - 3.49) < 0.02, f"pad NF reads {nf:.4f} dB, expected 3.49 dB"
    assert abs(nf - expected) < 0.02, f"pad NF reads {nf:.4f} dB, closed form {expected:.4f} dB"
    wrong = float(nf_db(noise["inoise_spectrum"])[0])
    added_only = 10 * math.log10(10 ** (expected / 10) - 1)
    assert abs(wrong - added_only) < 0.02, (
        f"added noise taken as total noise reads {wrong:.4f} dB, expected {added_only:.4f} dB")


def test_nf_added_of_noiseless_amplifier_is_zero_and_of_equal_noise_is_3db():
    source = math.sqrt(4 * BOLTZMANN * T0 * 50.0)
    assert abs(float(nf_added_db(np.array([source * 1e-6]))[0])) < 1e-6
    assert abs(float(nf_added_db(np.array([source]))[0]) - 10 * math.log10(2)) < 1e-9
    assert abs(float(nf_added_db(np.array([source]), rs=100.0)[0]) - 10 * math.log10(1.5)) < 1e-9


@pytest.mark.parametrize("density", [0.0, -1e-9, np.nan, np.inf])
def test_nf_added_rejects_unusable_noise_density(density):
    with pytest.raises(MeasureError):
        nf_added_db(np.array([1e-9, density]))


@pytest.mark.xfail(strict=True, reason=(
    "ngspice 45 evaluates the noise of an R instance given temp=T at T + TNOM "
    "(317 K for temp=16.85 with TNOM at 27 C), so the NF benches use a noiseless source"))
def test_pad_nf_with_source_resistor_temp_parameter(run_deck):
    nf = pad_nf_db(run_deck, "temp_param")
    assert abs(nf - 3.49) < 0.02, f"pad NF with temp=16.85 reads {nf:.4f} dB, expected 3.49 dB"


@pytest.mark.parametrize("density", [0.0, -1e-9, np.nan, np.inf])
def test_nf_rejects_unusable_noise_density(density):
    with pytest.raises(MeasureError):
        nf_db(np.array([1e-9, density]))


# Tone amplitudes

TONES = [4.0e9, 2.44e9, 5.25e9]
AMPLITUDES = [1.0e-3, 7.0e-3, 4.0e-3]
PHASES = [0.3, 1.9, -2.2]


def tones_on_random_grid(largest_step, stop=60e-9, seed=7, shortest=0.05):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, 1.0, size=int(stop / (shortest * largest_step)) + 10)
    steps *= largest_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < stop], stop)
    v = 0.35 + sum(a * np.cos(2 * np.pi * f * t + p) for f, a, p in zip(TONES, AMPLITUDES, PHASES))
    return t, v


@pytest.mark.parametrize("reverse", [False, True], ids=["given order", "reversed order"])
def test_tone_amplitudes_of_three_tones_on_nonuniform_grid(reverse):
    t, v = tones_on_random_grid(4e-12)
    freqs, expected = (TONES[::-1], AMPLITUDES[::-1]) if reverse else (TONES, AMPLITUDES)
    found = tone_amplitudes(t, v, freqs, 10e-9, 60e-9)
    for f, a, e in zip(freqs, found, expected):
        assert abs(a / e - 1) < 0.005, f"{f / 1e9:g} GHz reads {a * 1e3:.5f} mV, expected {e * 1e3:g} mV"


@pytest.mark.parametrize("index", range(3), ids=[f"{f / 1e9:g}GHz" for f in TONES])
def test_tone_amplitude_picks_one_tone_out_of_three(index):
    # Fit over 100 ns, so that the tones left out complete whole periods
    t, v = tones_on_random_grid(4e-12, stop=110e-9)
    found = tone_amplitude(t, v, TONES[index], 10e-9, 110e-9)
    expected = AMPLITUDES[index]
    assert abs(found / expected - 1) < 0.005, \
        f"{TONES[index] / 1e9:g} GHz reads {found * 1e3:.5f} mV, expected {expected * 1e3:g} mV"


def test_tone_amplitudes_hold_with_10ps_simulator_steps():
    # Keep most steps near 10 ps, as a transient limited by TMAX takes them
    t, v = tones_on_random_grid(10e-12, seed=11, shortest=0.8)
    found = tone_amplitudes(t, v, TONES, 10e-9, 60e-9)
    for f, a, e in zip(TONES, found, AMPLITUDES):
        assert abs(a / e - 1) < 0.005, f"{f / 1e9:g} GHz reads {a * 1e3:.5f} mV, expected {e * 1e3:g} mV"


@pytest.mark.parametrize("case, arguments", [
    ("window under 3 periods", dict(freqs=[2.44e9], t_start=10e-9, t_stop=11e-9)),
    ("tones closer than 1/window", dict(freqs=[4.0e9, 4.01e9], t_start=10e-9, t_stop=60e-9)),
    ("window outside the record", dict(freqs=TONES, t_start=10e-9, t_stop=70e-9)),
    ("reversed window", dict(freqs=TONES, t_start=60e-9, t_stop=10e-9)),
    ("steps too coarse for 20 GHz", dict(freqs=[20e9], t_start=10e-9, t_stop=60e-9)),
    ("zero frequency", dict(freqs=[0.0], t_start=10e-9, t_stop=60e-9)),
])
def test_tone_amplitudes_reject_unmeasurable_windows(case, arguments):
    t, v = tones_on_random_grid(10e-12)
    with pytest.raises(MeasureError):
        tone_amplitudes(t, v, **arguments)


# Peak to peak

def test_peak_to_peak_of_a_sine_is_twice_its_amplitude():
    t = np.linspace(0, 20e-9, 40001)
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 1e9 * t)
    v[t < 5e-9] += 0.2
    found = peak_to_peak(t, v, 10e-9, 20e-9)
    assert found == pytest.approx(2e-3, rel=1e-4), \
        f"reads {found * 1e3:.5f} mV, expected 2 mV (spike before the window excluded)"


@pytest.mark.parametrize("order, cut", [("rise first", (2.5, 5.5)), ("fall first", (3.5, 6.5))])
def test_peak_to_peak_in_either_order(order, cut):
    t = np.arange(10.0)
    v = np.array([0.0, 0.0, 5.0, 0.0, 0.0, 0.0, -2.0, 0.0, 0.0, 0.0])
    if order == "fall first":
        v = -v[::-1]
    assert peak_to_peak(t, v, 1.0, 8.0) == pytest.approx(7.0), f"peak to peak ({order})"

    # Cut both pulses so that only interpolated edges hold the extremes
    assert peak_to_peak(t, v, *cut) == pytest.approx(3.5), \
        f"peak to peak ({order}) with interpolated edges"


@pytest.mark.parametrize("window", [(5.0, 5.0), (6.0, 4.0), (-1.0, 4.0)],
                         ids=["empty", "reversed", "outside"])
def test_peak_to_peak_rejects_unusable_window(window):
    with pytest.raises(MeasureError):
        peak_to_peak(np.arange(10.0), np.zeros(10), *window)


# Window mean

def test_window_mean_weights_by_time_not_by_sample():
    # Crowd the samples into the high half of a square wave
    t = np.concatenate(([0.0, 0.4, 0.8, 1.0 - 1e-9], np.linspace(1.0, 2.0, 1001)))
    v = np.where(t < 1.0, 0.0, 1.0)
    found = window_mean(t, v, 0.0, 2.0)
    assert found == pytest.approx(0.5, abs=1e-3), f"reads {found:.4f}, expected 0.5 (sample mean is 0.996)"


def test_window_mean_of_a_sine_over_whole_periods_is_its_offset():
    t, v = tones_on_random_grid(4e-12, stop=110e-9)
    found = window_mean(t, v, 10e-9, 110e-9)
    assert found == pytest.approx(0.35, abs=1e-6), f"reads {found:.7f} V, expected 0.35 V"


@pytest.mark.parametrize("window", [(5.0, 5.0), (6.0, 4.0), (2.0, 11.0)],
                         ids=["empty", "reversed", "outside"])
def test_window_mean_rejects_unusable_window(window):
    with pytest.raises(MeasureError):
        window_mean(np.arange(10.0), np.zeros(10), *window)


# wrdata files

WRDATA = (
    " frequency       v(out)          v(out)          i(vdd)\n"
    " 1.00000000e+09  6.20423446e-02  1.48329783e-01 -1.0e-03\n"
    " 2.00000000e+09  2.22640509e-01  1.26149540e-01 -2.0e-03\n"
    " 3.00000000e+09  4.12639044e-01  4.07670725e-02 -3.0e-03\n"
)


def test_read_wrdata_returns_real_and_complex_vectors(tmp_path):
    data = read_wrdata(write(tmp_path / "ac.txt", WRDATA), columns=["FREQUENCY", "v(out)"])
    assert set(data) == {"frequency", "v(out)", "i(vdd)"}, f"keys {sorted(data)}"
    assert np.isrealobj(data["frequency"]) and np.isrealobj(data["i(vdd)"]), "real vectors"
    assert np.iscomplexobj(data["v(out)"]), "v(out) must be complex"
    assert data["v(out)"][1] == pytest.approx(2.22640509e-01 + 1.26149540e-01j), "real then imaginary"
    assert np.array_equal(data["frequency"], [1e9, 2e9, 3e9]), "scale column"


def garble(line_number, old, new):
    lines = WRDATA.splitlines(keepends=True)
    lines[line_number] = lines[line_number].replace(old, new)
    return "".join(lines)


@pytest.mark.parametrize("case, text, columns", [
    ("empty file", "", None),
    ("header only", WRDATA.splitlines(keepends=True)[0], None),
    ("one row", "".join(WRDATA.splitlines(keepends=True)[:2]), None),
    ("missing column", WRDATA, ["v(in)"]),
    ("garbled row", garble(2, "2.22640509e-01", "2.2264O509e-01"), None),
    ("ragged row", garble(2, " -2.0e-03", ""), None),
    ("NaN", garble(3, "4.07670725e-02", "nan"), None),
    ("no header", "".join(WRDATA.splitlines(keepends=True)[1:]), None),
    ("scale repeated", WRDATA.replace("i(vdd)", "frequency"), None),
])
def test_read_wrdata_rejects_bad_files(tmp_path, case, text, columns):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(MeasureError):
        read_wrdata(path, columns=columns)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# Input checks

FREQ = np.array([1e9, 2e9, 3e9, 4e9])
GAIN = np.array([10.0, 12.0, 11.0, 9.0])


@pytest.mark.parametrize("case, call", [
    ("value_at below the scale", lambda: value_at(FREQ, GAIN, 0.5e9)),
    ("value_at above the scale", lambda: value_at(FREQ, GAIN, 4.5e9)),
    ("band outside the scale", lambda: band_min(FREQ, GAIN, 3e9, 5e9)),
    ("reversed band", lambda: band_max(FREQ, GAIN, 3e9, 2e9)),
    ("empty band", lambda: band_min(FREQ, GAIN, 2e9, 2e9)),
    ("complex values in a band", lambda: band_max(FREQ, GAIN * 1j, 1e9, 4e9)),
    ("repeated scale point", lambda: value_at(np.array([1e9, 2e9, 2e9, 3e9]), GAIN, 1.5e9)),
    ("unequal shapes", lambda: value_at(FREQ, GAIN[:3], 1.5e9)),
    ("NaN in the values", lambda: band_min(FREQ, np.array([1.0, np.nan, 2.0, 3.0]), 1e9, 4e9)),
    ("zero EMF", lambda: gain_db(0.5, 0.0)),
    ("zero output", lambda: gain_db(0.0, 1.0)),
    ("NaN output", lambda: gain_db(np.array([0.5, np.nan]))),
    ("zero S11", lambda: s_db(0.0)),
    ("non-numeric input", lambda: rejection_db("18", 2.0)),
    ("unequal K inputs", lambda: rollett_k(np.ones(2), np.ones(3), np.ones(2), np.ones(2))),
])
def test_unmeasurable_input_raises(case, call):
    with pytest.raises(MeasureError):
        call()
