# tafnotch datasheet generator

import argparse
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import measure, post  # noqa: E402
from measure.measure import MeasureError  # noqa: E402

CONFIG = "signoff/tafnotch.toml"
PENDING = "signoff/pending"
RUN = "build/signoff/tafnotch"
OUT = "doc"
BLOCKER_RECORD = "doc/blocker_sweep.md"

LOGS = ("run.log", "command.log", "post.log")
MODEL_BENCH = "model"
# benches whose figures come from the Python model alone
MODEL_SOURCES = (MODEL_BENCH, "tolerance")
TRAP_BENCHES = {"trap24": "f0_c{code}_ghz", "trap52": "f0_ghz_c{code}"}
CODES = 16
MODEL_COLUMNS = ("code", "f24_ghz", "depth24_db", "f52_ghz", "depth52_db")
# the model bench's figures beside the transistors': name, title, decimals
MODEL_FIGURES = (
    ("gain_4g_db", "gain at 4 GHz (dB)", 2),
    ("nf_4g_db", "NF at 4 GHz (dB)", 2),
    ("trap24_f0_ghz", "trap24 notch (GHz)", 3),
    ("trap52_f0_ghz", "trap52 notch (GHz)", 3),
)
BLOCKER_COLUMNS = ("corner", "source", "level_dbm", "depth24_db", "depth52_db")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
MEAS_TAIL = re.compile(r"^(\s+[A-Za-z_]\w*=\s*[-+0-9.eE]+)*\s*$")
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100
PALETTE = 256
GHZ = 1e9


class Run:
    """The sign-off run's folder, its report and its dated label."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        if not self.folder.is_dir():
            raise MeasureError(f"no run folder {self.folder}; run signoff run {CONFIG} first")
        report = self.folder / "report.json"
        if not report.is_file():
            raise MeasureError(f"no {report}; the run did not finish")
        try:
            data = json.loads(report.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise MeasureError(f"{report}: cannot read ({error})") from None
        if not isinstance(data, dict) or not isinstance(data.get("figures"), dict):
            raise MeasureError(f"{report}: no figures")
        if not self.spec.is_dir():
            raise MeasureError(f"no bench folders in {self.spec}")
        self.figures = data["figures"]
        self.verdict = data.get("verdict", "unknown")
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.date = stamp.strftime("%Y-%m-%d")
        self.label = f"run {folder}, report.json of {self.date}"
        self.logs = {}

    def folder_of(self, bench, corner, at=None):
        if at:
            return self.at_folder(bench, corner, at)
        path = self.spec / bench / corner
        if not path.is_dir():
            raise MeasureError(f"no bench folder {path}")
        return path

    def at_folder(self, bench, corner, at):
        """The one folder of a bench run at a corner with a row's 'at' settings
        (named CORNER_KEY_VALUE_..., such as tt_temp_-40.0_vdd_1.32)."""
        found = []
        folders = (self.spec / bench).iterdir() if (self.spec / bench).is_dir() else []
        for path in folders:
            if not path.is_dir() or not path.name.startswith(corner + "_") or "_sample_" in path.name:
                continue
            settings = dict(re.findall(r"_([a-z]\w*?)_(-?\d+(?:\.\d+)?)(?=_|$)", path.name[len(corner):]))
            if set(settings) == set(at) and all(math.isclose(float(settings[key]), float(value))
                                                for key, value in at.items()):
                found.append(path)
        if len(found) != 1:
            settings = ", ".join(f"{key}={value}" for key, value in at.items())
            raise MeasureError(f"{len(found)} folders of {bench} at {corner} with {settings} in {self.spec}")
        return found[0]

    def samples_of(self, bench, corner):
        pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
        found = []
        if (self.spec / bench).is_dir():
            for path in (self.spec / bench).iterdir():
                match = pattern.match(path.name)
                if match and path.is_dir():
                    found.append((int(match.group(1)), path))
        return [path for _, path in sorted(found)]

    def figures_of(self, folder):
        if folder not in self.logs:
            self.logs[folder] = read_figures(folder)
        return self.logs[folder]

    def figure(self, folder, name):
        figures = self.figures_of(folder)
        if name not in figures:
            raise MeasureError(f"{folder}: the bench printed no {name}")
        return figures[name]


# Configuration and figures

def load_config(path):
    """Corners, rows, drawn cells and benches of a configuration and its includes."""
    path = Path(path)
    if not path.is_absolute() and not path.exists():
        path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    config = {"corners": [], "rows": [], "drawn": [], "benches": []}
    for name in included:
        inner = load_config(name)
        for key in config:
            config[key] += inner[key]
    config["corners"] += data.get("corner", [])
    config["rows"] += data.get("spec", [])
    config["drawn"] += [cell["name"] for cell in data.get("cell", [])]
    config["benches"] += data.get("bench", [])
    if not config["corners"]:
        raise MeasureError(f"{path}: no corners")
    return config


def read_figures(folder):
    """Every 'name = number' line of a bench's logs; any other 'name = ...' line fails."""
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no {', '.join(LOGS)}")
    figures = {}
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            words = match.group(2).split(None, 1)
            try:
                value = float(words[0]) if words else math.nan
            except ValueError:
                value = math.nan
            # ngspice's meas adds 'at=', 'from=' and 'to=' after the value
            tail = " " + words[1] if len(words) > 1 else ""
            if not math.isfinite(value) or not MEAS_TAIL.match(tail):
                raise MeasureError(f"{log}:{number}: unreadable figure line {line.strip()!r}")
            figures[match.group(1)] = value
    return figures


