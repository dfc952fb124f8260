"""Reference windows: the currents that keep a trap's target inside codes 1 to 14"""

import math

import numpy as np
import pytest

from sweep import ref_window

# An ideal series LC trap whose inductance falls as 1/(b + k) of the code k and
# as 1/I of the reference current: f0 = F_REF * sqrt(I / I_REF * (B + k) / (B + 8)).
F_REF = 2.44
I_REF = 50.0
B = 20.6
C_F = 1e-12


def lc_f0(current, code):
    inductance = 1 / ((2 * math.pi * F_REF * 1e9) ** 2 * C_F) * (I_REF / current) * (B + 8) / (B + code)
    return 1 / (2 * math.pi * math.sqrt(inductance * C_F)) / 1e9


def log_lines(currents, f0=lc_f0, trap="f24"):
    lines = [f"{trap}_i{i}_c{k}_ghz = {f0(i, k):.6f}" for i in currents for k in ref_window.CODES]
    return "\n".join(lines + ["ir24_ua = 50", "ir52_ua = 50"]) + "\n"


def figures(text, tmp_path):
    path = tmp_path / "run.log"
    path.write_text(text)
    return ref_window.figures_of(path)


def test_window_of_an_lc_trap(tmp_path):
    found = figures(log_lines(range(20, 91)), tmp_path)
    currents, curves = ref_window.curves(found, "f24")
    lo, hi = ref_window.window(currents, curves, 2.44)
    # code 14 reaches the target from I_REF (B + 8) / (B + 14), code 1 leaves it at (B + 8) / (B + 1)
    assert lo == pytest.approx(I_REF * (B + 8) / (B + 14), abs=0.5)
    assert hi == pytest.approx(I_REF * (B + 8) / (B + 1), abs=0.5)


def test_window_moves_with_the_square_of_the_target(tmp_path):
    # a target 10 % higher needs 1.21 times the current: a factor of 2 or a square root would show
    found = figures(log_lines(range(20, 91)), tmp_path)
    currents, curves = ref_window.curves(found, "f24")
    lo, hi = ref_window.window(currents, curves, 2.44 * 1.1)
    assert lo == pytest.approx(1.21 * I_REF * (B + 8) / (B + 14), abs=0.5)
    assert hi == pytest.approx(1.21 * I_REF * (B + 8) / (B + 1), abs=0.5)


def test_reach_sign_and_size(tmp_path):
    found = figures(log_lines(range(20, 91)), tmp_path)
    currents, curves = ref_window.curves(found, "f24")
    # at I_REF, code 8 sits on the target: reach is set by the nearer end, code 14
    inside = ref_window.reach(currents, curves, 2.44, I_REF)
    assert inside == pytest.approx(100 * (1 - math.sqrt((B + 8) / (B + 14))), abs=0.05)
    # at 30 uA code 14 sits below the target: negative, by code 14's shortfall
    below = ref_window.reach(currents, curves, 2.44, 30.0)
    assert below == pytest.approx(100 * (1 - 2.44 / lc_f0(30.0, 14)), abs=0.05)
    assert below < 0 < inside
    # at 80 uA code 1 sits above it: negative too
    assert ref_window.reach(currents, curves, 2.44, 80.0) < 0


def test_window_none_when_no_current_reaches(tmp_path):
    found = figures(log_lines(range(20, 31)), tmp_path)
    currents, curves = ref_window.curves(found, "f24")
    assert ref_window.window(currents, curves, 2.44) is None


def test_currents_without_a_notch_are_left_out(tmp_path):
    def f0(current, code):
        return 0.0 if current >= 70 else lc_f0(current, code)
    found = figures(log_lines(range(20, 91), f0), tmp_path)
    currents, _ = ref_window.curves(found, "f24")
    assert max(currents) == 69


def test_missing_figure_fails(tmp_path):
    text = log_lines(range(20, 31)).replace("f24_i25_c8_ghz", "f24_i25_c8_gh")
    with pytest.raises(ValueError):
        ref_window.curves(figures(text, tmp_path), "f24")


def test_garbled_figure_fails(tmp_path):
    text = log_lines(range(20, 31)).replace(f"f24_i25_c8_ghz = {lc_f0(25, 8):.6f}", "f24_i25_c8_ghz = 2.1.3")
    with pytest.raises(ValueError):
        ref_window.curves(figures(text, tmp_path), "f24")


def test_no_trap_figures_fails(tmp_path):
    with pytest.raises(ValueError):
        ref_window.curves(figures("ir24_ua = 50\n", tmp_path), "f24")


def test_main_fails_without_runs_or_reference_current(tmp_path):
    record = tmp_path / "out.md"
    assert ref_window.main(["ref_window", str(record), str(tmp_path / "none")]) == 1
    run = tmp_path / "runs" / "spec" / "trap_ref_window" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log_lines(range(20, 91)).replace("ir24_ua = 50\n", ""))
    assert ref_window.main(["ref_window", str(record), str(tmp_path / "runs")]) == 1
    assert not record.exists()


def test_main_writes_a_record(tmp_path):
    record = tmp_path / "out.md"
    run = tmp_path / "runs" / "spec" / "trap_ref_window" / "tt"
    run.mkdir(parents=True)
    text = log_lines(range(20, 91)) + log_lines(range(20, 91), lambda i, k: 2.15 * lc_f0(i, k), "f52")
    (run / "run.log").write_text(text)
    assert ref_window.main(["ref_window", str(record), str(tmp_path / "runs")]) == 0
    text = record.read_text()
    # trap24's window on the half-microamp grid: 41.3 to 66.2 uA in closed form
    assert "| tt | 41.5 to 66.0 |" in text
    assert "## trap24, target 2.44 GHz" in text and "## trap52, target 5.25 GHz" in text
