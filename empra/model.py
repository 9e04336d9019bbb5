# Behavioural model: block fits and the 27 fC comparison

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import command, measure, spiceout, tian
from .spiceout import SpiceOutputError, read_table, read_values

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "empra.va"
CHANNEL = ROOT / "channel" / "empra.spice"
SENSOR = ROOT / "benches" / "sensor.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
EVENTS = {"function": ROOT / "benches" / "function.sp", "gain": ROOT / "benches" / "gain.sp"}

EVENT = 1.0e-6
CHARGE_WIDTH = 100e-9
QUIET = (0.2e-6, 0.9e-6)
CHARGE = 27e-15
LARGE_CHARGE = 50e-15
SMALL_CHARGE = 1e-15
# ends of the charge range, where the charge amplifier's gain is read again
LEVEL_CHARGES = (2e-15, 100e-15)
TEST_CAPACITOR = 500e-15
BOLTZMANN_PER_CHARGE = 8.617333e-5
DECAY_STOP = 400e-6
SLEW_WINDOW = (5e-6, 35e-6)
STEP_VOLTS = 0.05
PROBE_VOLTS = 0.01
STAGE1_EDGE = 0.4e-6
# the eight codes ga gb gc, whose branches carry 0.509, 0.109 and 0.382 of the network
SETTINGS = {"000": (0, 0, 0), "010": (0, 1, 0), "001": (0, 0, 1), "011": (0, 1, 1),
            "100": (1, 0, 0), "110": (1, 1, 0), "101": (1, 0, 1), "111": (1, 1, 1)}
BRANCHES = (0.509, 0.109, 0.382)
NOMINAL_G = {code: sum(share * pin for share, pin in zip(BRANCHES, pins)) for code, pins in SETTINGS.items()}
# the specification's two settings, split against its own nominal values
SPLIT = {"g062": ("110", 0.62), "g051": ("100", 0.51)}
# Share of diff fed back to the difference amplifier's inverting input, the same at every code.
FEEDBACK = 0.5
# shaped peaks above the baseline of the two slow trigger runs, 11 and 32 mV over the threshold
TRIGGER_PEAKS = (0.046, 0.067)
# the trigger integrator's limit, input-referred, and the largest rms timing error of its fit
V_CLAMP = 1e-3
TRIGGER_RESIDUAL = 10e-9

# fit bounds: relative rms residual of a fitted waveform, iterations of a search
SHAPER_RESIDUAL = 0.01
LAG_RESIDUAL = 0.05
DECAY_RESIDUAL = 0.02
ITERATIONS = 200

ERROR = re.compile(r"(?m)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$", re.I)
PLACEHOLDER = re.compile(r"@[A-Z_]+@")


class ModelError(RuntimeError):
    pass


def say(name, value, digits=5):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    print(f"{name} = {value + 0.0:.{digits}g}", flush=True)


# waveform fits

def lowpass(time, drive, tau, start=0.0):
    """First-order lag of a piecewise-linear drive, exact between samples."""
    time, drive = np.asarray(time, float), np.asarray(drive, float)
    output = np.empty_like(drive)
    output[0] = start
    steps = np.diff(time)
    decay = np.exp(-steps / tau)
    slope = np.diff(drive) / steps
    for index in range(1, len(time)):
        previous = index - 1
        output[index] = drive[index] - slope[previous] * tau + (output[previous] - drive[previous] + slope[previous] * tau) * decay[previous]
    return output


def expm(matrix, terms=20):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for order in range(1, terms):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def resonator(time, drive, tau, damping):
    """Unit-gain second-order lag tau^2 y'' + 2 damping tau y' + y = drive, from rest, on a uniform grid.

    The drive is held at its mean over each step, which is exact for a piecewise-linear drive
    to second order in the step."""
    time, drive = np.asarray(time, float), np.asarray(drive, float)
    steps = np.diff(time)
    step = float(steps[0])
    if not np.allclose(steps, step, rtol=1e-6, atol=0):
        raise ModelError("the second-order lag needs a uniform time grid")

    # state (y, tau y')
    system = np.array([[0.0, 1.0], [-1.0, -2.0 * damping]]) / tau
    transition = expm(system * step)
    forcing = np.linalg.solve(system, transition - np.eye(2)) @ np.array([0.0, 1.0 / tau])
    held = (drive[1:] + drive[:-1]) / 2
    state = np.zeros(2)
    output = np.empty_like(drive)
    output[0] = 0.0
    for index, value in enumerate(held, start=1):
        state = transition @ state + forcing * value
        output[index] = state[0]
    return output


def uniform(time, value, start, stop, points=4000):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, time, value)


def shaper_response(time, drive, gain, tau1, tau2, tau3):
    """K s tau1 / ((1 + s tau1)(1 + s tau2)(1 + s tau3)) applied to a drive that starts at rest."""
    differentiated = drive - lowpass(time, drive, tau1)
    return lowpass(time, lowpass(time, gain * differentiated, tau2), tau3)


def levenberg(residual, start, iterations=ITERATIONS, tolerance=1e-10):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian. Returns (point, cost, converged)."""
    point = np.asarray(start, float)
    error = residual(point)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(point)))
        for column in range(len(point)):
            nudge = 1e-6 * max(abs(point[column]), 1e-3)
            moved = point.copy()
            moved[column] += nudge
            jacobian[:, column] = (residual(moved) - error) / nudge
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e12:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = point + step
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if math.isfinite(trial_cost) and trial_cost < cost:
                improved = True
                break
            damping *= 10
        if not improved:
            return point, cost, True
        converged = cost - trial_cost <= tolerance * cost and np.all(np.abs(step) <= 1e-7 * (np.abs(point) + 1e-12))
        point, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 10, 1e-12)
        if converged or cost == 0:
            return point, cost, True
    return point, cost, False


def fit_shaper(time, drive, response, tau1, guess=(10.0, 1e-6, 1e-6)):
    """(K, tau2, tau3, relative rms residual) of the shaper's response to a drive, both from rest, with tau1 known."""
    time, drive, response = (np.asarray(array, float) for array in (time, drive, response))
    scale = float(np.max(np.abs(response)))
    if not scale > 0:
        raise ModelError("the shaper's response is flat, so there is nothing to fit")

    def residual(point):
        gain, *logs = point
        return (shaper_response(time, drive, gain, tau1, *np.exp(logs)) - response) / scale

    # start the two lags apart too, since equal ones leave the search no gradient between them
    best = None
    for spread in (1.0, 1.3):
        start = [guess[0], math.log(guess[1] * spread), math.log(guess[2] / spread)]
        point, cost, converged = levenberg(residual, start)
        if converged and (best is None or cost < best[1]):
            best = (point, cost)
    if best is None:
        raise ModelError(f"the shaper fit did not converge in {ITERATIONS} iterations from any start")
    point, cost = best
    tau2, tau3 = sorted(np.exp(point[1:]))
    return float(point[0]), float(tau2), float(tau3), math.sqrt(cost / len(time))


