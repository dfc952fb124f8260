"""Trap budget: ideal series traps on node D as built, as Markdown"""

import itertools
import sys

import numpy as np

from model import pick, tolerance
from sweep import tolerance_scan

# the other trap while one is scanned: trap52 as the drawn leaf read at tt,
# code 8, with the one-row DAC (X0 1457 ohm, Q 4.4, f_self 1.15 f0), and
# trap24 at its budget
TRAP52_TODAY = tolerance.Trap(1457.0, 4.4, 1.15)
TRAP24_BUDGET = tolerance.Trap(265.0, 20.0, 2.0)

SCANS = {
    "trap24": {"x0": (200.0, 265.0, 350.0), "ratio": (1.5, 2.0, 3.0), "q": (15.0, 20.0, 30.0),
               "rows": ("rej_2g44_db", "rej_wlan24_db", pick.GAIN_ROW[0])},
    "trap52": {"x0": (600.0, 767.0, 1000.0, 1250.0, 1400.0, 1600.0, 2000.0, 2800.0),
               "ratio": (1.3, 1.5, 1.7, 2.0, 3.0), "q": (10.0, 20.0, 40.0),
               "rows": ("rej_5g25_db", "rej_wlan52_db", pick.GAIN_ROW[0])},
}


def margins(chains, traps, rows):
    """Worst-corner margin of each row with both notches on target, and its corner."""
    worst = {}
    for corner, chain in chains.items():
        found = tolerance.rows_at(chain, traps, (0.0, 0.0))
        for name in rows:
            margin = found[name] - pick.LIMITS[name]
            if name not in worst or margin < worst[name][0]:
                worst[name] = (margin, corner)
    return worst


def d_max(chains, traps, rows):
    """Worst-corner tolerance of the scanned trap's rows and the gain row; NaN
    when any corner misses on target."""
    limits = {name: pick.LIMITS[name] for name in rows}
    found = [tolerance.tolerance(chain, traps, limits=limits).d_max for chain in chains.values()]
    return float("nan") if np.any(np.isnan(found)) else min(found)


def table(chains, name, scan):
    rows = scan["rows"]
    heads = " | ".join(row.removesuffix("_db").replace("_", " ") for row in rows)
    lines = [f"| X0 (ohm) | f_self / f0 | Q | {heads} | d_max (%) |",
             "|---|---|---|" + "---|" * len(rows) + "---|"]
    for x0, ratio, q in itertools.product(scan["x0"], scan["ratio"], scan["q"]):
        trap = tolerance.Trap(x0, q, ratio)
        traps = (trap, TRAP52_TODAY) if name == "trap24" else (TRAP24_BUDGET, trap)
        worst = margins(chains, traps, rows)
        tolerance_found = d_max(chains, traps, rows)
        cells = " | ".join(f"{worst[row][0]:+.2f} ({worst[row][1]})" for row in rows)
        shown = "missed on target" if np.isnan(tolerance_found) else f"{100 * tolerance_found:.2f}"
        lines.append(f"| {x0:g} | {ratio:g} | {q:g} | {cells} | {shown} |")
        print(f"trap budget: {name} X0 {x0:g}, f_self {ratio:g} f0, Q {q:g}: d_max {shown}", flush=True)
    return lines


def body(chains):
    lines = ["Each table hangs ideal series traps on node D: a capacitor of reactance X0 at",
             "the target, a lossless inductor that resonates on its own at f_self, and a",
             "series loss of X0/Q. A cell is the worst margin over the four corners of a row",
             "against its limit in dB, with both notches on target, and the corner that sets",
             "it. d_max is the largest offset of both notches, in all four sign pairs, at",
             "which the scanned trap's rows and the in-band gain row all hold at every corner.", "",
             f"## trap24, with trap52 at X0 {TRAP52_TODAY.x0:g} ohm, Q {TRAP52_TODAY.q:g}, "
             f"f_self {TRAP52_TODAY.self_ratio:g} f0", ""]
    lines += table(chains, "trap24", SCANS["trap24"])
    lines += ["", f"## trap52, with trap24 at X0 {TRAP24_BUDGET.x0:g} ohm, Q {TRAP24_BUDGET.q:g}, "
              f"f_self {TRAP24_BUDGET.self_ratio:g} f0", ""]
    return lines + table(chains, "trap52", SCANS["trap52"])


def main(argv):
    return tolerance_scan.record_main(argv, "trap_budget", "Trap budget on node D as built", body)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
