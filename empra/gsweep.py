# G sweep of the 662 keV line

import math
import os
import re
import resource
import signal
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import command, cpg, measure, model, tian
from .measure import ELECTRON
from .spiceout import SpiceOutputError, read_table, read_values

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "gsweep"
FIXTURE = ROOT / "benches" / "fixture.spice"
SENSOR = ROOT / "benches" / "sensor.spice"
PLOT = ROOT / "doc" / "gsweep.png"
TABLE = ROOT / "doc" / "gsweep.md"
COMMAND = "make gsweep"

EVENT = 1.0e-6
STOP = 10.0e-6
QUIET = (0.2e-6, 0.9e-6)
TEST_CHARGE = 27e-15
TEST_WIDTH = 100e-9
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))

DEPTHS = np.round(np.concatenate([np.arange(0, 0.95, 0.025), np.arange(0.95, 1.0001, 0.005)]), 4)
SWEEP = np.round(np.arange(51) * 0.02, 4)
NEAR_FIELDS = (cpg.NEAR_FIELD, cpg.NEAR_FIELD_WIDE)
CHECK_DEPTHS = (0.1, 0.3, 0.5, 0.7, 0.9)
CHECK_MU_TAU = 6e-3
NOISE_FINE = (0, 5, 10, 15)
LEAST_INSIDE = 0.5
WORKERS = 2
TIMEOUT = 1800

# The charge that ngspice integrates from a PWL must match the PWL's own within this share
# of that charge, or of 5% of the event where a grid takes less.
CHARGE_TOLERANCE = 2e-3
# a shaped pulse must have fallen below this share of its peak by the end of the run
TAIL_SHARE = 0.3


class SweepError(RuntimeError):
    pass


def say(name, value, digits=5):
    if not math.isfinite(value):
        raise SweepError(f"{name} is not finite")
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


# codes

COARSE = {"000": 0.0, "010": 0.109, "001": 0.382, "011": 0.491, "100": 0.509, "110": 0.618, "101": 0.891, "111": 1.0}
FINE_PINS = ("g_f0", "g_f1", "g_f2", "g_f3")

# Each fine step takes 1/152 of a unit's conductance out of a leg of 55/168 units.
FINE_STEP = 168 / (152 * 55)


@dataclass(frozen=True)
class Code:
    name: str
    gain: float
    pins: tuple
    fine: bool


def codes(fixture_text):
    """(codes, whether the fixture has the fine pins), with the fine codes only where it has."""
    present = [pin for pin in FINE_PINS if re.search(rf"\b{pin}\s*=", fixture_text)]
    if present and len(present) != len(FINE_PINS):
        raise SweepError(f"the fixture sets {', '.join(present)} but not every one of {', '.join(FINE_PINS)}")
    fine = bool(present)
    table = []
    for name, gain in COARSE.items():
        pins = [("g_a", int(name[0])), ("g_b", int(name[1])), ("g_c", int(name[2]))]
        if fine:
            pins += [(pin, 0) for pin in FINE_PINS]
        table.append(Code(name, gain, tuple(pins), False))
    if fine:
        for step in range(16):
            bits = [(pin, (step >> index) & 1) for index, pin in enumerate(FINE_PINS)]
            table.append(Code(f"111/{step}", round(1 - FINE_STEP * step, 4), (("g_a", 1), ("g_b", 1), ("g_c", 1), *bits), True))
    return table, fine


def label(code):
    return "c" + code.name.replace("/", "f")


# decks

def pwl(time, current, indent="+ "):
    """PWL text of an event, and the (time, current) that it holds once printed."""
    words = [f"{t:.8e} {i:.6e}" for t, i in zip(time, current)]
    lines = ["pwl(0 0"]
    for start in range(0, len(words), 6):
        lines.append(indent + " ".join(words[start:start + 6]))
    lines[-1] += ")"
    printed = np.array([[float(word) for word in pair.split()] for pair in words])
    if np.any(np.diff(printed[:, 0]) <= 0):
        raise SweepError("the printed PWL's times do not rise")
    return "\n".join(lines), printed[:, 0], printed[:, 1]