def fit_lag(time, drive, response, high_pass=False, after=-math.inf, shortest=1e-11):
    """(gain, tau, relative rms residual) of a one-pole lag, or of its high-pass complement, from drive to response, both from rest.

    Only the points from after on are fitted, which leaves out an edge shaped by faster poles.
    Behind a faster pole tau_f, the gain then reads tau / (tau - tau_f) times too high."""
    time, drive, response = (np.asarray(array, float) for array in (time, drive, response))
    scale = float(np.max(np.abs(response)))
    if not scale > 0:
        raise ModelError("the response is flat, so there is no lag to fit")
    used = time >= after
    if np.count_nonzero(used) < 10:
        raise ModelError("fewer than 10 points to fit the lag on")

    def cost(log_tau):
        shape = lowpass(time, drive, math.exp(log_tau))
        if high_pass:
            shape = drive - shape
        shape = shape[used]
        if not shape @ shape > 0:
            return math.inf, 0.0
        gain = float(shape @ response[used] / (shape @ shape))
        error = (gain * shape - response[used]) / scale
        return float(error @ error), gain

    # golden-section search over log tau, from the shortest to the window's length
    low, high = math.log(shortest), math.log(time[-1] - time[0])
    ratio = (math.sqrt(5) - 1) / 2
    inner = high - ratio * (high - low), low + ratio * (high - low)
    values = [cost(inner[0])[0], cost(inner[1])[0]]
    for _ in range(ITERATIONS):
        if values[0] < values[1]:
            high = inner[1]
            inner = (high - ratio * (high - low), inner[0])
            values = [cost(inner[0])[0], values[0]]
        else:
            low = inner[0]
            inner = (inner[1], low + ratio * (high - low))
            values = [values[1], cost(inner[1])[0]]
        if high - low < 1e-6:
            break
    else:
        raise ModelError("the lag search did not close in")
    log_tau = (low + high) / 2
    error, gain = cost(log_tau)
    return gain, math.exp(log_tau), math.sqrt(error / np.count_nonzero(used))


def fit_resonator(time, drive, response):
    """(gain, tau, damping, relative rms residual) of a second-order lag from drive to response, both from rest."""
    time, drive, response = (np.asarray(array, float) for array in (time, drive, response))
    scale = float(np.max(np.abs(response)))
    if not scale > 0:
        raise ModelError("the response is flat, so there is no second-order lag to fit")
    _, first, _ = fit_lag(time, drive, response)

    def residual(point):
        gain, log_tau, damping = point
        if not 0.05 < damping < 5:
            return np.full(len(time), 1e3)
        return (gain * resonator(time, drive, math.exp(log_tau), damping) - response) / scale

    # start underdamped and overdamped, and keep the better
    best = None
    for damping in (0.6, 1.5):
        point, cost, converged = levenberg(residual, [1.0, math.log(first / (2 * damping)), damping])
        if converged and (best is None or cost < best[1]):
            best = (point, cost)
    if best is None:
        raise ModelError(f"the second-order fit did not converge in {ITERATIONS} iterations from any start")
    point, cost = best
    return float(point[0]), math.exp(point[1]), float(point[2]), math.sqrt(cost / len(time))


def fit_decay(time, value, start, floor=0.05):
    """1/e time and relative rms residual of an exponential fall to zero after start."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = time >= start
    top = float(np.max(value[after])) if np.any(after) else 0.0
    if not top > 0:
        raise ModelError("the step does not rise above its baseline")
    used = after & (value > floor * top)
    if np.count_nonzero(used) < 10:
        raise ModelError("fewer than 10 points of the decay lie above its floor")
    slope, offset = np.polyfit(time[used], np.log(value[used]), 1)
    if slope >= 0:
        raise ModelError("the step does not decay")
    fitted = np.exp(offset + slope * time[used])
    rms = math.sqrt(np.mean((fitted - value[used]) ** 2)) / top
    return -1 / slope, rms


def path_skew(time, core_c, core_nc, difference, gain_c, gain_nc, tau, damping):
    """(skew, static) of the difference stage's paths from a step of both cores, all from rest.

    The difference is gain_c L(core_c, tau) - gain_nc L(core_nc, tau + skew) + static L(core_nc, tau),
    with L the stage's second-order lag, solved to first order in skew and static by least squares."""
    time, core_c, core_nc, difference = (np.asarray(array, float) for array in (time, core_c, core_nc, difference))
    scale = float(np.max(np.abs(core_c)))
    if not scale > 0:
        raise ModelError("the cores do not step, so the paths cannot be told apart")

    def lag(signal, constant):
        return resonator(time, signal, constant, damping)

    nudge = 0.01 * tau
    lag_nc = lag(core_nc, tau)
    slope_nc = (lag(core_nc, tau + nudge) - lag(core_nc, tau - nudge)) / (2 * nudge)
    rest = difference - gain_c * lag(core_c, tau) + gain_nc * lag_nc
    columns = np.column_stack([-gain_nc * slope_nc, lag_nc])
    (skew, static), *_ = np.linalg.lstsq(columns, rest, rcond=None)
    if not abs(skew) < tau:
        raise ModelError(f"the paths' skew of {skew * 1e9:.3g} ns is not small against their pole of {tau * 1e9:.3g} ns")
    return float(skew), float(static)


def clamped_integral(time, drive, tau, clamp):
    """tau dy/dt = drive - |drive| y / clamp from y at its rest, solved exactly for a drive held over each step."""
    output = np.empty(len(time))
    output[0] = math.copysign(clamp, drive[0]) if drive[0] else 0.0
    for index in range(1, len(time)):
        push = drive[index - 1]
        if push == 0:
            output[index] = output[index - 1]
            continue
        rate = abs(push) / (clamp * tau)
        settled = math.copysign(clamp, push)
        output[index] = settled + (output[index - 1] - settled) * math.exp(-rate * (time[index] - time[index - 1]))
    return output


