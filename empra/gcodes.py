# Relative gain of every code, summed from its branches

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import ELECTRON
from .spiceout import SpiceOutputError, read_table, read_values

FREQUENCY = 112.5e3

# each branch, as the run that holds it at in_nc and the run it is taken from
BRANCHES = {
    "a": ("c100", "c000"),
    "b": ("c010", "c000"),
    "c_fixed": ("c001_f15", "c000"),
    "f3": ("c001_f7", "c001_f15"),
    "f2": ("c001_f11", "c001_f15"),
    "f1": ("c001_f13", "c001_f15"),
    "f0": ("c001_f14", "c001_f15"),
}

# share of the whole leg that each branch steers, from its units
UNIT_SHARE = {"a": 28 / 55, "b": 6 / 55, "c_fixed": 4 * 168 / (152 * 55),
              **{f"f{bit}": 2 ** bit * 168 / (152 * 55) for bit in range(4)}}

# codes as (ga, gb, gc, gf), in the order of the architecture's table
COARSE = {f"c{code}": (int(code[0]), int(code[1]), int(code[2]), 0)
          for code in ("000", "010", "001", "011", "100", "110", "101", "111")}
FINE = {f"f{level}": (1, 1, 1, level) for level in range(16)}
DIRECT = {"c110": (1, 1, 0, 0), "c111_f5": (1, 1, 1, 5), "c111_f15": (1, 1, 1, 15)}
NOISE = {**COARSE, "f5": FINE["f5"], "f10": FINE["f10"], "f15": FINE["f15"]}
CORNERS = ("tt", "ss_cold", "ff_hot")


def steered(ga, gb, gc, gf):
    """The branches that reach in_nc at a code."""
    on = {"a": ga, "b": gb, "c_fixed": gc}
    for bit in range(4):
        on[f"f{bit}"] = gc and not (gf >> bit) & 1
    return {name for name, value in on.items() if value}


def nominal(code):
    return sum(UNIT_SHARE[name] for name in steered(*code))


def response(folder, code, chain):
    """The shaped output's AC response at FREQUENCY for a test step on one chain, with the test pulse's sign."""
    name = f"ac_{code}_{chain}.txt"
    table = read_table(folder / name, ["frequency", "v(shape)"])
    values = table["v(shape)"]
    if not np.iscomplexobj(values):
        raise measure.MeasureError(f"{name} holds a real trace, not an AC response")
    at = np.flatnonzero(np.isclose(table["frequency"].real, FREQUENCY, rtol=1e-6))
    if not len(at):
        raise measure.MeasureError(f"{name} has no point at {FREQUENCY:g} Hz")

    # The test pulse steps tp down while the AC source drives it up.
    return -complex(values[at[0]])


def branch_model(folder):
    """The collecting and nc responses with every branch at the reference, and each branch's addition to them."""
    base = np.array([response(folder, "c000", chain) for chain in ("c", "nc")])
    deltas = {}
    for name, (code, against) in BRANCHES.items():
        deltas[name] = np.array([response(folder, code, chain) - response(folder, against, chain) for chain in ("c", "nc")])
    return base, deltas


def relative_gain(base, deltas, code):
    collecting, other = base + sum(deltas[name] for name in steered(*code))
    if collecting.real <= 0:
        raise measure.MeasureError(f"the collecting response at {code} is not positive")
    return -(other / collecting).real


def direct(folder, name):
    collecting = post.excursion(*post.settled(folder, f"{name}_c", f"{name}_c"))
    other = post.excursion(*post.settled(folder, f"{name}_nc", f"{name}_nc"))
    if collecting <= 0 or other >= 0:
        raise measure.MeasureError(f"the test pulses of {name} do not give a positive collecting and a negative non-collecting pulse")
    return -other / collecting


def shares(folder):
    base, deltas = branch_model(folder)

    # shares of each branch, against the collecting response at G = 1
    collecting = (base + sum(deltas.values()))[0]
    for name, delta in deltas.items():
        post.say(f"share_{name}", -(delta[1] / collecting).real, 6)

    # every code from its branches
    for name, code in {**COARSE, **FINE}.items():
        post.say(f"g_{name}", relative_gain(base, deltas, code), 6)

    # three codes against their direct measurement
    checks = {}
    for name, code in DIRECT.items():
        measured = direct(folder, name)
        summed = relative_gain(base, deltas, code)
        checks[name] = (summed / measured - 1) * 100
        post.say(f"direct_{name}", measured, 6)
        post.say(f"check_{name}_pct", checks[name], 4)
    post.say("check_pct", measure.signed_extreme(checks.values()), 4)


