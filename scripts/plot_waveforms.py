#!/usr/bin/env python3
"""Draw the write and read waveforms of one simulation run as a small PNG."""

import argparse
import pathlib
import re

import numpy as np

WIDTH_IN = 6.0
HEIGHT_IN = 3.5
DPI = 100
WRITE_WINDOW_NS = (27.0, 71.0)
READ_WINDOW_NS = (69.5, 76.5)
BOOST_WINDOW_V = (-0.40, -0.15)


class WaveformError(Exception):
    pass


# INPUTS
def read_vectors(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveformError(f"{path.name} holds no data")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path.name} holds a garbled number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path.name} has rows of unequal length or a header that does not match")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path.name} holds a non-finite value")
    columns = dict(zip(header, data.T))
    missing = [name for name in ["time", *names] if name not in columns]
    if missing:
        raise WaveformError(f"{path.name} lacks {', '.join(missing)}")
    if np.any(np.diff(columns["time"]) <= 0):
        raise WaveformError(f"{path.name} has time points out of order")
    return columns


def run_conditions(deck):
    """Supply and temperature of a run, from the last definitions in its deck."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise WaveformError(f"no deck {deck}")
    text = deck.read_text()
    supplies = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text)
    temperatures = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", text)
    if not supplies or not temperatures:
        raise WaveformError(f"{deck.name} sets no supply or no temperature")
    return float(supplies[-1]), float(temperatures[-1])


# MEASUREMENTS
def rising_crossing(time, values, level, after):
    """First time after `after` at which `values` rises through `level`, interpolated."""
    above = values >= level
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise WaveformError(f"no rising crossing of {level:g} after {after:g}")


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveformError(f"{moment:g} lies outside the run")
    return float(np.interp(moment, time, values))


def split_at_sense(columns, vdd):
    """Time of the first SAE rise through VDD/2 and BL - BLB there."""
    time = columns["time"]
    sense = rising_crossing(time, columns["sae"], vdd / 2, time[0])
    return sense, value_at(time, columns["bl"], sense) - value_at(time, columns["blb"], sense)


def window(columns, start_ns, stop_ns):
    keep = (columns["time"] >= start_ns * 1e-9) & (columns["time"] <= stop_ns * 1e-9)
    if keep.sum() < 2:
        raise WaveformError(f"the run holds no points from {start_ns} to {stop_ns} ns")
    return {name: values[keep] for name, values in columns.items()}


# FIGURES
def new_figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (controls, lines) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                             gridspec_kw={"height_ratios": [1, 1.6]})
    figure.suptitle(title, fontsize=9)
    for axes in (controls, lines):
        axes.tick_params(labelsize=7)
        axes.grid(linewidth=0.3, alpha=0.5)
    controls.set_ylabel("V", fontsize=7)
    lines.set_ylabel("V", fontsize=7)
    lines.set_xlabel("time (ns)", fontsize=7)
    return plt, figure, controls, lines


def finish(plt, figure, controls, lines, output, vdd):
    controls.set_ylim(-0.15 * vdd, 1.6 * vdd)
    controls.legend(fontsize=6, loc="upper left", ncol=3)
    lines.legend(fontsize=6, loc="center right", ncol=2)
    figure.tight_layout(pad=0.4, h_pad=0.2)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_write(columns, title, output, vdd):
    shown = window(columns, *WRITE_WINDOW_NS)
    nanoseconds = shown["time"] * 1e9
    plt, figure, controls, lines = new_figure(title)
    controls.plot(nanoseconds, shown["clk"], color="0.6", linewidth=0.8, label="CLK")
    controls.plot(nanoseconds, shown["wl15"], color="tab:blue", linewidth=1.0, label="WL15")
    controls.plot(nanoseconds, shown["boost"], color="tab:red", linewidth=1.0, label="BOOST")

    lines.axhspan(*BOOST_WINDOW_V, color="tab:red", alpha=0.08, linewidth=0, label="kick window")
    lines.axhline(0, color="0.3", linewidth=0.5)
    lines.plot(nanoseconds, shown["bl"], color="tab:blue", linewidth=1.0, label="BL")
    lines.plot(nanoseconds, shown["blb"], color="tab:orange", linewidth=1.0, label="BLB")
    lines.plot(nanoseconds, shown["cell_q"], color="tab:green", linewidth=1.0, linestyle="--", label="cell q")
    lines.plot(nanoseconds, shown["cell_qb"], color="tab:purple", linewidth=1.0, linestyle="--", label="cell qb")

    # Each kick is marked at the minimum of its own bitline, so both writes must be in the window.
    for name, label in (("bl", "BL"), ("blb", "BLB")):
        lowest = int(np.argmin(shown[name]))
        lines.annotate(f"{label} {shown[name][lowest]:.3f} V", (nanoseconds[lowest], shown[name][lowest]),
                       xytext=(6, -2), textcoords="offset points", fontsize=6, va="top")
    lines.set_ylim(BOOST_WINDOW_V[0] - 0.1, None)
    finish(plt, figure, controls, lines, output, vdd)


def plot_read(columns, title, output, vdd):
    shown = window(columns, *READ_WINDOW_NS)
    nanoseconds = shown["time"] * 1e9
    sense, split = split_at_sense(shown, vdd)

    plt, figure, controls, lines = new_figure(title)
    controls.plot(nanoseconds, shown["clk"], color="0.6", linewidth=0.8, label="CLK")
    controls.plot(nanoseconds, shown["wl0"], color="tab:blue", linewidth=1.0, label="WL0")
    controls.plot(nanoseconds, shown["iso"], color="tab:purple", linewidth=1.0, label="ISO")
    controls.plot(nanoseconds, shown["sae"], color="tab:red", linewidth=1.0, label="SAE")

    lines.plot(nanoseconds, shown["bl"], color="tab:blue", linewidth=1.0, label="BL")
    lines.plot(nanoseconds, shown["blb"], color="tab:orange", linewidth=1.0, label="BLB")
    lines.plot(nanoseconds, shown["sbl"], color="tab:blue", linewidth=0.8, linestyle=":", label="quad gate, BL side")
    lines.plot(nanoseconds, shown["sblb"], color="tab:orange", linewidth=0.8, linestyle=":", label="quad gate, BLB side")
    lines.plot(nanoseconds, shown["q"], color="tab:green", linewidth=1.0, linestyle="--", label="Q")
    for axes in (controls, lines):
        axes.axvline(sense * 1e9, color="tab:red", linewidth=0.6, linestyle=":")
    high = value_at(shown["time"], shown["bl"], sense)
    lines.annotate("", (sense * 1e9, high), xytext=(sense * 1e9, high - split),
                   arrowprops={"arrowstyle": "<->", "linewidth": 0.6, "shrinkA": 0, "shrinkB": 0})
    lines.text(0.02, 0.4, f"BL - BLB at SAE rise: {split * 1e3:.0f} mV", transform=lines.transAxes, fontsize=6)
    finish(plt, figure, controls, lines, output, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["write", "read"])
    parser.add_argument("run", type=pathlib.Path, help="the corner's run folder of the bench")
    parser.add_argument("output", type=pathlib.Path)
    arguments = parser.parse_args()

    bench = f"plot_{arguments.kind}"
    vdd, temperature = run_conditions(arguments.run / "run.sp")
    corner = arguments.run.name
    conditions = f"{corner}, {vdd:g} V, {temperature:g} C, bit 15 extracted ({bench})"
    if arguments.kind == "write":
        columns = read_vectors(arguments.run / f"{bench}.txt", ["clk", "wl15", "boost", "bl", "blb", "cell_q", "cell_qb"])
        plot_write(columns, f"Assisted writes of 0 and 1 into row 15, {conditions}", arguments.output, vdd)
    else:
        columns = read_vectors(arguments.run / f"{bench}.txt",
                               ["clk", "wl0", "iso", "sae", "bl", "blb", "sbl", "sblb", "q"])
        plot_read(columns, f"Read of row 0, {conditions}", arguments.output, vdd)


if __name__ == "__main__":
    main()