def comparator(time, overdrive, vdd, v_s, tau_trig, tau_stage, tau_integrate):
    """The model's trigger output for an overdrive (shape - vth - v_os) that starts at rest."""
    overdrive = np.asarray(overdrive, float)
    lagged = lowpass(time, overdrive, tau_stage, start=overdrive[0])
    sense = clamped_integral(time, lagged, tau_integrate, V_CLAMP)
    decision = vdd * (1 + np.tanh(sense / v_s)) / 2
    return lowpass(time, decision, tau_trig, start=decision[0])


def fit_comparator(runs, vdd, v_s, tau_trig, start):
    """(v_os, tau_stage, tau_integrate, rms error in s) of the trigger, from runs of (time, shape - vth, fire time).

    The slow ramp's trip point holds the comparator's own lag too, so the offset is fitted with it."""
    grids = []
    for time, difference, fired in runs:
        step = max(1e-9, (time[-1] - time[0]) / 6000)
        grid = np.arange(time[0], time[-1], step)
        grids.append((grid, np.interp(grid, time, difference), fired))

    def residual(point):
        offset = point[0] * 1e-3
        tau_stage, tau_integrate = np.exp(np.clip(point[1:], math.log(1e-12), math.log(1e-4)))
        errors = []
        for grid, difference, fired in grids:
            output = comparator(grid, difference - offset, vdd, v_s, tau_trig, tau_stage, tau_integrate)
            when = measure.crossing(grid, output, vdd / 2, rising=True, start=grid[0] + (grid[-1] - grid[0]) / 10)
            errors.append(((when if when is not None else grid[-1] + 1e-6) - fired) / 1e-9)
        return np.array(errors)

    point, cost, converged = levenberg(residual, [start[0] * 1e3, math.log(start[1]), math.log(start[2])])
    if not converged:
        raise ModelError(f"the trigger's timing fit did not converge in {ITERATIONS} iterations")
    tau_stage, tau_integrate = np.exp(point[1:])
    return float(point[0] * 1e-3), float(tau_stage), float(tau_integrate), math.sqrt(cost / len(runs)) * 1e-9


def step_height(time, value, start=EVENT, window=(0.5e-6, 1.9e-6)):
    """Step above the level before start, a line through the settled part taken back to the charge's centroid."""
    level = measure.baseline(time, value, *QUIET)
    inside = (time >= start + window[0]) & (time <= start + window[1])
    if np.count_nonzero(inside) < 5:
        raise ModelError("fewer than 5 points on the settled step")
    slope, offset = np.polyfit(time[inside] - start, value[inside], 1)
    return offset + slope * CHARGE_WIDTH / 2 - level


def reset_current(slope, height, capacitance, tau_r):
    """I0 from the falling slope of a large step, where the reset runs at I0 tanh(v / (2 n UT))."""
    if slope >= 0 or height <= 0:
        raise ModelError("the large step does not fall")

    def slope_at(current):
        rate = current / capacitance
        return rate * math.tanh(height / (tau_r * rate))

    low, high = 1e-15, 1e-6
    if not slope_at(low) < -slope < slope_at(high):
        raise ModelError(f"no reset current between {low:g} and {high:g} A gives the slope {slope:.3g} V/s")
    for _ in range(ITERATIONS):
        middle = math.sqrt(low * high)
        if slope_at(middle) < -slope:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            return middle
    raise ModelError("the reset current search did not close in")


def sensor_charges(text, volts_c, volts_nc):
    """Charge drawn from in_c and in_nc through the sensor with those voltages on the inputs."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in ("cg_c", "cg_nc", "cig", "cc_c", "cc_nc"):
            values[words[0].lower()] = spice_number(words[3])
    missing = {"cg_c", "cg_nc", "cig", "cc_c", "cc_nc"} - set(values)
    if missing:
        raise ModelError(f"the sensor model has no {', '.join(sorted(missing))}")

    # solve the two grid nodes, then the charge on each coupling capacitor
    nodal = np.array([[values["cc_c"] + values["cg_c"] + values["cig"], -values["cig"]],
                      [-values["cig"], values["cc_nc"] + values["cg_nc"] + values["cig"]]])
    grid_c, grid_nc = np.linalg.solve(nodal, [values["cc_c"] * volts_c, values["cc_nc"] * volts_nc])
    return float(values["cc_c"] * (volts_c - grid_c)), float(values["cc_nc"] * (volts_nc - grid_nc))


def sensor_capacitance(text):
    """Capacitance that the sensor adds at one input, with the other input a virtual ground."""
    return sensor_charges(text, 1.0, 0.0)[0]


def sensor_common_capacitance(text):
    """Capacitance that the sensor adds at each input when both inputs move together."""
    return sensor_charges(text, 1.0, 1.0)[0]


def sensor_coupling(text):
    """Charge into one virtual-ground input per volt on the other, through the sensor."""
    return -sensor_charges(text, 0.0, 1.0)[0]


def fit_feedback(heights, secants):
    """(linear, extra, knee, rms) of a feedback charge cf v + extra knee tanh(v / knee), from steps v and their charge over v."""
    heights, secants = np.asarray(heights, float), np.asarray(secants, float)
    if np.any(heights <= 0):
        raise ModelError("a bare step does not rise")

    def solve(log_knee):
        knee = math.exp(log_knee)
        ratio = heights / knee
        columns = np.column_stack([np.ones_like(heights), np.tanh(ratio) / ratio])
        point, *_ = np.linalg.lstsq(columns, secants, rcond=None)
        error = columns @ point - secants
        return float(error @ error), point

    # scan the knee over the range of the steps, then close in on the best
    logs = np.linspace(math.log(heights.min() / 10), math.log(heights.max() * 10), 121)
    costs = [solve(value)[0] for value in logs]
    best = int(np.argmin(costs))
    low, high = logs[max(best - 1, 0)], logs[min(best + 1, len(logs) - 1)]
    for _ in range(ITERATIONS):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
        if high - low < 1e-9:
            break
    cost, (linear, extra) = solve((low + high) / 2)
    return float(linear), float(extra), math.exp((low + high) / 2), math.sqrt(cost / len(heights))


def charge_amplifier(charge, bare_step, joined_step, test_step, test_volts, own, added):
    """(A, Cf, Ct) from equal charges into the bare input and with the capacitance added, and a test pulse into the bare input.

    A step of q into an amplifier of gain A with Cf and C_in at its input is q A / (Cf (1 + A) + C_in),
    so the added capacitance raises q / step by added / A, and C_in holds the input's own capacitance
    and the grounded test capacitor."""
    if not 0 < joined_step < bare_step:
        raise ModelError(f"the step with the sensor ({joined_step:.4g} V) is not below the bare one ({bare_step:.4g} V)")
    gain = added / (charge / joined_step - charge / bare_step)
    test_capacitor = test_step / bare_step * charge / test_volts
    feedback = (charge / bare_step - (own + test_capacitor) / gain) / (1 + 1 / gain)
    return gain, feedback, test_capacitor


def spice_number(word):
    try:
        return spiceout.number(word)
    except SpiceOutputError as error:
        raise ModelError(str(error)) from None


# decks and runs

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise ModelError(f"the deck still holds {', '.join(sorted(set(left)))}")
    return text


def wire_loads(nodes):
    """The channel's estimated wire capacitors whose nodes are all in the deck."""
    lines = []
    for line in CHANNEL.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cwire") and {words[1], words[2]} <= nodes | {"vss"}:
            lines.append(" ".join([words[0], words[1], "0" if words[2] == "vss" else words[2], *words[3:]]))
    if not lines:
        raise ModelError(f"{CHANNEL} holds no wire loads")
    return "\n".join(lines)


