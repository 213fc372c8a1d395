import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import Mos, fill, merged, place, rect, request, resistor_end, ring, span, via_array, via_stack

NAME = "gain_stage"
SCHEMATIC = kit.ROOT / "circuits" / "gain_stage.sp"

# device sizes as in circuits/gain_stage.sp: kind, w, l, ng
DEVICES = {
    "xcc": ("cmim", 26, 26, 1),
    "xrb3": ("rppd", 0.5, 20, 1),
    "xm3_1": ("nmos", 40, 0.13, 8),
    "xm3_2": ("nmos", 40, 0.13, 8),
    "xm3_3": ("nmos", 40, 0.13, 8),
    "xm3_4": ("nmos", 40, 0.13, 8),
    "xm3r_1": ("nmos", 5, 0.13, 1),
    "xm3r_2": ("nmos", 5, 0.13, 1),
    "xm4a": ("nmos", 8.7, 0.13, 2),
    "xm4b": ("nmos", 16, 0.13, 4),
    "xm4c": ("nmos", 40.5, 0.13, 8),
    "xm4d": ("nmos", 94.8, 0.13, 19),
    "xm4bx": ("nmos", 16, 0.13, 4),
    "xm4cx": ("nmos", 40.5, 0.13, 8),
    "xm4dx": ("nmos", 94.8, 0.13, 19),
    "xrl2": ("rppd", 6, 3.1, 1),
    "xrcg": ("rppd", 1, 0.7, 1),
    "xccga": ("cmim", 9.2, 9.2, 1),
    "xccgb": ("cmim", 9.2, 9.2, 1),
    "xccgc": ("cmim", 13, 13, 1),
    "xccgd": ("cmim", 18.4, 18.4, 1),
    "xccgbx": ("cmim", 9.2, 9.2, 1),
    "xccgcx": ("cmim", 13, 13, 1),
    "xccgdx": ("cmim", 18.4, 18.4, 1),
    "xenbp": ("pmos", 1, 0.13, 1),
    "xenbn": ("nmos", 0.5, 0.13, 1),
    "xnorp1": ("pmos", 2, 0.13, 1),
    "xnorp2": ("pmos", 2, 0.13, 1),
    "xnorn1": ("nmos", 0.5, 0.13, 1),
    "xnorn2": ("nmos", 0.5, 0.13, 1),
    "xanyp": ("pmos", 1, 0.13, 1),
    "xanyn": ("nmos", 0.5, 0.13, 1),
    "xg1bp": ("pmos", 1, 0.13, 1),
    "xg1bn": ("nmos", 0.5, 0.13, 1),
    "xnandp1": ("pmos", 1, 0.13, 1),
    "xnandp2": ("pmos", 1, 0.13, 1),
    "xnandn1": ("nmos", 1, 0.13, 1),
    "xnandn2": ("nmos", 1, 0.13, 1),
    "xbothp": ("pmos", 1, 0.13, 1),
    "xbothn": ("nmos", 0.5, 0.13, 1),
    "xdbp1": ("pmos", 4, 0.13, 1),
    "xdbp2": ("pmos", 4, 0.13, 1),
    "xdbn1": ("nmos", 1, 0.13, 1),
    "xdbn2": ("nmos", 1, 0.13, 1),
    "xdbxp1": ("pmos", 4, 0.13, 1),
    "xdbxp2": ("pmos", 4, 0.13, 1),
    "xdbxn1": ("nmos", 1, 0.13, 1),
    "xdbxn2": ("nmos", 1, 0.13, 1),
    "xdcp1": ("pmos", 4, 0.13, 1),
    "xdcp2": ("pmos", 4, 0.13, 1),
    "xdcn1": ("nmos", 1, 0.13, 1),
    "xdcn2": ("nmos", 1, 0.13, 1),
    "xdcxp1": ("pmos", 4, 0.13, 1),
    "xdcxp2": ("pmos", 4, 0.13, 1),
    "xdcxn1": ("nmos", 1, 0.13, 1),
    "xdcxn2": ("nmos", 1, 0.13, 1),
    "xddp1": ("pmos", 4, 0.13, 1),
    "xddp2": ("pmos", 4, 0.13, 1),
    "xddn1": ("nmos", 1, 0.13, 1),
    "xddn2": ("nmos", 1, 0.13, 1),
    "xddxp1": ("pmos", 4, 0.13, 1),
    "xddxp2": ("pmos", 4, 0.13, 1),
    "xddxn1": ("nmos", 1, 0.13, 1),
    "xddxn2": ("nmos", 1, 0.13, 1),
}
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}