def netlist_source(folder):
    """Which netlists a bench ran on, from the section heads of its cells.spice."""
    path = folder / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError:
        raise MeasureError(f"{path}: missing, so the netlists of the bench are unknown") from None
    extracted, schematic = set(), set()
    for head, following in zip(lines, lines[1:]):
        if not following.lower().startswith(".subckt"):
            continue
        match = re.match(r"^\*\s+(\w+)(, extracted by .*)?\s*$", head)
        if match:
            (extracted if match.group(2) else schematic).add(match.group(1))
    if extracted and schematic:
        return "extracted core, schematic periphery"
    if extracted:
        return "extracted"
    if schematic:
        return "schematic"
    raise MeasureError(f"{path}: no cell sections")


def judged_corners(row, corners):
    names = [corner["name"] for corner in corners]
    return row.get("corners", names[:1] if row.get("samples") else names)


def bench_corners(config, bench):
    """Corners at which a bench ran nominal, from the rows that use it."""
    names = [corner["name"] for corner in config["corners"]]
    used = set()
    for row in config["rows"]:
        if row["figure"].split(".", 1)[0] == bench and not row.get("samples") and not row.get("at"):
            used |= set(judged_corners(row, config["corners"]))
    if not used:
        raise MeasureError(f"no row of the configuration runs the {bench} bench nominal")
    return [name for name in names if name in used]


def joined(labels):
    return "; ".join(dict.fromkeys(labels))


# Specification table

def row_entry(run, row, corners):
    """Value at each corner and the source of one row."""
    bench, name = row["figure"].split(".", 1)
    judged = judged_corners(row, corners)
    values, sources = {}, []
    for corner in judged:
        if row.get("samples"):
            key = f"spec.{row['name']}"
            reported = run.figures.get(key)
            if isinstance(reported, dict):
                reported = reported.get("value")
            if not isinstance(reported, (int, float)) or not math.isfinite(reported):
                raise MeasureError(f"report.json has no figure {key}")
            values[corner] = float(reported)
            folders = run.samples_of(bench, corner) or [run.folder_of(bench, corner)]
            sources.append(netlist_source(folders[0]))
        elif bench in MODEL_SOURCES:
            sources.append("model")
            folder = run.spec / bench / corner
            values[corner] = run.figure(folder, name) if folder.is_dir() else None
        else:
            folder = run.folder_of(bench, corner, row.get("at"))
            values[corner] = run.figure(folder, name)
            sources.append(netlist_source(folder))
    return values, joined(sources)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"≥ {row['min']:g} {unit}".strip()
    return f"≤ {row['max']:g} {unit}".strip()


def value_text(value):
    if value is None:
        return "not run"
    return f"{value:.3g}" if abs(value) < 1 else f"{value:.2f}"


def row_title(row):
    title = row["name"]
    if row.get("samples"):
        title += f", {row['samples']} samples"
        if row.get("statistic"):
            title += f" ({row['statistic']})"
    if row.get("stretch"):
        title += " (stretch)"
    return title


def cell(text):
    return str(text).replace("|", "\\|")


# Pins, trim codes and open items