def input_devices(text):
    """Input transistors of each chain (as gate_CHAIN_DEVICE) and the netlist's own capacitance at each input, leaving out the feedback side."""
    found = re.search(r"(?ms)^\.subckt csa_pair (.*?)^\.ends", text)
    if not found:
        raise ModelError("the netlist holds no csa_pair")
    gates, extracted = {"c": [], "nc": []}, {"c": 0.0, "nc": 0.0}
    for line in found[1].splitlines():
        words = line.split()
        if len(words) < 4:
            continue
        if words[0][0].lower() == "x" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__nfet_01v8"):
            for chain in gates:
                if words[2] == f"in_{chain}":
                    gates[chain].append(f"gate_{chain}_{words[0].lower()}")
        elif words[0][0].lower() == "c":
            for chain in extracted:
                pins = {words[1], words[2]}
                if f"in_{chain}" in pins and f"vo_{chain}" not in pins:
                    extracted[chain] += spice_number(words[3])
    for chain, names in gates.items():
        if not names:
            raise ModelError(f"no nfet_01v8 in csa_pair has its gate on in_{chain}")
    return gates, extracted


def wire_to(node):
    total = 0.0
    for line in CHANNEL.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("cwire") and node in words[1:3]:
            total += spice_number(words[3])
    return total


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"running {deck.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode or found:
        raise ModelError(f"ngspice failed on {deck.name}: {found[0].strip() if found else f'exit code {done.returncode}'}; see {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{deck.name} took {used:.1f} s of CPU", flush=True)
    return log


def event_deck(source, title, fixture, output, extra=()):
    """A channel bench with its fixture swapped and its trace renamed."""
    lines = source.read_text().splitlines()
    body = "\n".join(lines[1:])
    if ".include fixture.spice" not in body:
        raise ModelError(f"{source} does not include fixture.spice")
    body = body.replace(".include fixture.spice", f".include {fixture}")
    body, count = re.subn(r"(?m)^wrdata \S+", f"wrdata {output}", body)
    if count != 1:
        raise ModelError(f"{source} writes {count} traces where one is expected")
    return "\n".join([title, *extra, body]) + "\n"


def model_fixture(parameters, vdd, temperature):
    """The bench fixture with the model in place of the transistor channel."""
    text = FIXTURE.read_text()
    channel = re.search(r"(?m)^\.include \.\./channel/empra\.spice$", text)
    instance = re.search(r"(?m)^xchannel (.*) empra$", text)
    if not channel or not instance:
        raise ModelError(f"{FIXTURE} no longer includes the channel as expected")
    pins = instance[1].split()
    if pins != ["vdd", "0", "in_c", "in_nc", "tp", "ten_c", "ten_nc", "ga", "gb", "gc", "gf0", "gf1", "gf2", "gf3", "vth", "ibias", "shape", "trig"]:
        raise ModelError(f"{FIXTURE} wires the channel as {' '.join(pins)}")
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    text = text.replace(channel[0], f".param vdd={vdd}\n.temp {temperature}\n.model empra_model empra vdd={vdd} {card}")
    text = text.replace(instance[0], "nchannel in_c in_nc tp ten_c ten_nc vth shape trig 0 empra_model")
    return text.replace(".include sensor.spice", f".include {SENSOR}")


# block fits