# cascode row, left to right: the twins into vdd, then the segments into b
TWINS = ("xm4bx", "xm4cx", "xm4dx")
SEGMENTS = ("xm4a", "xm4b", "xm4c", "xm4d")

# gate caps in two tiers under the row, lower tier first, each right-aligned
TIERS = (("xccgcx", "xccgbx", "xccga", "xccgb"), ("xccgdx", "xccgc", "xccgd"))

# decoder nets as drawn: left strip, gate, right strip
DECODER = {
    "xenbp": ("vdd", "enh", "enb"),
    "xenbn": ("vss", "enh", "enb"),
    "xnorp1": ("vdd", "g1", "norstack"),
    "xnorp2": ("norstack", "g0", "none"),
    "xnorn1": ("vss", "g1", "none"),
    "xnorn2": ("none", "g0", "vss"),
    "xanyp": ("vdd", "none", "any"),
    "xanyn": ("vss", "none", "any"),
    "xg1bp": ("vdd", "g1", "g1b"),
    "xg1bn": ("vss", "g1", "g1b"),
    "xnandp1": ("vdd", "g1", "nand"),
    "xnandp2": ("nand", "g0", "vdd"),
    "xnandn2": ("vss", "g0", "nandstack"),
    "xnandn1": ("nandstack", "g1", "nand"),
    "xbothp": ("vdd", "nand", "both"),
    "xbothn": ("vss", "nand", "both"),
    "xdbp1": ("vdd", "enb", "stackb"),
    "xdbp2": ("stackb", "none", "cgb"),
    "xdbn1": ("vss", "enb", "cgb"),
    "xdbn2": ("cgb", "none", "vss"),
    "xdbxp1": ("vdd", "enb", "stackbx"),
    "xdbxp2": ("stackbx", "any", "cgbx"),
    "xdbxn1": ("vss", "enb", "cgbx"),
    "xdbxn2": ("cgbx", "any", "vss"),
    "xdcp1": ("vdd", "enb", "stackc"),
    "xdcp2": ("stackc", "g1b", "cgc"),
    "xdcn1": ("vss", "enb", "cgc"),
    "xdcn2": ("cgc", "g1b", "vss"),
    "xdcxp1": ("vdd", "enb", "stackcx"),
    "xdcxp2": ("stackcx", "g1", "cgcx"),
    "xdcxn1": ("vss", "enb", "cgcx"),
    "xdcxn2": ("cgcx", "g1", "vss"),
    "xddp1": ("vdd", "enb", "stackd"),
    "xddp2": ("stackd", "nand", "cgd"),
    "xddn1": ("vss", "enb", "cgd"),
    "xddn2": ("cgd", "nand", "vss"),
    "xddxp1": ("vdd", "enb", "stackdx"),
    "xddxp2": ("stackdx", "both", "cgdx"),
    "xddxn1": ("vss", "enb", "cgdx"),
    "xddxn2": ("cgdx", "both", "vss"),
}

# decoder columns, pmos chain over nmos chain; neighbours in a chain share a strip
COLUMNS = (
    (("xenbp",), ("xenbn",)),
    (("xnorp1", "xnorp2"), ("xnorn1", "xnorn2")),
    (("xanyp",), ("xanyn",)),
    (("xg1bp",), ("xg1bn",)),
    (("xnandp1", "xnandp2"), ("xnandn2", "xnandn1")),
    (("xbothp",), ("xbothn",)),
    (("xdbp1", "xdbp2"), ("xdbn1", "xdbn2")),
    (("xdbxp1", "xdbxp2"), ("xdbxn1", "xdbxn2")),
    (("xdcp1", "xdcp2"), ("xdcn1", "xdcn2")),
    (("xdcxp1", "xdcxp2"), ("xdcxn1", "xdcxn2")),
    (("xddp1", "xddp2"), ("xddn1", "xddn2")),
    (("xddxp1", "xddxp2"), ("xddxn1", "xddxn2")),
)
CONTROLS = ("g1", "g0", "enh")

RING = 1.0
BUS = 3.0
PORT = 2.0
CONTROL_PORT = 1.0
CAP_GAP = 1.9
TIER_GAP = 3.8
# cap stack pad clear of its plate (M5.e)
STACK_RISE = 0.6 + kit.WIDE_SPACE["m5"] + 0.42
BAND_PITCH = 0.8
FEED_PITCH = 0.7
TRACK = 0.3
TRACK_PITCH = 0.6

# decoder heights above the block's lower edge
VSS_RAIL = (1.4, 2.0)
N_TOP = 4.2
TRACK_BOTTOM = 5.2


def bar_vias(cell, bar):
    via_array(cell, "via1", bar[0] + 0.06, bar[1] + 0.035, bar[2] - 0.06, bar[3] - 0.035)


