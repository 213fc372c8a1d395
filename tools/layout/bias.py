import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import rect

NAME = "bias"
SCHEMATIC = kit.ROOT / "circuits" / "bias.sp"
OUTPUT = kit.BUILD / f"{NAME}.gds"

# rows, bottom to top
ROWS = (
    ("switch", "pmos"),
    ("mirror", "pmos"),
    ("reference", "nmos"),
    ("replica", "nmos"),
    ("boost", "pmos"),
    ("filter", "res"),
    ("caps", "cap"),
)

# name, row.group, upper net, gate, lower net, w, l, ng
# the upper net is tied out to the channel above the row, the lower one to the channel below
MOS = (
    ("xi1p", "switch.enable", "enb", "en", "vdd", 4, 0.13, 1),
    ("xi2p2", "switch.enable", "enhstack", "enb", "vdd", 48, 0.13, 4),
    ("xi2p1", "switch.enable", "enhstack", "enb", "enh", 48, 0.13, 4),
    ("xmxs", "switch.sense", "steersource", "enb", "vdd", 20, 0.13, 2),
    ("xmx", "switch.sense", "steersource", "cascode", "steer", 100, 0.5, 10),
    ("xpux", "switch.sense", "cascode", "enh", "vdd", 2, 0.13, 1),
    ("xms3", "switch.sense", "sense", "enb", "vdd", 50, 0.13, 5),
    ("xms4", "switch.sense", "drive", "enb", "vdd", 72, 0.13, 6),
    ("xms1", "switch.core", "core1", "enb", "vdd", 8, 0.13, 1),
    ("xms2", "switch.core", "core2", "enb", "vdd", 8, 0.13, 1),
    ("xpu", "switch.core", "pgate", "enh", "vdd", 2, 0.13, 1),
    ("xsu", "switch.core", "kick", "vss", "vdd", 0.3, 4, 1),
    ("xms5", "switch.vb3", "source3", "enb", "vdd", 30, 0.13, 3),
    ("xms6", "switch.vbs", "source6", "enb", "vdd", 16, 0.13, 2),
    ("xm1c", "reference.vb1", "cascode", "enh", "replica1", 5, 0.13, 1),
    ("xmh", "reference.vb1", "gate1", "gate1", "vss", 20, 0.13, 4),
    ("xmz", "reference.vb1", "gate1", "steer", "vss", 16, 0.25, 4),
    ("xmy", "reference.vb1", "steer", "steer", "vss", 4, 0.25, 1),
    ("xpny", "reference.vb1", "steer", "enb", "vss", 1, 0.13, 1),
    ("xpng1", "reference.vb1", "gate1", "enb", "vss", 2, 0.13, 1),
    ("xsf2", "reference.start", "kickstack", "enh", "vss", 4, 0.13, 1),
    ("xsf1", "reference.start", "kickstack", "enh", "kickfoot", 4, 0.13, 1),
    ("xsi", "reference.start", "pgate", "kick", "kickfoot", 1, 1, 1),
    ("xsd", "reference.start", "kick", "ngate", "kickfoot", 5, 0.18, 1),
    ("xpn", "reference.start", "ngate", "enb", "vss", 1, 0.13, 1),
    ("xmf2", "reference.core", "core3", "enh", "pgate", 4, 0.13, 1),
    ("xmn1", "reference.core", "ngate", "ngate", "vss", 20, 0.18, 4),
    ("xmn2", "reference.core", "core3", "ngate", "vres", 220, 2, 44),
    ("xpnv1", "replica.vb1", "vb1", "enb", "vss", 4, 0.13, 1),
    ("xbn1", "replica.vb1", "vb1", "boost", "boost1", 16, 0.5, 2),
    ("xbm1", "replica.vb1", "vb1", "boostb", "vb1", 8, 0.5, 1),
    ("xi1n1", "replica.logic", "enbstack", "en", "enb", 4, 0.13, 1),
    ("xi1n2", "replica.logic", "enbstack", "en", "vss", 4, 0.13, 1),
    ("xi2n", "replica.logic", "enh", "enb", "vss", 20, 0.13, 1),
    ("xdr", "replica.logic", "delay", "enb", "vss", 2, 0.13, 1),
    ("xdi2", "replica.logic", "delaystack", "delay", "delayb", 1, 0.13, 1),
    ("xdi3", "replica.logic", "delaystack", "delay", "vss", 1, 0.13, 1),
    ("xna3", "replica.logic", "boostb", "delayb", "booststack1", 2, 0.13, 1),
    ("xna4", "replica.logic", "booststack2", "enh", "booststack1", 2, 0.13, 1),
    ("xna5", "replica.logic", "booststack2", "enh", "vss", 2, 0.13, 1),
    ("xbi3", "replica.logic", "boost", "boostb", "vss", 2, 0.13, 1),
    ("xpng3", "replica.vb3", "gate3", "enb", "vss", 2, 0.13, 1),
    ("xpnv3", "replica.vb3", "vb3", "enb", "vss", 2, 0.13, 1),
    ("xbn3", "replica.vb3", "vb3", "boost", "gate3", 10, 0.13, 2),
    ("xbm3", "replica.vb3", "vb3", "boostb", "vb3", 5, 0.13, 1),
    ("xpngs", "replica.vbs", "gatesink", "enb", "vss", 1, 0.13, 1),
    ("xpnvs", "replica.vbs", "vbs", "enb", "vss", 2, 0.13, 1),
    ("xbns", "replica.vbs", "vbs", "boost", "gatesink", 10, 0.13, 2),
    ("xbms", "replica.vbs", "vbs", "boostb", "vbs", 5, 0.13, 1),
    ("xbp1", "boost.vb1", "vb1", "boostb", "boost1", 60, 0.5, 6),
    ("xbq1", "boost.vb1", "vb1", "boost", "vb1", 30, 0.5, 3),
    ("xdi1", "boost.logic", "delayb", "delay", "vdd", 2, 0.13, 1),
    ("xna1", "boost.logic", "boostb", "enh", "vdd", 2, 0.13, 1),
    ("xna2", "boost.logic", "boostb", "delayb", "vdd", 2, 0.13, 1),
    ("xbi2", "boost.logic", "booststack3", "boostb", "vdd", 4, 0.13, 1),
    ("xbi1", "boost.logic", "booststack3", "boostb", "boost", 4, 0.13, 1),
    ("xbp3", "boost.vb3", "vb3", "boostb", "gate3", 20, 0.5, 2),
    ("xbq3", "boost.vb3", "vb3", "boost", "vb3", 10, 0.5, 1),
    ("xbps", "boost.vbs", "vbs", "boostb", "gatesink", 10, 0.5, 2),
    ("xbqs", "boost.vbs", "vbs", "boost", "vbs", 5, 0.5, 1),
)

