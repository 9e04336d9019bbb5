# Plots for the README and the datasheet

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .spiceout import read_table  # noqa: E402


def event(folder, output):
    """Shaped pulse and trigger of one CPG event."""
    table = read_table(Path(folder) / "function.txt", ["time", "v(shape)", "v(trig)"], min_rows=20)
    time = table["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), height_ratios=[3, 1])
    upper.plot(time, table["v(shape)"], color="tab:blue")
    upper.set_ylabel("shape (V)")
    upper.grid(alpha=0.3)
    lower.plot(time, table["v(trig)"], color="tab:red")
    lower.set_ylabel("trig (V)")
    lower.set_xlabel("time (us)")
    lower.grid(alpha=0.3)
    upper.set_title("CPG event, 27 fC collected, G = 1")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def pulses(folder, output):
    """Shaped pulses from 5 to 100 fC at G = 0."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for index, charge in enumerate((5, 10, 20, 40, 60, 80, 100)):
        table = read_table(Path(folder) / f"linearity{index}.txt", ["time", "v(shape)"], min_rows=20)
        axes.plot(table["time"] * 1e6, table["v(shape)"], label=f"{charge} fC")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("shape (V)")
    axes.set_title("Shaped pulses at G = 0")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def spectrum(folder, output):
    """Output noise density at G = 0 and G = 1."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for setting, label in (("g0", "G = 0"), ("g1", "G = 1")):
        table = read_table(Path(folder) / f"noise_{setting}.txt", ["frequency", "onoise_spectrum"], min_rows=20)
        axes.loglog(table["frequency"], table["onoise_spectrum"] * 1e9, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("shape noise (nV/rtHz)")
    axes.set_title("Output noise density")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def model(folder, output):
    """Shaped CPG pulse at 27 fC from the model and from the transistors."""
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for kind, style in (("transistors", {"color": "tab:blue"}), ("model", {"color": "tab:orange", "linestyle": "--"})):
        table = read_table(Path(folder) / f"function_{kind}.txt", ["time", "v(shape)"], min_rows=20)
        axes.plot(table["time"] * 1e6, table["v(shape)"], label=kind, **style)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("shape (V)")
    axes.set_title("CPG event, 27 fC collected, G = 1: model and transistors")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def residual(folder, output):
    """Shaped residual of 27 fC on both grids at G = 1, and the trigger on 8 fC, from the model and the transistors."""
    from . import events

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5))
    for kind, style in (("transistors", {"color": "tab:blue"}), ("model", {"color": "tab:orange", "linestyle": "--"})):
        run = Path(folder) / kind
        time, both, _ = events.trace(run, "both_g1", "quiet_g1")
        single = events.pulse_peak(*events.trace(run, "single_g1", "quiet_g1")[:2])
        upper.plot(time * 1e6, both / single * 100, label=kind, **style)
        time, shape, trig = events.trace(run, "g0_8fc", "quiet_g0")
        lower.plot(time * 1e6, shape * 1e3, label=f"shape, {kind}", **style)
        high = float(np.median(trig[trig > trig.max() / 2]))
        lower.plot(time * 1e6, trig / high * 70, label=f"trig, {kind}", alpha=0.6, **style)
    upper.set_ylabel("residual (% of single grid)")
    upper.set_title("27 fC on both grids, G = 1")
    upper.legend()
    lower.set_xlim(0.5, 4)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("mV above baseline")
    lower.set_title("8 fC at G = 0, threshold 35 mV (trig scaled)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


PLOTS = {plot.__name__: plot for plot in (event, pulses, spectrum, model, residual)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a bench's traces.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder", help="the bench's run folder")
    parser.add_argument("output", help="the PNG to write")
    arguments = parser.parse_args(argv)
    PLOTS[arguments.plot](arguments.folder, arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