def check_schematic():
    found = kit.schematic_devices(SCHEMATIC)
    problems = sorted(set(found) ^ set(DEVICES))
    for name in set(found) & set(DEVICES):
        model, nets, values = found[name]
        kind, w, l, ng = DEVICES[name]
        want = {"w": w, "l": l} | ({"ng": ng} if kind in ("nmos", "pmos") else {})
        same = model == MODELS[kind] and all(abs(values.get(k, 0) - v) < 1e-9 for k, v in want.items())
        if name in DECODER:
            left, gate, right = DECODER[name]
            same = same and nets[1] == gate and {nets[0], nets[2]} == {left, right}
        if not same:
            problems.append(name)
    if problems:
        raise SystemExit(f"{SCHEMATIC.name} and the device table differ at: {', '.join(sorted(problems))}")


class Small(Mos):
    """A decoder device: gate bar only, its strips tied out by the decoder itself."""

    def _straps(self, top):
        return None, None


def strip_offset(pcell):
    return min((b[0][0] + b[1][0]) / 2 for b in kit.boxes_on(pcell, "m1"))


def pack(intervals, fixed=(), space=0.5):
    """Left-edge packing of (net, x0, x1) into levels, the nets in fixed first, so they share level 0."""
    levels = []
    placed = {}
    for net, x0, x1 in sorted(intervals, key=lambda item: (item[0] not in fixed, item[1])):
        for index, level in enumerate(levels):
            if all(x1 + space <= a or b + space <= x0 for a, b in level):
                level.append((x0, x1))
                placed[net] = index
                break
        else:
            levels.append([(x0, x1)])
            placed[net] = len(levels) - 1
    return placed, len(levels)