# mirror devices, split into one unit a finger: name, drain, source, w, l, ng
MIRRORS = (
    ("xmp1", "ngate", "core1", 20, 0.5, 4),
    ("xmp2", "pgate", "core2", 20, 0.5, 4),
    ("xmp3", "cascode", "sense", 125, 0.5, 25),
    ("xmp4", "gate1", "drive", 180, 0.5, 36),
    ("xmp5", "gate3", "source3", 55, 0.5, 11),
    ("xmp6", "gatesink", "source6", 40, 0.5, 8),
)
MIRROR_GATE = "pgate"

# name, row.group, lower end, upper end, w, l, orientation
RESISTORS = (
    ("xrb", "reference.core", "vres", "vss", 2, 22.95, "h"),
    ("xrf1", "filter.vb1", "gate1", "vb1", 0.5, 8, "v"),
    ("xrbb", "filter.vb1", "gate1", "boost1", 2, 2.8, "v"),
    ("xrd", "filter.delay", "enh", "delay", 0.5, 160, "h"),
    ("xrf3", "filter.vb3", "gate3", "vb3", 0.5, 8, "v"),
    ("xrfs", "filter.vbs", "gatesink", "vbs", 0.5, 8, "v"),
)

# name, column, top plate, bottom plate, w, l (a column stacks upward)
CAPS = (
    ("xcx", 0, "vdd", "cascode", 28, 28),
    ("xcd", 0, "delay", "vss", 26, 26),
    ("xcf3", 1, "vb3", "vss", 52, 52),
    ("xcfs", 2, "vbs", "vss", 36, 36),
)

