"""Draw one finassist column (sixteen bitcells, precharge, write driver with its MIMs, sense amplifier) as GDS,
and two of them side by side as the array tiles them."""

import argparse

import klayout.db as db

# SIZES
# name: (type, drain, gate, source, w, l, fingers). Every entry matches its line in cells/.
BITCELL = {
    "PG1": ("n", "bl", "wl", "q", 0.42, 0.15, 1),
    "PD1": ("n", "q", "qb", "vss", 0.84, 0.15, 1),
    "PD2": ("n", "qb", "q", "vss", 0.84, 0.15, 1),
    "PG2": ("n", "blb", "wl", "qb", 0.42, 0.15, 1),
    "PU1": ("p", "q", "qb", "vdd", 0.42, 0.15, 1),
    "PU2": ("p", "qb", "q", "vdd", 0.42, 0.15, 1),
}
PRECHARGE = {
    "Mpre_bl": ("p", "bl", "pre_b", "vdd", 0.42, 0.15, 1),
    "Meq": ("p", "bl", "pre_b", "blb", 0.42, 0.15, 1),
    "Mpre_blb": ("p", "blb", "pre_b", "vdd", 0.42, 0.15, 1),
}
WRITE_DRIVER = {
    "N1": ("n", "dinb", "din", "vss", 0.42, 0.15, 1),
    "N2": ("n", "hold_bl", "we", "n2", 0.42, 0.15, 1),
    "N3": ("n", "n2", "din", "vss", 0.42, 0.15, 1),
    "N4": ("n", "hold_blb", "we", "n4", 0.42, 0.15, 1),
    "N5": ("n", "n4", "dinb", "vss", 0.42, 0.15, 1),
    "N6": ("n", "pull_blb", "hold_bl", "vss", 0.42, 0.15, 1),
    "N7": ("n", "pull_bl", "hold_blb", "vss", 0.42, 0.15, 1),
    "N8": ("n", "clamp_g", "boost", "vss", 0.42, 0.15, 1),
    "N9": ("n", "kick_a", "boost", "vss", 0.42, 0.15, 1),
    "N10": ("n", "kick_b", "kick_a", "vss", 0.42, 0.15, 1),
    "N11": ("n", "plate", "kick_b", "vss", 1.0, 0.15, 1),
    "CLAMP": ("n", "nbl", "clamp_g", "vss", 1.5, 0.15, 1),
    "PD_BL": ("n", "bl", "pull_bl", "nbl", 1.0, 0.15, 1),
    "PD_BLB": ("n", "blb", "pull_blb", "nbl", 1.0, 0.15, 1),
    "P1": ("p", "dinb", "din", "vdd", 0.42, 0.15, 1),
    "P2": ("p", "hold_bl", "we", "vdd", 0.42, 0.15, 1),
    "P3": ("p", "hold_bl", "din", "vdd", 0.42, 0.15, 1),
    "P4": ("p", "hold_blb", "we", "vdd", 0.42, 0.15, 1),
    "P5": ("p", "hold_blb", "dinb", "vdd", 0.42, 0.15, 1),
    "P6": ("p", "pull_blb", "hold_bl", "vdd", 0.84, 0.15, 1),
    "P7": ("p", "pull_bl", "hold_blb", "vdd", 0.84, 0.15, 1),
    "P8": ("p", "clamp_g", "boost", "vdd", 0.84, 0.15, 1),
    "P9": ("p", "kick_a", "boost", "vdd", 0.42, 0.15, 1),
    "P10": ("p", "kick_b", "kick_a", "vdd", 0.84, 0.15, 1),
    "P11": ("p", "plate", "kick_b", "vdd", 1.0, 0.15, 1),
    "PH_BL": ("p", "bl", "hold_bl", "vdd", 0.84, 0.15, 1),
    "PH_BLB": ("p", "blb", "hold_blb", "vdd", 0.84, 0.15, 1),
}
MIM_CB = (2.91, 2.91)  # plate (capm) over nbl (metal 3)
MIM_CG = (3.41, 3.41)  # nbl (capm) over vss (metal 3)
SENSE_AMP = {
    "ISO1": ("p", "sbl", "iso", "bl", 2.0, 0.15, 1),
    "ISO2": ("p", "sblb", "iso", "blb", 2.0, 0.15, 1),
    "TAIL": ("n", "tail", "sae", "vss", 1.5, 0.15, 1),
    "IN1A": ("n", "set_drain", "sbl", "tail", 2.5, 0.3, 1),
    "IN1B": ("n", "set_drain", "sbl", "tail", 2.5, 0.3, 1),
    "IN2A": ("n", "reset_drain", "sblb", "tail", 2.5, 0.3, 1),
    "IN2B": ("n", "reset_drain", "sblb", "tail", 2.5, 0.3, 1),
    "LN1": ("n", "set_b", "reset_b", "set_drain", 4.0, 0.15, 2),
    "LN2": ("n", "reset_b", "set_b", "reset_drain", 4.0, 0.15, 2),
    "LP1": ("p", "set_b", "reset_b", "vdd", 1.0, 0.15, 1),
    "LP2": ("p", "reset_b", "set_b", "vdd", 1.0, 0.15, 1),
    "RO1": ("p", "set_b", "sae", "vdd", 0.42, 0.15, 1),
    "RO2": ("p", "reset_b", "sae", "vdd", 0.42, 0.15, 1),
    "RI1": ("p", "set_drain", "sae", "vdd", 0.42, 0.15, 1),
    "RI2": ("p", "reset_drain", "sae", "vdd", 0.42, 0.15, 1),
    "SP1": ("p", "hold", "set_b", "vdd", 0.64, 0.15, 1),
    "SP2": ("p", "hold", "hold_b", "vdd", 0.42, 0.15, 1),
    "SN1": ("n", "hold_stack", "set_b", "vss", 0.64, 0.15, 1),
    "SN2": ("n", "hold", "hold_b", "hold_stack", 0.64, 0.15, 1),
    "SP3": ("p", "hold_b", "reset_b", "vdd", 0.64, 0.15, 1),
    "SP4": ("p", "hold_b", "hold", "vdd", 0.42, 0.15, 1),
    "SN3": ("n", "hold_b_stack", "reset_b", "vss", 0.64, 0.15, 1),
    "SN4": ("n", "hold_b", "hold", "hold_b_stack", 0.64, 0.15, 1),
    "QP": ("p", "q", "hold_b", "vdd", 2.0, 0.15, 1),
    "QN": ("n", "q", "hold_b", "vss", 0.84, 0.15, 1),
}
DUMMY = ("n", "vss", "vss", "vss", 2.5, 0.3, 1)  # input quad end dummy

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

