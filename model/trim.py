"""Trimmed bench: pick the codes at the corner, then run the bench's deck at them"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import post
from measure.measure import MeasureError, read_wrdata
from model.pick import CODES, pick

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = (8, 8)
SIMULATOR_MINUTES = 25

# lines that a bench adds to the pick's decks, node D and trap copies
PICK_EXTRA = {
    "midcode": (
        ".include $ROOT/benches/midcode_caps.sp\n"
        "cmid24 xdut.xtrap24.a 0 {cmid24}\ncmid52 xdut.xtrap52.a 0 {cmid52}",
        ".include $ROOT/benches/midcode_caps.sp\n"
        "cmid24 xt24.a 0 {cmid24}\ncmid52 xt52.a 0 {cmid52}",
    ),
}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run through signoff")
    return value


def nominal_header(text):
    """The corner's header with every mismatch library swapped for its nominal one.

    signoff gives a mismatch sample's header only, and the pick must trim the
    corner's nominal chip, so that every sample keeps the corner's codes."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^(\.lib\s+\S+\s+)(\S+)_mismatch\s*$", line, re.IGNORECASE)
        lines.append(match.group(1) + match.group(2) if match else line)
    return "\n".join(lines) + "\n"


def compose(deck, header, netlist, params=""):
    """A runnable deck: title, models, cells, the bench's own lines, then params.

    The header's own .param lines (the supply and any --at value) are stated
    again after the bench's lines, since the last definition wins and they must
    override the deck's defaults, as they do in a plain deck bench."""
    text = (ROOT / deck).read_text()
    title, _, body = text.partition("\n")
    if ".control" not in body:
        raise MeasureError(f"{deck}: no .control block")
    head, control, tail = body.partition(".control")
    header_params = "".join(line + "\n" for line in Path(header).read_text().splitlines()
                            if line.strip().lower().startswith(".param"))
    return (f"{title}\n.include {header}\n.include {netlist}\n{head}{header_params}"
            f"{params}\n{control}{tail}")


def simulate(name, text, workdir):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    print(f"trim: running {deck.name}", file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                                text=True, timeout=SIMULATOR_MINUTES * 60,
                                env=dict(os.environ, ROOT=str(ROOT)))
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name}: ngspice ran past {SIMULATOR_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (Path(workdir) / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines()
              if re.search(r"\berror\b|simulation\(s\) aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{deck.name}: ngspice failed (exit {result.returncode}): "
                           + "; ".join(failed[:3]))
    return log


def read_tables(workdir):
    """The pick's sweep, gain, node D impedance and trap admittances at every code."""
    gain = read_wrdata(Path(workdir) / "pick_gain.txt", ["frequency", "v(out)"])
    node = read_wrdata(Path(workdir) / "pick_node.txt", ["frequency", "v(xdut.d)"])
    freq = gain["frequency"]
    if not np.array_equal(freq, node["frequency"]):
        raise MeasureError("pick_gain.txt and pick_node.txt have different sweeps")
    y24, y52 = [], []
    for code in range(CODES):
        trap = read_wrdata(Path(workdir) / f"pick_trap_{code}.txt", ["frequency", "i(vt24)", "i(vt52)"])
        if not np.array_equal(freq, trap["frequency"]):
            raise MeasureError(f"pick_trap_{code}.txt has a different sweep")
        # current into the trap per volt at its node D end
        y24.append(-trap["i(vt24)"])
        y52.append(-trap["i(vt52)"])
    return freq, gain["v(out)"], node["v(xdut.d)"], np.array(y24), np.array(y52)


def pick_codes(workdir, header, netlist, bench=None):
    """Run the block decks on the corner's nominal models and pick the codes."""
    nominal = Path(workdir) / "header_nominal.spice"
    nominal.write_text(nominal_header(Path(header).read_text()))
    node_extra, trap_extra = PICK_EXTRA.get(bench, ("", ""))
    params = f".param code24={REFERENCE[0]} code52={REFERENCE[1]}\n{node_extra}"
    simulate("pick_node", compose("benches/pick_node.sp", nominal, netlist, params), workdir)
    simulate("pick_traps", compose("benches/pick_traps.sp", nominal, netlist, trap_extra), workdir)

    return pick(*read_tables(workdir), REFERENCE)


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in post.TRIMMED:
        print(f"usage: python3 -m model.trim {{{','.join(post.TRIMMED)}}} [DECK]", file=sys.stderr)
        return 2
    bench = argv[1]
    deck = argv[2] if len(argv) == 3 else f"benches/{bench}.sp"
    try:
        workdir = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        code24, code52, margin, row, rows = pick_codes(workdir, header, netlist, bench)
        print(f"trim: codes {code24}/{code52}, least predicted margin {margin:.2f} dB ({row})",
              file=sys.stderr)
        params = f".param code24={code24} code52={code52}"
        simulate(bench, compose(deck, header, netlist, params), workdir)
        os.chdir(workdir)
        post.BENCHES[bench]()
        post.emit("code24", code24)
        post.emit("code52", code52)
        post.emit("pick_margin_db", margin)
    except MeasureError as error:
        print(f"trim {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
