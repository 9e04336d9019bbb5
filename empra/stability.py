# Phase margins of the channel's feedback amplifiers

import re
import subprocess
import sys
from pathlib import Path

from . import command, measure, tian
from .spiceout import read_table

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"

# loop, cell, net at the amplifier's output, feedback nets that join it
# The reference buffer is a follower, so its inverting input is vrb itself, and
# the input device's channel is what joins vrb to the loop: the pair's tail.
LOOPS = [
    ("csa_c", "csa_pair", "vo_c", ["in_c", "irst_c"]),
    ("csa_nc", "csa_pair", "vo_nc", ["in_nc", "irst_nc"]),
    ("diff_main", "diffamp", "out", ["inn", "fb_*"]),
    ("reference", "diffamp", "vrb", ["buffer_tail"]),
    ("shaper_stage1", "shaper", "o1", ["sum1"]),
    ("shaper_stage2", "shaper", "out", ["sum2", "mid"]),
]
FIGURES = {"csa_pm_deg": ("csa_c", "csa_nc"), "diff_pm_deg": ("diff_main", "reference"),
           "shaper_pm_deg": ("shaper_stage1", "shaper_stage2")}

# relative gain settings, as the fixture's g_a g_b g_c g_f0 g_f1 g_f2 g_f3
SETTINGS = {"g1": (1, 1, 1, 0, 0, 0, 0), "g0": (0, 0, 0, 0, 0, 0, 0)}
PINS = ("ga", "gb", "gc", "gf0", "gf1", "gf2", "gf3")
LEVELS = ("g_a", "g_b", "g_c", "g_f0", "g_f1", "g_f2", "g_f3")
INSTANCES = {"csa_pair": "xcsa", "diffamp": "xdiff", "shaper": "xshaper"}
SWEEP = "dec 20 1 1g"
ERROR = re.compile(r"(?m)^\s*(error|fatal)\b", re.I)


class StabilityError(RuntimeError):
    pass


def write_deck(folder, run, cell, net, feedback, setting, netlist, header):
    probed = tian.insert(netlist, cell, net, feedback)
    cells = folder / f"{run}.cells.spice"
    cells.write_text(probed.text)
    inside = f"xchannel.{INSTANCES[cell]}"
    vectors = [f"v({inside}.tian_amplifier)", f"v({inside}.tian_feedback)", f"i(v.{inside}.vtian)"]
    levels = " ".join(f"{name}={level}" for name, level in zip(LEVELS, SETTINGS[setting]))
    deck = folder / f"{run}.sp"
    deck.write_text("\n".join([
        f"EMPRA loop gain, {run}",
        f".include {header}",
        f".include {cells}",
        f".include {FIXTURE}",
        # ngspice keeps the last definition of a parameter, so this line overrides the fixture's G
        f".param {levels}",
        ".param tian_volts=1 tian_amps=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"print {' '.join(f'v({pin})' for pin in PINS)}",
        f"ac {SWEEP}",
        f"wrdata {run}.voltage.txt {vectors[0]} {vectors[1]}",
        "alterparam tian_volts=0",
        "alterparam tian_amps=1",
        "reset",
        f"ac {SWEEP}",
        f"wrdata {run}.current.txt {vectors[2]}",
        ".endc",
        ".end",
    ]) + "\n")
    return deck, vectors, probed.moved


def check_pins(text, setting, vdd):
    """Refuse a run whose G pins are not at the setting's levels, read from the log's operating point."""
    for pin, level in zip(PINS, SETTINGS[setting]):
        found = re.search(rf"(?m)^\s*v\({pin}\)\s*=\s*(\S+)", text)
        if not found:
            raise StabilityError(f"the log shows no operating point of {pin}")
        try:
            volts = float(found[1])
        except ValueError:
            raise StabilityError(f"the log's level of {pin} is not a number: {found[1]}") from None
        if abs(volts - level * vdd) > 0.1 * vdd:
            raise StabilityError(f"{pin} sits at {volts:.3g} V where the setting {setting} needs {level * vdd:.3g} V")


def margin(folder, loop, setting, netlist, header, vdd):
    name, cell, net, feedback = loop
    run = f"{name}_{setting}"
    deck, (amplifier, feedback_side, through), moved = write_deck(folder, run, cell, net, feedback, setting, netlist, header)
    print(f"running the {name} loop at {setting}, broken at {cell}/{net}, feedback side {' '.join(moved)}", flush=True)

    # simulate both probe runs
    log = folder / f"{run}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    if done.returncode or ERROR.search(text):
        found = ERROR.search(text)
        line = text[found.start():].splitlines()[0] if found else f"exit code {done.returncode}"
        raise StabilityError(f"ngspice failed on the {run} loop: {line.strip()}; see {log}")
    check_pins(text, setting, vdd)

    # combine them into the return ratio
    voltage = read_table(folder / f"{run}.voltage.txt", ["frequency", amplifier, feedback_side], min_rows=20)
    current = read_table(folder / f"{run}.current.txt", ["frequency", through], min_rows=20)
    loop_gain = tian.loop_gain((voltage[amplifier], voltage[feedback_side]), current[through])
    crossover, phase_margin = measure.phase_margin(voltage["frequency"], loop_gain)
    print(f"{run}_crossover_mhz = {crossover / 1e6:.4g}")
    print(f"{run}_pm_deg = {phase_margin:.4g}", flush=True)
    return phase_margin


def worst(margins):
    """Each row's figure: the smallest margin among its loops at every G setting."""
    return {figure: min(margins[name, setting] for name in names for setting in SETTINGS) for figure, names in FIGURES.items()}


def main():
    try:
        folder, netlist, header, vdd, _ = command.environment()
    except command.CommandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        netlist = tian.expand(netlist.read_text(), netlist.parent)
        margins = {(loop[0], setting): margin(folder, loop, setting, netlist, header, vdd) for setting in SETTINGS for loop in LOOPS}
    except (StabilityError, tian.ProbeError, measure.MeasureError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure, value in worst(margins).items():
        print(f"{figure} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