# GEOMETRY
PITCH = 7.2  # column width, set by the bitcell and by rows of six single-gate devices
TRACK = 0.5  # metal 1 track pitch in a channel
CONTACT = 0.17
GATE_GAP = 0.12  # diffusion contact to gate edge
SINGLE_GAP = 0.09  # the same for a single gate, whose poly pad has no neighbour to clear
DIFF_END = 0.08  # diffusion beyond its outer contact
DEVICE_GAP = 0.3
TAP_GAP = 0.35
TAP = 0.41
EDGE = 0.35  # keep-out at the column's sides, so neighbouring columns abut
SLOT_PITCH = 0.4
SLOTS = [round(PITCH / 2 + SLOT_PITCH * k, 3) for k in range(-8, 9)]
GLOBAL_SLOTS = {"vss": 0.6, "bl": 1.6, "blb": 5.6, "vdd": 6.6}  # bitlines symmetric about the centre
KICK_SLOTS = {"plate": (3.6,), "nbl": (2.8, 4.4)}  # mirrored about the centre, so both bitlines see them alike
CELL_HEIGHT = 2.02  # bitline contact to supply strap
CELL_MARGIN = 0.2  # between the supply straps at the array's ends and the blocks' outer tracks
OWN_PORTS = ("bl", "blb", "din", "q")  # every other port is shared by all columns and crosses the pitch


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.spans = {}
        self.ground = []  # heights of the cells' vss straps

    def reach(self, net, low, high):
        """Record how far a rail must run to meet this net's tracks."""
        old = self.spans.get(net, (low, high))
        self.spans[net] = (min(old[0], low), max(old[1], high))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


# PRIMITIVES

def transistor(canvas, x, base, direction, kind, drain, gate, source, w, l, fingers, flip=False):
    """Draw one device from x along the row; return its right edge and terminals (net, x, y, facing)."""
    if flip:
        drain, source = source, drain
    finger_w = w / fingers
    contacts = fingers + 1
    gap = gate_gap(fingers)
    width = 2 * (DIFF_END + CONTACT + gap) + fingers * l + (contacts - 2) * (CONTACT + 2 * gap)
    far = base + direction * finger_w
    canvas.box("diff", x, base, x + width, far)

    terminals = []
    count = max(1, int((finger_w - 0.12 - CONTACT) / 0.34) + 1)
    span = (count - 1) * 0.34
    middle = base + direction * finger_w / 2
    cx = x + DIFF_END + CONTACT / 2
    for index in range(contacts):
        for k in range(count):
            canvas.square("licon", cx, middle - span / 2 + k * 0.34, CONTACT)
        near_y = middle - direction * (span / 2 + CONTACT / 2 + 0.08)
        terminals.append((contact_net(drain, source, index), cx, near_y, direction))
        if index < fingers:
            gx = cx + CONTACT / 2 + gap + l / 2
            canvas.box("poly", gx - l / 2, far + direction * 0.13, gx + l / 2, base - direction * 0.22)
            pad_y = base - direction * 0.385
            canvas.square("poly", gx, pad_y, 0.33)
            canvas.square("licon", gx, pad_y, CONTACT)
            terminals.append((gate, gx, pad_y + direction * (CONTACT / 2 + 0.08), -direction))
            cx = gx + l / 2 + gap + CONTACT / 2
    return x + width, terminals


def gate_gap(fingers):
    return SINGLE_GAP if fingers == 1 else GATE_GAP


def contact_net(drain, source, index):
    """A chain of gates lists the net of every contact in place of its source."""
    if isinstance(source, tuple):
        return source[index]
    return source if index % 2 == 0 else drain


def diffusion_nets(entry):
    return set(entry[3]) if isinstance(entry[3], tuple) else {entry[1], entry[3]}


def strap_positions(x, entry, flip):
    """The channel, net and x of every strap of a device drawn from x, as transistor() places them."""
    _, drain, gate, source, _, length, fingers = entry
    if flip:
        drain, source = source, drain
    found = []
    cx = x + DIFF_END + CONTACT / 2
    for index in range(fingers + 1):
        found.append(("diff", contact_net(drain, source, index), cx))
        if index < fingers:
            gx = cx + CONTACT / 2 + gate_gap(fingers) + length / 2
            found.append(("gate", gate, gx))
            cx = gx + length / 2 + gate_gap(fingers) + CONTACT / 2
    return found


def tap(canvas, x, base, direction, net):
    canvas.box("tap", x, base, x + TAP, base + direction * TAP)
    cy = base + direction * TAP / 2
    canvas.square("licon", x + TAP / 2, cy, CONTACT)
    return x + TAP, [(net, x + TAP / 2, cy - direction * (CONTACT / 2 + 0.08), direction)]


def via1(canvas, x, y):
    canvas.square("via", x, y, 0.15)


def stub(canvas, x, y_from, y_to):
    """A local interconnect strap from a contact to its track, landing on metal 1."""
    canvas.box("li1", x - CONTACT / 2, y_from, x + CONTACT / 2, y_to + (0.165 if y_to > y_from else -0.165))
    canvas.square("mcon", x, y_to, CONTACT)


# BLOCKS

