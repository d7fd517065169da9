"""Decks of the model: the access timing of the corner, the threshold sigmas, and the write margin circuit."""

import dataclasses
import re

import numpy as np

CELL_DEVICES = ("xpg1", "xpd1", "xpu1", "xpg2", "xpd2", "xpu2")  # q side (written low), then qb side
UNSELECTED_CELLS = 15
TIMING_NETS = ("wl15", "pre_b", "we", "boost", "dl15")
WRITE_EDGE_PARAM = "edge1"       # the write of 0 into row 15, bit 15, in benches/stimulus/model.sp
LEAD_NS = 1.0                    # precharge before the write's clock edge
ACCESS_NS = 20.0                 # one period at 50 MHz; the cell is judged at the next rising edge
PWL_TOLERANCE = 0.01            # fraction of VDD; margins within 1 mV of a 0.3% copy
MAX_STEP_S = 500e-12            # with trtol=1, margins within 1.3 mV of a 20 ps step, at 40% of its time
SIGMA_SAMPLES = 400
SIGMA_CURRENT_A_PER_SQUARE = 100e-9


@dataclasses.dataclass
class Device:
    name: str
    kind: str      # sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8
    width: float
    length: float

    @property
    def delvto(self):
        return f"@m.xcell0.{self.name}.m{self.kind}[delvto]"


