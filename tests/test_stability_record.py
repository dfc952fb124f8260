"""The stability record states each miss in words and never counts a missing run as met."""

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweep"))
spec = importlib.util.spec_from_file_location("stability_record", ROOT / "sweep" / "stability_record.py")
stability_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability_record)


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def make_run(tmp_path, kick_mv, trap52_loss):
    spec_dir = tmp_path / "out" / "spec"
    for corner in ("s_a", "s_b"):
        write(spec_dir / "stab" / corner, "post.log", "k_min = 12.5\n")
        write(spec_dir / "ramp" / corner, "post.log", "ring_pp_mv = 0.0002\nop_dev_mv = 0.5\n")
        write(spec_dir / "trap24" / corner, "run.log", "notch_found_c0 = 1\nr0_c0_ohm = 17\n")
        write(spec_dir / "trap52" / corner, "run.log",
              f"notch_found_c0 = 1\nrz_ohm_c0 = 300\nnotch_found_c8 = 1\nrz_ohm_c8 = {trap52_loss}\n")
    write(spec_dir / "kick" / "s_a", "post.log", f"ring_pp_mv = {kick_mv}\n")
    # s_b has no kick figure: its run gave none
    (spec_dir / "kick" / "s_b").mkdir(parents=True)
    log = tmp_path / "sim.log"
    log.write_text("kick s_b: the bench timed out, not finished\n")
    record = tmp_path / "record.md"
    assert stability_record.main(["x", str(record), str(tmp_path / "out"), str(log)]) == 0
    return record.read_text()


def test_a_kick_over_its_limit_is_stated_in_words(tmp_path):
    text = make_run(tmp_path, 2.0, 250)
    assert "s_a: kick ring 2 against at most 1 mV, missed." in text
    assert "| s_a | 12.5 | 2 (missed) |" in text


def test_a_kick_under_its_limit_is_not_a_miss(tmp_path):
    text = make_run(tmp_path, 0.5, 250)
    assert "s_a: kick ring" not in text


def test_a_missing_figure_is_not_met(tmp_path):
    text = make_run(tmp_path, 0.5, 250)
    assert "s_b: kick ring not run, so not met." in text
    assert "not finished" in text.split("## Runs that failed", 1)[1]


def test_a_negative_trap_loss_is_named(tmp_path):
    text = make_run(tmp_path, 0.5, -12)
    assert "trap52's series loss at the notch is not positive at codes 8." in text
    assert "-12 ohm (code 8)" in text


def test_an_empty_run_fails(tmp_path):
    (tmp_path / "out" / "spec").mkdir(parents=True)
    log = tmp_path / "sim.log"
    log.write_text("")
    assert stability_record.main(["x", str(tmp_path / "r.md"), str(tmp_path / "out"), str(log)]) == 1