def device_width(entry):
    fingers, length = entry[6], entry[5]
    gap = gate_gap(fingers)
    return 2 * (DIFF_END + CONTACT + gap) + fingers * length + (fingers - 1) * (CONTACT + 2 * gap)


class Block:
    """Rows of devices, each between a gate channel and a diffusion channel of metal 1 tracks."""

    def __init__(self, canvas, y, ports, pinned=None, pairs=(), centre=(), mirrored=False, twins=(), exits=None,
                 level=()):
        self.canvas = canvas
        self.start = y
        self.y = y
        self.ports = ports
        self.pinned = pinned or {}  # net -> slots of its risers, which leave the block downwards
        self.exits = exits or {}  # net -> "up" or "down": the port leaves on its riser at that edge
        self.level = level  # pairs that share a track where each stays on its own side
        self.pairs = pairs
        self.centre = centre
        self.twins = twins  # nets with a riser on each side, at the outermost mirrored slots
        self.mirrored = mirrored  # pairs get mirror-image tracks and risers of equal length
        self.tracks = {}  # (net, track y) -> strap x positions
        self.channel = {}  # (net, track y) -> channel number
        self.channels = 0
        self.turns = {}
        self.partner = {}
        for first, second in pairs:
            self.partner[first] = (first, 0)
            self.partner[second] = (first, 1)

    def order(self, net):
        if self.mirrored and net in self.partner:
            return (0 if net in self.ports else 1,) + self.partner[net]
        return (0 if net in self.ports else 1, net, 0)

    def arrange(self, nets, channel, straps, outward=True):
        """Tracks of one channel, listed upwards, so outward when the channel lies above the devices.
        The nets of a pair share a track when each stays on its own side. Pairs that cross enclose
        the other signals, and take turns on the track next to the devices. The rails go outermost,
        where they shield the channel from its neighbour."""
        if not self.mirrored:
            tracks = []
            for net in nets:
                pair = next((p for p in self.level if net in p), None)
                if pair and all(n in nets for n in pair) and (
                        max(straps[(channel, pair[0])]) < PITCH / 2 - 0.45
                        and min(straps[(channel, pair[1])]) > PITCH / 2 + 0.45):
                    if net == pair[0]:
                        tracks.append(pair)
                    continue
                tracks.append((net,))
            return tracks
        rails, shared, near, far, others = [], [], [], [], []
        for net in nets:
            if net in ("vdd", "vss"):
                rails.append((net,))
                continue
            if net not in self.partner:
                others.append((net,))
                continue
            first, index = self.partner[net]
            second = next(b for a, b in self.pairs if a == first)
            if index == 1 and first in nets:
                continue
            if second not in nets or first not in nets:
                others.append((net,))
            elif (max(straps[(channel, first)]) < PITCH / 2 - 0.45
                  and min(straps[(channel, second)]) > PITCH / 2 + 0.45):
                shared.append((first, second))
            else:
                turn = self.turns.get(first, 0)
                self.turns[first] = turn + 1
                ends = [(first,), (second,)] if turn % 2 == 0 else [(second,), (first,)]
                near.append(ends[0])
                far.insert(0, ends[1])
        tracks = shared + near + others + far + rails
        return tracks if outward else tracks[::-1]

    def row(self, kind, names, devices, gates_down, with_tap=True, flipped=(), gate_order=None, diff_order=None):
        """with_tap is True for a tap on the left, False for none, or "both" for one at each end."""
        canvas = self.canvas
        entries = [devices.get(name, DUMMY) for name in names]
        row_w = sum(device_width(e) for e in entries) + DEVICE_GAP * (len(names) - 1)
        taps = 2 if with_tap == "both" else int(bool(with_tap))
        row_w += taps * (TAP + TAP_GAP)
        if row_w > PITCH - 2 * EDGE:
            raise RuntimeError(f"row {names} is {row_w:.2f} um wide")
        tallest = max(e[4] / e[6] for e in entries)
        rail = "vss" if kind == "n" else "vdd"

        # channels and rows
        x = (PITCH - row_w) / 2
        straps = {}
        if with_tap:
            straps.setdefault(("diff", rail), []).append(x + TAP / 2)
            x += TAP + TAP_GAP
        for name, entry in zip(names, entries):
            for channel, net, strap_x in strap_positions(x, entry, name in flipped):
                straps.setdefault((channel, net), []).append(strap_x)
            x += device_width(entry) + DEVICE_GAP
        gate_nets = sorted({e[2] for e in entries}, key=self.order)
        diff_nets = sorted(set().union(*map(diffusion_nets, entries)) | {rail}, key=self.order)
        gate_tracks = [(net,) for net in gate_order] if gate_order else self.arrange(
            gate_nets, "gate", straps, outward=not gates_down)
        diff_tracks = diff_order or self.arrange(diff_nets, "diff", straps, outward=gates_down)
        below, above = (gate_tracks, diff_tracks) if gates_down else (diff_tracks, gate_tracks)
        bottom = self.y
        below_y = {net: bottom + 0.35 + i * TRACK for i, track in enumerate(below) for net in track}
        below_channel, above_channel = self.channels, self.channels + 1
        self.channels += 2
        edge = bottom + 0.35 + (len(below) - 1) * TRACK + 0.13
        if gates_down:
            direction = 1
            base = edge + 0.75
            top = base + tallest
        else:
            direction = -1
            base = edge + 0.45 + tallest
            top = base + 0.55
        above_y = {net: top + 0.63 + i * TRACK for i, track in enumerate(above) for net in track}
        self.y = top + 0.63 + (len(above) - 1) * TRACK + 0.35

        # devices
        terminals = []
        x = (PITCH - row_w) / 2
        if with_tap:
            tap_left = x
            x, found = tap(canvas, x, base, direction, rail)
            terminals += found
            split = x + TAP_GAP / 2
            x += TAP_GAP
        diff_left = x
        for name, entry in zip(names, entries):
            x, found = transistor(canvas, x, base, direction, *entry, flip=name in flipped)
            terminals += found
            x += DEVICE_GAP
        diff_right = x - DEVICE_GAP
        if taps == 2:
            right_split = diff_right + TAP_GAP / 2
            tap_right = diff_right + TAP_GAP
            _, found = tap(canvas, tap_right, base, direction, rail)
            terminals += found

        # implants and well
        implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
        far = base + direction * tallest
        low = split if with_tap else diff_left - 0.13
        high = right_split if taps == 2 else diff_right + 0.13
        canvas.box(implant, low, base - direction * 0.13, high, far + direction * 0.13)
        if with_tap:
            canvas.box(other, tap_left - 0.13, base - direction * 0.13, split, base + direction * (TAP + 0.13))
        if taps == 2:
            canvas.box(other, right_split, base - direction * 0.13, tap_right + TAP + 0.13,
                       base + direction * (TAP + 0.13))
        if kind == "p":
            canvas.box("nwell", 0, bottom, PITCH, self.y)
        pad = base - direction * 0.385
        canvas.box("npc", diff_left, pad - 0.185, diff_right, pad + 0.185)

        # straps
        for net, tx, ty, facing in terminals:
            track_y = above_y[net] if facing > 0 else below_y[net]
            stub(canvas, tx, ty, track_y)
            self.tracks.setdefault((net, track_y), []).append(tx)
            self.channel[(net, track_y)] = above_channel if facing > 0 else below_channel

    def tap_strip(self, net):
        tap_strip(self.canvas, self.y, net)
        self.y += 0.9

    def finish(self):
        """Metal 1 tracks, and metal 2 risers joining the tracks of one net."""
        canvas = self.canvas
        by_net = {}
        for (net, track_y), xs in self.tracks.items():
            by_net.setdefault(net, []).append((track_y, xs))
        spans = {net: (min(r[0] for r in rows), max(r[0] for r in rows)) for net, rows in by_net.items()}
        if self.mirrored:
            for first, second in self.pairs:
                if first in spans and second in spans and first not in GLOBAL_SLOTS:
                    joint = (min(spans[first][0], spans[second][0]), max(spans[first][1], spans[second][1]))
                    spans[first] = spans[second] = joint
        free = [s for s in SLOTS if EDGE < s < PITCH - EDGE
                and all(abs(s - t) > 0.39 for t in GLOBAL_SLOTS.values())
                and all(abs(s - t) > 0.39 for slots in self.pinned.values() for t in slots)]
        central = [s for s in free if abs(s - PITCH / 2) < 1.0]
        if self.mirrored:
            central.sort(key=lambda s: abs(s - PITCH / 2))
        used = {}

        def open_slot(slot, net):
            low, high = spans[net]
            return all(high + 0.6 < a or low - 0.6 > b for a, b in used.get(slot, []))

        def clear(slot, net):
            """Away from the centre nets, which swing hard at the start of a decision, and from other pairs."""
            low, high = spans[net]
            return not self.mirrored or all(
                abs(slot - risers[c]) > 0.5 or high + 0.6 < spans[c][0] or low - 0.6 > spans[c][1]
                for c in list(self.centre) + list(self.partner) if c in risers)

        def take(slot, net):
            used.setdefault(slot, []).append(spans[net])
            risers[net] = slot

        # nets that must keep away from the bitlines take the middle, mirror pairs take mirrored slots
        risers = {}
        for net in self.centre:
            if len(by_net.get(net, [])) > 1:
                for slot in sorted(central, key=lambda s: abs(s - PITCH / 2)):
                    if open_slot(slot, net):
                        take(slot, net)
                        break
        for net, edge in self.exits.items():
            low, high = spans[net]
            spans[net] = (self.start - 0.2, high) if edge == "down" else (low, self.y + 0.2)
        for first, second in list(self.pairs) + list(self.level):
            if first in GLOBAL_SLOTS or len(by_net.get(first, [])) < 2 and len(by_net.get(second, [])) < 2:
                continue
            for slot in sorted(free, key=lambda s: abs(s - PITCH / 2)):
                mirror = round(PITCH - slot, 3)
                if (slot < PITCH / 2 and mirror in free and open_slot(slot, first) and open_slot(mirror, second)
                        and clear(slot, first) and clear(mirror, second)):
                    take(slot, first)
                    take(mirror, second)
                    break
        twin = {}
        for net in self.twins:
            if len(by_net.get(net, [])) < 2:
                continue
            for slot in sorted(free, key=lambda s: -abs(s - PITCH / 2)):
                mirror = round(PITCH - slot, 3)
                if slot < PITCH / 2 and mirror in free and open_slot(slot, net) and open_slot(mirror, net):
                    take(slot, net)
                    used.setdefault(mirror, []).append(spans[net])
                    twin[net] = mirror
                    break

        # other nets stay between the bitlines where they can
        for net in sorted(by_net, key=self.order):
            if (net in risers or net in GLOBAL_SLOTS or net in self.pinned
                    or len(by_net[net]) < 2 and net not in self.exits):
                continue
            for slot in central + sorted(free, key=lambda s: abs(s - PITCH / 2)):
                if open_slot(slot, net):
                    take(slot, net)
                    break
            else:
                raise RuntimeError(f"no riser slot for {net}")

        # track ends, mirrored between the nets of a pair
        ends = {}
        for net, rows in by_net.items():
            slots = self.slots(net, risers, twin)
            for track_y, xs in rows:
                span = xs + slots
                if net in ("vdd", "vss") or net in self.ports and net not in GLOBAL_SLOTS and net not in self.exits:
                    x1, x2 = 0, PITCH
                else:
                    x1, x2 = min(span) - 0.2, max(span) + 0.2
                    if x2 - x1 < 0.6:
                        x1, x2 = (x1 + x2) / 2 - 0.3, (x1 + x2) / 2 + 0.3
                ends[(net, track_y)] = (x1, x2)
        if self.mirrored:
            for first, second in self.pairs:
                for (net, track_y), (x1, x2) in list(ends.items()):
                    if net != first:
                        continue
                    channel = self.channel[(net, track_y)]
                    match = [key for key in ends if key[0] == second and self.channel[key] == channel]
                    if len(match) != 1:
                        raise RuntimeError(f"{first} and {second} do not share channel {channel}")
                    y2 = match[0][1]
                    m1, m2 = ends[match[0]]
                    x1, x2 = min(x1, PITCH - m2), max(x2, PITCH - m1)
                    ends[(net, track_y)] = (x1, x2)
                    ends[(second, y2)] = (PITCH - x2, PITCH - x1)

        for net in sorted(by_net, key=self.order):
            rows = sorted(by_net[net])
            low, high = spans[net]
            slots = self.slots(net, risers, twin)
            if net in GLOBAL_SLOTS:
                canvas.reach(net, low, high)
            if net in self.pinned:
                # the kick nets leave the block downwards on metal 3, below its first channel
                landing = self.start - 0.3
                for slot in slots:
                    canvas.box("met2", slot - 0.13, landing, slot + 0.13, high + 0.16)
                    canvas.box("met2", slot - 0.15, landing - 0.2, slot + 0.15, landing + 0.2)
                    canvas.square("via2", slot, landing, 0.2)
            elif net in self.exits:
                slot = slots[0]
                canvas.box("met2", slot - 0.13, low if self.exits[net] == "down" else low - 0.16,
                           slot + 0.13, high if self.exits[net] == "up" else high + 0.16)
                edge = low if self.exits[net] == "down" else high
                canvas.label("met2_label", net, slot, edge + (0.1 if self.exits[net] == "down" else -0.1))
            elif net in risers:
                for slot in slots:
                    canvas.box("met2", slot - 0.13, low - 0.16, slot + 0.13, high + 0.16)
            for track_y, xs in rows:
                x1, x2 = ends[(net, track_y)]
                canvas.box("met1", x1, track_y - 0.13, x2, track_y + 0.13)
                for slot in slots:
                    via1(canvas, slot, track_y)
            if net in self.ports and net not in GLOBAL_SLOTS and net not in self.exits:
                canvas.label("met1_label", net, 0.2, rows[0][0])
        return self.y

    def slots(self, net, risers, twin):
        if net in self.pinned:
            return list(self.pinned[net])
        riser = GLOBAL_SLOTS.get(net, risers.get(net))
        return ([riser] if riser is not None else []) + ([twin[net]] if net in twin else [])


