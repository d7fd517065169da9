"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit.

    netlist_to_spice.py NETLIST.json TOP OUT.sp [--ports "clk rst_n a d y"] [--kit FILE.spice ...]

One X line for each cell, its nodes in the order of the cell's .subckt line in the kit's SPICE
netlist (matched by pin name, not by the Liberty order). VPWR and VPB go to vdd, VGND and VNB to
vss, which close the subcircuit's port list. A bus port a[3:0] becomes a0 ... a3. --ports gives the
order of the subcircuit's ports (buses by their name); without it, the order of the JSON, which
yosys-slang does not keep as written. Constant bits go to vdd or vss; a port that is a constant,
or the same net as another port, is joined to it by a 0 V source. Tap and fill cells are left out.
Anything else that can't be written faithfully (an unknown cell, a floating input, a garbled file)
stops the script with a message and exit code 1.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
SKIPPED = re.compile(r"^sky130_(fd|ef)_sc_\w+__(tap\w*|fill_\d+)$")
WIDTH = 100


class NetlistError(Exception):
    """The netlist can't be written as SPICE."""


def read_kit(paths):
    """{cell name: [its ports in .subckt order]} from SPICE files, continuation lines joined."""
    cells = {}
    for path in paths:
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise NetlistError(f"can't read the kit's SPICE netlist {path}: {error.strerror}") from None
        for line in re.sub(r"\n\+", " ", text).split("\n"):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt in {', '.join(map(str, paths))}")
    return cells


def read_module(path, top):
    try:
        netlist = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error.strerror}") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise NetlistError(f"{path} is not JSON: {error}") from None
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path} is no Yosys JSON netlist: it has no modules")
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}; it has {', '.join(sorted(modules)[:8])}")
    module = modules[top]
    if not isinstance(module, dict):
        raise NetlistError(f"module {top} in {path} is not a table")
    module.setdefault("netnames", {})
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no table '{key}'")
    return module


def clean(name):
    """A SPICE node or instance name: letters, digits and _ only."""
    name = re.sub(r"\W", "_", name.lstrip("\\")).strip("_")
    return name or "n"


def bit_indices(entry):
    """The HDL index of each bit of a JSON wire, in the order of its bits (least significant first)."""
    width, offset = len(entry["bits"]), entry.get("offset", 0)
    return [offset + width - 1 - i if entry.get("upto") else offset + i for i in range(width)]


def port_bits(module, top, order):
    """[(SPICE port name, bit)] in the order of the subcircuit."""
    ports = module["ports"]
    names = order if order is not None else list(ports)
    if order is not None:
        unknown = [name for name in order if name not in ports]
        missing = [name for name in ports if name not in order]
        if unknown or missing or len(set(order)) != len(order):
            raise NetlistError(f"--ports must name each port of {top} once: unknown {unknown}, missing {missing}")
    found = []
    for name in names:
        entry = ports[name]
        if not isinstance(entry.get("bits"), list) or entry.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {name} of {top} has no bits or no direction")
        if len(entry["bits"]) == 1 and "offset" not in entry:
            found.append((clean(name), entry["bits"][0], entry["direction"]))
        else:
            found += [(f"{clean(name)}{index}", bit, entry["direction"]) for index, bit in zip(bit_indices(entry), entry["bits"])]
    spice_names = [name for name, _, _ in found]
    clash = sorted({name for name in spice_names if spice_names.count(name) > 1 or name.lower() in ("vdd", "vss")})
    if clash:
        raise NetlistError(f"ports of {top} that can't be told apart in SPICE: {', '.join(clash)}")
    return found