def fit_csa(folder, header, netlist, vdd):
    nodes = {"in_c", "in_nc", "out_c", "out_nc", "diff", "shape", "trig", "vref", "vbl", "irst_c", "irst_nc",
             "ib_c", "ib_nc", "ib_diff", "ib_sh", "ib_cmp"}
    gates, extracted = input_devices(tian.expand(netlist.read_text(), netlist.parent))
    wires = {chain: wire_to(f"in_{chain}") for chain in ("c", "nc")}
    probes = []
    for chain, names in gates.items():
        for name in names:
            device = name.split("_", 2)[2]
            probes += [f"let {name} = @m.xcsa.{device}.msky130_fd_pr__nfet_01v8[cgg]", f"print {name}"]
    text = fill((DECKS / "csa.sp").read_text(), {
        "GATES": "\n".join(probes),
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "VDD": vdd, "WIRES": wire_loads(nodes),
        "CHARGE": f"{CHARGE:g}", "TEST_VOLTS": f"{CHARGE / TEST_CAPACITOR:g}", "LARGE": f"{LARGE_CHARGE:g}",
        "SMALL": f"{SMALL_CHARGE:g}", "DECAY_STOP": f"{DECAY_STOP:g}",
        "CHARGE_LOW": f"{LEVEL_CHARGES[0]:g}", "CHARGE_HIGH": f"{LEVEL_CHARGES[1]:g}"})
    log = simulate(folder, "csa", text)
    names = ["in_c_volts", "in_nc_volts", "out_c_volts", "out_nc_volts", "out_c_probed_volts", "out_nc_probed_volts",
             "probe_amps", "charge", "test_volts", "large_charge", "charge_low", "charge_high", *gates["c"], *gates["nc"]]
    values = read_values(log, names)
    # Both inputs take the charge at once, so Cig carries almost nothing, and the
    # sensor adds Cc in series with Cg at each input, not the 23.25 pF of one input alone.
    added = sensor_common_capacitance(SENSOR.read_text())
    say("sensor_pf", sensor_capacitance(SENSOR.read_text()) * 1e12)
    say("sensor_common_pf", added * 1e12)

    bare = read_table(folder / "step_bare.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)", "v(out_c)", "v(out_nc)"], min_rows=50)
    joined = read_table(folder / "step_sensor.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)"], min_rows=50)
    test = read_table(folder / "step_test.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)"], min_rows=50)
    levels = [read_table(folder / f"step_{name}.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)"], min_rows=50) for name in ("low", "high")]
    slew = read_table(folder / "slew.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)", "v(in_c)", "v(in_nc)"], min_rows=20)
    decay = read_table(folder / "decay.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)"], min_rows=20)
    charge = values["charge"]

    fitted = {}
    for chain in ("c", "nc"):
        core = f"v(xcsa.vo_{chain})"

        # gain and feedback capacitor from the bare and the loaded steps
        bare_step = step_height(bare["time"], bare[core])
        joined_step = step_height(joined["time"], joined[core])
        test_step = step_height(test["time"], test[core])

        # the input's own capacitance: gates, extracted wiring and the wire load
        own = sum(values[name] for name in gates[chain]) + extracted[chain] + wires[chain]
        try:
            gain, feedback, test_capacitor = charge_amplifier(charge, bare_step, joined_step, test_step, values["test_volts"], own, added)
        except ModelError as error:
            raise ModelError(f"chain {chain}: {error}") from None
        input_total = own + test_capacitor + feedback

        # feedback charge against level, from the bare steps at both ends of the range and at 27 fC
        heights = [step_height(table["time"], table[core]) for table in levels]
        charges = (values["charge_low"], charge, values["charge_high"])
        secants = [(amount / height - (own + test_capacitor) / gain) / (1 + 1 / gain)
                   for amount, height in zip(charges, (heights[0], bare_step, heights[1]))]
        linear, extra, knee, rms = fit_feedback((heights[0], bare_step, heights[1]), secants)
        say(f"feedback_fit_{chain}_residual_af", rms * 1e18, 3)

        # closed-loop rise of both steps, the one with the sensor setting the pole
        lags = []
        for table in (bare, joined):
            time, core_value = uniform(table["time"], table[core], EVENT - 0.1e-6, EVENT + 0.6e-6, 1400)
            drive = np.clip((time - EVENT) / CHARGE_WIDTH, 0, 1)
            level = measure.baseline(table["time"], table[core], *QUIET)
            _, tau, rms = fit_lag(time, drive, core_value - level)
            if rms > LAG_RESIDUAL:
                raise ModelError(f"chain {chain}: the rise fits a single pole only to {rms:.1%}")
            lags.append(tau)
        if not lags[1] > lags[0]:
            raise ModelError(f"chain {chain}: the loaded step does not rise slower than the bare one")
        pole = gain * lags[1] * feedback / (input_total + added)

        # reset: decay of a small step, then I0 from the slope of a large one
        level = measure.baseline(decay["time"], decay[core], *QUIET)
        tau_r, rms = fit_decay(decay["time"], decay[core] - level, EVENT + 5e-6)
        if rms > DECAY_RESIDUAL:
            raise ModelError(f"chain {chain}: the small step's decay fits an exponential only to {rms:.1%}")
        across = slew[core] - slew[f"v(in_{chain})"]
        rest = measure.baseline(slew["time"], across, *QUIET)
        inside = (slew["time"] > EVENT + SLEW_WINDOW[0]) & (slew["time"] < EVENT + SLEW_WINDOW[1])
        if np.count_nonzero(inside) < 5:
            raise ModelError("the large step is too short to fit")
        slope = np.polyfit(slew["time"][inside], across[inside], 1)[0]
        current = reset_current(slope, float(np.mean(across[inside])) - rest, feedback, tau_r)

        # follower, loaded by the difference network at G = 1
        follower_step = step_height(bare["time"], bare[f"v(out_{chain})"])
        probe = (values[f"out_{chain}_volts"] - values[f"out_{chain}_probed_volts"]) / values["probe_amps"]
        if probe <= 0:
            raise ModelError(f"chain {chain}: the follower's output does not fall when loaded")

        fitted[chain] = {
            "cf": feedback, "cf_linear": linear, "cf_extra": extra, "cf_knee": knee, "a_csa": gain, "c_in": own, "ct": test_capacitor, "tau_a": pole, "gates": sum(values[name] for name in gates[chain]),
            "i0": current, "tau_r": tau_r, "v_in": values[f"in_{chain}_volts"], "follower_loaded": follower_step / bare_step,
            "r_follower": probe, "out_volts": values[f"out_{chain}_volts"], "input_total": input_total,
            "rise_bare": lags[0], "rise_sensor": lags[1], "step_bare": bare_step, "step_sensor": joined_step,
        }
    return fitted


def settings_block(vdd, source_c, source_nc):
    lines = []
    for code, pins in SETTINGS.items():
        # ngspice's variable names must start with a letter
        name = f"g{code}"
        lines += [f"alter {pin} dc = {level * vdd}" for pin, level in zip(("vga", "vgb", "vgc"), pins)]
        for case, source, level in (("base", None, None), ("c", "vsource_c", source_c), ("nc", "vsource_nc", source_nc)):
            if source:
                lines.append(f"alter {source} dc = {level + PROBE_VOLTS}")
            lines.append("op")
            for node in ("diff", "out_c", "out_nc"):
                lines += [f"let {name}_{case}_{node} = v({node})", f"print {name}_{case}_{node}"]
            lines += [f"let {name}_{case}_error = v(xdiff.inp) - v(xdiff.inn)", f"print {name}_{case}_error"]
            if source:
                lines.append(f"alter {source} dc = {level}")
    return "\n".join(lines)