def tap_strip(canvas, y, net):
    """A tap across the column, 0.9 um tall, tied to its rail: substrate for vss, well for vdd."""
    rail = GLOBAL_SLOTS[net]
    canvas.box("tap", EDGE, y + 0.15, PITCH - EDGE, y + 0.56)
    canvas.box("psdm" if net == "vss" else "nsdm", EDGE - 0.13, y + 0.02, PITCH - EDGE + 0.13, y + 0.69)
    if net == "vdd":
        canvas.box("nwell", 0, y, PITCH, y + 0.9)
    for x in [rail] + [round(PITCH / 2 + 0.8 * k, 3) for k in range(-3, 4)]:
        canvas.square("licon", x, y + 0.355, CONTACT)
    canvas.box("li1", min(rail, PITCH / 2 - 2.4) - 0.085, y + 0.19, max(rail, PITCH / 2 + 2.4) + 0.085, y + 0.52)
    contact(canvas, rail, y + 0.355, ["mcon", "via"])


def contact(canvas, x, y, layers):
    """A stack of cuts at one point; each metal gets a pad that meets its minimum area."""
    for layer in layers:
        if layer == "mcon":
            canvas.square("mcon", x, y, CONTACT)
            canvas.box("met1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        elif layer == "via":
            canvas.square("via", x, y, 0.15)
            canvas.box("met2", x - 0.13, y - 0.18, x + 0.13, y + 0.18)


class Mirror:
    """A canvas seen from one cell, drawn upwards from base or, with sign -1, downwards."""

    def __init__(self, canvas, base, sign):
        self.canvas = canvas
        self.base = base
        self.sign = sign

    def y(self, value):
        return self.base + self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1, self.y(y1), x2, self.y(y2))

    def square(self, layer, x, y, size):
        self.canvas.square(layer, x, self.y(y), size)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.y(y))