def net_names(module, ports):
    """{bit: SPICE node}: ports first, then public net names, then n<bit>."""
    names, taken = {}, {"vdd", "vss"}
    for name, bit, _ in ports:
        if isinstance(bit, int) and bit not in names:
            names[bit] = name
            taken.add(name.lower())
    public = sorted(((entry.get("hide_name", 0), name, entry) for name, entry in module["netnames"].items()),
                    key=lambda item: (item[0], len(item[1]), item[1]))
    for hidden, name, entry in public:
        bits = entry.get("bits", [])
        for index, bit in zip(bit_indices(entry) if isinstance(bits, list) else [], bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = clean(name) if hidden else clean(name) + (f"_{index}" if len(bits) > 1 else "")
            if hidden or node.lower() in taken:
                node = f"n{bit}"
            names[bit] = node
            taken.add(node.lower())
    return names


def node(bit, names, where):
    if isinstance(bit, int):
        return names.setdefault(bit, f"n{bit}")
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    raise NetlistError(f"{where} is tied to '{bit}', which no circuit can be")


def cell_line(name, cell, kit, names, used):
    kind = cell.get("type", "")
    where = f"cell {name} ({kind})"
    if kind not in kit:
        raise NetlistError(f"{where}: no such cell in the kit's SPICE netlist")
    connections, directions = cell.get("connections", {}), cell.get("port_directions", {})
    pins = kit[kind]
    extra = sorted(set(connections) - set(pins))
    if extra:
        raise NetlistError(f"{where}: pins {', '.join(extra)} are not on the kit's .subckt line ({' '.join(pins)})")
    nodes = []
    for pin in pins:
        if pin in SUPPLIES and pin not in connections:
            nodes.append(SUPPLIES[pin])
            continue
        bits = connections.get(pin)
        if bits is None or bits == []:
            if directions.get(pin) == "output":
                nodes.append(f"nc_{clean(name)}_{pin}")
                continue
            raise NetlistError(f"{where}: pin {pin} is not connected")
        if not isinstance(bits, list) or len(bits) != 1:
            raise NetlistError(f"{where}: pin {pin} has {len(bits) if isinstance(bits, list) else bits!r} bits, not one")
        nodes.append(node(bits[0], names, f"{where} pin {pin}"))
    # Cells that Yosys named itself are numbered; the RTL's own keep their names.
    instance = f"Xc{len(used)}" if cell.get("hide_name", 1) else "X" + clean(name)
    while instance.lower() in used:
        instance += "_"
    used.add(instance.lower())
    return wrap(f"{instance} {' '.join(nodes)} {kind}")


def wrap(line):
    """A long SPICE line as continuation lines."""
    lines, words = [], line.split()
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    return "\n".join(lines + [current])


def convert(netlist, top, out, order=None, kit_paths=None, shown=None):
    kit = read_kit(kit_paths or [Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)])
    module = read_module(netlist, top)
    ports = port_bits(module, top, order)
    names = net_names(module, ports)
    lines = [f"* Generated by scripts/netlist_to_spice.py from {shown or netlist}; do not edit.",
             wrap(f".subckt {top} {' '.join(name for name, _, _ in ports)} vdd vss")]
    # A port whose bit is a constant or belongs to a port before it is joined to it by a 0 V source.
    for name, bit, _ in ports:
        target = names[bit] if isinstance(bit, int) else CONSTANTS.get(bit)
        if target is None:
            raise NetlistError(f"port {name} of {top} is '{bit}', which no circuit can be")
        if target != name:
            lines.append(f"Vjoin_{name} {name} {target} 0")
    used, skipped = set(), 0
    for name in sorted(module["cells"]):
        cell = module["cells"][name]
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {name} is not a table")
        if SKIPPED.match(cell.get("type", "")):
            skipped += 1
            continue
        lines.append(cell_line(name, cell, kit, names, used))
    lines.append(f".ends {top}")
    left_out = f", and {skipped} tap or fill cells left out" if skipped else ""
    lines.insert(1, f"* Module {top}: {len(module['cells']) - skipped} cells{left_out}; supplies vdd and vss.")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return len(module["cells"]) - skipped


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON (write_json)")
    parser.add_argument("top", help="the module to write")
    parser.add_argument("out", help="the SPICE file to write")
    parser.add_argument("--ports", help="the subcircuit's ports in order, buses by their name (default: the JSON's order)")
    parser.add_argument("--kit", action="append", help="SPICE netlist of the kit's cells (default: $PDK_ROOT/" + KIT_SPICE + ")")
    args = parser.parse_args(argv)
    order = args.ports.replace(",", " ").split() if args.ports is not None else None
    try:
        count = convert(args.netlist, args.top, args.out, order, args.kit)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    print(f"netlist_to_spice: {args.out}: {args.top} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
