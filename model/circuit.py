"""Decks of the model: the access timing of the corner, the threshold sigmas, and the write margin circuit."""

import dataclasses
import pathlib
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
SIGMA_COPIES = 500               # copies of each size in one deck, about 1.2 GB and 4 s
SIGMA_SEEDS = tuple(range(101, 109))  # eight decks, 4000 copies of each size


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


def pwl(times, fractions, scale, tolerance=None, flip=False):
    """A PWL source text whose levels follow the parameter expression scale (for example vc), and
    with flip, levels that become 1 - fraction when the deck's parameter flip is 1.

    Every corner of a PWL source is a breakpoint of the transient, so the recorded waveform is
    reduced to the corners that keep it within the tolerance.
    """
    points, last = [], None
    tolerance = PWL_TOLERANCE if tolerance is None else tolerance
    for moment, fraction in zip(*simplify(times, fractions, tolerance)):
        stamp = round(moment * 1e12)
        if stamp == last:
            continue
        level = f"({fraction:.5f}*(1-2*flip)+flip)" if flip else f"{fraction:.5f}"
        points.append(f"{stamp}p {{{level}*{scale}}}")
        last = stamp
    return "pwl(" + " ".join(points) + ")"


# THRESHOLD SIGMA
def own_seed(header_text, seed):
    """The header with its mismatch seed replaced by the model's own.

    ngspice takes the first .option seed that it reads, so the header's seed is removed rather than
    overridden.
    """
    text, count = re.subn(r"(?im)^(\.options?\b.*?)\s+seed\s*=\s*\S+", r"\1", header_text)
    if count > 1:
        raise ValueError("the header sets the seed more than once")
    return text + f"\n.option seed={seed}\n"


def delvto_vector(label, index, device):
    return f"@m.x{label}_{index}.m{device.kind}[delvto]"