def landing(canvas, x, y):
    """Contact, via and a metal 1 pad laid across the column, so a wordline can pass 0.15 um away."""
    canvas.square("mcon", x, y, CONTACT)
    canvas.box("met1", x - 0.18, y - 0.13, x + 0.18, y + 0.13)
    canvas.square("via", x, y, 0.15)


def bitcell(canvas, index, y):
    """A thin cell: NMOS stripes under the bitlines, both PMOS in a well stripe between them.
    Cells are drawn in mirrored pairs about the bitline contact, and neighbouring pairs share the supply
    strap and well tap, so every bitline contact serves two cells. Local heights count from the bitline
    contact; odd cells grow upwards from it and even cells downwards."""
    left, right = GLOBAL_SLOTS["bl"], GLOBAL_SLOTS["blb"]
    pu_left, pu_right = PITCH / 2 - 0.7, PITCH / 2 + 0.7
    w_pg, l_pg = BITCELL["PG1"][4], BITCELL["PG1"][5]
    w_pd, l_pd = BITCELL["PD1"][4], BITCELL["PD1"][5]
    w_pu = BITCELL["PU1"][4]
    contact_y = y + CELL_HEIGHT * (index % 2 == 0)
    cell = Mirror(canvas, contact_y, 1 if index % 2 else -1)

    # rows of the cell
    bitline = 0.0
    wordline = 0.395
    access = (bitline + 0.085 + GATE_GAP, bitline + 0.085 + GATE_GAP + l_pg)
    storage = access[1] + 0.425  # leaves room for the wordline between the bitline pads and the storage strap
    driver = (storage + 0.255, storage + 0.255 + l_pd)  # the wide pull-down diffusion starts 0.25 um ahead of its gate
    rail = driver[1] + 0.205
    supply = rail + 0.63  # the shared well tap's implant clears the pull-ups' implant
    access_mid = sum(access) / 2
    driver_mid = sum(driver) / 2

    # diffusion
    bottom, top = bitline - 0.145, rail + 0.145
    for x in (left, right):
        cell.box("diff", x - w_pg / 2, bottom, x + w_pg / 2, storage)
        cell.box("diff", x - w_pd / 2, storage, x + w_pd / 2, top)
        cell.box("nsdm", x - w_pd / 2 - 0.13, bottom - 0.13, x + w_pd / 2 + 0.13, top + 0.13)
    for x in (pu_left, pu_right):
        cell.box("diff", x - w_pu / 2, storage - 0.145, x + w_pu / 2, top)
    cell.box("psdm", pu_left - w_pu / 2 - 0.13, storage - 0.275, pu_right + w_pu / 2 + 0.13, top + 0.13)

    # gates
    for x, pad_x in ((left, left + 0.75), (right, right - 0.75)):
        cell.box("poly", min(pad_x, x - w_pg / 2 - 0.13), access[0], max(pad_x, x + w_pg / 2 + 0.13), access[1])
        cell.square("poly", pad_x, access_mid, 0.33)
        cell.square("licon", pad_x, access_mid, CONTACT)
        cell.box("npc", pad_x - 0.185, bitline, pad_x + 0.185, access_mid + 0.185)  # merges with the mirror's
        cell.box("li1", pad_x - 0.165, access_mid - 0.085, pad_x + 0.165, wordline + 0.085)
        cell.square("mcon", pad_x, wordline, CONTACT)
    pad_qb, pad_q = left - 0.85, PITCH / 2 + 0.05
    cell.box("poly", pad_qb, driver[0], pu_left + w_pu / 2 + 0.13, driver[1])
    cell.box("poly", pad_q, driver[0], right + w_pd / 2 + 0.13, driver[1])
    for pad_x in (pad_qb, pad_q):
        cell.square("poly", pad_x, driver_mid, 0.33)
        cell.square("licon", pad_x, driver_mid, CONTACT)
        cell.square("npc", pad_x, driver_mid, 0.37)

    # bitline contacts
    canvas.reach("bl", contact_y, contact_y)
    canvas.reach("blb", contact_y, contact_y)
    for x in (left, right):
        cell.square("licon", x, bitline, CONTACT)
        cell.box("li1", x - 0.085, bitline - 0.165, x + 0.085, bitline + 0.165)
        landing(cell, x, bitline)

    # storage nodes: q on local interconnect, qb crosses over it on metal 1
    for x in (left, right, pu_left, pu_right):
        cell.square("licon", x, storage, CONTACT)
    cell.box("li1", left - 0.165, storage - 0.085, pad_q + 0.085, storage + 0.085)
    cell.box("li1", pad_q - 0.085, storage - 0.085, pad_q + 0.085, driver_mid + 0.165)
    cell.box("li1", pu_right - 0.165, storage - 0.085, right + 0.165, storage + 0.085)
    cell.box("li1", pad_qb - 0.085, storage - 0.085, pad_qb + 0.085, driver_mid + 0.165)
    cross = right - 0.9
    cell.square("mcon", cross, storage, CONTACT)
    cell.square("mcon", pad_qb, storage, CONTACT)
    cell.box("met1", pad_qb - 0.15, storage - 0.13, right + 0.3, storage + 0.13)  # under both bitlines alike

    # ground: both pull-downs, and a substrate tap on the bitline contacts' row
    vss_x = GLOBAL_SLOTS["vss"]
    for x in (left, right):
        cell.square("licon", x, rail, CONTACT)
        cell.box("li1", x - 0.085, rail - 0.165, x + 0.085, rail + 0.165)
        cell.square("mcon", x, rail, CONTACT)
    far_tap = right + 0.85
    cell.box("met1", vss_x - 0.2, rail - 0.13, right + 0.2, rail + 0.13)
    cell.box("li1", right - 0.085, rail - 0.085, far_tap + 0.085, rail + 0.085)  # under the bitline on li, not metal
    canvas.ground.append(cell.y(rail))
    cell.square("via", vss_x, rail, 0.15)
    for x in (vss_x, far_tap):
        cell.square("tap", x, bitline, TAP)
        cell.square("psdm", x, bitline, TAP + 0.26)
        cell.square("licon", x, bitline, CONTACT)
    cell.box("li1", vss_x - 0.085, bitline - 0.165, vss_x + 0.085, bitline + 0.165)
    landing(cell, vss_x, bitline)
    cell.box("li1", far_tap - 0.085, bitline - 0.165, far_tap + 0.085, rail + 0.085)

    # supply: both pull-ups, and a well tap shared with the next pair
    vdd_x = GLOBAL_SLOTS["vdd"]
    for x in (pu_left, pu_right):
        cell.square("licon", x, rail, CONTACT)
        cell.box("li1", x - 0.085, rail - 0.165, x + 0.085, supply + 0.165)
        cell.square("mcon", x, supply, CONTACT)
    cell.square("tap", PITCH / 2, supply, TAP)
    cell.square("nsdm", PITCH / 2, supply, TAP + 0.26)
    cell.square("licon", PITCH / 2, supply, CONTACT)
    cell.box("li1", PITCH / 2 - 0.085, supply - 0.165, PITCH / 2 + 0.085, supply + 0.165)
    cell.square("mcon", PITCH / 2, supply, CONTACT)
    cell.box("met1", pu_left - 0.15, supply - 0.13, vdd_x + 0.2, supply + 0.13)
    cell.square("via", vdd_x, supply, 0.15)

    # wordline
    cell.box("met1", 0, wordline - 0.115, PITCH, wordline + 0.115)
    cell.label("met1_label", "wl%d" % index, 0.2, wordline)


