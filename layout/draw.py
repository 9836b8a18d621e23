"""Draws the discriminator and the trim DAC into build/layout/CELL.gds.

Devices take their nets and sizes from the schematics and stand in rows. Contacts reach the
metal 2 tracks of the channels between rows on metal 1, and nets on several channels rise on
metal 3.
"""

import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "met2_label": (69, 5), "met3_label": (70, 5),
}

# contact stack and spacing, um
CONTACT = 0.17
END = 0.29            # diffusion beyond the gate, as the schematic's ad and as assume
CONTACT_PITCH = 0.34
STUB = 0.26           # metal 1 stubs and metal 2 tracks
PITCH = 0.46          # tracks, so that stubs from both sides clear each other
RISER = 0.34
RISER_PITCH = 0.64
GAP = 0.4             # between items of a row
WELL_GAP = 2.2        # between items of different n-wells
WELL_MARGIN = 0.4
PAD_DEPTH = 0.6       # gate contacts below the diffusion
CHANNEL_MARGIN = 0.35


def snap(value):
    return round(value / 0.005) * 0.005


# schematic

class Device:
    def __init__(self, name, nets, model, values):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.kind = "p" if "pfet" in model else "n"
        self.w, self.l = float(values["w"]), float(values["l"])
        self.fingers = int(values.get("nf", 1))


def read_cell(name):
    text = (ROOT / "cells" / f"{name}.spice").read_text()
    ports, devices = None, {}
    for line in text.split("\n"):
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt"):
            ports = line.split()[2:]
        elif line[:1].lower() == "x":
            words = line.split()
            values = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words if "=" not in word]
            devices[plain[0]] = Device(plain[0], plain[1:5], plain[5], values)
    return ports, devices


# row items

class Strip:
    """One diffusion strip: contacts[i] lies left of finger i, gates[i] = (device name or None, gate net)."""

    def __init__(self, kind, body, w, l, contacts, fingers):
        assert len(contacts) == len(fingers) + 1
        self.kind, self.body, self.w, self.l = kind, body, w, l
        self.contacts, self.fingers = contacts, fingers
        self.width = len(contacts) * END + len(fingers) * l


class Tap:
    width = 0.41

    def __init__(self, kind, net):
        self.kind, self.body, self.net, self.w = kind, net, net, 0.41


def with_taps(items, kind, span=26.0):
    """Taps at both ends and wherever the diffusion would lie more than span / 2 from one."""
    tap = (lambda item: Tap("p", item.body)) if kind == "p" else (lambda item: Tap("n", "vss"))
    placed, since = [tap(items[0])], 0.0
    for item in items:
        if since + GAP + item.width > span or placed[-1].body != item.body:
            if not isinstance(placed[-1], Tap):
                placed.append(tap(placed[-1]))
            if placed[-1].body != item.body:
                placed.append(tap(item))
            since = 0.0
        placed.append(item)
        since += GAP + item.width
    placed.append(tap(items[-1]))
    return placed


def single(device, reverse=False):
    ends = [device.drain, device.source] if reverse else [device.source, device.drain]
    return Strip(device.kind, device.body, device.w, device.l, ends, [(device.name, device.gate)])


def dummy(kind, net, w, l):
    return Strip(kind, net, w, l, [net, net], [(None, net)])


def fingers(device):
    """A multi-finger device with its sources outside."""
    width = device.w / device.fingers
    contacts = [device.source if n % 2 == 0 else device.drain for n in range(device.fingers + 1)]
    gates = [(device.name, device.gate)] * device.fingers
    return Strip(device.kind, device.body, width, device.l, contacts, gates)


def interleaved(first, second, pattern, dummy_net, ends=(True, True)):
    """Two devices with a common source, in pairs of fingers that share a drain (pattern such as ABBA).
    ends says which ends get a dummy finger."""
    assert first.source == second.source == dummy_net and first.l == second.l and first.body == second.body
    width = first.w / first.fingers
    contacts, gates = [dummy_net], []
    if ends[0]:
        contacts, gates = [dummy_net, dummy_net], [(None, dummy_net)]
    for letter in pattern:
        device = first if letter == "A" else second
        contacts += [device.drain, device.source]
        gates += [(device.name, device.gate)] * 2
    if ends[1]:
        contacts.append(dummy_net)
        gates.append((None, dummy_net))
    return Strip(first.kind, first.body, width, first.l, contacts, gates)


