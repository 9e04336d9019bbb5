# Model against transistors on events outside the fit

import math
import subprocess
import sys

import numpy as np

from . import command, measure, model, tian
from .model import ModelError
from .spiceout import SpiceOutputError, read_table

TEMPLATE = model.DECKS / "events.sp"
EVENT = model.EVENT
QUIET = model.QUIET
RESIDUAL_WINDOW = 10e-6
THRESHOLD_VOLTS = 0.035

# residual allowance: a share of the transistors' figure, or a floor in % of the single-grid peak
RESIDUAL_SHARE = 0.3
RESIDUAL_FLOOR_PCT = 0.02

# nominal G of each code (ga gb gc) that the comparison runs
CODES = {"000": 0.0, "100": 0.509, "110": 0.618, "101": 0.891, "111": 1.0}

# name, code, collecting charge, non-collecting charge, CPG event, stop time, threshold set, quiet twin
CASES = [
    ("quiet_g0", "000", 0, 0, 0, 8e-6, False, None),
    ("g0_2fc", "000", 2e-15, 0, 0, 8e-6, False, "quiet_g0"),
    ("g0_8fc", "000", 8e-15, 0, 0, 8e-6, True, "quiet_g0"),
    ("g0_27fc", "000", 27e-15, 0, 0, 8e-6, False, "quiet_g0"),
    ("g0_100fc", "000", 100e-15, 0, 0, 8e-6, False, "quiet_g0"),
    ("quiet_g1", "111", 0, 0, 0, 12e-6, False, None),
    ("both_g1", "111", 27e-15, 27e-15, 0, 12e-6, False, "quiet_g1"),
    ("single_g1", "111", 27e-15, 0, 0, 12e-6, False, "quiet_g1"),
    ("cpg_111", "111", 0, 0, 1, 8e-6, False, None),
    ("cpg_101", "101", 0, 0, 1, 8e-6, False, None),
    ("cpg_110", "110", 0, 0, 1, 8e-6, False, None),
    ("cpg_100", "100", 0, 0, 1, 8e-6, False, None),
]
CHARGES = {"g0_2fc": "2fc", "g0_8fc": "8fc", "g0_27fc": "27fc", "g0_100fc": "100fc"}


def case_block(cases):
    lines = []
    for name, code, charge_c, charge_nc, cpg, stop, threshold, _ in cases:
        lines.append(f"* {name}")
        lines += [f"alterparam {pin} = {level}" for pin, level in zip(("g_a", "g_b", "g_c"), code)]
        lines += [f"alterparam q_c = {charge_c:g}", f"alterparam q_nc = {charge_nc:g}", f"alterparam cpg = {cpg}"]
        level = "$threshold" if threshold else "1.2"
        lines += [f"alterparam vth_start = {level}", f"alterparam vth_stop = {level}"]
        lines += ["reset", f"tran 5n {stop:g} 0 20n", f"wrdata {name}.txt v(shape) v(trig)", ""]
    return "\n".join(lines)


def deck(title, includes, fixture, cases):
    text = model.fill(TEMPLATE.read_text(), {"INCLUDES": "\n".join(includes), "FIXTURE": fixture, "CASES": case_block(cases)})
    return "\n".join([title, *text.splitlines()[1:]]) + "\n"


# measurements

def trace(folder, name, quiet=None):
    """Time, shaped output less its baseline (and less its quiet twin), and trigger."""
    table = read_table(folder / f"{name}.txt", ["time", "v(shape)", "v(trig)"], min_rows=20)
    time, shape = table["time"], table["v(shape)"]
    if quiet is not None:
        quiet_table = read_table(folder / f"{quiet}.txt", ["time", "v(shape)", "v(trig)"], min_rows=20)
        if quiet_table["time"][-1] < time[-1] * (1 - 1e-6):
            raise measure.MeasureError(f"the quiet run of {name} ends before the pulse run")
        shape = shape - np.interp(time, quiet_table["time"], quiet_table["v(shape)"])
    return time, shape - measure.baseline(time, shape, *QUIET), table["v(trig)"]


