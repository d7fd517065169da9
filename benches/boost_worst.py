#!/usr/bin/env python3
"""Print the kick of the two writes that lies farther from the centre of the boost window, the
release of the kick at bit 15, the order of DIN and WE, and the largest device voltages of the
column during assisted and unassisted writes."""

import os
import pathlib
import re
import sys

import numpy

WINDOW_CENTRE_V = -0.275
KICKS = ("bl_write0_min_v", "blb_write1_min_v")
NETS_FILE = "boost_nets.txt"
COLUMN_INSTANCE = "xcol"
MOS_MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
DATA_SEARCH_S = 5e-9  # DIN changes within a quarter period of its own write's WE edge
FIGURES = ("vgs", "vgd", "vbs", "vds")


def kicks(text):
    """The minimum of each driven bitline, by name; a missing or garbled one raises ValueError."""
    found = {}
    for name in KICKS:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise ValueError(f"{name} printed {len(values)} times")
        found[name] = float(values[0])
    return found


def worst(found):
    return max(found.values(), key=lambda volts: abs(volts - WINDOW_CENTRE_V))


# WAVEFORMS
def read_nets(text):
    """Columns of an ngspice wrdata file with one time scale and vector names, by net name."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("no waveforms")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in lines[0].split()]
    if names[0] != "time" or len(set(names)) != len(names):
        raise ValueError("waveform header is not one time scale and distinct nets")
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError("waveform rows are short or ragged")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)) or not numpy.all(numpy.diff(table[:, 0]) > 0):
        raise ValueError("waveform times do not increase, or a value is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, interpolated linearly."""
    above = values > level
    steps = numpy.nonzero(above[1:] != above[:-1])[0]
    found = []
    for step in steps:
        if bool(above[step + 1]) != rising:
            continue
        fraction = (level - values[step]) / (values[step + 1] - values[step])
        found.append(time[step] + fraction * (time[step + 1] - time[step]))
    return found


def writes(nets):
    """(start, end, assisted) of every write, from one rise of WE to the next."""
    time, vdd = nets["time"], float(numpy.max(nets["vdd_col"]))
    starts = crossings(time, nets["we"], vdd / 2, True)
    ends = starts[1:] + [time[-1]]
    found = []
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time < end)
        found.append((start, end, bool(numpy.max(nets["boost"][inside]) > vdd / 2)))
    return found


# RELEASE AND ORDER
def releases(nets, plate, wordline):
    """Time from the wordline below 10% of VDD to the plate's return above 10%, each assisted write."""
    time, vdd = nets["time"], float(numpy.max(nets["vdd_col"]))
    found = []
    for start, end, assisted in writes(nets):
        if not assisted:
            continue
        off = [moment for moment in crossings(time, nets[wordline], 0.1 * vdd, False) if start <= moment < end]
        kick = [moment for moment in crossings(time, nets[plate], 0.1 * vdd, False) if start <= moment < end]
        if len(off) != 1 or len(kick) != 1:
            raise ValueError(f"write at {start * 1e9:.2f} ns: {len(off)} wordline falls and {len(kick)} kicks")
        back = [moment for moment in crossings(time, nets[plate], 0.1 * vdd, True) if kick[0] < moment < end]
        if not back:
            raise ValueError(f"write at {start * 1e9:.2f} ns: the plate never returns")
        found.append(back[0] - off[0])
    if not found:
        raise ValueError("no assisted write")
    return found


def data_leads(nets, data):
    """Time from DIN crossing VDD/2 to WE crossing VDD/2, each write whose data changes."""
    time, vdd = nets["time"], float(numpy.max(nets["vdd_col"]))
    edges = crossings(time, nets[data], vdd / 2, True) + crossings(time, nets[data], vdd / 2, False)
    found = []
    for start, _, _ in writes(nets):
        near = [moment for moment in edges if abs(moment - start) < DATA_SEARCH_S]
        if len(near) > 1:
            raise ValueError(f"write at {start * 1e9:.2f} ns: DIN crosses {len(near)} times")
        found += [start - moment for moment in near]
    if not found:
        raise ValueError("no write changes DIN")
    return found