def draw_decoder(top, cell_of, left, pitch, port_x):
    """Static decoder, bottom up: vss rail, nmos row, channel, pmos row, vdd rail."""

    # a column holds a gate pad left of each chain, its strips, and a second pad right of a pair
    chains = []
    x_col = left
    for pchain, nchain in COLUMNS:
        for chain, kind in ((pchain, "p"), (nchain, "n")):
            for a, b in zip(chain, chain[1:]):
                if DECODER[a][2] != DECODER[b][0]:
                    raise SystemExit(f"{a} and {b} share a strip but not a net")
            chains.append((x_col, chain, kind))
        x_col += max(len(chain) + 2 + (len(chain) > 1) for chain in (pchain, nchain)) * pitch
    right = x_col - pitch

    # pins: every strip and gate pad; a strip net used nowhere else is a stack node and stays put
    pins = []
    uses = {}
    for x_col, chain, kind in chains:
        strips = [DECODER[chain[0]][0]] + [DECODER[name][2] for name in chain]
        for k, net in enumerate(strips):
            pins.append((net, x_col + (k + 1) * pitch, kind, "strip", chain[max(k - 1, 0):k + 1]))
            uses.setdefault(net, set()).add((x_col, kind, k))
        for index, name in enumerate(chain):
            x = x_col if index == 0 else x_col + (len(chain) + 2) * pitch
            pins.append((DECODER[name][1], x, kind, "gate", (name,)))
            uses.setdefault(DECODER[name][1], set()).add((x, kind))
    wanted = {net for net, places in uses.items() if len(places) > 1 or net in CONTROLS} - {"vdd", "vss"}

    # channel tracks: the gate lines on the top level, so their exits rise clear of the nmos stubs
    spans = {}
    for net, x, kind, role, _ in pins:
        if net in wanted:
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
    for net, x in port_x.items():
        a, b = spans[net]
        spans[net] = (min(a, x), b)
    outputs = [net for net in spans if net.startswith("cg")]
    level, count = pack([(net, a - 0.3, b + 0.3) for net, (a, b) in spans.items()], fixed=outputs)
    if any(level[net] for net in outputs):
        raise SystemExit("the gate lines do not fit on the decoder's top track")
    top_track = TRACK_BOTTOM + (count - 1) * TRACK_PITCH
    track_y = {net: top_track - level[net] * TRACK_PITCH for net in spans}
    tracks = {}
    for net, (a, b) in spans.items():
        tracks[net] = rect(top, "m3", a - 0.3, track_y[net], b + 0.3, track_y[net] + TRACK)
    p_bottom = top_track + TRACK + 1.0

    # pmos bottoms and nmos tops aligned, with their gate bars facing the channel
    placed = {}
    for x_col, chain, kind in chains:
        for index, name in enumerate(chain):
            w = DEVICES[name][1]
            origin = x_col + (index + 1) * pitch - strip_offset(cell_of[name])
            y, ends = (p_bottom, ("bottom",)) if kind == "p" else (N_TOP - w, ("top",))
            placed[name] = Small(top, cell_of[name], origin, y, w, 1, gate_ends=ends)
    p_top = max(placed[name].top for _, chain, kind in chains if kind == "p" for name in chain)
    vdd_rail = (p_top + 0.8, p_top + 1.4)

    exits = {}
    for net, x, kind, role, owners in pins:
        owned = [placed[name] for name in owners]
        if role == "gate":
            device = owned[0]
            bar = device.gate_bars["bottom" if kind == "p" else "top"]
            middle = (bar[1] + bar[3]) / 2
            rect(top, "m1", min(x - 0.145, bar[0]), bar[1], max(x + 0.145, bar[2]), bar[3])
            if kind == "p":
                via_array(top, "via1", x - 0.1, middle - 0.1, x + 0.1, middle + 0.1)
                y_pin = middle + 0.145
            else:
                # pads 0.5 um tall, as a 0.29 um square is under the least metal area (M2.d, M3.d)
                via_stack(top, "m1", "m4", x - 0.0955, middle - 0.2, x + 0.0955, middle + 0.2)
                y_pin = middle - 0.25
        elif net == "vdd":
            rect(top, "m1", x - 0.08, min(d.top for d in owned) - 0.1, x + 0.08, vdd_rail[0] + 0.1)
            continue
        elif net == "vss":
            rect(top, "m1", x - 0.08, VSS_RAIL[1] - 0.1, x + 0.08, max(d.bottom for d in owned) + 0.1)
            continue
        elif net not in wanted:
            continue
        elif kind == "p":
            rect(top, "m1", x - 0.13, p_bottom, x + 0.13, p_bottom + 0.4)
            via_array(top, "via1", x - 0.095, p_bottom + 0.1, x + 0.095, p_bottom + 0.29)
            y_pin = p_bottom + 0.34
        else:
            middle = N_TOP - min(d.top - d.bottom for d in owned) / 2
            via_stack(top, "m1", "m4", x - 0.0955, middle - 0.2, x + 0.0955, middle + 0.2)
            y_pin = middle - 0.25
        y = track_y[net]
        if kind == "p":
            rect(top, "m2", x - 0.1, y, x + 0.1, y_pin)
            via_array(top, "via2", x - 0.095, y + 0.055, x + 0.095, y + 0.245)
            if net in outputs and role == "strip":
                exits[net] = x
        else:
            rect(top, "m4", x - 0.1, y_pin, x + 0.1, y + TRACK)
            via_array(top, "via3", x - 0.095, y + 0.055, x + 0.095, y + 0.245)

    # rails: substrate ties over the vss bus, a well tie along the pmos row
    x0, x1 = left - 0.3, right + 0.3
    vss = kit.tap(top, "p", x0, VSS_RAIL[0], x1, VSS_RAIL[1])
    via_stack(top, "m1", "m3", vss[0] + 0.1, vss[1] + 0.1, vss[2] - 0.1, vss[3] - 0.1)
    vdd = kit.tap(top, "n", x0, vdd_rail[0], x1, vdd_rail[1])
    well = kit.nwell(top, x0 - 0.31, p_bottom - 0.31, x1 + 0.31, vdd_rail[1] + 0.31)
    return {"tracks": tracks, "exits": exits, "vdd": vdd, "top": well[3], "right": well[2]}


def pick_line(low, high, centre, blocked):
    """The gate line position in [low, high] nearest centre and clear of the blocked intervals."""
    best = None
    steps = int((high - low) / 0.05)
    for step in range(steps + 1):
        x = kit.snap(low + step * 0.05)
        if any(a < x < b for a, b in blocked):
            continue
        if best is None or abs(x - centre) < abs(best - centre):
            best = x
    if best is None:
        raise SystemExit(f"no room for a gate line between {low:.2f} and {high:.2f}")
    return best


