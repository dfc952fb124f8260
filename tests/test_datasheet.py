# Datasheet generator on a small typed-in sign-off run

import importlib.util
import json
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[cell]]
name = "gm_pair"

[[bench]]
name = "ac"
command = "python3 -m model.trim ac"

[[bench]]
name = "noise"
command = "python3 -m model.trim noise"

[[bench]]
name = "sp"
command = "python3 -m model.trim sp"

[[bench]]
name = "trap24"
deck = "benches/trap24.sp"

[[bench]]
name = "trap52"
deck = "benches/trap52.sp"

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 11
unit = "dB"

[[spec]]
name = "nf"
figure = "noise.nf_4g_db"
max = 5
unit = "dB"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "rej_5g25"
figure = "ac.rej_5g25_db"
min = 15
unit = "dB"
corners = ["tt"]

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 1
unit = "dB"

[[spec]]
name = "notch_tolerance"
figure = "tolerance.dmax_265_767_q20_pct"
min = 2.1
unit = "%"

[[spec]]
name = "trap24_sigma"
figure = "trap24.f0_c8_ghz"
max = 0.003
statistic = "sigma/mean"
samples = 2
corners = ["tt"]
"""

# typed-in figures, unequal across corners and rows
FIGURES = {
    ("ac", "tt"): {"gain_min_db": 14.11, "rej_5g25_db": 7.77, "code24": 8, "code52": 9},
    ("ac", "ss_hot"): {"gain_min_db": 12.22, "rej_5g25_db": 2.22, "code24": 11, "code52": 6},
    ("noise", "tt"): {"nf_4g_db": 3.33, "code24": 8, "code52": 9},
    ("noise", "ss_hot"): {"nf_4g_db": 4.44, "code24": 11, "code52": 6},
    ("sp", "tt"): {"s11_max_db": -10.55, "code24": 8, "code52": 9},
    ("sp", "ss_hot"): {"s11_max_db": -9.66, "code24": 12, "code52": 6},
    ("tolerance", "tt"): {"dmax_265_767_q20_pct": 1.35},
    ("tolerance", "ss_hot"): {"dmax_265_767_q20_pct": 0.85},
}
SIGMA = 0.00456

EXTRACTED = "* The cells of bench B\n* gm_pair, extracted by Magic\n.subckt gm_pair G S D VCAS VSS\n.ends\n"
PERIPHERY = "* bias\n.subckt bias IREF VB1 VCAS IR24 IR52 VBSF VDD VSS\n.ends\n"


def wrdata(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:g}" for value in row) for row in rows) + "\n")


def bench_outputs(folder, bench):
    freq = [1e9, 3.5e9, 4e9, 4.5e9, 8e9]
    if bench == "ac":
        wrdata(folder / "ac.txt", ["frequency", "v(out)", "v(out)"], [(f, 4.0, 1.0) for f in freq])
    elif bench == "sp":
        wrdata(folder / "sp.txt", ["frequency", "s_1_1", "s_1_1"], [(f, 0.3, -0.1) for f in freq])
    elif bench == "noise":
        for name in ("noise.txt", "noise_notrap.txt"):
            wrdata(folder / name, ["frequency", "inoise_spectrum"], [(f, 1.2e-9) for f in freq[1:4]])


def trap_log(pattern, start, step):
    lines = []
    for code in range(16):
        lines += [f"notch_found_c{code} = 1", f"{pattern.format(code=code)} = {start + step * code:.4f}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def project(tmp_path):
    """A run folder in the layout of signoff run, with its configuration and pending list."""
    run = tmp_path / "run"
    for (bench, corner), figures in FIGURES.items():
        folder = run / "spec" / bench / corner
        folder.mkdir(parents=True)
        folder.joinpath("command.log").write_text(
            "trim: running pick_node.sp\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
        folder.joinpath("cells.spice").write_text(EXTRACTED + PERIPHERY)
        bench_outputs(folder, bench)

    # trap24 ran only as mismatch samples, on the schematic
    for sample, step in ((1, 0.040), (2, 0.041)):
        folder = run / "spec" / "trap24" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text("trap24 bench: code 0\n" + trap_log("f0_c{code}_ghz", 2.1, step))
        folder.joinpath("cells.spice").write_text("* The cells of bench trap24\n" + PERIPHERY)

    # trap52 ran nominal, with the drawn leaf
    folder = run / "spec" / "trap52" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("run.log").write_text(trap_log("f0_ghz_c{code}", 4.6, 0.06)
                                          + "rdm                 =  1.26e+01 at=  1.49e+10\n")
    folder.joinpath("cells.spice").write_text(EXTRACTED)
    run.joinpath("report.json").write_text(json.dumps(
        {"verdict": "OPEN", "figures": {"spec.trap24_sigma": SIGMA}}))

    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    pending = tmp_path / "pending"
    pending.write_text("tafnotch:spec:rej_5g25   7.8 dB at tt: the notch is shallow\n"
                       "model                    the model is not built\n")
    out = tmp_path / "out"
    arguments = [str(run), "--config", str(config), "--pending", str(pending),
                 "--blocker", str(tmp_path / "blocker_sweep.md"), "--out", str(out)]
    return run, out, arguments


def generate(arguments):
    print("running doc/datasheet.py on", arguments[0])
    datasheet.main(arguments)


def table(text, first_column):
    """Rows of the Markdown table whose header begins with first_column, keyed by that column."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"| {first_column} |"))
    header = [field.strip() for field in lines[start].strip("|").split("|")]
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        rows[fields[0]] = dict(zip(header, fields))
    return rows