def read_pins():
    """The README's pin table, checked against the ports of the top subcircuit."""
    netlist = (ROOT / "ip/tafnotch.sp").read_text()
    match = re.search(r"^\.subckt\s+tafnotch\s+(.+)$", netlist, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("ip/tafnotch.sp: no .subckt tafnotch")
    ports = match.group(1).split()
    readme = (ROOT / "README.md").read_text()
    section = re.search(r"^## Pins\n(.*?)(?=^## )", readme, re.MULTILINE | re.DOTALL)
    if not section:
        raise MeasureError("README.md: no Pins section")
    rows = []
    for line in section.group(1).splitlines():
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if line.startswith("|") and len(fields) == 3 and fields[0] != "pin" and not fields[0].startswith("---"):
            rows.append(fields)
    named = []
    for pins, _, _ in rows:
        for pin in (part.strip() for part in pins.split(",")):
            span = re.fullmatch(r"(\w+?)(\d+)\.\.\1(\d+)", pin)
            if span:
                named += [f"{span.group(1)}{index}" for index in range(int(span.group(2)), int(span.group(3)) + 1)]
            else:
                named.append(pin)
    if sorted(pin.lower() for pin in named) != sorted(port.lower() for port in ports):
        raise MeasureError(f"README.md pins {', '.join(named)} differ from the ports of "
                           f"ip/tafnotch.sp: {', '.join(ports)}")
    return ports, rows


def trim_codes(run, config):
    """Codes that each trimmed bench picked and printed, at each corner it ran."""
    table = {}
    for bench in config["benches"]:
        if "model.trim" not in bench.get("command", ""):
            continue
        codes = {}
        for corner in bench_corners(config, bench["name"]):
            folder = run.folder_of(bench["name"], corner)
            codes[corner] = tuple(int(run.figure(folder, name)) for name in ("code24", "code52"))
        table[bench["name"]] = codes
    if not table:
        raise MeasureError("the configuration has no trimmed bench")
    return table


def read_pending(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    items = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise MeasureError(f"{path}:{number}: an item without a reason")
        items.append((words[0], words[1].strip()))
    return items


# Curves

def corner_curves(run, config, bench, reader):
    """A bench's wrdata output at every corner it ran, with the netlists it ran on."""
    curves, sources = {}, []
    for corner in bench_corners(config, bench):
        folder = run.folder_of(bench, corner)
        curves[corner] = reader(folder)
        sources.append(netlist_source(folder))
    return curves, joined(sources)


def read_gain(folder):
    data = measure.read_wrdata(folder / "ac.txt", ["frequency", "v(out)"])
    return data["frequency"], measure.gain_db(data["v(out)"])


def read_s11(folder):
    data = measure.read_wrdata(folder / "sp.txt", ["frequency", "s_1_1"])
    return data["frequency"], measure.s_db(data["s_1_1"])


def read_nf(folder):
    curves = []
    for name in ("noise.txt", "noise_notrap.txt"):
        data = measure.read_wrdata(folder / name, ["frequency", "inoise_spectrum"])
        curves.append((data["frequency"], measure.nf_added_db(data["inoise_spectrum"])))
    return curves


def trap_positions(run, folder, bench):
    """Notch frequency in GHz at every code, NaN where the bench found none."""
    positions = np.full(CODES, np.nan)
    for code in range(CODES):
        if run.figure(folder, f"notch_found_c{code}") > 0:
            positions[code] = run.figure(folder, TRAP_BENCHES[bench].format(code=code))
    return positions


def trap_curves(run, config):
    """Per trap and corner: the nominal curve, the sample curves and their netlists."""
    names = [corner["name"] for corner in config["corners"]]
    curves, sources = {}, []
    for bench in TRAP_BENCHES:
        curves[bench] = {}
        for corner in names:
            nominal = run.spec / bench / corner
            samples = run.samples_of(bench, corner)
            if not nominal.is_dir() and not samples:
                continue
            curves[bench][corner] = (
                trap_positions(run, nominal, bench) if nominal.is_dir() else None,
                [trap_positions(run, folder, bench) for folder in samples],
            )
            sources.append(netlist_source(nominal if nominal.is_dir() else samples[0]))
        if not curves[bench]:
            raise MeasureError(f"no {bench} bench folder in {run.spec}")
    return curves, joined(sources)


def read_table(path, lines, columns, may_be_nan=()):
    """Rows of named numeric columns from whitespace-separated lines with a header.

    Columns in may_be_nan may hold nan, which the model writes for a code whose
    notch lies outside its search window; infinities fail everywhere."""
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            values = {name: float(field) for name, field in zip(header, fields) if name in columns}
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) or (name in may_be_nan and math.isnan(value))
                   for name, value in values.items()):
            raise MeasureError(f"{path}: line {number} is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least 2")
    return rows


