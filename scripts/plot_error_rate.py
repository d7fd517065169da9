#!/usr/bin/env python3
"""Draw the model's write error rate against supply, with and without assist, as a small PNG."""

import argparse
import math
import pathlib
import re

LINE = re.compile(r"^curve: supply (\S+) (assisted|unassisted) (\S+) distance (\S+)\s*$")
TITLE = re.compile(r"^# (.+)$")
LIMIT = 1e-9


class CurveError(Exception):
    pass


def read_curve(path):
    """Supply, error rate and distance of each mode from the model's curve run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"no curve log {path}")
    curve = {"assisted": [], "unassisted": []}
    for line in path.read_text().splitlines():
        if not line.startswith("curve: "):
            continue
        if "no figure" in line:
            continue
        found = LINE.match(line)
        if not found:
            raise CurveError(f"garbled curve line: {line}")
        try:
            supply, rate, distance = float(found.group(1)), float(found.group(3)), float(found.group(4))
        except ValueError:
            raise CurveError(f"garbled number: {line}") from None
        curve[found.group(2)].append((supply, rate, distance))
    for mode, points in curve.items():
        if len(points) < 2:
            raise CurveError(f"fewer than two {mode} points in {path.name}")
    return {mode: sorted(points) for mode, points in curve.items()}


def plot(curve, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.5), dpi=100)
    for mode, style in (("assisted", "o-"), ("unassisted", "s--")):
        supplies = [supply for supply, rate, _ in curve[mode] if rate > 0]
        rates = [rate for _, rate, _ in curve[mode] if rate > 0]
        axes.semilogy(supplies, rates, style, label=mode)
    axes.axhline(LIMIT, color="grey", linewidth=0.8)
    axes.text(min(s for s, _, _ in curve["assisted"]), LIMIT * 3, "1e-9", color="grey", fontsize=8)
    axes.set_xlabel("cell and write path supply (V)")
    axes.set_ylabel("write bit error rate")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--title", default="write error rate from the error model")
    arguments = parser.parse_args()
    try:
        curve = read_curve(arguments.log)
    except CurveError as error:
        raise SystemExit(f"plot_error_rate: {error}")
    plot(curve, arguments.title, arguments.output)
    for mode, points in curve.items():
        print(mode, ", ".join(f"{supply:.2f} V {rate:.3g} ({distance:.2f} sigma)" for supply, rate, distance in points))


if __name__ == "__main__":
    main()