def failure(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet.main(arguments)
    assert stop.value.code == 1
    message = capsys.readouterr().err
    print("generator said:", message.strip())
    return message


# a whole run
def test_each_value_stands_under_its_corner_and_row(project):
    _, out, arguments = project
    generate(arguments)
    rows = table((out / "datasheet.md").read_text(), "row")
    assert rows["gain"]["tt"] == "14.11" and rows["gain"]["ss_hot"] == "12.22"
    assert rows["nf"]["tt"] == "3.33" and rows["nf"]["ss_hot"] == "4.44"
    assert rows["s11"]["tt"] == "-10.55" and rows["s11"]["ss_hot"] == "-9.66"
    assert rows["rej_5g25"]["tt"] == "7.77" and rows["rej_5g25"]["ss_hot"] == ""
    assert rows["trap24_sigma, 2 samples (sigma/mean)"]["tt"] == "0.00456"
    assert rows["model_gain"]["tt"] == rows["model_gain"]["ss_hot"] == "not run"
    assert rows["gain"]["limit"] == "≥ 11 dB" and rows["s11"]["limit"] == "≤ -7 dB"


def test_sources_follow_the_netlists_of_each_bench(project):
    _, out, arguments = project
    generate(arguments)
    rows = table((out / "datasheet.md").read_text(), "row")
    assert rows["gain"]["source"] == "extracted core, schematic periphery"
    assert rows["trap24_sigma, 2 samples (sigma/mean)"]["source"] == "schematic"
    assert rows["model_gain"]["source"] == "model"
    assert rows["notch_tolerance"]["source"] == "model"
    assert rows["notch_tolerance"]["tt"] == "1.35" and rows["notch_tolerance"]["ss_hot"] == "0.85"


def test_codes_plots_and_open_items(project):
    run, out, arguments = project
    generate(arguments)
    text = (out / "datasheet.md").read_text()
    assert text.splitlines()[2].startswith(f"This file is generated by doc/datasheet.py from the sign-off run in `{run}`")
    codes = table(text, "bench")
    assert codes["ac"]["tt"] == "8/9" and codes["ac"]["ss_hot"] == "11/6"
    assert codes["sp"]["ss_hot"] == "12/6"
    items = table(text, "key")
    assert items["tafnotch:spec:rej_5g25"]["reason"] == "7.8 dB at tt: the notch is shallow"
    assert "The model's curve is not run" in text
    assert "blocker level is not run" in text and not (out / "datasheet_blocker.png").exists()
    for name in ("gain", "s11", "nf", "notch"):
        path = out / f"datasheet_{name}.png"
        assert f"]({path.name})" in text
        assert Image.open(path).size == (640, 400) and path.stat().st_size < 60_000


def model_folder(run):
    """The model bench's folder at tt with its gain error printed."""
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text("gain_err_db = 0.42\n")
    return folder


def test_model_folder_adds_its_figure_and_notch_curve(project):
    run, out, arguments = project
    folder = model_folder(run)
    wrdata(folder / "model_notches.txt", datasheet.MODEL_COLUMNS,
           [(code, 2.1 + 0.04 * code, 25.0, 4.6 + 0.06 * code, 18.0) for code in range(16)])
    generate(arguments)
    text = (out / "datasheet.md").read_text()
    rows = table(text, "row")
    assert rows["model_gain"]["tt"] == "0.42" and rows["model_gain"]["ss_hot"] == "not run"
    assert "model's notch positions at tt" in text


# broken runs
def test_missing_report_fails(project, capsys):
    run, out, arguments = project
    (run / "report.json").unlink()
    assert "report.json" in failure(arguments, capsys)
    assert not (out / "datasheet.md").exists()


@pytest.mark.parametrize("line", ["nf_4g_db = 3.3.3", "nf_4g_db = low", "nf_4g_db = nan", "nf_4g_db = 3.3 dB"])
def test_garbled_figure_line_fails(project, capsys, line):
    run, out, arguments = project
    log = run / "spec" / "noise" / "ss_hot" / "command.log"
    log.write_text(log.read_text() + line + "\n")
    message = failure(arguments, capsys)
    assert "noise/ss_hot/command.log" in message and "unreadable figure line" in message
    assert not (out / "datasheet.md").exists()


def test_missing_bench_folder_fails(project, capsys):
    run, _, arguments = project
    for path in sorted((run / "spec" / "sp" / "ss_hot").iterdir()):
        path.unlink()
    (run / "spec" / "sp" / "ss_hot").rmdir()
    assert "sp/ss_hot" in failure(arguments, capsys)


def test_figure_missing_from_its_bench_fails(project, capsys):
    run, _, arguments = project
    log = run / "spec" / "ac" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("gain_min_db", "gain_max_db"))
    assert "printed no gain_min_db" in failure(arguments, capsys)