def model_curves(run, config):
    """The model's notch position and depth at each code, at each corner it ran."""
    curves = {}
    for corner in (corner["name"] for corner in config["corners"]):
        folder = run.spec / MODEL_BENCH / corner
        if not folder.is_dir():
            continue
        path = folder / "model_notches.txt"
        try:
            lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        except OSError:
            raise MeasureError(f"{path}: missing") from None
        if not lines:
            raise MeasureError(f"{path}: empty")
        rows = read_table(path, lines, MODEL_COLUMNS, may_be_nan=MODEL_COLUMNS[1:])
        codes = [row["code"] for row in rows]
        if any(code != int(code) or not 0 <= code < CODES for code in codes) or len(set(codes)) != len(codes):
            raise MeasureError(f"{path}: codes must be distinct integers from 0 to {CODES - 1}")
        rows.sort(key=lambda row: row["code"])
        curves[corner] = {name: np.array([row[name] for row in rows]) for name in MODEL_COLUMNS}
    return curves


# The record is a Markdown table with the columns of BLOCKER_COLUMNS, one row a
# corner, source and blocker level.
def blocker_record(path):
    path = Path(path)
    if not path.is_file():
        return None
    table = [[field.strip() for field in line.strip().strip("|").split("|")]
             for line in path.read_text().splitlines() if line.strip().startswith("|")]
    table = [fields for fields in table if not all(re.fullmatch(r"[-: ]*", field) for field in fields)]
    if not table:
        raise MeasureError(f"{path}: no table")
    header = [name.lower() for name in table[0]]
    missing = [name for name in BLOCKER_COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing column(s) {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}: table row {number} has {len(fields)} fields, header has {len(header)}")
        named = dict(zip(header, fields))
        try:
            row = {name: float(named[name]) for name in BLOCKER_COLUMNS[2:]}
        except ValueError:
            raise MeasureError(f"{path}: table row {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise MeasureError(f"{path}: table row {number} is not finite")
        row.update(corner=named["corner"], source=named["source"])
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} table rows, need at least 2")
    return rows


# Plots

def corner_colors(config):
    names = [corner["name"] for corner in config["corners"]]
    return {name: plt.cm.tab10(index) for index, name in enumerate(names)}


def new_plot(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=PLOT_SIZE, dpi=PLOT_DPI)
    return figure, axes


def finish(figure, path, footer):
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))

    # Store a palette image, because full-colour antialiased curves take the
    # plot past 60 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=PLOT_DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.FASTOCTREE)
    image.save(path, optimize=True)
    print(f"datasheet: wrote {path}, {path.stat().st_size // 1024} kB")


def shade(axes, span, color="0.9"):
    axes.axvspan(span[0] / GHZ, span[1] / GHZ, color=color, zorder=0)


def dress(axes, xlabel, ylabel, title, legend_size=8):
    axes.set_xlabel(xlabel)
    if ylabel:
        axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=legend_size)


def plot_gain(path, curves, codes, colors, footer):
    figure, axes = new_plot()
    shade(axes, post.BAND)
    for span in (post.WLAN24, post.WLAN52):
        shade(axes, span, "mistyrose")
    for corner, (freq, gain) in curves.items():
        axes.plot(freq / GHZ, gain, color=colors[corner], label=f"{corner}, codes {codes[corner][0]}/{codes[corner][1]}")
    dress(axes, "frequency (GHz)", "gain (dB)", "Gain after trim")
    finish(figure, path, footer)


def plot_s11(path, curves, colors, footer):
    figure, axes = new_plot()
    shade(axes, post.BAND)
    for corner, (freq, s11) in curves.items():
        axes.plot(freq / GHZ, s11, color=colors[corner], label=corner)
    dress(axes, "frequency (GHz)", "S11 (dB)", "Input match after trim")
    finish(figure, path, footer)


def plot_nf(path, curves, colors, footer):
    figure, axes = new_plot()
    for corner, ((freq, nf), (freq_bare, nf_bare)) in curves.items():
        axes.plot(freq / GHZ, nf, color=colors[corner], label=corner)
        axes.plot(freq_bare / GHZ, nf_bare, color=colors[corner], linestyle="--", linewidth=1)
    axes.plot([], [], color="0.4", linestyle="--", linewidth=1, label="without traps")
    dress(axes, "frequency (GHz)", "noise figure (dB)", "Noise figure after trim, 290 K source")
    finish(figure, path, footer)