def noise(folder):
    electrons = read_values(folder / post.LOG, ["charge"])["charge"] / ELECTRON
    for name in NOISE:
        peak, _ = post.height(*post.shaped(folder, f"pulse_{name}"))
        spectrum = read_table(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum"], min_rows=20)
        post.say(f"enc_{name}_e", measure.enc(spectrum["frequency"], spectrum["onoise_spectrum"], peak / electrons), 4)


# code table

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class TableError(RuntimeError):
    pass


def read_figures(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            figures[found[1]] = found[2]
    return figures


def collect(folder, bench, names, samples):
    """Every run's figures under a signoff output folder, refused if one is missing or failed."""
    logs = sorted(folder.glob(f"spec/{bench}/**/post.log"))
    if len(logs) != samples:
        raise TableError(f"{folder} holds {len(logs)} runs of {bench}, not {samples}")
    runs = []
    for log in logs:
        figures = read_figures(log)
        values = {}
        for name in names:
            word = figures.get(name)
            if word is None:
                raise TableError(f"{log} gives no {name}")
            try:
                values[name] = float(word)
            except ValueError:
                raise TableError(f"{log} gives {name} = {word}") from None
            if not math.isfinite(values[name]):
                raise TableError(f"{log} gives {name} = {word}")
        runs.append(values)
    return runs


def spread(runs, name):
    values = np.array([run[name] for run in runs])
    return float(np.mean(values)), 3 * float(np.std(values, ddof=1)) if len(values) > 1 else 0.0


def table(folder, output, command, samples):
    names = ([f"share_{name}" for name in BRANCHES] + [f"g_{name}" for name in {**COARSE, **FINE}]
             + [f"direct_{name}" for name in DIRECT] + [f"check_{name}_pct" for name in DIRECT])
    corners = {corner: collect(folder / corner, "gcodes", names, samples) for corner in CORNERS}
    print(f"read {samples} samples at each of {', '.join(CORNERS)}", flush=True)
    enc = collect(folder / "noise", "gcodes_noise", [f"enc_{name}_e" for name in NOISE], 1)[0]
    print("read the ENC at tt", flush=True)

    def row(label, nominal_g, name):
        cells = [label, f"{nominal_g:.4f}"]
        for corner in CORNERS:
            mean, sigma3 = spread(corners[corner], name)
            cells += [f"{mean:.4f}", f"{sigma3:.4f}"]
        return "| " + " | ".join(cells) + " |"

    heading = "| Code | Units | " + " | ".join(f"{corner} mean | {corner} 3 sigma" for corner in CORNERS) + " |"
    rule = "|---" * (2 + 2 * len(CORNERS)) + "|"
    lines = [
        f"<!-- Generated by `{command}` (empra/gcodes.py). Do not edit. -->",
        "",
        "# Relative gain codes",
        "",
        f"Each branch's share of G was measured once in each of {samples} mismatch samples at each corner, "
        "and a code's G is the sum of the branches that it steers to in_nc. "
        "The share is read from the shaped output's AC response to a test step through each test capacitor "
        f"at {FREQUENCY / 1e3:g} kHz. Units gives the share that the branch's units alone set.",
        "",
        "## Coarse codes",
        "",
        "ga gb gc steer branches a, b and c, with gf = 0000.",
        "",
        heading, rule,
        *(row(name[1:], nominal(code), f"g_{name}") for name, code in COARSE.items()),
        "",
        "## Fine codes",
        "",
        "gf steers its legs of branch c with ga gb gc = 111.",
        "",
        heading.replace("| Code |", "| gf |"), rule,
        *(row(name[1:], nominal(code), f"g_{name}") for name, code in FINE.items()),
        "",
        "## Branch shares",
        "",
        heading.replace("| Code |", "| Branch |"), rule,
        *(row(name, UNIT_SHARE[name], f"share_{name}") for name in BRANCHES),
        "",
        "## Sum against the direct measurement",
        "",
        "At three codes G was also measured as the matching bench measures it, from 27 fC test pulses on each chain "
        "with quiet twins. The difference is the sum's error in % of the direct G. The sum reads high where a code steers "
        "several branches. The most likely cause is the load that every branch at in_nc puts on the nc follower, whose "
        "output resistance carries the current of them all, which a sum of single branches leaves out.",
        "",
        "| Code | " + " | ".join(f"{corner} direct | {corner} difference mean | {corner} difference 3 sigma" for corner in CORNERS) + " |",
        "|---" * (1 + 3 * len(CORNERS)) + "|",
    ]
    for name in DIRECT:
        cells = [name[1:].replace("_f", " gf ")]
        for corner in CORNERS:
            mean, sigma3 = spread(corners[corner], f"check_{name}_pct")
            cells += [f"{spread(corners[corner], f'direct_{name}')[0]:.4f}", f"{mean:+.3f} %", f"{sigma3:.3f} %"]
        lines.append("| " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Noise",
        "",
        "ENC at tt with the sensor model, from the noise bench's method (a 27 fC event on the collecting grid and .noise).",
        "",
        "| Setting | G | ENC (e- rms) |",
        "|---|---|---|",
        *(f"| {'ga gb gc = ' + name[1:] if name in COARSE else 'gf = ' + name[1:]} | {nominal(code):.3f} | {enc[f'enc_{name}_e']:.0f} |"
          for name, code in NOISE.items()),
        "",
    ]
    Path(output).write_text("\n".join(lines))
    print(f"wrote {output}", flush=True)


BENCHES = {"shares": shares, "noise": noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the code-table benches, or the table from their runs.")
    commands = parser.add_subparsers(dest="action", required=True)
    for name in BENCHES:
        bench = commands.add_parser(name)
        bench.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    writer = commands.add_parser("table")
    writer.add_argument("runs", type=Path, help="folder with one signoff output folder for each corner, and noise")
    writer.add_argument("output", type=Path)
    writer.add_argument("--command", required=True, help="the command that made the runs, for the table's header")
    writer.add_argument("--samples", type=int, default=20)
    arguments = parser.parse_args(argv)

    if arguments.action == "table":
        try:
            table(arguments.runs, arguments.output, arguments.command, arguments.samples)
        except (TableError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        return 0
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    print(f"reading the {arguments.action} traces in {arguments.dir}", flush=True)
    try:
        BENCHES[arguments.action](Path(arguments.dir))
    except (measure.MeasureError, SpiceOutputError, ValueError) as error:
        print(f"error: {arguments.action}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