def pulse_peak(time, shape, stop=math.inf):
    """Signed extreme after the event, in V."""
    inside = (time >= EVENT) & (time <= stop)
    if np.count_nonzero(inside) < 5:
        raise measure.MeasureError("fewer than 5 points after the event")
    return measure.signed_extreme(shape[inside])


def fire_time(time, trig, vdd):
    """First rising crossing of half the supply after the event, from the event, in s."""
    when = measure.crossing(time, trig, vdd / 2, rising=True, start=EVENT)
    if when is None:
        raise measure.MeasureError("the trigger did not fire")
    return when - EVENT


def residual_share(model_pct, transistors_pct):
    """The model's residual error over its allowance, signed: within 1 in size meets the target."""
    allowance = max(RESIDUAL_SHARE * abs(transistors_pct), RESIDUAL_FLOOR_PCT)
    return (model_pct - transistors_pct) / allowance


def figures(transistors, simulated, vdd):
    """{figure: value} from the folders of the transistor runs and the model runs."""
    found = {}
    quiet = {name: twin for name, *_, twin in CASES}
    peaks = {}
    for kind, folder in (("transistors", transistors), ("model", simulated)):
        for name, *_ in CASES:
            if name.startswith("quiet"):
                continue
            stop = EVENT + RESIDUAL_WINDOW if name == "both_g1" else math.inf
            time, shape, trig = trace(folder, name, quiet[name])
            peaks[kind, name] = pulse_peak(time, shape, stop)
            if name == "g0_8fc":
                found[f"fire_{kind}_ns"] = fire_time(time, trig, vdd) * 1e9

    for name, label in CHARGES.items():
        found[f"peak_{label}_transistors_mv"] = peaks["transistors", name] * 1e3
        found[f"peak_{label}_error_pct"] = (peaks["model", name] / peaks["transistors", name] - 1) * 100
    for code in ("111", "101", "110", "100"):
        name = f"cpg_{code}"
        found[f"cpg_{code}_transistors_mv"] = peaks["transistors", name] * 1e3
        found[f"cpg_{code}_error_pct"] = (peaks["model", name] / peaks["transistors", name] - 1) * 100
    residual = {kind: peaks[kind, "both_g1"] / peaks[kind, "single_g1"] * 100 for kind in ("transistors", "model")}
    found["residual_transistors_pct"] = residual["transistors"]
    found["residual_model_pct"] = residual["model"]
    found["residual_error_share"] = residual_share(residual["model"], residual["transistors"])
    found["fire_error_ns"] = found["fire_model_ns"] - found["fire_transistors_ns"]
    return found


def main():
    try:
        folder, netlist, header, vdd, temperature = command.environment()
    except command.CommandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        # fit the model at this corner
        model.prepare(folder)
        _, _, card = model.fit(folder, header, netlist, vdd)

        # every event on the transistors in one session
        transistors = folder / "transistors"
        transistors.mkdir(exist_ok=True)
        (transistors / ".spiceinit").write_text((folder / ".spiceinit").read_text().replace("osdi empra.osdi", ""))
        model.simulate(transistors, "events", deck("EMPRA events on the transistors", (f".include {header}", f".include {netlist}"),
                                                  model.FIXTURE, CASES))

        # the model, one deck for each code since g sits on its card
        simulated = folder / "model"
        simulated.mkdir(exist_ok=True)
        (simulated / ".spiceinit").write_text((folder / ".spiceinit").read_text().replace("osdi empra.osdi", f"osdi {folder / 'empra.osdi'}"))
        for code, setting in CODES.items():
            fixture = simulated / f"fixture_{code}.spice"
            fixture.write_text(model.model_fixture(card | {"g": setting}, vdd, temperature))
            cases = [case for case in CASES if case[1] == code]
            model.simulate(simulated, f"events_{code}", deck(f"EMPRA events on the model at G = {setting}", (), fixture, cases))

        for name, value in figures(transistors, simulated, vdd).items():
            model.say(name, value, 4)
    except (ModelError, SpiceOutputError, measure.MeasureError, tian.ProbeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