def subckt_lines(netlist_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends", netlist_text)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0).splitlines()


def cell_devices(netlist_text):
    """The six devices of the bitcell with their kit model, W and L, read from the netlist."""
    found = {}
    for line in subckt_lines(netlist_text, "bitcell"):
        words = line.split()
        if words and words[0].lower() in CELL_DEVICES:
            sizes = dict(re.findall(r"(?i)\b([wl])\s*=\s*([\d.eE+-]+)", line))
            kind = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found[words[0].lower()] = Device(words[0].lower(), kind, float(sizes["w"]), float(sizes["l"]))
    if set(found) != set(CELL_DEVICES):
        raise ValueError(f"bitcell devices found: {sorted(found)}")
    return [found[name] for name in CELL_DEVICES]


def kit_cells(deck_text, netlist_text, library):
    """The kit's standard cells that a deck instantiates and the netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    wanted = set(re.findall(r"(?m)\b(sky130_fd_sc_hd__\w+)\s*$", deck_text)) - defined
    found = []
    for name in sorted(wanted):
        found += subckt_lines(library.read_text(), name)
    return "\n".join(found)


def without_includes(text):
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


# ACCESS TIMING
def timing_deck(header, netlist, root, library, out):
    """Sequencer, row decoder, read timer and bit 15 with fifteen columns of loads, one write of 0."""
    periphery = without_includes((root / "cells/periphery.sp").read_text())
    harness = without_includes((root / "benches/column_harness.sp").read_text())
    harness = kit_cells(harness, netlist.read_text(), library) + "\n" + harness
    nets = " ".join(f"v({net})" for net in TIMING_NETS)
    return f"""finassist model: access timing of the corner
.include {header}
.include {netlist}
.include {root}/cells/column_wires.sp
{periphery}
.include {root}/benches/stimulus/model.sp
{harness}
.tran 20p {{stop_time}} 0 50p
.control
set wr_singlescale
set wr_vecnames
save {" ".join(TIMING_NETS)}
run
wrdata {out} {nets}
.endc
.end
"""


def write_edge(stimulus):
    """The clock edge of the write of 0, from the stimulus file."""
    found = re.findall(rf"(?m)^\.param\s+{WRITE_EDGE_PARAM}\s*=\s*([\d.]+)n\s*$", stimulus.read_text())
    if len(found) != 1:
        raise ValueError(f"{stimulus}: no single {WRITE_EDGE_PARAM}")
    return float(found[0]) * 1e-9


def read_timing(path, edge_s, vdd):
    """Each control net over the write access, as (time from the window's start, fraction of VDD)."""
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(TIMING_NETS) + 1:
        raise ValueError(f"{path}: expected time and {len(TIMING_NETS)} nets")
    time = table[:, 0]
    start, stop = edge_s - LEAD_NS * 1e-9, edge_s + ACCESS_NS * 1e-9
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"{path}: the run does not cover the write access")
    inside = (time >= start) & (time <= stop)
    return {net: (time[inside] - start, table[inside, column + 1] / vdd) for column, net in enumerate(TIMING_NETS)}


def simplify(times, values, tolerance):
    """Corners of a polyline that stays within the tolerance of every original point."""
    kept, start = [0], 0
    while start < len(times) - 1:
        end = start + 1
        while end + 1 < len(times):
            span = slice(start, end + 2)
            line = np.interp(times[span], [times[start], times[end + 1]], [values[start], values[end + 1]])
            if np.max(np.abs(line - values[span])) > tolerance:
                break
            end += 1
        kept.append(end)
        start = end
    return times[kept], values[kept]


def pwl(times, fractions, scale, tolerance=None):
    """A PWL source text whose levels follow the parameter expression scale (for example vc).

    Every corner of a PWL source is a breakpoint of the transient, so the recorded waveform is
    reduced to the corners that keep it within the tolerance.
    """
    points, last = [], None
    tolerance = PWL_TOLERANCE if tolerance is None else tolerance
    for moment, fraction in zip(*simplify(times, fractions, tolerance)):
        stamp = round(moment * 1e12)
        if stamp == last:
            continue
        points.append(f"{stamp}p {{{fraction:.5f}*{scale}}}")
        last = stamp
    return "pwl(" + " ".join(points) + ")"


# THRESHOLD SIGMA
def sigma_deck(header, devices, out):
    """Diode-connected copies of each distinct cell device at a constant current, kit mismatch on."""
    lines = ["finassist model: threshold sigma of the cell devices", f".include {header}",
             "* Mismatch on after the header, so each copy draws its own threshold with the fixed seed",
             ".param MC_MM_SWITCH=1"]
    for device in unique_sizes(devices):
        label = size_label(device)
        current = SIGMA_CURRENT_A_PER_SQUARE * device.width / device.length
        for index in range(SIGMA_SAMPLES):
            node = f"{label}_{index}"
            if "nfet" in device.kind:
                lines += [f"X{node} {node} {node} 0 0 {device.kind} w={device.width} l={device.length}",
                          f"I{node} 0 {node} dc {current:.4g}"]
            else:
                lines += [f"X{node} {node} {node} top top {device.kind} w={device.width} l={device.length}",
                          f"I{node} {node} 0 dc {current:.4g}"]
    lines += ["Vtop top 0 {vdd}", ".control", "op", "set wr_vecnames",
              "wrdata " + str(out) + " " + " ".join(f"v({size_label(device)}_{index})"
                                                   for device in unique_sizes(devices) for index in range(SIGMA_SAMPLES)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unique_sizes(devices):
    seen = {}
    for device in devices:
        seen.setdefault(size_label(device), device)
    return list(seen.values())


def size_label(device):
    kind = "n" if "nfet" in device.kind else "p"
    return f"{kind}{round(device.width * 1000)}x{round(device.length * 1000)}"


def read_sigmas(path, devices):
    """The standard deviation of the gate voltage at constant current, for each device."""
    with open(path) as handle:
        names = handle.readline().split()
        values = np.array(handle.readline().split(), dtype=float)
    if len(names) != len(values) or len(values) == 0:
        raise ValueError(f"{path}: garbled operating point")
    by_name = dict(zip(names, values))
    sigmas = []
    for device in devices:
        label = size_label(device)
        gates = np.array([by_name[f"v({label}_{index})"] for index in range(SIGMA_SAMPLES)])
        sigmas.append(float(np.std(gates, ddof=1)))
    return np.array(sigmas)


# WRITE MARGIN
def margin_deck(header, netlist, root, timing, vdd):
    """One cell written to 0 through the write driver, fifteen unselected cells holding 1 on BL."""
    sources = {"wl15": "Vwl wl", "pre_b": "Vpre pre_b", "we": "Vwe we", "boost": "Vboost boost", "dl15": "Vdin din"}
    scales = {"boost": "vc*assist"}
    lines = ["finassist model: write margin of one cell", f".include {header}", f".include {netlist}",
             f".include {root}/cells/column_wires.sp",
             f".param vc={vdd} assist=1",
             "* A tight truncation error rather than a short maximum step keeps the margin to 1 mV",
             ".option trtol=1",
             "Vc vc 0 {vc}", "Vss vss 0 0",
             "* Ground of the write driver alone, raised until the write fails",
             "Vg vg 0 0"]
    for net, source in sources.items():
        times, fractions = timing[net]
        lines.append(f"{source} 0 {pwl(times, fractions, scales.get(net, 'vc'))}")
    lines.append("Xcell0 bl blb wl vc vss bitcell")
    lines += [f"Xcell{row} bl blb vss vc vss bitcell" for row in range(1, UNSELECTED_CELLS + 1)]
    lines += ["Xpre bl blb pre_b vc precharge",
              "Xdriver bl blb din we boost vc vg write_driver",
              "Xsense bl blb vss q vc vss sense_amp",
              "Xwires bl blb " + " vss" * 16 + " pre_b we boost vss din q vc vss column_wires"]
    # The written cell starts at 1, and every unselected cell holds 1 on BL, the side the kick attacks.
    lines += [f".ic v(xcell{row}.q)={{vc}} v(xcell{row}.qb)=0" for row in range(UNSELECTED_CELLS + 1)]
    lines.append(".end")
    return "\n".join(lines) + "\n"