def fit_chain(folder, header, netlist, vdd, csa):
    nodes = {"out_c", "out_nc", "diff", "shape", "trig", "vref", "vbl", "irst_c", "irst_nc", "ib_c", "ib_nc",
             "ib_diff", "ib_sh", "ib_cmp", "in_c", "in_nc"}
    source_c, source_nc = csa["c"]["out_volts"], csa["nc"]["out_volts"]
    text = fill((DECKS / "chain.sp").read_text(), {
        "HEADER": header, "NETLIST": netlist, "VDD": vdd, "WIRES": wire_loads(nodes),
        "SOURCE_C": f"{source_c:.9g}", "SOURCE_NC": f"{source_nc:.9g}",
        "R_C": f"{csa['c']['r_follower']:.6g}", "R_NC": f"{csa['nc']['r_follower']:.6g}",
        "SETTINGS": settings_block(vdd, source_c, source_nc), "STEP": STEP_VOLTS,
        "SMALL_PEAK": TRIGGER_PEAKS[0], "MIDDLE_PEAK": TRIGGER_PEAKS[1]})
    log = simulate(folder, "chain", text)
    names = [f"g{code}_{case}_{node}" for code in SETTINGS for case in ("base", "c", "nc") for node in ("diff", "out_c", "out_nc", "error")]
    values = read_values(log, names + ["baseline", "step_volts"])

    # DC gains from each source, through the follower's resistance
    fitted = {}
    for code in SETTINGS:
        name = f"g{code}"
        base = values[f"{name}_base_diff"]
        fitted[f"a_c_{code}"] = (values[f"{name}_c_diff"] - base) / PROBE_VOLTS
        fitted[f"a_nc_{code}"] = -(values[f"{name}_nc_diff"] - base) / PROBE_VOLTS
        fitted[f"error_c_{code}"] = (values[f"{name}_c_error"] - values[f"{name}_base_error"]) / PROBE_VOLTS
        fitted[f"error_nc_{code}"] = -(values[f"{name}_nc_error"] - values[f"{name}_base_error"]) / PROBE_VOLTS
    # The pair's steps move both followers together, so each follower's load is taken
    # with both sources moved: by superposition, the sum of the two single moves.
    loading = {chain: sum(values[f"g111_{source}_out_{chain}"] - values[f"g111_base_out_{chain}"] for source in ("c", "nc")) / PROBE_VOLTS
               for chain in ("c", "nc")}
    for chain, share in loading.items():
        if not 0.5 < share <= 1:
            raise ModelError(f"the difference network takes {share:.3g} of the {chain} source, not a share near 1")
    fitted["loading"] = loading

    # difference amplifier's pole and the shaper from the step
    step = read_table(folder / "step.txt", ["time", "v(out_c)", "v(diff)", "v(xshaper.o1)", "v(shape)", "v(trig)"], min_rows=50)
    time = step["time"]
    levels = {vector: measure.baseline(time, step[vector], *QUIET) for vector in ("v(out_c)", "v(diff)", "v(shape)")}
    grid, pin = uniform(time, step["v(out_c)"] - levels["v(out_c)"], EVENT - 0.2e-6, EVENT + 0.8e-6, 2000)
    _, difference = uniform(time, step["v(diff)"] - levels["v(diff)"], EVENT - 0.2e-6, EVENT + 0.8e-6, 2000)
    _, tau_diff, damping, rms = fit_resonator(grid, pin, difference)
    say("diff_fit_residual_pct", rms * 100, 3)
    if rms > LAG_RESIDUAL:
        raise ModelError(f"the difference amplifier's step fits a second-order lag only to {rms:.1%}")
    fitted["tau_diff"] = tau_diff
    fitted["damping_diff"] = damping

    # The step response alone cannot tell which pole is the differentiator's (swapping
    # tau1 with another pole and scaling K gives the same pulse), so stage 1 is fitted
    # first at its own output, o1, after the edge that its amplifier's bandwidth shapes.
    grid, drive = uniform(time, step["v(diff)"] - levels["v(diff)"], EVENT - 0.2e-6, EVENT + 12e-6, 3000)
    _, first = uniform(time, step["v(xshaper.o1)"] - measure.baseline(time, step["v(xshaper.o1)"], *QUIET), EVENT - 0.2e-6, EVENT + 12e-6, 3000)
    # Start the search above the edge left out: a faster CR leaves almost nothing after the
    # edge, and a huge gain on it then fits the tail of the difference stage's ringing.
    stage1, tau1, rms = fit_lag(grid, drive, first, high_pass=True, after=EVENT + STAGE1_EDGE, shortest=STAGE1_EDGE / 2)
    say("shaper_stage1_residual_pct", rms * 100, 3)
    if rms > SHAPER_RESIDUAL:
        raise ModelError(f"the shaper's first stage fits a single CR only to {rms:.2%}")
    _, output = uniform(time, step["v(shape)"] - levels["v(shape)"], EVENT - 0.2e-6, EVENT + 12e-6, 3000)
    gain, tau2, tau3, rms = fit_shaper(grid, drive, output, tau1)
    say("shaper_fit_residual_pct", rms * 100, 3)
    if rms > SHAPER_RESIDUAL:
        raise ModelError(f"the shaper's step fits the three-pole response only to {rms:.2%}")

    # Scale K so that the fitted pulse peaks where the shaper's own does, because every
    # comparison is of peaks and the least-squares fit leaves the top about 0.3% low.
    scale = float(np.max(output) / np.max(shaper_response(grid, drive, gain, tau1, tau2, tau3)))
    say("shaper_peak_scale", scale, 6)
    if not 0.97 < scale < 1.03:
        raise ModelError(f"the fitted shaper misses the step's peak by {scale - 1:.2%}")
    gain *= scale
    fitted.update(k_shaper=gain, k_stage1=stage1, tau1=tau1, tau2=tau2, tau3=tau3, v_bl=values["baseline"])

    # trigger: width from the ramp, output pole from the step's edge
    ramp = read_table(folder / "ramp.txt", ["time", "v(vth)", "v(shape)", "v(trig)"], min_rows=50)
    overdrive = ramp["v(shape)"] - ramp["v(vth)"]
    edges, trips = {}, {}
    for fraction in (0.1, 0.5, 0.9):
        when = measure.crossing(ramp["time"], ramp["v(trig)"], fraction * vdd, rising=True)
        if when is None:
            raise ModelError("the trigger did not fire while vth was ramped through the baseline")
        edges[fraction], trips[fraction] = float(np.interp(when, ramp["time"], overdrive)), when
    fitted["v_s"] = max(edges[0.9] - edges[0.1], 0.0) / (2 * math.atanh(0.8))
    if not fitted["v_s"] > 0:
        raise ModelError("the trigger's transition has no width along the ramp")
    rise = [measure.crossing(time, step["v(trig)"], fraction * vdd, rising=True, start=EVENT) for fraction in (0.1, 0.9)]
    if None in rise:
        raise ModelError("the trigger did not fire on the shaper's step")
    fitted["tau_trig"] = (rise[1] - rise[0]) / math.log(9)

    # trigger timing: offset, lag and integration time from the steps and the ramp together
    inside = (ramp["time"] > trips[0.5] - 5e-6) & (ramp["time"] < trips[0.5] + 1e-6)
    runs = [(ramp["time"][inside], overdrive[inside], trips[0.5])]
    for name in ("step", "trigger_small", "trigger_middle"):
        table = step if name == "step" else read_table(folder / f"{name}.txt", ["time", "v(shape)", "v(vth)", "v(trig)"], min_rows=50)
        fired = measure.crossing(table["time"], table["v(trig)"], vdd / 2, rising=True, start=EVENT)
        if fired is None:
            raise ModelError(f"the trigger did not fire in the {name} run")
        runs.append((table["time"], table["v(shape)"] - table["v(vth)"], fired))
    fitted["v_os"], fitted["tau_stage"], fitted["tau_integrate"], rms = fit_comparator(
        runs, vdd, fitted["v_s"], fitted["tau_trig"], (edges[0.5], 40e-9, 300e-9))
    say("trigger_fit_rms_ns", rms * 1e9, 3)
    if rms > TRIGGER_RESIDUAL:
        raise ModelError(f"the trigger's firing times fit only to {rms * 1e9:.3g} ns rms")
    return fitted