def write_driver(canvas, y):
    block = Block(canvas, y, {"we", "boost", "din", "bl", "blb", "vdd", "vss"}, pinned=KICK_SLOTS,
                  level=[("bl", "blb"), ("pull_bl", "pull_blb"), ("hold_bl", "hold_blb")],
                  centre=["kick_b", "kick_a", "clamp_g", "boost"], exits={"din": "up"})

    # bitline devices at the array's edge
    block.row("n", ["PD_BL", "PD_BLB"], WRITE_DRIVER, gates_down=False, with_tap=False, flipped={"PD_BL"})
    block.row("p", ["PH_BL", "PH_BLB"], WRITE_DRIVER, gates_down=False, with_tap="both", flipped={"PH_BL"},
              diff_order=[("bl", "blb"), ("vdd",)])

    # clamp and kick next to the capacitors' landing, so the kick nets' risers stay short
    block.tap_strip("vss")
    block.row("n", ["CLAMP", "N11", "N10", "N9", "N8", "N7"], WRITE_DRIVER, gates_down=False, with_tap=False)
    block.row("p", ["P11", "P10", "P9", "P8", "P7", "P6"], WRITE_DRIVER, gates_down=True, with_tap=False)

    # data gating
    block.row("p", ["P1", "P2", "P3", "P4", "P5"], WRITE_DRIVER, gates_down=False)
    block.row("n", ["N6", "N1", "N2", "N3", "N4", "N5"], WRITE_DRIVER, gates_down=True, with_tap=False)
    block.tap_strip("vss")
    return block.finish()