def event_sources(name, time, current_c, current_nc):
    """PWL sources of one event into sense sources, and the charges that they hold."""
    lines, charges = [], {}
    for side, current in (("c", current_c), ("nc", current_nc)):
        text, printed_time, printed = pwl(EVENT + np.asarray(time), current)
        lines += [f"i{name}_{side} 0 {name}_{side} {text}", f"v{name}_{side} {name}_{side} 0 0"]
        charges[f"{name}_{side}"] = cpg.pwl_charge(printed_time, printed)
    return lines, charges


def charge_measures(names):
    lines = []
    for name in names:
        lines += [f"meas tran q_{name} integ i(v{name}) from=0 to={STOP:g}"]
    return lines


def model_deck(title, card, vdd, temperature, gains, events):
    """One deck with a sensor and a model instance per (event, G), every instance of an event driven by its currents.

    events is a list of (name, time, current out of grid_c, out of grid_nc).
    Returns the deck, the instances as (event, G, index), and the PWLs' own charges.
    """
    parameters = " ".join(f"{name}={value:.9g}" for name, value in card.items() if name != "g")
    lines = [title, f".param vdd={vdd}", f".temp {temperature}", f".include {SENSOR}", ""]
    for index, gain in enumerate(gains):
        lines.append(f".model m{index} empra vdd={vdd} {parameters} g={gain:.6g}")
    lines += ["", "vtp tp 0 0", "vten ten 0 0", f"vvth vth 0 {vdd * 2 / 3:.4g}", ""]

    instances, charges, saved = [], {}, []
    for event, time, current_c, current_nc in events:
        sources, held = event_sources(event, time, current_c, current_nc)
        lines += sources
        charges.update(held)
        saved += [f"i(v{event}_c)", f"i(v{event}_nc)"]
        for index, gain in enumerate(gains):
            unit = len(instances)
            lines += [
                f"f{unit}_c g{unit}_c 0 v{event}_c 1", f"f{unit}_nc g{unit}_nc 0 v{event}_nc 1",
                f"xs{unit} g{unit}_c g{unit}_nc i{unit}_c i{unit}_nc sensor",
                f"n{unit} i{unit}_c i{unit}_nc tp ten ten vth s{unit} t{unit} 0 m{index}"]
            instances.append((event, gain, unit))
            saved.append(f"v(s{unit})")
        lines.append("")

    # traces to keep, then the measures
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for start in range(0, len(saved), 20):
        lines.append("save " + " ".join(saved[start:start + 20]))
    lines.append(f"tran 2n {STOP:g} 0 20n")
    lines += charge_measures([f"{event}_{side}" for event, *_ in events for side in ("c", "nc")])
    for _, _, unit in instances:
        lines += [f"meas tran base{unit} avg v(s{unit}) from={QUIET[0]:g} to={QUIET[1]:g}",
                  f"meas tran top{unit} max v(s{unit}) from={EVENT:g} to={STOP:g}",
                  f"meas tran end{unit} find v(s{unit}) at={STOP * 0.99:g}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), instances, charges


def single_grid_event():
    """A 27 fC charge on grid_c alone over 100 ns, as in the noise bench."""
    ramp = 5e-9
    level = TEST_CHARGE / (TEST_WIDTH - ramp)
    time = np.array([0, ramp, TEST_WIDTH - ramp, TEST_WIDTH])
    return time, np.array([0, level, level, 0]), np.zeros(4)


def transistor_deck(title, header, netlist, code, event, output):
    time, current_c, current_nc = event
    sources, charges = event_sources("e", time, current_c, current_nc)
    lines = [title, f".include {header}", f".include {netlist}", f".include {FIXTURE}",
             ".param " + " ".join(f"{pin}={level}" for pin, level in code.pins), "",
             "* induced currents, copied into the grids", *sources,
             "fe_c grid_c 0 ve_c 1", "fe_nc grid_nc 0 ve_nc 1", "",
             ".control", "set wr_singlescale", "set wr_vecnames", "save v(shape) i(ve_c) i(ve_nc)",
             f"tran 5n {STOP:g} 0 20n", *charge_measures(["e_c", "e_nc"]), f"wrdata {output}.txt v(shape)", ".endc", ".end", ""]
    return "\n".join(lines), charges


def noise_deck(header, netlist, table):
    lines = [(TEMPLATES / "noise.sp").read_text().splitlines()[0], f".include {header}", f".include {netlist}",
             *(TEMPLATES / "noise.sp").read_text().splitlines()[1:]]
    text = "\n".join(lines).replace("@FIXTURE@", str(FIXTURE))
    runs = []
    for code in table:
        name = label(code)
        runs += [f"* code {code.name}, G = {code.gain:g}", *(f"alterparam {pin} = {level}" for pin, level in code.pins), "reset",
                 f"tran 5n 8u 0 20n", f"wrdata pulse_{name}.txt v(shape)", "noise v(shape) vnoise dec 20 10 100meg",
                 "* the spectrum is the plot before the integrated one", "setplot previous", f"wrdata noise_{name}.txt onoise_spectrum", ""]
    return model.fill(text, {"RUNS": "\n".join(runs), "CHARGE": f"{TEST_CHARGE:g}"})


# runs

def simulate(folder, name, text):
    """Run one deck in folder and return (log, CPU seconds of the run)."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        timer = threading.Timer(TIMEOUT, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    used = usage.ru_utime + usage.ru_stime
    output = log.read_text(errors="replace")
    found = model.ERROR.search(output)
    if process.returncode == -signal.SIGKILL:
        raise SweepError(f"ngspice ran out of its {TIMEOUT} s on {deck.name}; see {log}")
    if process.returncode or found:
        raise SweepError(f"ngspice failed on {deck.name}: {found[0].strip() if found else f'exit code {process.returncode}'}; see {log}")
    return log, used


def check_charges(log, charges, where):
    """The charge that ngspice integrated from each PWL, against the PWL's own."""
    values = read_values(log, [f"q_{name}" for name in charges])
    worst = 0.0
    for name, held in charges.items():
        scale = max(abs(held), 1e-18)
        error = abs(values[f"q_{name}"] - held)
        if not error <= CHARGE_TOLERANCE * max(scale, cpg.PAIRS * ELECTRON * 0.05):
            raise SweepError(f"{where}: {name} delivered {values[f'q_{name}']:.5g} C where its PWL holds {held:.5g} C")
        worst = max(worst, error / (cpg.PAIRS * ELECTRON))
    return worst


def read_peaks(log, instances):
    """{unit: shaped peak above the baseline, V}, refusing a pulse still high at the end of the run."""
    names = [f"{kind}{unit}" for _, _, unit in instances for kind in ("base", "top", "end")]
    values = read_values(log, names)
    peaks = {}
    for event, gain, unit in instances:
        base, top, end = (values[f"{kind}{unit}"] for kind in ("base", "top", "end"))
        height = top - base
        if not height > 0:
            raise SweepError(f"{log.name}: event {event} at G = {gain:g} gives no positive pulse ({height:.4g} V)")
        if end - base > TAIL_SHARE * height:
            raise SweepError(f"{log.name}: event {event} at G = {gain:g} is still at {(end - base) / height:.0%} of its peak at the end")
        peaks[unit] = height
    return peaks


def event_name(index):
    return f"e{index}"


def sweep_depth(folder, card, vdd, temperature, gains, delta, depth):
    """Shaped peaks at one depth, {(mu_tau, G): V}, with the deck's CPU time, event count and worst charge error."""
    events, keys = [], []
    for index, mu_tau in enumerate(cpg.ELECTRON_MU_TAUS):
        sensor = cpg.Sensor(mu_tau, delta)
        time, current_c, current_nc = cpg.currents(sensor, depth)
        expected = cpg.expected_charge(sensor, depth)
        for side, current, charge in (("c", current_c, expected[0]), ("nc", current_nc, expected[1])):
            held = cpg.pwl_charge(time, current)
            if abs(held - charge) > 1e-3 * cpg.PAIRS * ELECTRON:
                raise SweepError(f"depth {depth:g}, mu*tau {mu_tau:g}: the {side} PWL holds {held:.5g} C where the carriers induce {charge:.5g} C")
        events.append((event_name(index), time, current_c, current_nc))
        keys.append(mu_tau)
    name = f"depth_{delta:g}_{depth:.4f}".replace(".", "p")
    text, instances, charges = model_deck(f"EMPRA G sweep on the model, depth {depth:g}, near field {delta:g}", card, vdd, temperature, gains, events)
    log, used = simulate(folder, name, text)
    worst = check_charges(log, charges, name)
    peaks = read_peaks(log, instances)
    found = {(keys[int(event[1:])], gain): peaks[unit] for event, gain, unit in instances}
    return found, used, len(instances), worst


# noise and the line

def enc_fit(gains, encs):
    """Coefficients of ENC^2 = a + b G + c G^2 by least squares, highest power first."""
    gains, encs = np.asarray(gains, float), np.asarray(encs, float)
    if len(gains) < 3:
        raise SweepError("the ENC fit needs three codes or more")
    return np.polyfit(gains, encs ** 2, 2)


def enc_at(gain, measured, fit):
    for known, value in measured.items():
        if abs(known - gain) < 1e-6:
            return value
    square = float(np.polyval(fit, gain))
    if not square > 0:
        raise SweepError(f"the ENC fit gives ENC^2 = {square:.4g} at G = {gain:g}")
    return math.sqrt(square)


def width(depths, peaks, volts_per_electron, enc):
    """(line in keV, noise-only FWHM in keV) of one mu*tau and G."""
    spread = cpg.spread(depths, peaks)
    noise = enc * volts_per_electron
    sigma = math.hypot(noise, cpg.fano_sigma(float(np.median(spread))))
    found = cpg.line(spread, sigma)
    return found, noise * FWHM_PER_SIGMA * cpg.ENERGY_KEV / found.volts


def best(lines, gains, least=LEAST_INSIDE):
    """The G of the narrowest line among gains that holds at least least of its events inside its FWHM, or None."""
    held = [gain for gain in gains if lines[gain][0].inside >= least]
    return min(held, key=lambda gain: lines[gain][0].fwhm) if held else None


# transistor check

def check_event(folder, header, netlist, code, depth):
    """Shaped peak of one event on the transistors, V, and the run's CPU time."""
    name = f"check_{depth:.4f}".replace(".", "p")
    event = cpg.currents(cpg.Sensor(CHECK_MU_TAU), depth)
    text, charges = transistor_deck(f"EMPRA G sweep event on the transistors, depth {depth:g}, code {code.name}", header, netlist, code, event, name)
    log, used = simulate(folder, name, text)
    check_charges(log, charges, name)
    table = read_table(folder / f"{name}.txt", ["time", "v(shape)"], min_rows=20)
    level = measure.baseline(table["time"], table["v(shape)"], *QUIET)
    _, top = measure.peak(table["time"], table["v(shape)"], EVENT)
    return top - level, used


# report

def mu_tau_name(mu_tau):
    return f"mt_{mu_tau:g}".replace(".", "p").replace("-", "m")


def plot(results, table, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.8))
    for mu_tau, lines in results.items():
        gains = list(SWEEP)
        fwhm = np.array([lines[gain][0].fwhm for gain in gains])
        held = np.array([lines[gain][0].inside >= LEAST_INSIDE for gain in gains])
        drawn = axes.plot(gains, np.where(held, fwhm, np.nan), label=f"mu*tau {mu_tau:g} cm2/V")[0]
        axes.plot(gains, np.where(held, np.nan, fwhm), color=drawn.get_color(), linestyle=":", alpha=0.6)
        coarse = [code.gain for code in table if not code.fine]
        axes.plot(coarse, [lines[gain][0].fwhm for gain in coarse], "o", color=drawn.get_color(), markersize=4)
    axes.set_xlabel("G")
    axes.set_ylabel("FWHM at 662 keV (keV)")
    axes.set_ylim(0, 60)
    axes.set_title("662 keV line against G (dots: codes, dotted: under half inside the FWHM)", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def markdown(summary, encs, fit, checks, timing, fine, corner):
    rows = [f"<!-- written by `{COMMAND}` (python3 -m empra.gsweep) from its run at {corner}; do not edit by hand -->", "",
            "# G sweep at 662 keV", "",
            f"These figures come from `{COMMAND}` at {corner}. The model is fitted to the transistors at that corner, and the ENC is "
            "measured on the transistors at each code. Each line holds the shaped peaks of events uniform in depth, blurred by the ENC "
            "and the Fano term, and is scaled so that the mean inside its FWHM lies at 662 keV. The best G is the narrowest line with "
            f"at least {LEAST_INSIDE:.0%} of its events inside its FWHM. Among the codes, the narrowest line without that rule "
            "is given too, with its width and share.", ""]
    if not fine:
        rows += ["The fixture has no fine control (gf) yet, so the best code with gf is not available.", ""]
    rows += ["![FWHM against G](gsweep.png)", "",
             f"FWHM against G at near field {cpg.NEAR_FIELD:g} (`{COMMAND}` at {corner}). Dots mark the codes, and dotted lines hold "
             f"less than {LEAST_INSIDE:.0%} of their events inside the FWHM.", ""]
    for delta, cases in summary.items():
        rows += [f"## Near field {delta:g}", "",
                 "| mu*tau (cm2/V) | First-order G | Best G | FWHM (keV) | FWHM (%) | Inside | Best code (G) | Its FWHM (keV) | Lost to the step (keV) | Narrowest code, inside | Best code with gf (G) | Its FWHM (keV) | Noise-only FWHM (keV) | Electronic share |",
                 "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for mu_tau, case in cases.items():
            fine_code = case.get("fine_code")
            rows.append("| " + " | ".join([
                f"{mu_tau:g}", f"{case['optimum']:.2f}", f"{case['gain']:.2f}", f"{case['fwhm']:.1f}", f"{case['fwhm'] / cpg.ENERGY_KEV * 100:.2f}",
                f"{case['inside']:.0%}", f"{case['code']} ({case['code_gain']:g})", f"{case['code_fwhm']:.1f}",
                f"{case['code_fwhm'] - case['fwhm']:.1f}",
                f"{case['narrowest_code_name']}, {case['narrowest_code_fwhm']:.1f} keV, {case['narrowest_code_inside']:.0%}",
                f"{fine_code} ({case['fine_gain']:g})" if fine_code else "not available",
                f"{case['fine_fwhm']:.1f}" if fine_code else "",
                f"{case['noise_fwhm']:.1f}", f"{case['share']:.0%}"]) + " |")
        rows.append("")
    rows += ["The first-order G is (lambda/T - 1)/(lambda/T + 1). The noise-only FWHM is that of the ENC alone at the best G, "
             "and the electronic share is its square over the square of the FWHM.", "",
             "## ENC at the codes", "", "| Code | G | ENC (e- rms) |", "|---|---|---|"]
    rows += [f"| {name} | {gain:g} | {value:.0f} |" for name, gain, value in encs]
    rows += ["", f"Between the codes, ENC² = {fit[2]:.4g} + {fit[1]:.4g}·G + {fit[0]:.4g}·G² in e-², fitted by least squares "
             f"(worst residual {checks['residual']:.1f} e-).", "",
             "## Transistor check", "",
             f"Events at mu*tau = {CHECK_MU_TAU:g} cm2/V and near field {cpg.NEAR_FIELD:g}, at code {checks['code']}, "
             "on the transistors and on the model.", "",
             "| Depth | Transistors (mV) | Model (mV) | Error (%) |", "|---|---|---|---|"]
    rows += [f"| {depth:g} | {top * 1e3:.2f} | {fitted * 1e3:.2f} | {(fitted / top - 1) * 100:+.2f} |" for depth, top, fitted in checks["rows"]]
    rows += ["", "## Cost", "",
             "| Measurement | Value |", "|---|---|",
             f"| CPU time of a model event | {timing['model'] * 1e3:.0f} ms |",
             f"| CPU time of a transistor event | {timing['transistors']:.1f} s |",
             f"| Wall time of the run | {timing['wall'] / 60:.1f} min, two simulations at a time |",
             f"| CPU time of the run | {timing['cpu'] / 60:.1f} min |", ""]
    return "\n".join(rows)


def analyse(peaks, single, encs, fit, table, delta):
    """{mu_tau: {G: (line, noise-only FWHM)}} for every simulated G."""
    gains = sorted({gain for _, gain in next(iter(peaks.values()))})
    results = {}
    for mu_tau in cpg.ELECTRON_MU_TAUS:
        lines = {}
        for gain in gains:
            heights = [peaks[depth][(mu_tau, gain)] for depth in DEPTHS]
            volts_per_electron = single[gain] / (TEST_CHARGE / ELECTRON)
            lines[gain] = width(DEPTHS, heights, volts_per_electron, enc_at(gain, encs, fit))
        results[mu_tau] = lines
    return results


def summarise(results, table, fine, delta, prefix=""):
    cases = {}
    for mu_tau, lines in results.items():
        name = prefix + mu_tau_name(mu_tau)
        optimum = cpg.gain_optimum(cpg.Sensor(mu_tau).reach)
        gain = best(lines, SWEEP)
        if gain is None:
            raise SweepError(f"near field {delta:g}, mu*tau {mu_tau:g}: no G holds half of its events inside the FWHM")
        narrowest = min(SWEEP, key=lambda value: lines[value][0].fwhm)
        coarse_gains = [code.gain for code in table if not code.fine]
        narrowest_code = min(coarse_gains, key=lambda value: lines[value][0].fwhm)
        coarse = best(lines, [code.gain for code in table if not code.fine])
        if coarse is None:
            raise SweepError(f"near field {delta:g}, mu*tau {mu_tau:g}: no code holds half of its events inside the FWHM")
        chosen, noise_fwhm = lines[gain]
        case = {"optimum": optimum, "gain": gain, "fwhm": chosen.fwhm, "inside": chosen.inside, "noise_fwhm": noise_fwhm,
                "share": (noise_fwhm / chosen.fwhm) ** 2, "narrowest": narrowest, "narrowest_inside": lines[narrowest][0].inside,
                "code": next(code.name for code in table if not code.fine and code.gain == coarse), "code_gain": coarse,
                "code_fwhm": lines[coarse][0].fwhm, "narrowest_code": narrowest_code,
                "narrowest_code_name": next(code.name for code in table if not code.fine and code.gain == narrowest_code),
                "narrowest_code_fwhm": lines[narrowest_code][0].fwhm, "narrowest_code_inside": lines[narrowest_code][0].inside}
        say(f"{name}_first_order_g", optimum, 3)
        say(f"{name}_best_g", gain, 3)
        say(f"{name}_best_fwhm_kev", chosen.fwhm, 4)
        say(f"{name}_best_fwhm_pct", chosen.fwhm / cpg.ENERGY_KEV * 100, 3)
        say(f"{name}_best_inside_pct", chosen.inside * 100, 3)
        say(f"{name}_narrowest_g", narrowest, 3)
        say(f"{name}_narrowest_fwhm_kev", lines[narrowest][0].fwhm, 4)
        say(f"{name}_narrowest_inside_pct", lines[narrowest][0].inside * 100, 3)
        say(f"{name}_code_g", coarse, 3)
        say(f"{name}_code_fwhm_kev", case["code_fwhm"], 4)
        say(f"{name}_code_loss_kev", case["code_fwhm"] - chosen.fwhm, 3)
        say(f"{name}_narrowest_code_g", narrowest_code, 3)
        say(f"{name}_narrowest_code_fwhm_kev", case["narrowest_code_fwhm"], 4)
        say(f"{name}_narrowest_code_inside_pct", case["narrowest_code_inside"] * 100, 3)
        if fine:
            with_fine = best(lines, [code.gain for code in table])
            code = next(code for code in table if code.gain == with_fine)
            case.update(fine_code=code.name, fine_gain=with_fine, fine_fwhm=lines[with_fine][0].fwhm)
            say(f"{name}_fine_code_g", with_fine, 3)
            say(f"{name}_fine_code_fwhm_kev", case["fine_fwhm"], 4)
            say(f"{name}_fine_code_loss_kev", case["fine_fwhm"] - chosen.fwhm, 3)
        else:
            print(f"note: {name}: the best code with gf is not available, because the fixture has no fine pins", flush=True)
        say(f"{name}_noise_fwhm_kev", noise_fwhm, 4)
        say(f"{name}_electronic_share_pct", case["share"] * 100, 3)
        print(f"{name}: best G {gain:.2f} gives {chosen.fwhm:.2f} keV with {chosen.inside:.0%} inside; "
              f"best code {case['code']} (G = {coarse:g}) {case['code_fwhm']:.2f} keV; first-order G {optimum:.3f}", flush=True)
        cases[mu_tau] = case
    return cases


def corner_name(temperature, vdd):
    """The corner's name as signoff's run folder gives it, or its supply and temperature."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    return folder.name if folder.name else f"{vdd:g} V and {temperature:g} C"


def main():
    try:
        folder, netlist, header, vdd, temperature = command.environment()
    except command.CommandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    started = clock.time()
    corner = corner_name(temperature, vdd)
    try:
        for path in (FIXTURE, SENSOR):
            if not path.is_file():
                raise SweepError(f"{path} does not exist")

        # code table, with the fine codes where the fixture has them
        table, fine = codes(FIXTURE.read_text())
        if not fine:
            print("note: fine codes are not yet available: the fixture sets no g_f0, so only the eight coarse codes are used", flush=True)
        measured = [code for code in table if not code.fine or int(code.name.split("/")[1]) in NOISE_FINE]
        gains = sorted({float(gain) for gain in SWEEP} | {code.gain for code in table})
        print(f"{len(gains)} values of G, {len(DEPTHS)} depths, {len(cpg.ELECTRON_MU_TAUS)} mu*tau, near fields {', '.join(f'{delta:g}' for delta in NEAR_FIELDS)}", flush=True)

        # model card at this corner
        model.prepare(folder)
        print("fitting the model to the transistors", flush=True)
        _, _, card = model.fit(folder, header, netlist, vdd)

        # noise, the single-grid gain and every depth, two runs at a time
        jobs = {}
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs["noise"] = pool.submit(simulate, folder, "noise", noise_deck(header, netlist, measured))
            time, current_c, current_nc = single_grid_event()
            single_text, single_instances, single_charges = model_deck(
                "EMPRA G sweep on the model, 27 fC on grid_c", card, vdd, temperature, gains, [("s", time, current_c, current_nc)])
            jobs["single"] = pool.submit(simulate, folder, "single", single_text)
            for delta in NEAR_FIELDS:
                for depth in DEPTHS:
                    jobs[(delta, depth)] = pool.submit(sweep_depth, folder, card, vdd, temperature, gains, delta, float(depth))
            peaks = {delta: {} for delta in NEAR_FIELDS}
            model_cpu, model_events, worst_charge = 0.0, 0, 0.0
            for count, (key, job) in enumerate(jobs.items(), start=1):
                result = job.result()
                if key == "noise":
                    print(f"[{count}/{len(jobs)}] noise at {len(measured)} codes took {result[1]:.1f} s of CPU", flush=True)
                    noise_log = result[0]
                elif key == "single":
                    worst_charge = max(worst_charge, check_charges(result[0], single_charges, "single"))
                    single_peaks = read_peaks(result[0], single_instances)
                    single = {gain: single_peaks[unit] for _, gain, unit in single_instances}
                    model_cpu += result[1]
                    model_events += len(single_instances)
                    print(f"[{count}/{len(jobs)}] single-grid events took {result[1]:.1f} s of CPU", flush=True)
                else:
                    delta, depth = key
                    found, used, events, worst = result
                    peaks[delta][depth] = found
                    model_cpu += used
                    model_events += events
                    worst_charge = max(worst_charge, worst)
                    print(f"[{count}/{len(jobs)}] near field {delta:g}, depth {depth:.4f}: {events} events, {used:.1f} s of CPU", flush=True)
        say("pwl_charge_error_ppm", worst_charge * 1e6, 3)

        # ENC at the codes, the transistors' own method
        charge = read_values(noise_log, ["charge"])["charge"]
        encs, noise_rows = {}, []
        from .post import height, shaped
        for code in measured:
            name = label(code)
            peak, _ = height(*shaped(folder, f"pulse_{name}"))
            spectrum = read_table(folder / f"noise_{name}.txt", ["frequency", "onoise_spectrum"], min_rows=20)
            value = measure.enc(spectrum["frequency"], spectrum["onoise_spectrum"], peak / (charge / ELECTRON))
            encs[code.gain] = value
            noise_rows.append((code.name, code.gain, value))
            say(f"enc_{name}_e", value, 4)
        fit = enc_fit(list(encs), list(encs.values()))
        residual = max(abs(math.sqrt(np.polyval(fit, gain)) - value) for gain, value in encs.items())
        say("enc_fit_worst_e", residual, 3)
        for gain in (0.5, 0.86):
            say(f"enc_fit_g{gain:g}_e".replace(".", "p"), enc_at(gain, {}, fit), 4)

        # lines and their widths
        summary, results = {}, {}
        for delta in NEAR_FIELDS:
            print(f"lines at near field {delta:g}", flush=True)
            results[delta] = analyse(peaks[delta], single, encs, fit, table, delta)
            summary[delta] = summarise(results[delta], table, fine, delta, "" if delta == cpg.NEAR_FIELD else "wide_")

        # every line, for plots of the run
        with open(folder / "lines.csv", "w") as stream:
            stream.write("near_field,mu_tau,g,fwhm_kev,inside,noise_fwhm_kev\n")
            for delta, cases in results.items():
                for mu_tau, lines in cases.items():
                    for gain, (found, noise_fwhm) in lines.items():
                        stream.write(f"{delta:g},{mu_tau:g},{gain:g},{found.fwhm:.4f},{found.inside:.4f},{noise_fwhm:.4f}\n")

        # chosen code on the transistors
        chosen = summary[cpg.NEAR_FIELD][CHECK_MU_TAU]["fine_code" if fine else "code"]
        check_code = next(code for code in table if code.name == chosen)
        check_gain = check_code.gain
        print(f"transistor check at code {check_code.name} (G = {check_gain:g}), mu*tau {CHECK_MU_TAU:g}", flush=True)
        rows, transistor_cpu = [], []
        with ThreadPoolExecutor(WORKERS) as pool:
            runs = {depth: pool.submit(check_event, folder, header, netlist, check_code, depth) for depth in CHECK_DEPTHS}
            for depth, job in runs.items():
                top, used = job.result()
                fitted = peaks[cpg.NEAR_FIELD][float(np.round(depth, 4))][(CHECK_MU_TAU, check_gain)]
                transistor_cpu.append(used)
                rows.append((depth, top, fitted))
                tag = f"check_z{depth:g}".replace(".", "p")
                say(f"{tag}_transistors_mv", top * 1e3)
                say(f"{tag}_model_mv", fitted * 1e3)
                say(f"{tag}_error_pct", (fitted / top - 1) * 100, 3)
        say("check_worst_error_pct", max(abs(fitted / top - 1) for _, top, fitted in rows) * 100, 3)

        # cost of an event
        timing = {"model": model_cpu / model_events, "transistors": float(np.mean(transistor_cpu))}
        say("model_cpu_ms_per_event", timing["model"] * 1e3, 3)
        say("transistor_cpu_s_per_event", timing["transistors"], 3)
        say("transistor_over_model", timing["transistors"] / timing["model"], 3)

        # figure and table
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        timing["cpu"] = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        timing["wall"] = clock.time() - started
        say("run_wall_s", timing["wall"], 4)
        say("run_cpu_s", timing["cpu"], 4)
        plot(results[cpg.NEAR_FIELD], table, PLOT)
        checks = {"code": check_code.name, "rows": rows, "residual": residual}
        TABLE.write_text(markdown(summary, noise_rows, fit, checks, timing, fine, corner))
        print(f"wrote {TABLE}", flush=True)
    except (SweepError, model.ModelError, cpg.LineError, SpiceOutputError, measure.MeasureError, tian.ProbeError,
            ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