def fit_paths(folder, csa, chain):
    """Skew of the difference stage's nc path against its c path, from the pair's step with the sensor at G = 1."""
    table = read_table(folder / "step_sensor.txt", ["time", "v(xcsa.vo_c)", "v(xcsa.vo_nc)", "v(diff)"], min_rows=50)
    levels = {vector: measure.baseline(table["time"], table[vector], *QUIET) for vector in ("v(xcsa.vo_c)", "v(xcsa.vo_nc)", "v(diff)")}
    grid, core_c = uniform(table["time"], table["v(xcsa.vo_c)"] - levels["v(xcsa.vo_c)"], EVENT - 0.1e-6, EVENT + 1.9e-6, 4000)
    _, core_nc = uniform(table["time"], table["v(xcsa.vo_nc)"] - levels["v(xcsa.vo_nc)"], EVENT - 0.1e-6, EVENT + 1.9e-6, 4000)
    _, difference = uniform(table["time"], table["v(diff)"] - levels["v(diff)"], EVENT - 0.1e-6, EVENT + 1.9e-6, 4000)
    gains = {side: csa[side]["follower_loaded"] / chain["loading"][side] * chain[f"a_{side}_111"] for side in ("c", "nc")}
    skew, static = path_skew(grid, core_c, core_nc, difference, gains["c"], gains["nc"], chain["tau_diff"], chain["damping_diff"])
    return {"tau_diff_c": chain["tau_diff"], "tau_diff_nc": chain["tau_diff"] + skew, "path_skew": skew, "path_static": static,
            "follower_scale_nc": 1 - static / gains["nc"]}


# the comparison

def event_peak(folder, name, vdd, trigger):
    """Signed extreme of the shaped pulse from its baseline after the event, in mV.

    The sign is kept, so that a channel whose pulse comes out inverted gives a figure
    rather than no value. Whether the trigger fired is reported, not required.
    """
    table = read_table(folder / f"{name}.txt", ["time", "v(shape)", *(["v(trig)"] if trigger else [])], min_rows=20)
    time, shape = table["time"], table["v(shape)"]
    level = measure.baseline(time, shape, *QUIET)
    if trigger and measure.crossing(time, table["v(trig)"], vdd / 2, rising=True, start=EVENT) is None:
        print(f"note: {name}: the trigger did not fire")
    after = time >= EVENT
    return measure.signed_extreme(shape[after] - level) * 1e3


def parameters(csa, chain, vdd):
    card = {}
    for side in ("c", "nc"):
        fit = csa[side]
        card.update({
            f"cf_{side}": fit["cf_linear"], f"cx_{side}": fit["cf_extra"], f"vx_{side}": fit["cf_knee"],
            f"a_csa_{side}": fit["a_csa"], f"c_in_{side}": fit["c_in"], f"ct_{side}": fit["ct"],
            f"tau_a_{side}": fit["tau_a"], f"i0_{side}": fit["i0"], f"tau_r_{side}": fit["tau_r"], f"v_in_{side}": fit["v_in"],
            f"a_follower_{side}": fit["follower_loaded"] / chain["loading"][side]})
    # The DC runs drive the difference stage from ideal sources, so the nc follower takes the
    # static part of the pair's own step at G = 1, which those runs miss.
    card["a_follower_nc"] *= chain["follower_scale_nc"]
    for name in SETTINGS:
        card[f"a_c_{name}"] = chain[f"a_c_{name}"]
        card[f"a_nc_{name}"] = chain[f"a_nc_{name}"]
    for name in ("tau_diff_c", "tau_diff_nc", "damping_diff", "k_shaper", "tau1", "tau2", "tau3", "v_bl", "v_os", "v_s", "tau_stage", "tau_integrate", "tau_trig"):
        card[name] = chain[name]
    card["v_clamp"] = V_CLAMP
    return card


def report(card, csa, chain, temperature):
    thermal = BOLTZMANN_PER_CHARGE * (273.15 + temperature)
    for side in ("c", "nc"):
        fit = csa[side]
        say(f"cf_{side}_ff", fit["cf"] * 1e15)
        say(f"cf_{side}_linear_ff", card[f"cf_{side}"] * 1e15)
        say(f"cf_{side}_extra_ff", card[f"cx_{side}"] * 1e15)
        say(f"cf_{side}_knee_mv", card[f"vx_{side}"] * 1e3)
        say(f"a_csa_{side}", card[f"a_csa_{side}"])
        say(f"c_in_{side}_pf", card[f"c_in_{side}"] * 1e12)
        say(f"ct_{side}_ff", card[f"ct_{side}"] * 1e15)
        say(f"tau_a_{side}_us", card[f"tau_a_{side}"] * 1e6)
        say(f"input_gates_{side}_pf", fit["gates"] * 1e12)
        say(f"rise_bare_{side}_ns", fit["rise_bare"] * 1e9)
        say(f"rise_sensor_{side}_ns", fit["rise_sensor"] * 1e9)
        say(f"i0_{side}_pa", card[f"i0_{side}"] * 1e12)
        say(f"tau_r_{side}_us", card[f"tau_r_{side}"] * 1e6)
        say(f"n_reset_{side}", card[f"tau_r_{side}"] * card[f"i0_{side}"] / (2 * thermal * (card[f"cf_{side}"] + card[f"cx_{side}"])))
        say(f"v_in_{side}_mv", card[f"v_in_{side}"] * 1e3)
        say(f"a_follower_{side}", card[f"a_follower_{side}"])
        say(f"r_follower_{side}_ohm", fit["r_follower"])
        say(f"network_share_{side}", chain["loading"][side])

        # loop gain with the sensor, and its crossover from the pole
        loop = card[f"a_csa_{side}"] * fit["cf"] / (fit["input_total"] + sensor_capacitance(SENSOR.read_text()))
        say(f"csa_{side}_loop_gain", loop)
        say(f"csa_{side}_crossover_mhz", loop / (2 * math.pi * card[f"tau_a_{side}"]) / 1e6)
    for name in SETTINGS:
        say(f"a_c_{name}", card[f"a_c_{name}"])
        say(f"a_nc_{name}", card[f"a_nc_{name}"])
    say("tau_diff_ns", card["tau_diff_c"] * 1e9)
    say("damping_diff", card["damping_diff"], 4)
    say("path_skew_ps", chain["path_skew"] * 1e12, 4)
    say("path_static_pct", chain["path_static"] * 100, 4)
    say("k_shaper", card["k_shaper"])
    say("k_stage1", chain["k_stage1"])
    say("k_stage2", card["k_shaper"] / chain["k_stage1"])
    say("tau1_us", card["tau1"] * 1e6)
    say("tau2_us", card["tau2"] * 1e6)
    say("tau3_us", card["tau3"] * 1e6)
    say("v_bl_mv", card["v_bl"] * 1e3)
    say("v_os_mv", card["v_os"] * 1e3)
    say("v_s_mv", card["v_s"] * 1e3)
    say("tau_stage_ns", card["tau_stage"] * 1e9)
    say("tau_integrate_ns", card["tau_integrate"] * 1e9)
    say("tau_trig_ns", card["tau_trig"] * 1e9)