def sense_amp(canvas, y):
    block = Block(canvas, y, {"iso", "pre_b", "sae", "q", "bl", "blb", "vdd", "vss"},
                  pairs=[("bl", "blb"), ("sbl", "sblb"), ("set_drain", "reset_drain"), ("set_b", "reset_b"), ("hold", "hold_b"),
                         ("hold_stack", "hold_b_stack")], centre=["tail"], mirrored=True, twins=["sae"],
                  exits={"q": "down"})

    # substrate tap under the latch rows, which have no room for one of their own
    block.tap_strip("vss")

    # every row is its own mirror image about the centre line, the set side on the left
    block.row("n", ["SN1", "SN2", "QN", "SN4", "SN3"], SENSE_AMP, gates_down=True, with_tap=False,
              flipped={"SN4", "SN3", "QN"})
    block.row("p", ["SP1", "SP2", "QP", "SP4", "SP3"], SENSE_AMP, gates_down=False, with_tap=False,
              flipped={"SP2", "SP3"})
    block.tap_strip("vdd")
    block.row("p", ["LP1", "RO1", "RI1", "RI2", "RO2", "LP2"], SENSE_AMP, gates_down=False, with_tap=False,
              flipped={"RO1", "RI1", "LP2"})
    # the tail device is drawn as two fingers, so its drain sits on the centre line
    split_tail = dict(SENSE_AMP, TAIL=SENSE_AMP["TAIL"][:6] + (2,))
    block.row("n", ["LN1", "TAIL", "LN2"], split_tail, gates_down=False, with_tap="both")

    # input pair as a 2x2 cross next to the bitlines, a dummy at each end of both rows
    # (the vss track shields the bitline tracks from the channel below; they take turns next to it)
    block.row("n", ["DUMMY_L", "IN1A", "IN2A", "DUMMY_R"], SENSE_AMP, gates_down=True, with_tap=False,
              flipped={"IN2A"}, gate_order=["vss", "sbl", "sblb"])
    block.row("n", ["DUMMY_L", "IN2B", "IN1B", "DUMMY_R"], SENSE_AMP, gates_down=True, with_tap=False,
              flipped={"IN1B"}, gate_order=["vss", "sblb", "sbl"])
    # Isolation pair and precharge share one row at the array's edge, so the bitlines stop at its channel.
    # The pair is drawn as two fingers around its bitline contact, and the three precharge devices as one
    # chain of gates, which keeps the bitlines' junctions small. The well is tapped by the cells' well above.
    w_pre, l_pre = PRECHARGE["Meq"][4], PRECHARGE["Meq"][5]
    edge = {"ISO1": SENSE_AMP["ISO1"][:6] + (2,), "ISO2": SENSE_AMP["ISO2"][:6] + (2,),
            "PRECHARGE": ("p", None, "pre_b", ("vdd", "bl", "blb", "vdd"), 3 * w_pre, l_pre, 3)}
    block.row("p", ["ISO1", "PRECHARGE", "ISO2"], edge, gates_down=True, with_tap=False, flipped={"ISO1", "ISO2"},
              diff_order=[("sbl", "sblb"), ("vdd",), ("bl", "blb")])
    return block.finish()


def via3_array(canvas, x1, y1, x2, y2):
    count_x = max(1, int((x2 - x1 - 0.2) / 0.4) + 1)
    count_y = max(1, int((y2 - y1 - 0.2) / 0.4) + 1)
    x0 = (x1 + x2) / 2 - (count_x - 1) * 0.2
    y0 = (y1 + y2) / 2 - (count_y - 1) * 0.2
    for i in range(count_x):
        for j in range(count_y):
            canvas.square("via3", x0 + 0.4 * i, y0 + 0.4 * j, 0.2)


