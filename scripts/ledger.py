#!/usr/bin/env python3
"""Energy ledger of one ledger run: each block's supply per write and per read, and the nets beneath it."""

import argparse
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from plot_waveforms import WaveformError, read_vectors, run_conditions  # noqa: E402

FIRST_EDGE = 10e-9
PERIOD = 10e-9
ASSISTED = range(2, 12)  # accesses 0 and 1 leave reset
UNASSISTED = range(12, 22)
BITS = range(16)


def column(names):
    return [f"xmem.{name}" for name in names]


# NETS
# name, block, capacitance probe, waveforms whose rises charge it, copies of each waveform.
# Nets inside the column are probed and watched in bit 15, the drawn one, and stand for sixteen.
NETS = [
    ("PRE_B", "sequencer", "pre_b", column(["pre_b"]), 1),
    ("WE", "sequencer", "we", column(["we"]), 1),
    ("BOOST", "sequencer", "boost", column(["boost"]), 1),
    ("WLEN", "sequencer", "wlen", column(["xper.wlen"]), 1),
    ("RDEN", "sequencer", "rden", column(["xper.rden"]), 1),
    ("AL[3:0]", "sequencer", "al", column([f"xper.al{bit}" for bit in range(4)]), 1),
    ("DL[15:0]", "sequencer", "dl", column([f"dl{bit}" for bit in BITS]), 1),
    ("access clock gate", "sequencer", "gclk_a", column(["xper.xseq.gclk_a"]), 1),
    ("write clock gate", "sequencer", "gclk_w", column(["xper.xseq.gclk_w"]), 1),
    ("WL[15:0]", "decoder and read timer", "wl", column([f"wl{row}" for row in BITS]), 1),
    ("replica wordline", "decoder and read timer", "rwl", column(["xper.rwl"]), 1),
    ("replica trip", "decoder and read timer", "trip", column(["xper.xtimer.trip"]), 1),
    ("ISO", "decoder and read timer", "iso", column(["iso"]), 1),
    ("SAE", "decoder and read timer", "sae", column(["sae"]), 1),
    ("replica bitline", "decoder and read timer", "rbl", column(["xper.rbl"]), 1),
    ("WLEN inverted", "decoder and read timer", "wlen_b", column(["xper.xdec.wlen_b"]), 1),
    ("BL and BLB", "columns", "bitline", column([f"bl{bit}" for bit in BITS] + [f"blb{bit}" for bit in BITS]), 1),
    ("sense quad gates", "columns", "quad_gate",
     column(["xcol15.xcore_xsense_sbl", "xcol15.xcore_xsense_sblb"]), 16),
    ("sense drains", "columns", "set_drain",
     column(["xcol15.xcore_xsense_set_drain", "xcol15.xcore_xsense_reset_drain"]), 16),
    ("sense latch outputs", "columns", "set_b", column(["xcol15.xcore_xsense_set_b", "xcol15.xcore_xsense_reset_b"]), 16),
    ("sense tail", "columns", "tail", column(["xcol15.xcore_xsense_tail"]), 16),
    ("kick plate", "columns", "plate", column(["xcol15.xcore_xwrite_plate"]), 16),
    ("Q", "columns", "q", [f"q{bit}" for bit in BITS], 1),
]
BLOCKS = {"sequencer": "vseq", "decoder and read timer": "vdec", "columns": "vcol"}


# INPUTS
def plain_name(name):
    name = name.lower()
    current = re.fullmatch(r"i\((.+)\)", name)
    if current:
        return f"{current.group(1)}#branch"
    voltage = re.fullmatch(r"v\((.+)\)", name)
    return voltage.group(1) if voltage else name


def read_waveforms(path):
    """Waveforms of a wrdata file, under plain names (a node's name, or SOURCE#branch for a current)."""
    path = pathlib.Path(path)
    columns = read_vectors(path, [])
    # wrdata's "all" repeats the time scale as a vector of its own; any other repeat is an error.
    header = [plain_name(name) for name in path.read_text().splitlines()[0].split() if name.lower() != "time"]
    if len(set(header)) != len(header):
        raise WaveformError(f"{path.name} names a waveform twice")
    return {plain_name(name): values for name, values in columns.items()}