def plot_notches(path, traps, model, colors, footer):
    figure, (low, high) = new_plot(2)
    codes = np.arange(CODES)
    for axes, bench, band, column in ((low, "trap24", post.WLAN24, "f24_ghz"), (high, "trap52", post.WLAN52, "f52_ghz")):
        axes.axhspan(band[0] / GHZ, band[1] / GHZ, color="mistyrose", zorder=0)
        for corner, (nominal, samples) in traps[bench].items():
            if nominal is not None:
                axes.plot(codes, nominal, marker="o", markersize=3, color=colors[corner], label=corner)
            if samples:
                stack = np.array(samples)
                axes.fill_between(codes, np.nanmin(stack, axis=0), np.nanmax(stack, axis=0),
                                  color=colors[corner], alpha=0.3, linewidth=0,
                                  label=f"{corner}, {len(samples)} samples")
        for corner, table in model.items():
            axes.plot(table["code"], table[column], color=colors[corner], linestyle="--",
                      label=f"{corner}, model")
        dress(axes, "code", None, bench, legend_size=7)
    low.set_ylabel("notch frequency (GHz)")
    finish(figure, path, footer)


def plot_blocker(path, rows, colors, footer):
    figure, axes = new_plot()
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["source"]), []).append(row)
    for index, ((corner, source), group) in enumerate(groups.items()):
        group.sort(key=lambda row: row["level_dbm"])
        level = [row["level_dbm"] for row in group]
        color = colors.get(corner, plt.cm.tab10(index))
        axes.plot(level, [row["depth24_db"] for row in group], color=color, marker="o", markersize=3,
                  label=f"trap24, {corner}, {source}")
        axes.plot(level, [row["depth52_db"] for row in group], color=color, marker="s", markersize=3,
                  linestyle="--", label=f"trap52, {corner}, {source}")
    dress(axes, "blocker level at RFIN (dBm)", "notch depth (dB)", "Notch depth under a blocker", legend_size=7)
    finish(figure, path, footer)


# Document

def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def link(target, out):
    return Path(os.path.relpath(target, out)).as_posix()


def operating_conditions(corners):
    vdd = [corner["vdd"] for corner in corners]
    temp = [corner["temp"] for corner in corners]
    typical = next((corner for corner in corners if corner.get("process") == "tt"), corners[0])
    return [
        ("supply, VDD to VSS", f"{min(vdd):g} to {max(vdd):g} V, {typical['vdd']:g} V typical"),
        ("temperature", f"{min(temp):g} to {max(temp):g} °C"),
        ("reference current", "100 uA into IREF from a current source (the benches put 200 kohm across it)"),
        ("code pins", "static logic levels at VSS or VDD (the benches drive them through 1 kohm)"),
        ("source", "50 ohm at RFIN, which is DC-blocked inside the match"),
        ("load at OUT", "the mixer input, 200 fF in parallel with 2 kohm"),
    ]


