# Bench figures from the traces that the decks write

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import ELECTRON
from .spiceout import read_table, read_values

# event timing shared by every deck
EVENT = 1.0e-6
CHARGE_WIDTH = 100e-9
QUIET = (0.2e-6, 0.9e-6)
RESIDUAL_WINDOW = 10e-6
NOMINAL_G = {"g062": 0.62, "g051": 0.51}
FINE_CODES = (0, 1, 5, 10, 15)
# G's step for each count of gf: the ladder's least bit, 1/152 of a unit's
# conductance, over the leg's 55/168
FINE_STEP = 168 / (55 * 152)
SLEW_WINDOW = (5e-6, 35e-6)
RECOVERY_BAND = 5e-3
LOG = "run.log"


def say(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def fail(name, why):
    print(f"note: {name} has no value: {why}")
    print(f"{name} = failed")


def shaped(folder, name, vectors=("v(shape)",)):
    table = read_table(folder / f"{name}.txt", ["time", *vectors], min_rows=20)
    return table["time"], *(table[vector] for vector in vectors)


def excursion(time, shape, stop=math.inf):
    """Signed extreme of the shaped output from its baseline, after the event."""
    level = measure.baseline(time, shape, *QUIET)
    inside = (time >= EVENT) & (time <= stop)
    return measure.signed_extreme(shape[inside] - level)


def height(time, shape):
    """Peak of a positive shaped pulse above its baseline, and the time from the charge's centroid."""
    level = measure.baseline(time, shape, *QUIET)
    when, top = measure.peak(time, shape, EVENT)
    return top - level, when - (EVENT + CHARGE_WIDTH / 2)


def gain(folder):
    values = read_values(folder / LOG, ["charge"])
    time, shape = shaped(folder, "gain")
    peak, peaking = height(time, shape)
    say("gain_mv_per_fc", peak * 1e3 / (values["charge"] * 1e15))
    say("peaking_us", peaking * 1e6)


def function(folder):
    time, shape, trig = shaped(folder, "function", ("v(shape)", "v(trig)"))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise SystemExit("function: SIGNOFF_VDD is not set, so the trigger's logic level is unknown")
    fired = measure.crossing(time, trig, supply / 2, rising=True, start=EVENT)
    if fired is None:
        return fail("peak_mv", "the trigger did not fire")
    level = measure.baseline(time, shape, *QUIET)
    _, top = measure.peak(time, shape, fired)
    say("peak_mv", (top - level) * 1e3)


CORE = ("v(xchannel.xcsa.vo_c)", "v(xchannel.xcsa.vo_nc)")
DIFFERENCE = ("v(xchannel.diff)", "v(xchannel.xdiff.inp)", "v(xchannel.xdiff.inn)")
# Share of diff fed back to inn. It is the same at every G, because each nc arm
# goes to either in_nc or the reference.
FEEDBACK = 0.5


def steps(time, traces, when):
    """Each trace's level at a time, less its baseline."""
    return [float(np.interp(when, time, trace)) - measure.baseline(time, trace, *QUIET) for trace in traces]


def split(collecting, other, nominal):
    """Terms of the relative-gain error in %, from steps at one time in the two test-pulse runs.

    Each run gives (vo_c, vo_nc, diff, e), with e = inp - inn and F = FEEDBACK. The difference
    stage makes diff = a_c vo_c - a_nc vo_nc - e/F, so diff* = diff + e/F is what an amplifier
    of infinite gain would give, and the two runs solve a_c and a_nc from it. With g = a_nc/a_c,
    r = vo_nc/vo_c of each chain's own pulse, and x_c, x_nc the other chain's step over the
    pulsed chain's,
        G = -diff_nc/diff_c = g r (1 - x_nc/g) / (1 - g x_c) * (1 - e_nc/(F diff*_nc)) / (1 - e_c/(F diff*_c))
    and to first order G/nominal - 1 is the sum of
        cap    r - 1
        res    g/nominal - 1
        loop   e_c/(F diff_c) - e_nc/(F diff_nc)
        xtalk  g x_c - x_nc/g

    The chains are read at the core outputs. A follower's output carries the arms' load, so a
    pulse on one chain moves the other follower through inn, and the nc follower's gain follows
    the arms that G gives it. Both count with the difference stage, as the followers' output
    resistance in series with the arms. The charge amplifiers' own loop gain stays in cap,
    because one step fixes only the product of Cf and their gain. e holds the amplifier's
    common-mode error too, since the collecting pulse moves both of its inputs.
    """
    (core_c, cross_c, diff_c, error_c), (cross_nc, core_nc, diff_nc, error_nc) = collecting, other
    if min(core_c, core_nc, diff_c, -diff_nc) <= 0:
        raise measure.MeasureError("the test pulses do not give positive core steps, a positive collecting and a negative non-collecting diff step")
    ideal_c, ideal_nc = diff_c + error_c / FEEDBACK, diff_nc + error_nc / FEEDBACK
    gain_c, gain_nc = np.linalg.solve([[core_c, -cross_c], [cross_nc, -core_nc]], [ideal_c, ideal_nc])
    ratio = gain_nc / gain_c
    if not (np.isfinite(ratio) and ratio > 0):
        raise measure.MeasureError(f"the difference stage's gains {gain_c:.4g} and {gain_nc:.4g} do not have one sign")
    terms = {
        "cap": core_nc / core_c - 1,
        "res": ratio / nominal - 1,
        "loop": error_c / (FEEDBACK * diff_c) - error_nc / (FEEDBACK * diff_nc),
        "xtalk": ratio * cross_c / core_c - cross_nc / core_nc / ratio,
    }
    terms["sum"] = sum(terms.values())
    return {name: value * 100 for name, value in terms.items()}


def settled(folder, name, twin, vectors=("v(shape)",)):
    """A pulse run's traces, with the shaped output of its quiet twin subtracted."""
    time, shape, *rest = shaped(folder, name, vectors)
    quiet_time, quiet = shaped(folder, f"quiet_{twin}")
    if quiet_time[-1] < time[-1] * (1 - 1e-6):
        raise measure.MeasureError(f"the quiet run of {name} ends at {quiet_time[-1]:g} s, before the pulse run")
    return time, shape - np.interp(time, quiet_time, quiet), *rest


def matching(folder):
    time, both = settled(folder, "both", "g1")
    single = excursion(*settled(folder, "single", "g1"))
    if single <= 0:
        raise SystemExit("matching: the single-grid pulse is not positive")
    say("residual_pct", excursion(time, both, EVENT + RESIDUAL_WINDOW) / single * 100)
    for setting, nominal in NOMINAL_G.items():
        time_c, shape_c, *traces_c = settled(folder, f"{setting}_c", f"{setting}_c", ("v(shape)", *CORE, *DIFFERENCE))
        time_nc, shape_nc, *traces_nc = settled(folder, f"{setting}_nc", f"{setting}_nc", ("v(shape)", *CORE, *DIFFERENCE))
        collecting = excursion(time_c, shape_c)
        other = excursion(time_nc, shape_nc)
        names = [f"{setting}_{term}_pct" for term in ("cap", "res", "loop", "xtalk", "sum")]
        if collecting <= 0 or other >= 0:
            for name in [f"{setting}_error_pct", *names]:
                fail(name, "the test pulses do not give a positive collecting and a negative non-collecting pulse")
            continue
        say(f"{setting}_error_pct", (-other / collecting / nominal - 1) * 100)

        # read both runs at the collecting pulse's shaped peak, so that the reset's droop enters both chains alike
        try:
            when, _ = measure.peak(time_c, shape_c, EVENT)
            runs = [steps(run_time, (core_c, core_nc, diff, inp - inn), when)
                    for run_time, (core_c, core_nc, diff, inp, inn) in ((time_c, traces_c), (time_nc, traces_nc))]
            terms = split(*runs, nominal)
        except measure.MeasureError as error:
            for name in names:
                fail(name, str(error))
            continue
        for term, value in terms.items():
            say(f"{setting}_{term}_pct", value, 4)


def fine(folder):
    for code in FINE_CODES:
        collecting = excursion(*settled(folder, f"f{code}_c", f"f{code}_c"))
        other = excursion(*settled(folder, f"f{code}_nc", f"f{code}_nc"))
        say(f"collecting_f{code}_mv", collecting * 1e3)
        if collecting <= 0 or other >= 0:
            for name in (f"g_f{code}", f"g_f{code}_error_pct"):
                fail(name, "the test pulses do not give a positive collecting and a negative non-collecting pulse")
            continue
        say(f"g_f{code}", -other / collecting)
        say(f"g_f{code}_error_pct", (-other / collecting / (1 - FINE_STEP * code) - 1) * 100, 4)


def noise(folder):
    values = read_values(folder / LOG, ["charge"])
    electrons = values["charge"] / ELECTRON
    for setting in ("g0", "g1"):
        peak, _ = height(*shaped(folder, f"pulse_{setting}"))
        spectrum = read_table(folder / f"noise_{setting}.txt", ["frequency", "onoise_spectrum"], min_rows=20)
        say(f"enc_{setting}_e", measure.enc(spectrum["frequency"], spectrum["onoise_spectrum"], peak / electrons), 4)


def linearity(folder):
    charges = read_values(folder / LOG, [f"charge{index}" for index in range(7)])
    points = [(charge, height(*shaped(folder, f"linearity{index}"))[0]) for index, charge in enumerate(charges.values())]
    say("inl_pct_fs", measure.inl(*zip(*points)), 4)


def trigger(folder):
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(supply):
        raise SystemExit("trigger: SIGNOFF_VDD is not set, so the trigger's logic level is unknown")
    values = read_values(folder / LOG, ["baseline", "threshold"])
    ramp = read_table(folder / "ramp.txt", ["time", "v(vth)", "v(trig)"], min_rows=20)
    flip = measure.crossing(ramp["time"], ramp["v(trig)"], supply / 2, rising=True)
    if flip is None:
        raise SystemExit("trigger: the comparator never fired while vth crossed the baseline")
    vth_at_flip = float(np.interp(flip, ramp["time"], ramp["v(vth)"]))
    trip = values["threshold"] + values["baseline"] - vth_at_flip
    say("offset_mv", (values["baseline"] - vth_at_flip) * 1e3, 4)
    for name, charge, should_fire in (("fire_margin_mv", 8, True), ("quiet_margin_mv", 2, False)):
        time, shape, trig = shaped(folder, f"event{charge}", ("v(shape)", "v(trig)"))
        fired = measure.crossing(time, trig, supply / 2, rising=True, start=EVENT) is not None
        _, top = measure.peak(time, shape, EVENT)
        if fired != should_fire:
            fail(name, f"the trigger {'stayed quiet' if should_fire else 'fired'} on {charge} fC")
            continue
        say(name, ((top - trip) if should_fire else (trip - top)) * 1e3, 4)


def decay(folder):
    times = []
    for chain in ("c", "nc"):
        table = read_table(folder / f"decay_{chain}.txt", ["time", f"v(xchannel.out_{chain})"], min_rows=20)
        times.append(measure.decay_time(table["time"], table[f"v(xchannel.out_{chain})"], EVENT))
    say("decay_us", min(times) * 1e6, 4)

    # reset current from the slope after a large step, with Cf from the step itself
    charge = read_values(folder / LOG, ["charge"])["charge"]
    table = read_table(folder / "slew.txt", ["time", "v(xchannel.xcsa.vo_c)"], min_rows=20)
    time, core = table["time"], table["v(xchannel.xcsa.vo_c)"]
    step = np.max(core[time > EVENT]) - measure.baseline(time, core, *QUIET)
    inside = (time > EVENT + SLEW_WINDOW[0]) & (time < EVENT + SLEW_WINDOW[1])
    if step <= 0 or np.count_nonzero(inside) < 3:
        raise measure.MeasureError("the large step on the core output is missing or too short to fit")
    slope = np.polyfit(time[inside], core[inside], 1)[0]
    say("feedback_ff", charge / step * 1e15, 4)
    say("i0_pa", -slope * charge / step * 1e12, 4)


def overload(folder):
    table = read_table(folder / "overload.txt", ["time", "v(xchannel.xcsa.vo_c)", "v(shape)"], min_rows=20)
    for name, vector in (("core", "v(xchannel.xcsa.vo_c)"), ("shape", "v(shape)")):
        level = measure.baseline(table["time"], table[vector], *QUIET)
        back = measure.settle_time(table["time"], table[vector], level, RECOVERY_BAND, EVENT)
        say(f"{name}_recovery_ms", (back - EVENT) * 1e3, 4)


def powerup(folder):
    table = read_table(folder / "powerup.txt", ["time", "v(xchannel.xcsa.vo_c)", "v(in_c)", "v(shape)"], min_rows=20)
    time = table["time"]
    for name, vector in (("core", "v(xchannel.xcsa.vo_c)"), ("input", "v(in_c)"), ("shape", "v(shape)")):
        settled = measure.baseline(time, table[vector], time[-1] * 0.9, time[-1])
        say(f"{name}_settled_v", settled, 4)
        say(f"{name}_wake_ms", measure.settle_time(time, table[vector], settled, RECOVERY_BAND) * 1e3, 4)


BENCHES = {bench.__name__: bench for bench in (gain, function, matching, fine, noise, linearity, trigger, decay, overload, powerup)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from the traces in its run folder.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    print(f"reading the {arguments.bench} traces in {arguments.dir}")
    try:
        BENCHES[arguments.bench](Path(arguments.dir))
    except (measure.MeasureError, ValueError) as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