def build():
    check_schematic()
    requests = {}
    names = {}
    for name, (kind, w, l, ng) in DEVICES.items():
        names[name], entry = request(kind, w, l, ng)
        requests[names[name]] = entry
    pcells = kit.pcells(requests)
    cell_of = {name: pcells[names[name]] for name in names}
    top = gdstk.Cell(NAME)
    ports = {}

    parts = [name for name in DEVICES if name.startswith("xm3_")]
    gates = sorted({(b[0][0], b[1][0]) for b in kit.boxes_on(cell_of[parts[0]], "poly")})
    pitch = gates[1][0] - gates[0][0]
    cc_w, cc_l = DEVICES["xcc"][1:3]

    # control ports at the left end of the lower edge, the decoder beside them
    port_x = {}
    x = RING + 0.5
    for net in CONTROLS:
        port_x[net] = x
        x += CONTROL_PORT + 0.6
    decoder_x = x + 0.6
    decoder = draw_decoder(top, cell_of, decoder_x, pitch, {net: port_x[net] + 0.3 for net in CONTROLS})

    # floorplan: xcc over the decoder, m3 and the cascode row along the top, gate caps under the row
    cc_x = RING + 3.8
    m3_x = max(cc_x + cc_w + 0.6 + 0.7, decoder["right"] + 1.2)
    # the lower tier keeps the core's topmetal1 over the bus 1.64 um (TM1.b) from its top plates
    tier_y = [BUS + 1.4]
    tier_y.append(tier_y[0] + max(DEVICES[cap][1] for cap in TIERS[0]) + TIER_GAP)
    plate_top = tier_y[1] + max(DEVICES[cap][1] for cap in TIERS[1]) + 0.6
    band_top = plate_top + 2.0 + len(SEGMENTS + TWINS) * BAND_PITCH
    row_y = band_top + 2.2
    fingers = [DEVICES[name][1] / DEVICES[name][3] for name in parts + list(TWINS + SEGMENTS)]
    # r_l2 stands on the row, so a long load sets the height
    height = max(row_y + max(fingers) + 3.3, row_y + 2.4 + DEVICES["xrl2"][2] + 3.05)

    # m3 in parts; an even finger count ends on a source strip, which the next part shares
    m3s = []
    x = m3_x
    for name in parts:
        _, w, _, ng = DEVICES[name]
        m3s.append(Mos(top, cell_of[name], x, row_y, w, ng))
        x += ng * pitch + (0.3 + 0.21 if ng % 2 else 0)
    first, last = m3s[0], m3s[-1]

    # replica right of m3 at the same finger, the first sharing m3's last source strip
    reps = []
    for name in (name for name in DEVICES if name.startswith("xm3r_")):
        _, w, _, ng = DEVICES[name]
        reps.append(Mos(top, cell_of[name], x, row_y, w, ng, gate_ends=("bottom",)))
        x += ng * pitch + (0.3 + 0.21 if ng % 2 else 0)
    gate3_x = reps[-1].right + 0.8

    # cascode row with the drains on the even strips, so a group shares its outer strips;
    # neighbours of unequal finger width keep their own, as their contacts would not line up
    row = {}
    x = gate3_x + PORT + 0.8
    for group in (TWINS, SEGMENTS):
        for name, after in zip(group, group[1:] + (None,)):
            _, w, _, ng = DEVICES[name]
            row[name] = Mos(top, cell_of[name], x, row_y, w, ng, gate_ends=("bottom",))
            shared = after and ng % 2 == 0 and DEVICES[after][1] / DEVICES[after][3] == w / ng
            x += ng * pitch + (0 if shared else 2 * pitch)
    twins = [row[name] for name in TWINS]
    segments = [row[name] for name in SEGMENTS]
    row_left, row_right = twins[0].left, segments[-1].right

    # g3 bars joined at the left end of m3
    g3_low = rect(top, "m2", first.gate_bars["bottom"][0], row_y - 1.5, last.gate_bars["bottom"][2], row_y - 0.355)
    g3_high = rect(top, "m2", first.gate_bars["top"][0], first.top + 0.355, last.gate_bars["top"][2], first.top + 1.1)
    for device in m3s:
        bar_vias(top, device.gate_bars["bottom"])
        bar_vias(top, device.gate_bars["top"])
    g3_column = rect(top, "m3", first.left, g3_low[1], first.left + 2.0, g3_high[3])
    fill(top, "via2", (g3_low[0], g3_low[1], g3_column[2], g3_low[3]))
    fill(top, "via2", (g3_high[0], g3_high[1], g3_column[2], g3_high[3]))
    plate_left = g3_column[2] + 0.3

    # coupling cap bottom plate to the g3 column
    cc_y = height - RING - 1.2 - cc_l
    if cc_y - 0.6 < decoder["top"] + 2.0 + (len(TWINS) + 1) * FEED_PITCH:
        raise SystemExit("xcc runs into the decoder")
    place(top, cell_of["xcc"], cc_x, cc_y)
    rect(top, "m5", cc_x + cc_w, g3_column[1], g3_column[2], g3_column[3])
    via_stack(top, "m3", "m5", g3_column[0] + 0.1, g3_column[1] + 0.1, g3_column[2] - 0.1, g3_column[3] - 0.1)

    # a at the left edge: a tall metal3 strip, so the input stage's a meets it without a jog
    a_middle = cc_y + cc_l / 2
    a_port = rect(top, "m3", 0, cc_y + 0.4, 3.6, cc_y + cc_l - 0.4)
    via_stack(top, "m3", "tm1", 1.2, a_middle - 1.0, 3.0, a_middle + 1.0)
    rect(top, "tm1", 0, a_middle - 1.5, cc_x + 2.0, a_middle + 1.5)
    ports["a"] = [("m3", a_port), ("tm1", (0, a_middle - 1.5, 3.0, a_middle + 1.5))]

    # vb3 resistor under the g3 column
    rb_w, rb_l = DEVICES["xrb3"][1:3]
    rb_middle = (g3_column[0] + g3_column[2]) / 2
    rb_y = g3_column[1] - 1.5 - rb_l
    place(top, cell_of["xrb3"], rb_middle - rb_w / 2, rb_y)
    g3_end = resistor_end(top, rb_middle - rb_w / 2, rb_w, rb_y + rb_l, False, "m1", "m2")
    rect(top, "m2", g3_end[0] - 0.05, g3_end[1], g3_end[2] + 0.05, g3_low[3])
    vb3_end = resistor_end(top, rb_middle - rb_w / 2, rb_w, rb_y, True, "m1", "m4")
    rect(top, "m4", rb_middle - PORT / 2, 0, rb_middle + PORT / 2, vb3_end[3])
    ports["vb3"] = [("m4", (rb_middle - PORT / 2, 0, rb_middle + PORT / 2, PORT))]

    # m3 source straight down to the vss bus
    # the drop is wider than 10 um, so its neighbours keep 0.6 um (M3.f), pk1 included
    vss_left = g3_column[2] + 0.6
    drop = rect(top, "m3", vss_left, 0, reps[-1].source[2], first.source[3])
    for group in merged([device.source for device in m3s + reps]):
        fill(top, "via2", (max(group[0], vss_left), group[1], group[2], group[3]))

    # replica gate and drain to the bottom edge, clear of the vss drop by 0.6 um
    gate3_bar = span(*[device.gate_bars["bottom"] for device in reps])
    rect(top, "m1", gate3_bar[0], gate3_bar[1], gate3_x + PORT, gate3_bar[3])
    via_stack(top, "m1", "m4", gate3_x + 0.1, row_y - 1.65, gate3_x + PORT - 0.1, gate3_bar[3] - 0.05)
    rect(top, "m1", gate3_x + 0.05, row_y - 1.7, gate3_x + PORT - 0.05, gate3_bar[3])
    gate3_drain = (reps[0].drain[0], reps[0].drain[1] + 0.36, reps[-1].drain[2], reps[0].drain[3])
    rect(top, "m3", *gate3_drain)
    for device in reps:
        fill(top, "via2", (device.drain[0], gate3_drain[1], device.drain[2], device.drain[3]))
    fill(top, "via3", gate3_drain)
    rect(top, "m4", gate3_drain[0], gate3_drain[1], gate3_x + PORT, gate3_drain[3])
    rect(top, "m4", gate3_x, 0, gate3_x + PORT, gate3_drain[3])
    ports["gate3"] = [("m4", (gate3_x, 0, gate3_x + PORT, PORT))]

    # pk1 and pk2 straight up to the top edge
    pk1 = (plate_left, first.drain[1] + 0.36, last.drain[2], height)
    rect(top, "m3", *pk1)
    for device in m3s:
        fill(top, "via2", (max(device.drain[0], plate_left), pk1[1], device.drain[2], device.drain[3]))
    ports["pk1"] = [("m3", (pk1[0], height - PORT, pk1[2], height))]
    # the cascode row is drawn with its odd strips (upper strap) as the source, so pk2 faces the top edge;
    # fingers differ in height, so each device has its own plates and pk2 joins them above the row
    for device in row.values():
        rect(top, "m3", device.drain[0], device.drain[1], device.drain[2], height)
        fill(top, "via2", device.drain)
        rect(top, "m3", *device.source)
        fill(top, "via2", device.source)
    joint = max(device.top for device in row.values()) + 0.3
    pk2 = rect(top, "m3", row_left, joint, row_right, height)
    ports["pk2"] = [("m3", (pk2[0], height - PORT, pk2[2], height))]

    # twin drains up to a vdd tap on the top edge, over pk2 on metal4
    twin_plate = rect(top, "m3", twins[0].source[0], row_y, twins[-1].source[2],
                      min(device.source[3] for device in twins))
    twin_middle = (twin_plate[0] + twin_plate[2]) / 2
    twin_vdd = rect(top, "m4", twin_middle - PORT / 2, twin_plate[1], twin_middle + PORT / 2, height)
    fill(top, "via3", (twin_vdd[0], twin_plate[1], twin_vdd[2], twin_plate[3]))

    # b out to the right edge through the load
    rl_w, rl_l = DEVICES["xrl2"][1:3]
    rl_x = row_right + 0.8
    width = rl_x + rl_w + 0.6 + 0.6 + RING
    b_exit = (segments[0].source[0], row_y, width, min(device.source[3] for device in segments))
    rect(top, "m3", *b_exit)
    ports["b"] = [("m3", (width - PORT - 0.5, b_exit[1], width, b_exit[3]))]
    rl_y = row_y + 2.4
    place(top, cell_of["xrl2"], rl_x, rl_y)
    resistor_end(top, rl_x, rl_w, rl_y, True, "m1", "m3")
    vdd_end = resistor_end(top, rl_x, rl_w, rl_y + rl_l, False, "m1", "m3")
    vdd = rect(top, "m3", rl_x, vdd_end[1] - 0.05, rl_x + rl_w, height)
    ports["vdd"] = [("m3", (vdd[0], height - PORT, vdd[2], height)),
                    ("m4", (twin_vdd[0], height - PORT, twin_vdd[2], height))]

    # gate caps in two tiers, right-aligned under the row
    caps = {}
    cap_right = width - RING - 1.2
    for tier, y in zip(TIERS, tier_y):
        x = cap_right
        for cap in reversed(tier):
            side = DEVICES[cap][1]
            x -= side
            place(top, cell_of[cap], x, y)
            caps[cap] = (x, y, x + side, y + side)
            x -= CAP_GAP
    if min(box[0] for box in caps.values()) < m3_x + 0.6:
        raise SystemExit("the gate caps reach past the left end of m3")

    # gate lines: one metal4 line per device, clear of the vss drop, the bias ports and the other tabs
    devices = list(TWINS + SEGMENTS)
    centres = {name: (row[name].left + row[name].right) / 2 for name in devices}
    fixed = [(drop[0] - 1.0, drop[2] + 1.0), (rb_middle - PORT / 2 - 1.0, rb_middle + PORT / 2 + 1.0),
             (gate3_x - 1.0, gate3_x + PORT + 1.0)]
    lines = {}
    for name in devices:
        cap = "xccg" + name[3:]
        box = caps[cap]
        blocked = fixed + [(x - 1.5, x + 1.5) for x in lines.values()]
        blocked += [(centres[other] - 1.0, centres[other] + 1.0) for other in devices]
        lines[name] = pick_line(box[0] + 1.2, box[2] - 1.2, centres[name], blocked)

    # band under the row: a metal3 tab down from each gate bar onto its own metal2 track
    band = {}
    for level, name in enumerate(devices):
        device = row[name]
        bar = device.gate_bars["bottom"]
        rect(top, "m2", bar[0], bar[1] - 0.015, bar[2], bar[3] + 0.015)
        bar_vias(top, bar)
        y = band_top - (level + 1) * BAND_PITCH
        centre = centres[name]
        rect(top, "m3", centre - 0.25, y, centre + 0.25, bar[3] + 0.015)
        fill(top, "via2", (centre - 0.25, bar[1] - 0.015, centre + 0.25, bar[3] + 0.015), inset=0.03)
        track = rect(top, "m2", min(centre, lines[name]) - 0.3, y, max(centre, lines[name]) + 0.3, y + 0.4)
        fill(top, "via2", (centre - 0.25, track[1], centre + 0.25, track[3]), inset=0.03)
        via_stack(top, "m2", "m4", lines[name] - 0.15, y + 0.05, lines[name] + 0.15, y + 0.35)
        band[name] = y

    # each cap's top plate onto its line just over the plate's upper edge
    for name in devices:
        cap = "xccg" + name[3:]
        x0, y0, x1, y1 = caps[cap]
        x = lines[name]
        stack_y = y1 + STACK_RISE
        via_stack(top, "m4", "tm1", x - 0.3, stack_y, x + 0.3, stack_y + 0.6)
        rect(top, "tm1", x - 1.0, y1 - 1.5, x + 1.0, stack_y + 1.02)

    # feed lines from the decoder and from xrcg, on metal2 under the caps
    feed_y = decoder["top"] + 1.2
    feeds = {"xm4a": (port_x["enh"] + CONTROL_PORT / 2, feed_y)}
    driven = [name for name in TWINS + SEGMENTS if name not in feeds]
    for level, name in enumerate(driven):
        net = "cg" + name[3:]
        feeds[name] = (decoder["exits"][net], feed_y + (level + 1) * FEED_PITCH)
        x, y = feeds[name]
        track = decoder["tracks"][net]
        rect(top, "m4", x - 0.1, track[1], x + 0.1, y + 0.3)
        via_array(top, "via3", x - 0.095, track[1] + 0.055, x + 0.095, track[1] + 0.245)
        via_stack(top, "m2", "m4", x - 0.0955, y - 0.1, x + 0.0955, y + 0.4)
    for name, (x, y) in feeds.items():
        line = lines[name]
        rect(top, "m2", x - 0.145, y, line + 0.3, y + 0.3)
        via_stack(top, "m2", "m4", line - 0.25, y + 0.05, line + 0.25, y + 0.25)
        cap_y = caps["xccg" + name[3:]][3] + STACK_RISE
        rect(top, "m4", line - 0.3, min(y, cap_y), line + 0.3, band[name] + 0.4)

    # xrcg from the enh port up to the cga feed
    rcg_w, rcg_l = DEVICES["xrcg"][1:3]
    enh_middle = port_x["enh"] + CONTROL_PORT / 2
    rcg_y = feed_y + 0.15 - rcg_l - 1.0
    place(top, cell_of["xrcg"], enh_middle - rcg_w / 2, rcg_y)
    enh_end = resistor_end(top, enh_middle - rcg_w / 2, rcg_w, rcg_y, True, "m1", "m4")
    cga_end = resistor_end(top, enh_middle - rcg_w / 2, rcg_w, rcg_y + rcg_l, False, "m1", "m2")
    rect(top, "m2", cga_end[0] - 0.05, cga_end[1] - 0.05, cga_end[2] + 0.05, feed_y + 0.3)

    # control ports straight up to their decoder tracks, enh on to xrcg
    for net in CONTROLS:
        x0 = port_x[net]
        track = decoder["tracks"][net]
        y1 = enh_end[3] if net == "enh" else track[3]
        rect(top, "m4", x0, 0, x0 + CONTROL_PORT, y1)
        via_array(top, "via3", x0 + 0.1, track[1] + 0.055, x0 + CONTROL_PORT - 0.1, track[3] - 0.055)
        ports[net] = [("m4", (x0, 0, x0 + CONTROL_PORT, PORT))]

    # decoder vdd out to the left edge on metal5, over the control ports
    rail = decoder["vdd"]
    stack_x = decoder_x - 0.2
    via_stack(top, "m1", "m5", stack_x, rail[1] + 0.05, stack_x + 1.0, rail[3] - 0.05)
    rect(top, "m5", 0, rail[1], stack_x + 1.0, rail[3])
    ports["vdd"].append(("m5", (0, rail[1], PORT, rail[3])))

    # vss: ring and bus
    ring(top, RING, 0, 0, width, height)
    rect(top, "m3", 0, 0, width, BUS)
    via_array(top, "via2", 0.2, 0.2, width - 0.2, RING - 0.2)

    # each lower cap's plate down to the bus in one narrow drop, so the core keeps its own bus stacks
    keep = [(rb_middle - PORT / 2 - 2.2, rb_middle + PORT / 2 + 2.2), (gate3_x - 2.2, gate3_x + PORT + 2.2)]
    plates = []
    for cap in TIERS[0]:
        x0, y0, x1, _ = caps[cap]
        middle = pick_line(x0 + 1.5, x1 - 1.5, (x0 + x1) / 2, keep)
        plates.append(("m5", rect(top, "m5", middle - 1.5, 0.5, middle + 1.5, y0)))
        via_stack(top, "m3", "m5", middle - 1.2, 0.6, middle + 1.2, BUS - 0.6)

    # upper tier bridged to the lower, around the lower tier's stacks
    for low in TIERS[0]:
        x0, _, x1, y1 = caps[low]
        line = lines["xm4" + low[4:]]
        for high in TIERS[1]:
            h0, h_y, h1, _ = caps[high]
            a, b = max(x0, h0), min(x1, h1)
            for piece in ((a, min(b, line - 1.1)), (max(a, line + 1.1), b)):
                if piece[1] - piece[0] > 1.0:
                    rect(top, "m5", piece[0], y1 + 0.5, piece[1], h_y - 0.5)
    ports["vss"] = [("m3", (0, 0, width, BUS))] + plates

    # vss paths for the core's ground offsets: m3 down its drop, the replica along the plate into it
    source_y = (first.bottom + first.source[3]) / 2
    m3_x = (first.left + last.right) / 2
    rep_x = (reps[0].left + reps[-1].right) / 2
    grounds = {
        "xm3": (m3_x, kit.ohms("m3", source_y - BUS, last.source[2] - vss_left) + kit.source_ohms(m3s), None),
        "xm3r": (rep_x, kit.ohms("m3", rep_x - last.right, first.source[3] - first.bottom) + kit.source_ohms(reps),
                 "xm3"),
    }

    kit.label_ports(top, ports)
    return top, ports, grounds


if __name__ == "__main__":
    kit.write_block(build()[0])