def crosstalk(coupling, gain_c, gain_nc, charge_gain_c, charge_gain_nc, ratio):
    """The crosstalk term of the G error: ratio x_c - x_nc / ratio, where x is the other core's step over the pulsed one's.

    A pulsed core's step v moves its own input by -v / A, which puts coupling v / A into the
    other input through the sensor."""
    other_c = coupling * charge_gain_nc / gain_c
    other_nc = coupling * charge_gain_c / gain_nc
    return ratio * other_c - other_nc / ratio


def gain_split(card, csa, chain):
    """The model's G error at 0.62 and 0.51 in the matching bench's four terms, without mismatch."""
    sensor = sensor_capacitance(SENSOR.read_text())
    coupling = sensor_coupling(SENSOR.read_text())
    charge_gain = {side: card[f"a_csa_{side}"] / (csa[side]["cf"] * (1 + card[f"a_csa_{side}"]) + csa[side]["input_total"] - csa[side]["cf"] + sensor)
                   for side in ("c", "nc")}
    for name, (code, nominal) in SPLIT.items():
        # difference stage from core to diff, with its input error added back
        ideal = {side: card[f"a_{side}_{code}"] + chain[f"error_{side}_{code}"] / FEEDBACK for side in ("c", "nc")}
        ratio = (card["a_follower_nc"] * ideal["nc"]) / (card["a_follower_c"] * ideal["c"])
        terms = {
            "cap": (card["ct_nc"] * charge_gain["nc"]) / (card["ct_c"] * charge_gain["c"]) - 1,
            "res": ratio / nominal - 1,
            "loop": chain[f"error_c_{code}"] / (FEEDBACK * card[f"a_c_{code}"]) - chain[f"error_nc_{code}"] / (FEEDBACK * card[f"a_nc_{code}"]),
            "xtalk": crosstalk(coupling, card["a_csa_c"], card["a_csa_nc"], charge_gain["c"], charge_gain["nc"], ratio),
        }
        terms["sum"] = sum(terms.values())
        for term, value in terms.items():
            say(f"{name}_{term}_pct", value * 100, 4)


def compile_model(folder):
    output = folder / "empra.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(output)], capture_output=True, text=True, timeout=300)
    if done.returncode or not output.is_file():
        raise ModelError(f"openvaf failed on {SOURCE}: {(done.stderr or done.stdout).strip()[-400:]}")
    return output


def prepare(folder):
    """Compile the model into folder and load it into every deck run there."""
    osdi = compile_model(folder)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\nosdi {osdi.name}\n")
    return osdi


def fit(folder, header, netlist, vdd):
    """Block runs and fits at one corner: (charge amplifier fits, chain fits, model card without g)."""
    csa = fit_csa(folder, header, netlist, vdd)
    chain = fit_chain(folder, header, netlist, vdd, csa)
    chain.update(fit_paths(folder, csa, chain))
    return csa, chain, parameters(csa, chain, vdd)


def main():
    try:
        folder, netlist, header, vdd, temperature = command.environment()
    except command.CommandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        # compile the model, and load it into every deck of this folder
        prepare(folder)

        # block runs and fits
        csa, chain, card = fit(folder, header, netlist, vdd)
        report(card, csa, chain, temperature)
        gain_split(card, csa, chain)

        # the same events on the transistors and on the model
        (folder / "fixture_model.spice").write_text(model_fixture(card | {"g": 1}, vdd, temperature))
        (folder / "fixture_model_g0.spice").write_text(model_fixture(card | {"g": 0}, vdd, temperature))
        peaks = {}
        for bench, trigger in (("function", True), ("gain", False)):
            title = f"EMPRA {bench} event on the transistors"
            simulate(folder, f"{bench}_transistors", event_deck(
                EVENTS[bench], title, FIXTURE, f"{bench}_transistors.txt",
                (f".include {header}", f".include {netlist}")))
            fixture = folder / ("fixture_model.spice" if bench == "function" else "fixture_model_g0.spice")
            simulate(folder, f"{bench}_model", event_deck(EVENTS[bench], f"EMPRA {bench} event on the model", fixture, f"{bench}_model.txt"))
            peaks[bench] = {kind: event_peak(folder, f"{bench}_{kind}", vdd, trigger) for kind in ("transistors", "model")}
        for bench, label in (("function", "cpg"), ("gain", "g0")):
            say(f"{label}_peak_transistors_mv", peaks[bench]["transistors"])
            say(f"{label}_peak_model_mv", peaks[bench]["model"])
        say("g0_peak_error_pct", (peaks["gain"]["model"] / peaks["gain"]["transistors"] - 1) * 100, 4)
        say("peak_error_pct", (peaks["function"]["model"] / peaks["function"]["transistors"] - 1) * 100, 4)
    except (ModelError, SpiceOutputError, measure.MeasureError, tian.ProbeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