def capacitors(canvas, driver_bottom):
    """Cb and Cg on metal 3 and 4 over the last cells, centred between the bitlines and fed from the driver above."""
    landing = driver_bottom - 0.3
    middle = PITCH / 2

    # plate: Cb top plate, up on metal 4 to a metal 3 island under the driver
    canvas.box("met3", middle - 0.165, landing - 0.8, middle + 0.165, landing + 0.3)
    canvas.square("via3", middle, landing - 0.5, 0.2)
    cb_w, cb_l = MIM_CB
    cb_top = landing - 2.5  # the island keeps 1.34 um from every capacitor
    cb_bottom = cb_top - cb_l
    canvas.box("met4", middle - 0.3, cb_top - 0.1, middle + 0.3, landing - 0.2)
    canvas.box("capm", middle - cb_w / 2, cb_bottom, middle + cb_w / 2, cb_top)
    canvas.box("met4", middle - cb_w / 2, cb_bottom, middle + cb_w / 2, cb_top)
    via3_array(canvas, middle - cb_w / 2 + 0.14, cb_bottom + 0.14, middle + cb_w / 2 - 0.14, cb_top - 0.14)

    # nbl: Cb bottom plate with a ledge below it for Cg, up on metal 3 to the driver at both nbl risers
    ledge = cb_bottom - 1.5
    canvas.box("met3", middle - cb_w / 2 - 0.14, ledge, middle + cb_w / 2 + 0.14, cb_top + 0.3)
    for x in KICK_SLOTS["nbl"]:
        canvas.box("met3", x - 0.165, cb_top, x + 0.165, landing + 0.3)

    # Cg: nbl on top, vss below; its metal 4 reaches up to the ledge
    cg_w, cg_l = MIM_CG
    cg_top = ledge - 1.5
    cg_bottom = cg_top - cg_l
    cg_x = middle - cg_w / 2
    canvas.box("capm", cg_x, cg_bottom, cg_x + cg_w, cg_top)
    canvas.box("met4", cg_x, cg_bottom, cg_x + cg_w, cg_top)
    via3_array(canvas, cg_x + 0.14, cg_bottom + 0.14, cg_x + cg_w - 0.14, cg_top - 0.14)
    canvas.box("met4", middle - 0.6, cg_top, middle + 0.6, cb_bottom - 0.3)
    via3_array(canvas, middle - 0.4, ledge + 0.2, middle + 0.4, cb_bottom - 0.5)
    canvas.box("met3", cg_x - 0.3, cg_bottom - 0.3, cg_x + cg_w + 0.3, cg_top + 0.3)

    # The vss plate drops onto the vss strap of the cell below, between the bitlines, so neither bitline
    # runs under it.
    strap = max(y for y in canvas.ground if y < cg_bottom - 0.6)
    canvas.box("met3", middle - 0.3, strap - 0.3, middle + 0.3, cg_bottom - 0.3)
    canvas.square("via2", middle, strap, 0.2)
    canvas.box("met2", middle - 0.2, strap - 0.2, middle + 0.2, strap + 0.2)
    via1(canvas, middle, strap)


def draw(layout, name):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    y = sense_amp(canvas, 0.0)
    cells_start = y
    for index in range(16):
        bitcell(canvas, index, y + CELL_MARGIN + index * CELL_HEIGHT)
    y += 16 * CELL_HEIGHT + 2 * CELL_MARGIN
    canvas.box("nwell", PITCH / 2 - 1.22, cells_start, PITCH / 2 + 1.22, y + 0.2)  # encloses the last well tap
    capacitors(canvas, y)
    height = write_driver(canvas, y)

    # rails, and bitlines of equal length
    bitline = (min(canvas.spans["bl"][0], canvas.spans["blb"][0]), max(canvas.spans["bl"][1], canvas.spans["blb"][1]))
    for net, x in GLOBAL_SLOTS.items():
        low, high = (0.0, height) if net in ("vdd", "vss") else bitline
        half = 0.13 if net in ("vdd", "vss") else 0.07  # a narrow bitline, widened only at its vias
        canvas.box("met2", x - half, low - 0.2, x + half, high + 0.2)
        canvas.label("met2_label", net, x, (low + high) / 2)
    vias = cell.shapes(canvas.index["via"])
    for net in ("bl", "blb"):
        x = GLOBAL_SLOTS[net]
        for shape in vias.each():
            box = shape.dbbox()
            if abs(box.center().x - x) < 0.01:
                canvas.box("met2", x - 0.13, box.center().y - 0.16, x + 0.13, box.center().y + 0.16)
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw(layout, "column")
    layout.write(path)
    return layout, top


def build_pair(path):
    """Two columns side by side, every port labelled in the top cell, each column's own with its bit's number."""
    layout = db.Layout()
    layout.dbu = 0.001
    column = draw(layout, "column")
    top = layout.create_cell("column_pair")
    labels = []
    for name in ("met1_label", "met2_label"):
        shapes = column.shapes(layout.layer(*LAYERS[name]))
        labels += [(name, shape.text_string, shape.text_dpos) for shape in shapes.each() if shape.is_text()]
        shapes.clear()
    for bit in range(2):
        offset = db.DVector(bit * PITCH, 0)
        top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(offset)))
        for name, text, position in labels:
            if text in OWN_PORTS:
                text = f"{text}{bit}"
            elif bit:
                continue
            top.shapes(layout.layer(*LAYERS[name])).insert(db.DText(text, db.DTrans(position + offset)))
    layout.write(path)
    return layout, top


def picture(layout, top, path, pieces=4, scale=22):
    """A small picture of the column, cut into pieces placed side by side from the bottom up."""
    import os

    import klayout.lay as lay

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = top.dbbox()
    step = box.height() / pieces
    width, height = int((box.width() + 1.0) * scale), int(step * scale)
    gap = 12
    sheet = lay.PixelBuffer(pieces * (width + gap) - gap, height)
    sheet.fill(0xffffffff)
    for index in range(pieces):
        piece = db.DBox(box.left - 0.5, box.bottom + index * step, box.right + 0.5, box.bottom + (index + 1) * step)
        image = view.get_pixels_with_options(width, height, 0, 1, 0, piece)
        offset = index * (width + gap)
        for y in range(height):
            for x in range(width):
                sheet.set_pixel(offset + x, y, image.pixel(x, y))
    sheet.write_png(path)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--pair", help="also write two columns side by side to this GDS")
    parser.add_argument("--picture")
    args = parser.parse_args()
    layout, top = build(args.gds)
    if args.pair:
        build_pair(args.pair)
    if args.picture:
        picture(layout, top, args.picture)