def write_datasheet(args, run, config, data):
    out = Path(args.out)
    lines = [
        "# tafnotch datasheet",
        "",
        f"This file is generated by doc/datasheet.py from the sign-off run in `{args.run}`, whose "
        f"report.json is dated {run.date} and gives the verdict {run.verdict}. Do not edit it by hand.",
        "",
        "tafnotch is a low-noise amplifier for the 3.1 to 4.8 GHz band of an ultra-wideband receiver, "
        "built on IHP SG13G2. A series LC match takes the 50 ohm input to a source-degenerated cascode, "
        "and a source follower drives the mixer input. The cascode's load is a tank peaked near 4 GHz, "
        "which holds the 2.4 GHz and 5.2 GHz WLAN bands down before two series traps at the same node "
        "take them further down. Each trap is a MIM capacitor in series with a gain-boosted "
        "active inductor biased by its own 4-bit current DAC, so you move each notch with four code pins.",
        "",
        "## Pins",
        "",
        f"You instantiate the subcircuit `tafnotch` with its pins in this order: {' '.join(data['ports'])}.",
        "",
        "| pin | direction | function |",
        "|---|---|---|",
    ]
    lines += [f"| {cell(name)} | {cell(direction)} | {cell(function)} |" for name, direction, function in data["pins"]]
    lines += ["", "## Operating conditions", "", "| condition | value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in operating_conditions(config["corners"])]

    # specification
    names = [corner["name"] for corner in config["corners"]]
    described = ", ".join(f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C)"
                          for corner in config["corners"])
    drawn = ", ".join(config["drawn"]) or "none"
    lines += [
        "",
        "## Performance",
        "",
        f"The table gives every row of the specification at each corner: {described}. "
        "A blank cell means the row is not judged at that corner. A row with samples gives the figure "
        "that the sign-off reported over its fixed-seed mismatch samples, the worst sample unless the "
        "row names a statistic. Stretch rows gate nothing.",
        "",
        f"The source column names the netlists behind a figure. The drawn leaves ({drawn}) run from "
        "their extracted netlists (capacitance only), so a whole-circuit figure comes from an "
        "extracted core with a schematic periphery. Schematic means every block ran from its "
        "schematic, and model means the Python model's bench.",
        "",
        "| row | condition | limit | " + " | ".join(names) + " | source |",
        "|---|---|---|" + "---|" * len(names) + "---|",
    ]
    for row, (values, source) in zip(config["rows"], data["rows"]):
        cells = [value_text(values[name]) if name in values else "" for name in names]
        lines.append(f"| {cell(row_title(row))} | {cell(row.get('about', ''))} | {cell(limit_text(row))} | "
                     + " | ".join(cells) + f" | {cell(source)} |")

    # trim
    lines += [
        "",
        "## Trimming",
        "",
        "The notch frequencies move with process and temperature, so you must set both codes for the "
        "part in hand. The codes hold only at the temperature and supply at which they were picked. "
        "Pick them again when either moves, because codes held from another temperature or supply can "
        "miss the in-band gain row and the rejection rows. Each trimmed bench first picks, from the trap block simulations at the corner, "
        "the code pair that keeps the least in-band gain at 11 dB or more and then maximises the least "
        "margin of the four rejection rows, and runs at those codes. The table gives the codes "
        "(code24/code52) that each bench picked and used.",
        "",
        "| bench | " + " | ".join(names) + " |",
        "|---|" + "---|" * len(names),
    ]
    for bench, codes in data["codes"].items():
        lines.append(f"| {bench} | " + " | ".join(
            f"{codes[name][0]}/{codes[name][1]}" if name in codes else "" for name in names) + " |")

    # model against the transistors
    lines += ["", "## The model against the transistors", ""]
    if not data["model_figures"]:
        lines.append("The model bench is not run in this sign-off run.")
    else:
        lines += [
            "The model bench builds the model from block simulations at each corner, picks the codes, and "
            "runs the whole circuit at those codes. Each cell gives the model's figure, then the "
            "transistors' (extracted core, schematic periphery).",
            "",
            "| figure | " + " | ".join(names) + " |",
            "|---|" + "---|" * len(names),
        ]
        for name, title, digits in MODEL_FIGURES:
            cells = []
            for corner in names:
                figures = data["model_figures"].get(corner)
                if figures is None:
                    cells.append("")
                    continue
                pair = [figures.get(f"model_{name}"), figures.get(name)]
                cells.append(" / ".join("no notch" if value is None else f"{value:.{digits}f}" for value in pair))
            lines.append(f"| {title} | " + " | ".join(cells) + " |")

    # plots
    def figure(number, title, name, source, text=""):
        caption = f"Figure {number}. {title} From the {run.label}, {source}."
        return ["", f"![{title}]({link(out / name, out)})", "", caption + (" " + text if text else "")]

    lines += ["", "## Curves"]
    lines += figure(1, "Gain against frequency at each corner after trim.", "datasheet_gain.png", data["gain_source"],
                    "The grey band is the 3.1 to 4.8 GHz band and the red bands are the WLAN bands.")
    lines += figure(2, "S11 against frequency at each corner after trim.", "datasheet_s11.png", data["s11_source"])
    lines += figure(3, "Noise figure around 4 GHz at each corner after trim.", "datasheet_nf.png", data["nf_source"],
                    "Dashed lines are the same amplifier without its traps, so the gap is the notch's noise cost.")
    model_text = ("The dashed lines are the model's notch positions at "
                  + ", ".join(data["model"]) + "." if data["model"] else
                  "The model's curve is not run, because the run has no model bench folder.")
    sample_text = "A shaded band spans the mismatch samples at its corner. " if any(
        samples for bench in data["traps"].values() for _, samples in bench.values()) else ""
    lines += figure(4, "Notch position against code.", "datasheet_notch.png",
                    data["trap_source"] + (", model" if data["model"] else ""), sample_text + model_text)
    if data["blocker"] is None:
        lines += ["", f"The notch depth against blocker level is not run: there is no record {data['blocker_name']}."]
    else:
        sources = joined([row["source"] for row in data["blocker"]])
        lines += ["", f"![Notch depth against blocker level.]({link(out / 'datasheet_blocker.png', out)})", "",
                  f"Figure 5. Notch depth against blocker level. From the record {data['blocker_name']}, {sources}, "
                  f"not from the sign-off run."]

    # layout
    lines += [
        "",
        "## Drawn leaves",
        "",
        "The snapshots show the drawn GDS of each leaf as `make layout-png` draws it, not the sign-off "
        "run. The run extracts the same drawings from build/layout.",
        "",
    ]
    lines += [f"![{name}]({link(path, out)})" for name, path in data["layouts"]]

    # open items
    lines += [
        "",
        "## Open items",
        "",
        "These items are open on the pending list of the sign-off.",
        "",
        "| key | reason |",
        "|---|---|",
    ]
    lines += [f"| {cell(key)} | {cell(reason)} |" for key, reason in data["pending"]]
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("run", nargs="?", default=RUN)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=str(ROOT / PENDING))
    parser.add_argument("--blocker", default=str(ROOT / BLOCKER_RECORD))
    parser.add_argument("--out", default=str(ROOT / OUT))
    args = parser.parse_args(argv)
    try:
        # read every input before writing anything
        print(f"datasheet: reading {args.run}")
        run = Run(args.run)
        config = load_config(args.config)
        ports, pins = read_pins()
        rows = [row_entry(run, row, config["corners"]) for row in config["rows"]]
        codes = trim_codes(run, config)
        gain, gain_source = corner_curves(run, config, "ac", read_gain)
        s11, s11_source = corner_curves(run, config, "sp", read_s11)
        nf, nf_source = corner_curves(run, config, "noise", read_nf)
        traps, trap_source = trap_curves(run, config)
        model = model_curves(run, config)
        model_figures = {corner["name"]: run.figures_of(run.spec / MODEL_BENCH / corner["name"])
                         for corner in config["corners"]
                         if (run.spec / MODEL_BENCH / corner["name"]).is_dir()}
        blocker = blocker_record(args.blocker)
        pending = read_pending(args.pending)
        layouts = []
        for name in config["drawn"]:
            path = ROOT / "doc" / f"layout_{name}.png"
            if not path.is_file():
                raise MeasureError(f"no snapshot {path}; run make layout-png")
            layouts.append((name, path))
        ac_codes = codes.get("ac")
        if ac_codes is None:
            raise MeasureError("the ac bench is not trimmed, so its codes are unknown")
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)

    # plots, then the text
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    colors = corner_colors(config)
    blocker_name = shown(args.blocker)
    print("datasheet: drawing the plots")
    plot_gain(out / "datasheet_gain.png", gain, ac_codes, colors, f"{run.label}; {gain_source}")
    plot_s11(out / "datasheet_s11.png", s11, colors, f"{run.label}; {s11_source}")
    plot_nf(out / "datasheet_nf.png", nf, colors, f"{run.label}; {nf_source}")
    notch_source = trap_source + (", model" if model else "")
    plot_notches(out / "datasheet_notch.png", traps, model, colors, f"{run.label}; {notch_source}")
    if blocker is None:
        (out / "datasheet_blocker.png").unlink(missing_ok=True)
    else:
        plot_blocker(out / "datasheet_blocker.png", blocker, colors, f"record {blocker_name}")
    data = {
        "ports": ports, "pins": pins, "rows": rows, "codes": codes, "gain_source": gain_source,
        "s11_source": s11_source, "nf_source": nf_source, "traps": traps, "trap_source": trap_source,
        "model": model, "model_figures": model_figures, "blocker": blocker, "blocker_name": blocker_name, "pending": pending, "layouts": layouts,
    }
    write_datasheet(args, run, config, data)
    not_run = sum(value is None for values, _ in rows for value in values.values())
    print(f"datasheet: wrote {out / 'datasheet.md'}, {len(rows)} rows, {not_run} figures not run")


if __name__ == "__main__":
    main()