# DEVICE VOLTAGES
def column_devices(cells, deck):
    """(name, type, drain, gate, source, body) of each MOS of the column, as nets of the waveforms."""
    header = re.search(r"(?m)^\.subckt\s+column\s+(.*)$", cells)
    instance = re.search(rf"(?mi)^{COLUMN_INSTANCE}\s+(.*)\s+column\s*$", deck)
    if not header or not instance:
        raise ValueError("column subcircuit or its instance not found")
    ports, outer = header.group(1).split(), instance.group(1).split()
    if len(ports) != len(outer):
        raise ValueError("column instance and subcircuit differ in ports")
    outside = dict(zip(ports, outer))
    body = cells[header.end():cells.index(".ends", header.end())]
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] in MOS_MODELS:
            nets = [outside.get(net, f"{COLUMN_INSTANCE}.{net}").lower() for net in fields[1:5]]
            devices.append((fields[0], MOS_MODELS[fields[5]], *nets))
    if not devices:
        raise ValueError("column has no MOS devices")
    return devices


def device_voltages(nets, devices, start, end):
    """Largest |Vgs|, |Vgd|, forward body-source and Vds of each device over [start, end)."""
    inside = (nets["time"] >= start) & (nets["time"] < end)
    found = {}
    for name, kind, drain, gate, source, body in devices:
        missing = [net for net in (drain, gate, source, body) if net not in nets]
        if missing:
            raise ValueError(f"{name}: no waveform of {', '.join(missing)}")
        first, second = nets[drain][inside], nets[source][inside]
        low, high = numpy.minimum(first, second), numpy.maximum(first, second)
        # The source is the lower diffusion of an NMOS and the higher of a PMOS.
        near, far = (low, high) if kind == "n" else (high, low)
        forward = nets[body][inside] - low if kind == "n" else high - nets[body][inside]
        gate_v = nets[gate][inside]
        found[name] = {"vgs": float(numpy.max(numpy.abs(gate_v - near))),
                       "vgd": float(numpy.max(numpy.abs(gate_v - far))),
                       "vbs": float(numpy.max(forward)),
                       "vds": float(numpy.max(high - low))}
    return found


def largest(nets, devices, assisted):
    """Largest of each figure over the writes of one kind, with the device that sets it."""
    spans = [(start, end) for start, end, kind in writes(nets) if kind == assisted]
    if not spans:
        raise ValueError(f"no {'assisted' if assisted else 'unassisted'} write")
    best = {figure: (-numpy.inf, None) for figure in FIGURES}
    for start, end in spans:
        for name, values in device_voltages(nets, devices, start, end).items():
            for figure in FIGURES:
                if values[figure] > best[figure][0]:
                    best[figure] = (values[figure], name)
    return best


def main():
    # The column's own bench (the column alone, ideal controls) has no periphery or net file, so it
    # asks for the kick window only.
    window_only = "--window-only" in sys.argv[1:]
    arguments = [argument for argument in sys.argv[1:] if argument != "--window-only"]
    folder = pathlib.Path(arguments[0] if arguments else os.environ["SIGNOFF_DIR"])
    print(f"bl_min_v = {worst(kicks((folder / 'run.log').read_text())):.6g}")
    if window_only:
        return

    nets = read_nets((folder / NETS_FILE).read_text())
    print(f"boost_release_ns = {min(releases(nets, 'xcol.xcore_xwrite_plate', 'wl15')) * 1e9:.4g}")
    print(f"din_to_we_ns = {min(data_leads(nets, 'dl15')) * 1e9:.4g}")

    devices = column_devices((folder / "cells.spice").read_text(), (folder / "run.sp").read_text())
    for assisted, label in ((True, "assisted"), (False, "unassisted")):
        for figure, (volts, name) in largest(nets, devices, assisted).items():
            print(f"{label}_{figure}_max_v = {volts:.4g}")
            print(f"# {label} {figure}: {name}")


if __name__ == "__main__":
    main()