# ports, with the filter outputs placed along the top edge as a fraction of the width
TOP_PORTS = {"vb3": 0.5, "vbs": 1.0}
LEFT_RISERS = ("gate1", "replica1", "en", "vb1")
RIGHT_RISERS = ("gate3", "gatesink")
EDGE_RISERS = ("gate1", "replica1", "enh", "vb1", "gate3", "gatesink")
POWER = ("vss", "vdd")
TRACK_WIDTH = {"vdd": 1.5, "vss": 1.5, "drive": 0.6, "gate1": 0.6, "sense": 0.5, "cascode": 0.4, "source3": 0.4}

# pitches and clearances
GAP = 1.5
UNIT_SPACE = 0.32
ACTIVE_Y = 1.6
TRACK = 0.3
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
RISER = 0.3
RISER_PITCH = 0.6
PORT_WIDTH = 2.0
SPINE = 4.0
RAIL = 3.0
CORRIDOR_MARGIN = 1.5
# greatest space from n+ active to a substrate tie (LU.b)
LATCHUP_REACH = 20.0


def snap(value):
    return kit.snap(value)


def row_of(entry):
    return entry[1].split(".")[0]


def mos_kind(entry):
    return dict(ROWS)[row_of(entry)]


def check_schematic():
    found = kit.schematic_devices(SCHEMATIC)
    wanted = {}
    for entry in MOS:
        name, _, upper, gate, lower, w, l, ng = entry
        kind = mos_kind(entry)
        bulk = "vdd" if kind == "pmos" else "vss"
        wanted[name] = (f"sg13_lv_{kind}", [upper, gate, lower, bulk], {"w": w, "l": l, "ng": ng})
    for name, drain, source, w, l, ng in MIRRORS:
        wanted[name] = ("sg13_lv_pmos", [drain, MIRROR_GATE, source, "vdd"], {"w": w, "l": l, "ng": ng})
    for name, row, lower, upper, w, l, _ in RESISTORS:
        wanted[name] = ("rppd", [lower, upper, "vss"], {"w": w, "l": l})
    for name, _, top, bottom, w, l in CAPS:
        wanted[name] = ("cap_cmim", [top, bottom], {"w": w, "l": l})
    problems = sorted(set(found) ^ set(wanted))
    for name in set(found) & set(wanted):
        model, nets, values = found[name]
        want_model, want_nets, want_values = wanted[name]
        if model.startswith("sg13_lv"):
            swapped = [nets[2], nets[1], nets[0], nets[3]]
            same_nets = want_nets in (nets, swapped)
        elif model == "rppd":
            same_nets = want_nets in (nets, [nets[1], nets[0], nets[2]])
        else:
            same_nets = want_nets == nets
        if model != want_model or not same_nets or any(abs(values[k] - v) > 1e-9 for k, v in want_values.items()):
            problems.append(name)
    if problems:
        raise SystemExit(f"{SCHEMATIC.name} and the device table differ at: {', '.join(sorted(problems))}")