def sigma_deck(header_text, devices, seed, copies, mismatch=True):
    """Copies of each distinct cell device, each copy's delvto printed. With mismatch, the kit's
    mismatch is on and every copy draws its own; without, one copy of each size gives the nominal."""
    lines = ["finassist model: delvto of the cell devices", own_seed(header_text, seed),
             "* Mismatch switched after the header, so that each copy draws its own delvto",
             f".param MC_MM_SWITCH={int(mismatch)}", "Vbias bias 0 0"]
    prints = []
    for device in unique_sizes(devices):
        label = size_label(device)
        for index in range(copies if mismatch else 1):
            lines.append(f"X{label}_{index} bias bias bias bias {device.kind} w={device.width} l={device.length}")
            prints.append(f"print {delvto_vector(label, index, device)}")
    # No analysis is run: the values are set when the netlist is read, and quit ends the batch run
    # before ngspice reports a deck without one.
    lines += [".control", *prints, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def unique_sizes(devices):
    seen = {}
    for device in devices:
        seen.setdefault(size_label(device), device)
    return list(seen.values())


def size_label(device):
    kind = "n" if "nfet" in device.kind else "p"
    return f"{kind}{round(device.width * 1000)}x{round(device.length * 1000)}"


@dataclasses.dataclass
class Spread:
    """The delvto shifts of one device size, less the nominal."""
    shifts: np.ndarray

    @property
    def sigma(self):
        return float(np.std(self.shifts, ddof=1))

    @property
    def mean(self):
        return float(np.mean(self.shifts))

    @property
    def relative_error(self):
        """Standard error of a Gaussian sample's standard deviation, as a fraction of it."""
        return 1 / np.sqrt(2 * (len(self.shifts) - 1))


def printed_delvto(text):
    found = {}
    for vector, value in re.findall(r"(?m)^\s*(@m\.\S+\[delvto\])\s*=\s*(\S+)\s*$", text):
        if vector.lower() in found:
            raise ValueError(f"{vector} printed twice")
        found[vector.lower()] = float(value)
    return found


def read_delvto(text, nominal_text, devices, copies):
    """Each copy's delvto less the nominal, by device size, from a sigma deck's printout and that of
    the deck without mismatch."""
    found, nominal = printed_delvto(text), printed_delvto(nominal_text)
    spreads = {}
    for device in unique_sizes(devices):
        label = size_label(device)
        reference = nominal.get(delvto_vector(label, 0, device).lower())
        if reference is None:
            raise ValueError(f"{label}: no nominal delvto")
        missing = [index for index in range(copies) if delvto_vector(label, index, device).lower() not in found]
        if missing:
            raise ValueError(f"{label}: no delvto for {len(missing)} copies, the first {missing[0]}")
        spreads[label] = np.array([found[delvto_vector(label, index, device).lower()] for index in range(copies)]) - reference
    return spreads


def sigmas_of(spreads, devices):
    """The Spread of each cell device, in the order of the devices."""
    return [Spread(spreads[size_label(device)]) for device in devices]


# WRITE MARGIN
def unselected_cells(netlist_text):
    """The fifteen unselected cells as one bitcell whose kit devices carry m=15.

    They are nominal and alike, so their nodes move together and one cell of fifteenfold devices is
    the same circuit with a sixth of the devices. ngspice honours m on the kit's device
    subcircuits here: eight margins in both directions matched fifteen separate cells exactly and
    moved by 10 to 23 mV with m=1.
    """
    lines = subckt_lines(netlist_text, "bitcell")
    cell = [re.sub(r"(?i)^\.subckt\s+bitcell\b", ".subckt unselected_cells", lines[0])]
    for line in lines[1:-1]:
        if line.upper().startswith("X"):
            line = line.split("$")[0].rstrip() + f" m={UNSELECTED_CELLS}"
        cell.append(line)
    return cell + [".ends unselected_cells"]


def margin_deck(header, netlist, root, timing, vdd):
    """One cell written through the write driver, fifteen unselected cells holding the value that the
    kick attacks. With flip=0 the cell holds 1 and a 0 is written (BL kicked), with flip=1 it holds 0
    and a 1 is written (BLB kicked)."""
    sources = {"wl15": "Vwl wl", "pre_b": "Vpre pre_b", "we": "Vwe we", "boost": "Vboost boost", "dl15": "Vdin din"}
    scales = {"boost": "vc*assist"}
    lines = ["finassist model: write margin of one cell", f".include {header}", f".include {netlist}",
             f".include {root}/cells/column_wires.sp",
             f".param vc={vdd} assist=1 flip=0",
             "* A tight truncation error rather than a short maximum step keeps the margin to 1 mV. Device",
             "* bypass moved no margin by more than the 1 mV bisection at eight points and saves a quarter",
             "* of the time.",
             ".option trtol=1 bypass=1",
             "Vc vc 0 {vc}", "Vss vss 0 0",
             "* Ground of the write driver alone, raised until the write fails",
             "Vg vg 0 0"]
    for net, source in sources.items():
        times, fractions = timing[net]
        if net == "dl15":
            # The recorded data falls for the write of 0; the write of 1 takes its mirror image.
            lines.append(f"{source} 0 {pwl(times, fractions, 'vc', flip=True)}")
        else:
            lines.append(f"{source} 0 {pwl(times, fractions, scales.get(net, 'vc'))}")
    lines.append("Xcell0 bl blb wl vc vss bitcell")
    lines += unselected_cells(pathlib.Path(netlist).read_text())
    lines.append("Xcells bl blb vss vc vss unselected_cells")
    lines += ["Xpre bl blb pre_b vc precharge",
              "Xdriver bl blb din we boost vc vg write_driver",
              "Xsense bl blb vss vss q vc vss sense_amp",
              "Xwires bl blb " + " vss" * 16 + " pre_b we boost vss vss din q vc vss column_wires"]
    # Every cell starts on the side that the kick attacks, the written one included.
    lines += [f".ic v({cell}.q)={{vc*(1-flip)}} v({cell}.qb)={{vc*flip}}" for cell in ("xcell0", "xcells")]
    lines.append(".end")
    return "\n".join(lines) + "\n"