# drawing

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))


def contact_rows(height):
    """The contact centres across a strip of this height, at least 0.06 from its edges."""
    count = int((height - 0.12 - CONTACT) / CONTACT_PITCH + 1e-9) + 1
    span = CONTACT + (count - 1) * CONTACT_PITCH
    start = snap((height - span) / 2)
    return [start + CONTACT / 2 + n * CONTACT_PITCH for n in range(count)]


class Row:
    """Items side by side. A flipped row has its gate contacts above the diffusion and its others below."""

    def __init__(self, items, kind, flipped=False, indent=0.0):
        self.items, self.kind, self.flipped = items, kind, flipped
        self.height = max(item.w for item in items)
        self.places, x = [], indent
        for n, item in enumerate(items):
            if n:
                before = items[n - 1]
                x += WELL_GAP if kind == "p" and before.body != item.body else GAP
            self.places.append(snap(x))
            x += item.width
        self.width = x
        contacts, gates = ("down", "up") if flipped else ("up", "down")
        self.terminals = []   # (x, offset from the row's base, net, way to the channel)
        for item, x in zip(items, self.places):
            if isinstance(item, Tap):
                self.terminals.append((x + item.width / 2, self.level(0), item.net, contacts))
                continue
            for n, net in enumerate(item.contacts):
                self.terminals.append((self.contact_x(item, x, n), self.level(self.stub_start(item)), net, contacts))
            for n, (_, net) in enumerate(item.fingers):
                self.terminals.append((self.gate_x(item, x, n), self.level(-0.24), net, gates))

    def level(self, offset):
        return self.height - offset if self.flipped else offset

    def box(self, drawing, layer, x0, y0, x1, y1):
        drawing.box(layer, x0, self.base + self.level(y0), x1, self.base + self.level(y1))

    def square(self, drawing, layer, x, y, size):
        self.box(drawing, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    @staticmethod
    def contact_x(item, x, n):
        return x + n * (END + item.l) + END / 2

    @staticmethod
    def gate_x(item, x, n):
        return x + (n + 1) * END + n * item.l + item.l / 2

    @staticmethod
    def stub_start(item):
        return contact_rows(item.w)[-1] - CONTACT / 2 - 0.06

    def draw(self, drawing, base):
        self.base = base
        wells = []
        for n, (item, x) in enumerate(zip(self.items, self.places)):
            left = self.places[n] - self.places[n - 1] - self.items[n - 1].width if n else 0.25
            right = self.places[n + 1] - x - item.width if n + 1 < len(self.items) else 0.25
            implant_left = left / 2 if left < 0.98 else 0.3
            implant_right = right / 2 if right < 0.98 else 0.3
            tap = isinstance(item, Tap)
            implant = "nsdm" if (item.kind == "n") != tap else "psdm"
            self.box(drawing, implant, x - implant_left, -0.125, x + item.width + implant_right, self.height + 0.125)
            if self.kind == "p":
                if wells and wells[-1][0] == item.body:
                    wells[-1][2] = x + item.width
                else:
                    wells.append([item.body, x, x + item.width])
            if tap:
                self.box(drawing, "tap", x, 0, x + item.width, item.w)
                centre = x + item.width / 2
                self.square(drawing, "licon", centre, item.w / 2, CONTACT)
                self.box(drawing, "li", centre - CONTACT / 2, 0.02, centre + CONTACT / 2, item.w - 0.02)
                self.square(drawing, "mcon", centre, item.w / 2, CONTACT)
                continue
            self.draw_strip(drawing, item, x)
        for _, x0, x1 in wells:
            self.box(drawing, "nwell", x0 - WELL_MARGIN, -WELL_MARGIN, x1 + WELL_MARGIN, self.height + WELL_MARGIN)
        self.box(drawing, "npc", self.places[0] - 0.3, -0.57, self.width + 0.3, -0.2)

    def draw_strip(self, drawing, item, x):
        self.box(drawing, "diff", x, 0, x + item.width, item.w)
        rows = contact_rows(item.w)
        for n in range(len(item.contacts)):
            centre = self.contact_x(item, x, n)
            for y in rows:
                self.square(drawing, "licon", centre, y, CONTACT)
            extra = max(0.08, (0.36 - (rows[-1] - rows[0] + CONTACT)) / 2)
            self.box(drawing, "li", centre - CONTACT / 2, rows[0] - CONTACT / 2 - extra,
                     centre + CONTACT / 2, rows[-1] + CONTACT / 2 + extra)
            self.square(drawing, "mcon", centre, rows[-1], CONTACT)
        for n in range(len(item.fingers)):
            left = x + (n + 1) * END + n * item.l
            centre = left + item.l / 2
            self.box(drawing, "poly", left, -0.55, left + item.l, item.w + 0.13)
            self.box(drawing, "poly", centre - 0.135, -0.55, centre + 0.135, -0.22)
            self.box(drawing, "licon", centre - CONTACT / 2, -0.47, centre + CONTACT / 2, -0.30)
            self.box(drawing, "li", centre - CONTACT / 2, -0.59, centre + CONTACT / 2, -0.22)
            self.box(drawing, "mcon", centre - CONTACT / 2, -0.47, centre + CONTACT / 2, -0.30)


class Block:
    def __init__(self, name, rows):
        self.name, self.rows = name, rows
        self.ports, self.devices = read_cell(name)
        self.check_devices()

    def check_devices(self):
        drawn = {}
        for row in self.rows:
            for item in row.items:
                if isinstance(item, Tap):
                    continue
                for n, (name, gate) in enumerate(item.fingers):
                    ends = {item.contacts[n], item.contacts[n + 1]}
                    if name is None:
                        assert ends == {gate} and item.body == gate, f"{self.name}: a dummy at {gate} is not shorted"
                        continue
                    device = self.devices[name]
                    assert ends == {device.drain, device.source} and gate == device.gate, f"{self.name}: {name} is wired wrongly"
                    assert (device.kind, device.body) == (row.kind, item.body), f"{self.name}: {name} is in the wrong well"
                    assert math.isclose(device.w / device.fingers, item.w) and device.l == item.l, f"{self.name}: {name} has other sizes"
                    drawn[name] = drawn.get(name, 0) + 1
        for name, device in self.devices.items():
            assert drawn.get(name) == device.fingers, f"{self.name}: {name} is drawn with {drawn.get(name, 0)} fingers"

    def place(self):
        """Rows and channels from the bottom up: channel n lies under row n."""
        channels = [{"below": [], "above": []} for _ in range(len(self.rows) + 1)]
        for n, row in enumerate(self.rows):
            for x, y, net, way in row.terminals:
                channels[n + 1 if way == "up" else n]["below" if way == "up" else "above"].append((x, y, net))
        self.channels = channels
        self.place_risers()
        for channel in channels:
            channel["levels"] = self.pack_tracks(channel)

    def place_risers(self):
        """A metal 3 riser for each net on more than one channel, near the middle of its contacts."""
        spans, contacts = {}, {}
        for n, channel in enumerate(self.channels):
            for key in ("below", "above"):
                for x, _, net in channel[key]:
                    spans.setdefault(net, set()).add(n)
                    contacts.setdefault(net, []).append(x)
        width = max(row.width for row in self.rows)
        self.risers, placed = {}, []
        for net in sorted((net for net in spans if len(spans[net]) > 1), key=lambda net: min(spans[net]) - max(spans[net])):
            low, high = min(spans[net]), max(spans[net])
            xs = sorted(contacts[net])
            middle = xs[len(xs) // 2]
            for step in range(400):
                x = snap(middle + (step + 1) // 2 * RISER_PITCH * (1 if step % 2 else -1))
                if not 0.3 < x < width - 0.3:
                    continue
                if any(abs(x - other) < RISER_PITCH and low <= other_high and other_low <= high
                       for other, other_low, other_high in placed):
                    continue
                if any(abs(x - via) < 0.45 for via in xs):
                    continue
                break
            else:
                raise SystemExit(f"{self.name}: no room for the riser of {net}")
            self.risers[net] = [x, low, high]
            placed.append((x, low, high))

    def pack_tracks(self, channel):
        """Track levels from the bottom up. Nets that do not overlap share a level, and a stub from below
        never passes one from above at the same place."""
        below = list(dict.fromkeys(net for _, _, net in channel["below"]))
        above = list(dict.fromkeys(net for _, _, net in channel["above"]))
        nets = [net for net in below if net not in above] + [net for net in below if net in above]
        nets += [net for net in above if net not in below]
        lower = {net: set() for net in nets}
        for x, _, net in channel["below"]:
            for other_x, _, other in channel["above"]:
                if other != net and abs(x - other_x) < STUB + 0.14:
                    lower[other].add(net)
        span = {}
        for key in ("below", "above"):
            for x, _, net in channel[key]:
                span.setdefault(net, []).append(x)
        for net in nets:
            if net in self.risers:
                span[net].append(self.risers[net][0])
            span[net] = (min(span[net]) - 0.35, max(span[net]) + 0.35)
        used, levels, order = {}, {}, []
        while nets:
            ready = [net for net in nets if not lower[net] - set(order)]
            if not ready:
                raise SystemExit(f"{self.name}: the stubs of {', '.join(nets)} cross in one channel")
            net = ready[0]
            nets.remove(net)
            order.append(net)
            x0, x1 = span[net]
            level = max([levels[other] + 1 for other in lower[net]] + [0])
            while any(x0 < b and a < x1 for a, b in used.get(level, [])):
                level += 1
            levels[net] = level
            used.setdefault(level, []).append((x0, x1))
        # a channel fed from above alone keeps its first nets nearest to that row
        if not below:
            top = max(levels.values(), default=0)
            levels = {net: top - level for net, level in levels.items()}
        return levels

    def draw(self, path):
        self.place()
        drawing = Drawing(self.name)
        y = 0.0
        for n, channel in enumerate(self.channels):
            floor = y + CHANNEL_MARGIN + STUB / 2
            channel["y"] = {net: floor + level * PITCH for net, level in channel["levels"].items()}
            top = max(channel["y"].values(), default=floor)
            y = max(top + STUB / 2 + CHANNEL_MARGIN, y + 0.9)
            if n < len(self.rows):
                y += WELL_MARGIN + (0 if self.rows[n].flipped else PAD_DEPTH)
                self.rows[n].draw(drawing, y)
                y += self.rows[n].height + WELL_MARGIN + (PAD_DEPTH if self.rows[n].flipped else 0)
        for n, channel in enumerate(self.channels):
            channel["stubs"] = []
            for key, way in (("below", 1), ("above", -1)):
                row = self.rows[n - 1] if way == 1 else self.rows[n] if n < len(self.rows) else None
                for x, start, net in channel[key]:
                    channel["stubs"].append((x, row.base + start, channel["y"][net] + way * 0.16, net))
            self.check_stubs(channel["stubs"])
        for channel in self.channels:
            self.draw_channel(drawing, channel)
        for net, (x, low, high) in self.risers.items():
            levels = [channel["y"][net] for channel in self.channels if net in channel["y"]]
            drawing.box("met3", x - RISER / 2, min(levels) - 0.165, x + RISER / 2, max(levels) + 0.165)
            for level in levels:
                drawing.square("via2", x, level, 0.2)
                drawing.box("met2", x - 0.185, level - 0.14, x + 0.185, level + 0.14)
        self.label(drawing)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(drawing.cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = drawing.cell.bounding_box()
        return x1 - x0, y1 - y0

    def draw_channel(self, drawing, channel):
        stubs, vias = channel["stubs"], {}
        for n, (x, start, end, net) in enumerate(stubs):
            drawing.box("met1", x - STUB / 2, start, x + STUB / 2, end)
            if all(abs(x - other) >= 0.32 for other in vias.get(net, [])):
                vias.setdefault(net, []).append(x)
                drawing.square("via", x, channel["y"][net], 0.15)
            # stubs of one net that nearly touch are joined, since metal 1 spacing holds within a net too
            for other_x, other_start, other_end, other in stubs[n + 1:]:
                if other == net and abs(x - other_x) < STUB + 0.14:
                    low = max(min(start, end), min(other_start, other_end))
                    high = min(max(start, end), max(other_start, other_end))
                    drawing.box("met1", min(x, other_x) - STUB / 2, low, max(x, other_x) + STUB / 2, high)
        for net, level in channel["y"].items():
            xs = [x for x, _, _, other in stubs if other == net]
            if net in self.risers:
                xs.append(self.risers[net][0])
            drawing.box("met2", min(xs) - 0.16, level - STUB / 2, max(xs) + 0.16, level + STUB / 2)

    def check_stubs(self, stubs):
        for n, (x, start, end, net) in enumerate(stubs):
            low, high = sorted((start, end))
            for other_x, other_start, other_end, other in stubs[n + 1:]:
                other_low, other_high = sorted((other_start, other_end))
                if other != net and abs(x - other_x) < STUB + 0.14 and low < other_high + 0.1399 and other_low < high + 0.1399:
                    raise SystemExit(f"{self.name}: stubs of {net} and {other} collide at x = {x:.3f}")

    def label(self, drawing):
        for port in self.ports:
            if port in self.risers:
                levels = [channel["y"][port] for channel in self.channels if port in channel["y"]]
                drawing.label("met3_label", port, self.risers[port][0], (min(levels) + max(levels)) / 2)
                continue
            for channel in self.channels:
                if port in channel["y"]:
                    xs = [x for key in ("below", "above") for x, _, net in channel[key] if net == port]
                    drawing.label("met2_label", port, min(xs), channel["y"][port])
                    break
            else:
                raise SystemExit(f"{self.name}: port {port} is not drawn")


# discriminator

def discriminator():
    _, devices = read_cell("disc")
    device = devices.__getitem__

    # The load is split around the devices on trim_node, the high-impedance first-stage output,
    # so that its wiring stays short. Its halves keep the ABBA order of the whole, the cascodes
    # stand above it and the second stage under its pmos half.
    load = device("xload_d"), device("xload_m")
    gnd_row = Row(with_taps([*(single(device(name)) for name in ("xcal_n", "xsel_agnd_n", "xsel_vth_n", "xlift_ped", "xclamp_ped")),
                             interleaved(*load, "AB", "vss", ends=(True, False)),
                             *(single(device(name)) for name in ("xclamp_trim", "xlift_trim")), fingers(device("xamp_trim")),
                             interleaved(*load, "BA", "vss", ends=(False, True)),
                             fingers(device("xamp_ped")), single(device("xout_n"))],
                            "n"), "n")
    cascode_row = Row(with_taps([single(device("xcal_p")), single(device("xsel_agnd_p")), single(device("xsel_vth_p")),
                                 fingers(device("xcas_thr")), fingers(device("xcas_shp")),
                                 fingers(device("xmir_d")), fingers(device("xmir_m")), single(device("xout_p"))], "p"),
                      "p", flipped=True, indent=4.0)

    # alternate rows face each other, so that gates share one channel and drains another
    pair_rows = [Row(with_taps([interleaved(device("xin_shp"), device("xin_thr"), pattern, "tail")], "p"), "p",
                     flipped=n % 2 == 0, indent=4.0)
                 for n, pattern in enumerate(["ABBAABBAABBA"] * 4)]

    # reference units in the middle of the tail units, clamp sources beside them on the same gate
    order = [*(f"xtail{n}" for n in range(1, 7)), "xref1", "xtail7", "xtail8", "xref2", *(f"xtail{n}" for n in range(9, 15))]
    mirror_row = Row(with_taps([single(device("xclamp_src_a"), reverse=True), *(single(device(name)) for name in order),
                                single(device("xclamp_src_b"))], "p"), "p", flipped=True)

    return Block("disc", [gnd_row, cascode_row, *pair_rows, mirror_row])


# trim DAC

ARRAY_ROWS, ARRAY_COLUMNS = 9, 7


def centroid_slots(groups):
    """Slots of the unit array for {group: unit count}: one odd group at the centre, the rest in point-mirrored pairs."""
    centre = (ARRAY_ROWS // 2, ARRAY_COLUMNS // 2)
    pairs = [(r, c) for r in range(ARRAY_ROWS) for c in range(ARRAY_COLUMNS) if (r, c) < centre]
    # a column is about twice as far from the next as a row
    pairs.sort(key=lambda slot: ((slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2 * 4, slot))
    total = len(pairs)
    odd = [group for group, count in groups.items() if count % 2]
    assert len(odd) == 1 and sum(groups.values()) == 2 * total + 1
    # spread each group's pairs evenly over the rings from the centre outwards
    order = sorted((((k + 0.5) * total / (count // 2), group) for group, count in groups.items()
                    for k in range(count // 2)))
    slots = {odd[0]: [centre]}
    for (r, c), (_, group) in zip(pairs, order):
        slots.setdefault(group, []).extend([(r, c), (ARRAY_ROWS - 1 - r, ARRAY_COLUMNS - 1 - c)])
    return slots


def trim_dac():
    _, devices = read_cell("trim_dac")
    device = devices.__getitem__
    groups = {
        "ref": [f"xref{n}" for n in range(10)],
        **{f"bit{b}": [f"xbit{b}_u{n}" for n in range(2 ** b)] for b in range(5)},
        "ped": [f"xped_u{n}" for n in range(16)],
        "half": ["xhalf_u0", "xhalf_u1"],
        "dummy": [None] * 4,
    }
    slots = centroid_slots({group: len(names) for group, names in groups.items()})
    grid = [[None] * ARRAY_COLUMNS for _ in range(ARRAY_ROWS)]
    for group, names in groups.items():
        for name, (r, c) in zip(names, slots[group]):
            grid[r][c] = (group, name)
    unit = device("xref0")

    def unit_row(cells):
        units = [dummy("p", "vdd", unit.w, unit.l)]
        units += [single(device(name)) if name else dummy("p", "vdd", unit.w, unit.l) for _, name in cells]
        units += [dummy("p", "vdd", unit.w, unit.l)]
        # taps between the column groups 2, 2, 1, 2, 2, which keeps the row symmetric
        items = []
        for group in (units[:2], units[2:4], units[4:5], units[5:7], units[7:]):
            items += [Tap("p", "vdd"), *group]
        return Row(items + [Tap("p", "vdd")], "p")

    edge = [(None, None)] * ARRAY_COLUMNS
    array_rows = [unit_row(edge)] + [unit_row(row) for row in grid] + [unit_row(edge)]

    bits = [f"trim{b}" for b in range(4, -1, -1)] + ["cal"]
    drivers_n = [single(device(f"x{bit}_inv{k}_n")) for bit in bits for k in (1, 2)]
    drivers_p = [single(device(f"x{bit}_inv{k}_p")) for bit in bits for k in (1, 2)]
    switches = [single(device(f"xbit{b}_{way}")) for b in range(4, -1, -1) for way in ("on", "off")]
    switches += [single(device(name)) for name in ("xhalf_on", "xhalf_off", "xped_on")]
    driver_row = Row(with_taps(drivers_n, "n"), "n")
    switch_row = Row(with_taps(switches + drivers_p, "p"), "p")
    return Block("trim_dac", [driver_row, switch_row, *array_rows])


def main():
    out = ROOT / "build" / "layout"
    cells = sys.argv[1:] or ["disc", "trim_dac"]
    for name in cells:
        block = {"disc": discriminator, "trim_dac": trim_dac}[name]()
        width, height = block.draw(out / f"{name}.gds")
        print(f"{name}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    main()
