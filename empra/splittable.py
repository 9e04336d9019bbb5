# G error split, tabulated from a run's matching samples

import argparse
import re
import statistics
import sys
from pathlib import Path

from .spiceout import SpiceOutputError, read_values

SETTINGS = {"g062": "0.62", "g051": "0.51"}
TERMS = ("cap", "res", "loop", "xtalk", "sum", "error")
HEADINGS = ("Capacitor ratio", "Resistor ratio", "Loop gain", "Crosstalk", "Sum of terms", "G error")
CORNERS = ("tt", "ss_cold", "ff_hot")


def samples(folder):
    """{corner: [{figure: value}]} from every sample's post.log under a matching bench folder."""
    found = {}
    for run in sorted(Path(folder).glob("*_sample_*")):
        match = re.fullmatch(r"(.+)_sample_(\d+)", run.name)
        if not match:
            continue
        names = [f"{setting}_{term}_pct" for setting in SETTINGS for term in TERMS]
        found.setdefault(match[1], []).append(read_values(run / "post.log", names))
    if not found:
        raise SpiceOutputError(f"{folder}: no sample folders, so the run drew no mismatch")
    return found


def spread(values):
    """Mean and 3 sigma of a list of figures."""
    if len(values) < 2:
        raise SpiceOutputError("a spread needs two samples or more")
    return statistics.fmean(values), 3 * statistics.stdev(values)


def table(found):
    """Markdown rows: each term's mean and 3 sigma at each corner and G, and the largest residue."""
    corners = sorted(found, key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))
    lines = ["| G | Term | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for setting, label in SETTINGS.items():
        for term, heading in zip(TERMS, HEADINGS):
            cells = []
            for corner in corners:
                mean, three = spread([sample[f"{setting}_{term}_pct"] for sample in found[corner]])
                cells.append(f"{mean:+.3f} ± {three:.3f}")
            lines.append(f"| {label} | {heading} (%) | " + " | ".join(cells) + " |")
        cells = []
        for corner in corners:
            rest = [sample[f"{setting}_error_pct"] - sample[f"{setting}_sum_pct"] for sample in found[corner]]
            cells.append(f"{max(rest, key=abs):+.3f}")
        lines.append(f"| {label} | G error less the sum, largest (%) | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the split of the G error from a run's matching samples.")
    parser.add_argument("folder", help="the matching bench's folder of a run, e.g. build/signoff/empra/spec/matching")
    arguments = parser.parse_args(argv)
    print(f"reading the matching samples in {arguments.folder}", file=sys.stderr)
    try:
        found = samples(arguments.folder)
        print("\n".join(table(found)))
    except SpiceOutputError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