def mirror_order():
    """Units in a row, mirrored about the centre, each device's pairs spread evenly over a half."""
    counts = {name: ng for name, _, _, _, _, ng in MIRRORS}
    odd = [name for name in counts if counts[name] % 2]
    slots = sorted(((k + 0.5) / (counts[name] // 2), index, name)
                   for index, name in enumerate(counts) for k in range(counts[name] // 2))
    half = [name for _, _, name in slots]
    return half[::-1] + odd + half


class Narrow(kit.Mos):
    """A single finger narrower than the two straps need, tied out above and below its active area."""

    def _straps(self, top):
        (a, b), (c, d) = self.strips
        source_x, drain_x = (a + b) / 2, (c + d) / 2
        rect(top, "m1", source_x - 0.12, self.bottom - 0.34, source_x + 0.12, self.top)
        rect(top, "m1", drain_x - 0.12, self.bottom, drain_x + 0.12, self.top + 0.34)
        source = rect(top, "m2", source_x - 0.11, self.bottom - 0.3, source_x + 0.11, self.bottom + 0.01)
        drain = rect(top, "m2", drain_x - 0.11, self.top - 0.01, drain_x + 0.11, self.top + 0.3)
        kit.via_array(top, "via1", source_x - 0.095, self.bottom - 0.24, source_x + 0.095, self.bottom - 0.05)
        kit.via_array(top, "via1", drain_x - 0.095, self.top + 0.05, drain_x + 0.095, self.top + 0.24)
        return source, drain


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def active_width(pcell):
    return max(box[1][0] for box in kit.boxes_on(pcell, "activ"))


def rotation(entry):
    return math.pi / 2 if entry[-1] == "h" else 0


def pcell_requests():
    requests = {}
    names = {}
    for entry in MOS:
        name, _, _, _, _, w, l, ng = entry
        params = kit.mos_params(w, l, ng)
        kind = mos_kind(entry)
        names[name] = kit.pcell_name(kind, params)
        requests[names[name]] = (kind, params)
    for name, _, _, w, l, ng in MIRRORS:
        params = kit.mos_params(w / ng, l, 1)
        names[name] = kit.pcell_name("pmos", params)
        requests[names[name]] = ("pmos", params)
    for name, _, _, _, w, l, _ in RESISTORS:
        params = {"w": kit.um(w), "l": kit.um(l)}
        names[name] = kit.pcell_name("rppd", params)
        requests[names[name]] = ("rppd", params)
    for name, _, _, _, w, l in CAPS:
        params = {"w": kit.um(w), "l": kit.um(l)}
        names[name] = kit.pcell_name("cmim", params)
        requests[names[name]] = ("cmim", params)
    cells = kit.pcells(requests)
    return {name: cells[pcell] for name, pcell in names.items()}


class Row:
    def __init__(self, index, name, kind):
        self.index = index
        self.name = name
        self.kind = kind
        self.cell = gdstk.Cell(f"{NAME}_{name}")
        self.pins = []
        self.width = 0.0
        self.height = 0.0

    def pin(self, net, x, y, side, layer):
        channel = self.index if side == "down" else self.index + 1
        self.pins.append({"net": net, "x": snap(x), "y": snap(y), "side": side, "layer": layer, "channel": channel})


def place_mos(row, pcell, entry, x, gate_side):
    name, _, upper, gate, lower, w, l, ng = entry
    ends = ("bottom",) if gate_side == "down" else ("top",)
    cls = Narrow if w / ng < 0.8 else kit.Mos
    device = cls(row.cell, pcell, x, ACTIVE_Y, w, ng, gate_ends=ends)
    if cls is Narrow:
        row.pin(lower, *centre(device.source), "down", "m2")
        row.pin(upper, *centre(device.drain), "up", "m2")
        bar = device.gate_bars[ends[0]]
        middle = centre(bar)[0]
        rect(row.cell, "m1", middle - 0.2, bar[1], middle + 0.2, bar[3])
        row.pin(gate, *centre(bar), gate_side, "m1")
    else:
        for (a, b) in device.strips[0::2]:
            row.pin(lower, (a + b) / 2, centre(device.source)[1], "down", "m2")
        for (a, b) in device.strips[1::2]:
            row.pin(upper, (a + b) / 2, centre(device.drain)[1], "up", "m2")
        bar = device.gate_bars[ends[0]]
        pad = x - GAP / 2
        rect(row.cell, "m1", pad - 0.2, bar[1], bar[2], bar[3])
        row.pin(gate, pad, (bar[1] + bar[3]) / 2, gate_side, "m1")
    return device.top


def place_resistor(row, pcell, entry, x, y):
    name, _, lower, upper, w, l, orientation = entry
    (x0, y0), (x1, y1) = gdstk.Reference(pcell, (0, 0), rotation=rotation(entry)).bounding_box()
    reference = gdstk.Reference(pcell, (snap(x - x0), snap(y - y0)), rotation=rotation(entry))
    row.cell.add(reference)
    number, datatype = kit.LAYER["m1"]
    pads = [p.bounding_box() for p in reference.get_polygons(layer=number, datatype=datatype)]
    ends = sorted(((a[1] + b[1]) / 2, (a[0] + b[0]) / 2) for a, b in pads)
    ends = [(x, y) for y, x in ends]
    if orientation == "h":
        ends.sort()
        row.pin(lower, *ends[0], "down", "m1")
        row.pin(upper, *ends[1], "down", "m1")
    else:
        row.pin(lower, *ends[0], "down", "m1")
        row.pin(upper, *ends[1], "up", "m1")
    return y + y1 - y0


def gate_sides():
    """A gate faces the channel that already carries its net from the drains and sources nearby."""
    index = {name: i for i, (name, _) in enumerate(ROWS)}
    channels = {}
    for entry in MOS:
        _, _, upper, gate, lower, *_ = entry
        channels.setdefault(lower, set()).add(index[row_of(entry)])
        channels.setdefault(upper, set()).add(index[row_of(entry)] + 1)
    sides = {}
    for entry in MOS:
        row = index[row_of(entry)]
        near = channels.get(entry[3], set())
        sides[entry[0]] = "up" if row + 1 in near and row not in near else "down"
    return sides


def item_width(cells, entry):
    if entry in MOS:
        return active_width(cells[entry[0]])
    (x0, _), (x1, _) = gdstk.Reference(cells[entry[0]], (0, 0), rotation=rotation(entry)).bounding_box()
    return x1 - x0


def row_groups(name):
    groups = {}
    for entry in MOS + RESISTORS:
        if row_of(entry) == name:
            groups.setdefault(entry[1], []).append(entry)
    return list(groups.values())


def natural_width(cells, name):
    return GAP + sum(item_width(cells, entry) + GAP for group in row_groups(name) for entry in group)


def build_rows(cells):
    rows = []
    sides = gate_sides()
    area = max([natural_width(cells, name) for name, _ in ROWS] + [mirror_width(cells), caps_width()])
    for index, (name, kind) in enumerate(ROWS):
        row = Row(index, name, kind)
        rows.append(row)
        if kind == "cap":
            build_caps(row, cells)
            continue
        if name == "mirror":
            build_mirror(row, cells, area)
            continue
        groups = row_groups(name)
        spread = (area - natural_width(cells, name)) / max(len(groups) - 1, 1)
        x = GAP
        top = ACTIVE_Y
        for group in groups:
            for entry in group:
                if entry in MOS:
                    top = max(top, place_mos(row, cells[entry[0]], entry, x, sides[entry[0]]))
                else:
                    base = ACTIVE_Y if kind != "res" else 0.8
                    top = max(top, place_resistor(row, cells[entry[0]], entry, x, base))
                x += item_width(cells, entry) + GAP
            x += spread
        row.width = area
        row.height = top + 1.0
        row.active_top = top
        layer, datatype = kit.LAYER["m1"]
        row.m1_top = max(p.bounding_box()[1][1] for p in row.cell.get_polygons(layer=layer, datatype=datatype))
    return rows


def mirror_width(cells):
    units = sum(entry[5] for entry in MIRRORS)
    return 2 * GAP + (units + 2) * unit_pitch(cells) - UNIT_SPACE


def caps_width():
    columns = {}
    for _, column, _, _, w, _ in CAPS:
        columns[column] = max(columns.get(column, 0), w + 1.2)
    return GAP + sum(width + 2.0 for width in columns.values())


def unit_pitch(cells):
    return active_width(cells[MIRRORS[0][0]]) + UNIT_SPACE


def build_mirror(row, cells, area):
    drains = {name: drain for name, drain, *_ in MIRRORS}
    sources = {name: source for name, _, source, *_ in MIRRORS}
    fingers = {name: w / ng for name, _, _, w, _, ng in MIRRORS}
    dummy = MIRRORS[0][0]
    units = []
    x = GAP + (area - mirror_width(cells)) / 2
    for column, name in enumerate([None] + mirror_order() + [None]):
        kind = name or dummy
        unit = kit.Mos(row.cell, cells[kind], x + column * unit_pitch(cells), ACTIVE_Y, fingers[kind], 1, ("top",))
        units.append((name, unit))
    for name, unit in units:
        (a, b), (c, d) = unit.strips
        bar = unit.gate_bars["top"]
        if name is None:
            rect(row.cell, "m2", a - 0.03, unit.bottom, d + 0.03, unit.top)
            rect(row.cell, "m1", bar[0], bar[1], d, bar[3])
            rect(row.cell, "m1", c, unit.top - 0.1, d, bar[3])
            rect(row.cell, "m1", a, 0.3, b, unit.bottom + 0.1)
            continue
        row.pin(sources[name], (a + b) / 2, centre(unit.source)[1], "down", "m2")
        row.pin(drains[name], (c + d) / 2, centre(unit.drain)[1], "up", "m2")
        if drains[name] == MIRROR_GATE:
            # off the gate centre, to clear the drain riser on short fingers
            row.pin(MIRROR_GATE, (a + b + sum(unit.gates[0])) / 4, centre(bar)[1], "up", "m1")
    first, last = units[1][1].gate_bars["top"], units[-2][1].gate_bars["top"]
    rect(row.cell, "m1", first[0], first[1], last[2], last[3])
    row.width = area
    row.active_top = max(unit.top for _, unit in units)
    row.height = row.active_top + 1.0


def build_caps(row, cells):
    x = GAP
    columns = sorted({entry[1] for entry in CAPS})
    row.cap_ports = {}
    top = 0.0
    for column in columns:
        y = 3.2
        width = 0.0
        for slot, (name, _, plate, bottom, w, l) in enumerate(e for e in CAPS if e[1] == column):
            cx, cy = x + 0.6, y
            row.cell.add(gdstk.Reference(cells[name], (cx, cy)))
            top_x = cx + 2.0 + 6.0 * slot
            bottom_x = top_x + 2.6
            rect(row.cell, "m5", bottom_x - 0.5, cy - 2.1, bottom_x + 0.5, cy - 0.6)
            kit.via_stack(row.cell, "m2", "m5", bottom_x - 0.25, cy - 2.0, bottom_x + 0.25, cy - 1.5)
            row.pin(bottom, bottom_x, cy - 1.75, "down", "m2")
            stack_y = cy - 2.6
            rect(row.cell, "tm1", top_x - 1.0, stack_y - 0.42, top_x + 1.0, cy + 2.0)
            kit.via_stack(row.cell, "m2", "tm1", top_x - 0.4, stack_y, top_x + 0.4, stack_y + 0.8)
            row.pin(plate, top_x, stack_y + 0.4, "down", "m2")
            if plate in TOP_PORTS:
                row.cap_ports[plate] = (cx + 1.9, cx + w - 1.9, cy + l - 2.0)
            width = max(width, w + 1.2)
            top = max(top, cy + l + 0.6)
            y = cy + l + 0.6 + 2.0 + 3.1
        x += width + 2.0
    row.width = x
    row.height = top + 1.5
    row.active_top = top


def pack(intervals, space):
    """Left-edge packing of (key, x0, x1, width): returns [(width, [(key, x0, x1)])]."""
    tracks = []
    for key, x0, x1, width in sorted(intervals, key=lambda item: (item[1], item[2])):
        for track in tracks:
            if track[0] == width and track[1][-1][2] + space <= x0:
                track[1].append((key, x0, x1))
                break
        else:
            tracks.append((width, [(key, x0, x1)]))
    return tracks


def build():
    check_schematic()
    cells = pcell_requests()
    rows = build_rows(cells)
    area = max(row.width for row in rows)
    pins = [dict(pin, row=row.index) for row in rows for pin in row.pins]

    # nets per channel
    channels = {}
    for pin in pins:
        channels.setdefault(pin["net"], set()).add(pin["channel"])
    ported = EDGE_RISERS + LEFT_RISERS
    risers = [net for net in channels if net not in POWER and (len(channels[net]) > 1 or net in ported)]

    # corridors
    def mean_x(net):
        xs = [pin["x"] for pin in pins if pin["net"] == net]
        return sum(xs) / len(xs)

    sides = {net: "left" if net in LEFT_RISERS or (net not in RIGHT_RISERS and mean_x(net) < area / 2) else "right"
             for net in risers}
    columns = {}
    corridor = {}
    for side in ("left", "right"):
        offset = 2 * SPINE + 2 * TRACK_SPACE + 0.5
        ordered = sorted((net for net in risers if sides[net] == side), key=lambda n: (n not in EDGE_RISERS, n))
        for net in ordered:
            width = PORT_WIDTH if net in EDGE_RISERS else RISER
            columns[net] = (side, offset + width / 2, width)
            offset += width + (0.5 if net in EDGE_RISERS else RISER_PITCH - RISER)
        corridor[side] = offset + CORRIDOR_MARGIN
    x_area = corridor["left"]
    width = snap(x_area + area + corridor["right"])

    def column_x(net):
        side, offset, w = columns[net]
        return snap(offset if side == "left" else width - offset), w

    inner = SPINE + TRACK_SPACE
    spines = {
        "vss": [(0.0, SPINE), (width - SPINE, width)],
        "vdd": [(inner, inner + SPINE), (width - inner - SPINE, width - inner)],
    }
    for pin in pins:
        pin["x"] = snap(pin["x"] + x_area)

    # tracks
    tracks = {}
    heights = []
    for index in range(len(ROWS)):
        intervals = []
        for net in sorted({pin["net"] for pin in pins if pin["channel"] == index}):
            xs = [pin["x"] for pin in pins if pin["net"] == net and pin["channel"] == index]
            w = TRACK_WIDTH.get(net, TRACK)
            if net in POWER:
                x0, x1 = spines[net][0][0] + 0.2, spines[net][1][1] - 0.2
            else:
                x0, x1 = min(xs) - 0.3, max(xs) + 0.3
                if net in columns:
                    cx, cw = column_x(net)
                    x0, x1 = min(x0, cx - cw / 2), max(x1, cx + cw / 2)
            intervals.append((net, x0, x1, w))
        packed = pack(intervals, 0.6)
        y = CHANNEL_MARGIN
        placed = []
        for w, segments in packed:
            for net, x0, x1 in segments:
                placed.append((net, x0, x1, y, y + w))
            y += w + TRACK_SPACE
        tracks[index] = placed
        heights.append(max(y - TRACK_SPACE + CHANNEL_MARGIN, 2 * CHANNEL_MARGIN))

    # vertical stacking
    row_y = []
    y = RAIL
    for index, row in enumerate(rows):
        tracks[index] = [(net, x0, x1, snap(y + t0), snap(y + t1)) for net, x0, x1, t0, t1 in tracks[index]]
        y += heights[index]
        row_y.append(snap(y))
        y += row.height
    height = snap(y + RAIL)

    top = gdstk.Cell(NAME)
    for row, y in zip(rows, row_y):
        top.add(gdstk.Reference(row.cell, (x_area, y)))
    for pin in pins:
        pin["y"] = snap(pin["y"] + row_y[pin["row"]])

    # tracks and stubs
    for index, placed in tracks.items():
        for net, x0, x1, t0, t1 in placed:
            rect(top, "m3", x0, t0, x1, t1)
    for pin in pins:
        net, x, y = pin["net"], pin["x"], pin["y"]
        found = [t for t in tracks[pin["channel"]] if t[0] == net and t[1] <= x <= t[2]]
        _, _, _, t0, t1 = found[0]
        if pin["layer"] == "m1":
            kit.via_array(top, "via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pin["side"] == "down":
            rect(top, "m2", x - 0.11, t0, x + 0.11, y + 0.145)
            kit.via_array(top, "via2", x - 0.095, t0 + 0.05, x + 0.095, t1 - 0.05)
        else:
            rect(top, "m2", x - 0.2, y - 0.19, x + 0.2, y + 0.19)
            kit.via_array(top, "via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(top, "m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            kit.via_array(top, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            rect(top, "m4", x - 0.13, y - 0.145, x + 0.13, t1)
            kit.via_array(top, "via3", x - 0.095, t0 + 0.05, x + 0.095, t1 - 0.05)

    # risers
    ports = {}
    for net in risers:
        cx, cw = column_x(net)
        own = [t for placed in tracks.values() for t in placed if t[0] == net]
        y0 = min(t[3] for t in own)
        y1 = height if net in EDGE_RISERS else max(t[4] for t in own)
        if net == "en":
            row = rows[min(channels[net])]
            port_y = row_y[row.index] + 1.0
            y0 = min(y0, port_y)
            y1 = max(y1, port_y + PORT_WIDTH)
            box = rect(top, "m3", 0, port_y, cx + cw / 2, port_y + PORT_WIDTH)
            kit.via_array(top, "via3", cx - cw / 2 + 0.05, box[1] + 0.05, box[2] - 0.05, box[3] - 0.05)
            ports[net] = [("m3", box)]
        rect(top, "m4", cx - cw / 2, y0, cx + cw / 2, y1)
        for t in own:
            kit.via_array(top, "via3", cx - cw / 2 + 0.05, t[3] + 0.05, cx + cw / 2 - 0.05, t[4] - 0.05)
        if net in EDGE_RISERS:
            ports[net] = [("m4", (snap(cx - cw / 2), snap(height - PORT_WIDTH), snap(cx + cw / 2), height))]

    # power spines
    for net, pair in spines.items():
        for x0, x1 in pair:
            rect(top, "m4", x0, 0, x1, height)
            for t in (t for placed in tracks.values() for t in placed if t[0] == net):
                kit.via_array(top, "via3", x0 + 0.1, t[3] + 0.05, x1 - 0.1, t[4] - 0.05)

    # taps and wells; a second p strip over a tall nmos row (LU.b)
    for row, y in zip(rows, row_y):
        if row.kind not in ("pmos", "nmos"):
            continue
        net = "vdd" if row.kind == "pmos" else "vss"
        kind = "n" if row.kind == "pmos" else "p"
        x0, x1 = spines[net][0][0] + 0.3, spines[net][1][1] - 0.3
        levels = [y]
        if row.kind == "nmos" and row.active_top - 0.4 > LATCHUP_REACH - 1.0:
            level = max(row.active_top + 0.45, row.m1_top + 0.2)
            if level + 0.4 > row.height - 0.1:
                raise SystemExit(f"no room for a tap strip over the {row.name} row")
            levels.append(snap(y + level))
        for level in levels:
            strip = kit.tap(top, kind, x0, level, x1, level + 0.4)
            for s0, s1 in spines[net]:
                kit.via_stack(top, "m1", "m4", s0 + 0.3, strip[1] + 0.05, s1 - 0.3, strip[3] - 0.05)
        if row.kind == "pmos":
            kit.nwell(top, x0 - 0.31, y - 0.31, x1 + 0.31, y + row.active_top + 0.96)

    # filter outputs
    caps = rows[-1]
    for net, (x0, x1, y) in caps.cap_ports.items():
        x = snap(min(max(TOP_PORTS[net] * width, x0 + x_area), x1 + x_area))
        box = rect(top, "tm1", x - 1.5, y + row_y[-1], x + 1.5, height)
        ports[net] = [("tm1", (box[0], snap(height - PORT_WIDTH * 2), box[2], height))]

    # edge rails
    # vdd has no metal5 rail along the lower edge, so the core's decap can lie over the lower rows;
    # the core feeds the vdd spines there from above instead
    for net, metal, via, edges in (("vss", "m3", "via3", ("bottom", "top")), ("vdd", "m5", "via4", ("top",))):
        ports[net] = []
        for edge in edges:
            y0, y1 = (0.0, RAIL) if edge == "bottom" else (height - RAIL, height)
            ports[net].append((metal, rect(top, metal, 0, y0, width, y1)))
            for x0, x1 in spines[net]:
                kit.via_array(top, via, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        ports[net] += [("m4", (x0, 0.0, x1, height)) for x0, x1 in spines[net]]

    for net, boxes in ports.items():
        metal, box = boxes[0]
        kit.label(top, metal, net, *centre(box))
    return top, ports


def main():
    top, ports = build()
    (x0, y0), (x1, y1) = top.bounding_box()
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    print(f"{OUTPUT.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, origin ({x0:.2f}, {y0:.2f})")


if __name__ == "__main__":
    main()