BLOCKER = """# Notch depth against blocker level

| corner | source | level_dbm | depth24_db | depth52_db |
|---|---|---|---|---|
| tt | schematic | -60 | 24.0 | 12.0 |
| tt | schematic | -40 | 9.0 | 3.0 |
"""


def test_blocker_record_is_plotted(project):
    _, out, arguments = project
    Path(arguments[arguments.index("--blocker") + 1]).write_text(BLOCKER)
    generate(arguments)
    text = (out / "datasheet.md").read_text()
    assert "Figure 5. Notch depth against blocker level. From the record" in text
    assert "schematic, not from the sign-off run" in text
    assert Image.open(out / "datasheet_blocker.png").size == (640, 400)


def test_garbled_blocker_record_fails(project, capsys):
    _, out, arguments = project
    Path(arguments[arguments.index("--blocker") + 1]).write_text(BLOCKER.replace("| 9.0 |", "| deep |"))
    assert "table row 3 is not numeric" in failure(arguments, capsys)
    assert not (out / "datasheet.md").exists()


def test_garbled_model_notches_fail(project, capsys):
    run, _, arguments = project
    folder = model_folder(run)
    wrdata(folder / "model_notches.txt", datasheet.MODEL_COLUMNS,
           [(code, 2.1, 25.0, 4.6, 18.0) for code in (0, 1, 1)])
    assert "codes must be distinct" in failure(arguments, capsys)
    wrdata(folder / "model_notches.txt", datasheet.MODEL_COLUMNS,
           [(code, 2.1, 25.0, float("inf"), 18.0) for code in range(16)])
    assert "line 2 is not finite" in failure(arguments, capsys)
    (folder / "model_notches.txt").unlink()
    assert "model_notches.txt: missing" in failure(arguments, capsys)


def test_model_codes_without_a_notch_read_as_gaps(project):
    run, out, arguments = project
    folder = model_folder(run)
    wrdata(folder / "model_notches.txt", datasheet.MODEL_COLUMNS,
           [(code, 2.1 + 0.04 * code, 25.0, float("nan") if code > 12 else 4.6 + 0.06 * code,
             float("nan") if code > 12 else 18.0) for code in range(16)])
    generate(arguments)
    print("a model table with no notch above code 12 gives a datasheet")
    assert (out / "datasheet_notch.png").exists()


# rows run at a corner with other supply and temperature settings
AT_ROW = """
[[bench]]
name = "stab"
deck = "benches/stab.sp"

[[spec]]
name = "stability"
figure = "stab.k_min"
min = 1

[[spec]]
name = "stability_hv_cold"
figure = "stab.k_min"
min = 1
corners = ["tt"]
at = {vdd = 1.32, temp = -40}
"""


def stab_folder(run, name, k_min):
    folder = run / "spec" / "stab" / name
    folder.mkdir(parents=True)
    folder.joinpath("post.log").write_text(f"k_min = {k_min}\n")
    folder.joinpath("cells.spice").write_text(EXTRACTED + PERIPHERY)
    return folder


@pytest.fixture
def at_project(project, tmp_path):
    run, out, arguments = project
    (tmp_path / "config.toml").write_text(CONFIG + AT_ROW)
    stab_folder(run, "tt", 19.4)
    stab_folder(run, "ss_hot", 28.6)
    stab_folder(run, "tt_temp_-40.0_vdd_1.32", 0.88)
    return run, out, arguments


def test_at_row_reads_its_own_folder(at_project):
    _, out, arguments = at_project
    generate(arguments)
    rows = table((out / "datasheet.md").read_text(), "row")
    assert rows["stability"]["tt"] == "19.40" and rows["stability"]["ss_hot"] == "28.60"
    assert rows["stability_hv_cold"]["tt"] == "0.88" and rows["stability_hv_cold"]["ss_hot"] == ""


def test_at_row_with_other_settings_only_fails(at_project, capsys):
    run, _, arguments = at_project
    (run / "spec" / "stab" / "tt_temp_-40.0_vdd_1.32").rename(run / "spec" / "stab" / "tt_temp_-40.0_vdd_1.08")
    assert "0 folders of stab at tt with vdd=1.32, temp=-40" in failure(arguments, capsys)


def test_at_row_with_two_matching_folders_fails(at_project, capsys):
    run, _, arguments = at_project
    stab_folder(run, "tt_vdd_1.320_temp_-40", 0.95)
    assert "2 folders of stab at tt" in failure(arguments, capsys)
