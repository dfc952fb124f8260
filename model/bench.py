"""Model bench: the model from block simulations against the whole circuit"""

import sys
from pathlib import Path

import numpy as np

from measure import measure, post
from measure.measure import MeasureError
from model import lna, trim
from model.blocks import run_blocks
from model.node import WINDOWS, notch
from model.pick import CODES

F_REF = 4.0e9
BAND = (3.1e9, 4.8e9)
COIL_QS = (8, 9, 10, 11, 12)


def notch_figures(freq, gain_db):
    """Each trap's notch frequency and depth in one gain curve, NaN where its window holds none."""
    figures = {}
    for trap, (low, high) in WINDOWS.items():
        found = notch(freq, gain_db, low, high, F_REF)
        figures[f"{trap}_f0_ghz"] = found.freq / 1e9 if found.found else np.nan
        figures[f"{trap}_depth_db"] = found.depth_db if found.found else np.nan
    return figures


def transistor_figures(workdir, header, netlist, code24, code52):
    """Gain at 4 GHz, notch positions and NF of the whole circuit at the codes."""
    params = f".param code24={code24} code52={code52}"
    trim.simulate("ac", trim.compose("benches/ac.sp", header, netlist, params), workdir)
    trim.simulate("noise", trim.compose("benches/noise.sp", header, netlist, params), workdir)

    data = measure.read_wrdata(Path(workdir) / "ac.txt", ["frequency", "v(out)"])
    freq, gain_db = data["frequency"], measure.gain_db(data["v(out)"])
    noise = measure.read_wrdata(Path(workdir) / "noise.txt", ["frequency", "inoise_spectrum"])
    return {
        "gain_4g_db": measure.value_at(freq, gain_db, F_REF),
        "nf_4g_db": measure.nf_added_db(measure.value_at(noise["frequency"], noise["inoise_spectrum"], F_REF)),
        **notch_figures(freq, gain_db),
    }


def model_figures(blocks, code24, code52):
    """The model's gain and NF at 4 GHz and its notches at the codes."""
    result = lna.evaluate(blocks, code24, code52)
    freq = result["freq"]
    figures = {
        "gain_4g_db": measure.value_at(freq, result["gain_db"], F_REF),
        "nf_4g_db": measure.value_at(freq, result["nf_db"], F_REF),
        **notch_figures(freq, result["gain_db"]),
    }
    return result, figures


def write_notches(path, tables):
    """Notch of each trap against its code, the other trap at the picked code."""
    lines = ["code f24_ghz depth24_db f52_ghz depth52_db"]
    for code in range(CODES):
        values = []
        for trap in ("trap24", "trap52"):
            table = tables[trap]
            values += [table.freq[code] / 1e9, table.depth_db[code]]
        lines.append(f"{code} " + " ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def write_coil_q(path, blocks, code24, code52):
    """Gain and NF against the input coil's Q, the stage's own coils held at Q 10."""
    lines = ["coil_q gain_4g_db gain_min_db nf_4g_db"]
    for coil_q in COIL_QS:
        result = lna.evaluate(blocks, code24, code52, coil_q=coil_q)
        freq = result["freq"]
        values = [measure.value_at(freq, result["gain_db"], F_REF),
                  measure.band_min(freq, result["gain_db"], *BAND),
                  measure.value_at(freq, result["nf_db"], F_REF)]
        lines.append(f"{coil_q:g} " + " ".join(f"{value:.6g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def emit_optional(name, value):
    """A notch the search window does not hold is reported, not emitted as a figure."""
    if np.isfinite(value):
        post.emit(name, value)
    else:
        print(f"{name}: no notch inside the search window")


def main():
    try:
        workdir = trim.environment("SIGNOFF_DIR")
        header = trim.environment("SIGNOFF_HEADER")
        netlist = trim.environment("SIGNOFF_NETLIST")

        # blocks, pick and model on the corner's nominal models
        blocks = run_blocks(workdir, header, netlist)
        code24, code52, margin, row, _ = trim.pick_codes(workdir, header, netlist)
        print(f"model: codes {code24}/{code52}, least predicted margin {margin:.2f} dB ({row})")
        _, model = model_figures(blocks, code24, code52)
        tables = lna.notch_tables(blocks, code24, code52)
        write_notches(Path(workdir) / "model_notches.txt", tables)
        write_coil_q(Path(workdir) / "model_coil_q.txt", blocks, code24, code52)

        # whole circuit at the same codes
        circuit = transistor_figures(workdir, header, netlist, code24, code52)
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    post.emit("code24", code24)
    post.emit("code52", code52)
    post.emit("gain_err_db", abs(model["gain_4g_db"] - circuit["gain_4g_db"]))
    for name in ("gain_4g_db", "nf_4g_db", "trap24_f0_ghz", "trap24_depth_db", "trap52_f0_ghz", "trap52_depth_db"):
        emit_optional(f"model_{name}", model[name])
        emit_optional(name, circuit[name])
    post.emit("nf_err_db", abs(model["nf_4g_db"] - circuit["nf_4g_db"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