def read_capacitances(log):
    """cap_NAME_ff figures that the ledger deck prints, in fF."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise WaveformError(f"no run log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*cap_(\w+)_ff\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise WaveformError(f"garbled capacitance line: {line.strip()}") from None
            if not np.isfinite(value) or value <= 0:
                raise WaveformError(f"capacitance of {match.group(1)} is {value}")
            found[match.group(1)] = value
    return found


# MEASUREMENTS
def access_masks(time):
    """Masks over the intervals between time points: assisted writes, reads, unassisted writes."""
    middle = (time[1:] + time[:-1]) / 2
    index = np.floor((middle - FIRST_EDGE) / PERIOD).astype(int)
    write = index % 2 == 0
    assisted = (index >= ASSISTED.start) & (index < ASSISTED.stop)
    unassisted = (index >= UNASSISTED.start) & (index < UNASSISTED.stop)
    return {"write": assisted & write, "read": assisted & ~write, "unassisted write": unassisted & write}


def access_counts():
    return {"write": len(ASSISTED) // 2, "read": len(ASSISTED) // 2, "unassisted write": len(UNASSISTED) // 2}


def rises(values, mask):
    """Sum of every upward step of a waveform above ground inside the mask, in volts.

    A bitline that the kick took below ground comes back to ground by coupling when the plate is
    released, and that charge is the plate's, so only the part above ground is counted."""
    steps = np.diff(np.maximum(values, 0.0))
    return float(np.sum(np.where(mask & (steps > 0), steps, 0.0)))


def supply_energy(time, current, vdd, mask):
    """Energy that a supply source delivers inside the mask, in J (ngspice's source current is negative)."""
    middle = -(current[1:] + current[:-1]) / 2
    return float(np.sum(middle * np.diff(time) * mask)) * vdd


def need(waveforms, name):
    if name not in waveforms:
        raise WaveformError(f"the waveforms lack {name}")
    return waveforms[name]


def ledger(waveforms, capacitances, vdd):
    """Rows of (block, item, capacitance in fF or None, {access: swing in V}, {access: energy in fJ})."""
    time = need(waveforms, "time")
    masks, counts = access_masks(time), access_counts()
    rows = []
    for block, source in BLOCKS.items():
        current = need(waveforms, f"{source}#branch")
        total = {kind: 1e15 * supply_energy(time, current, vdd, mask) / counts[kind] for kind, mask in masks.items()}
        rows.append((block, "block supply", None, None, total))
        listed = {kind: 0.0 for kind in masks}
        for name, owner, probe, members, copies in NETS:
            if owner != block:
                continue
            if probe not in capacitances:
                raise WaveformError(f"no capacitance for {probe}")
            swing = {kind: copies * sum(rises(need(waveforms, member), mask) for member in members) / counts[kind]
                     for kind, mask in masks.items()}
            energy = {kind: capacitances[probe] * swing[kind] * vdd for kind in masks}
            for kind in masks:
                listed[kind] += energy[kind]
            rows.append((block, name, capacitances[probe], swing, energy))
        rows.append((block, "left over", None, None, {kind: total[kind] - listed[kind] for kind in masks}))
    return rows


# REPORT
def table(rows, vdd):
    kinds = ["write", "read", "unassisted write"]
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Block and net", "     - C (fF)", "     - Rise a write (V)", "     - Rise a read (V)",
             "     - Write (fJ)", "     - Read (fJ)", "     - Unassisted write (fJ)"]
    totals = {kind: 0.0 for kind in kinds}
    for block, item, capacitance, swing, energy in rows:
        label = f"**{block}**" if item == "block supply" else item
        if item == "block supply":
            for kind in kinds:
                totals[kind] += energy[kind]
        cells = [label, "" if capacitance is None else f"{capacitance:.1f}",
                 "" if swing is None else f"{swing['write']:.2f}", "" if swing is None else f"{swing['read']:.2f}"]
        cells += [f"{energy[kind]:.0f}" for kind in kinds]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    lines.append("   * - **macro**")
    lines += ["     - ", "     - ", "     - "] + [f"     - {totals[kind]:.0f}" for kind in kinds]
    average = (totals["write"] + totals["read"]) / 2
    lines += ["", f"Mean of a write and a read: {average:.0f} fJ, which is {1e3 * average * 1e-15 / PERIOD / vdd:.3f} mA "
              f"at {vdd:g} V and {1e-6 / PERIOD:.0f} MHz."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="the ledger run's folder")
    run = parser.parse_args().run
    try:
        vdd, _ = run_conditions(run / "run.sp")
        capacitances = read_capacitances(run / "run.log")
        rows = ledger(read_waveforms(run / "ledger.txt"), capacitances, vdd)
        bitlines = [capacitances.get(probe) for probe in ("bitline", "bitline_b")]
        if None in bitlines:
            raise WaveformError("no capacitance for BL or BLB of bit 15")
    except WaveformError as error:
        sys.exit(f"ledger: {error}")
    print(table(rows, vdd))
    print(f"\nBit 15 at the operating point: BL {bitlines[0]:.2f} fF, BLB {bitlines[1]:.2f} fF, "
          f"{abs(bitlines[0] - bitlines[1]):.2f} fF apart.")


if __name__ == "__main__":
    main()
