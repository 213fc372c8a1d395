import itertools
import sys
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias
import buffer
import decap
import gain_stage
import input_stage
import kit

WIRES = kit.BUILD / "wires.inc"
LEF = kit.BUILD / "lna_core.lef"

# caps of lna_core.sp itself, w = l
CAPS = {"xcin": 42, "xcf1": 63, "xdec1": 36, "xdec2": 36}
PLATE = 0.6

# currents into vss at tt, from the comments of circuits/*.sp (the bias block's own from its total)
CURRENTS = {"xm1": 5.7e-3, "xm1r": 0.3125e-3, "xm2f": 1.0e-3, "xm3": 2.2e-3, "xm3r": 0.1375e-3,
            "xm6f": 2.5e-3, "xmsf": 0.1e-3}
BIAS_CURRENT = 1.25e-3

EDGE = 4.0
SPINE = 12.0
SPINE_OVER = 3.0
RAIL = 5.0
PIN = 2.0
RISER = 6.0
STRAP = 8.0
FB = 6.0
TRACK = 0.8
TRACK_PITCH = 1.5
STUB = 3.0
TAB = 2.0

BIAS_NETS = ("enh", "vbs", "gate1", "replica1", "vb3", "gate3", "gatesink", "vb1")
CONTROL_NETS = ("g1", "g0")
METAL_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}


class Block:
    def __init__(self, module):
        built = module.build()
        self.cell, self.ports = built[:2]
        self.grounds = built[2] if len(built) > 2 else {}
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        if abs(x0) > 1e-6 or abs(y0) > 1e-6:
            raise SystemExit(f"{self.cell.name} starts at ({x0:.3f}, {y0:.3f})")
        self.width, self.height = x1, y1
        self.x = self.y = 0.0

    def place(self, top, x, y):
        self.x, self.y = kit.snap(x), kit.snap(y)
        top.add(gdstk.Reference(self.cell, (self.x, self.y)))

    @property
    def right(self):
        return self.x + self.width

    @property
    def top(self):
        return self.y + self.height

    def port(self, name, side, metals=None):
        for metal, (x0, y0, x1, y1) in self.ports[name]:
            touches = {
                "left": x0 <= 1e-6,
                "right": x1 >= self.width - 1e-6,
                "bottom": y0 <= 1e-6,
                "top": y1 >= self.height - 1e-6,
            }
            if touches[side] and (metals is None or metal in metals):
                return metal, (self.x + x0, self.y + y0, self.x + x1, self.y + y1)
        raise SystemExit(f"{self.cell.name}: no {name} access on the {side} edge")


class Wire:
    """Series resistance of a drawn path, added up piece by piece."""

    def __init__(self):
        self.ohms = 0.0

    def run(self, layers, length, width):
        """A straight piece, in parallel on each of the layers."""
        if length:
            self.ohms += 1 / sum(width / (kit.SHEET[layer] * abs(length)) for layer in layers)

    def vias(self, counts):
        self.ohms += sum(kit.VIA_OHMS[via] / count for via, count in counts.items())


class Grid:
    """A resistor network with some nodes at 0 V, solved for injected currents."""

    def __init__(self):
        self.links = []
        self.grounded = set()

    def link(self, a, b, ohms):
        self.links.append((a, b, ohms))

    def line(self, name, xs, layer, width):
        xs = sorted(set(xs))
        for a, b in zip(xs, xs[1:]):
            self.link((name, a), (name, b), kit.ohms(layer, b - a, width))

    def solve(self, currents):
        nodes = sorted({n for a, b, _ in self.links for n in (a, b)} - self.grounded, key=str)
        index = {node: i for i, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for a, b, ohms in self.links:
            for p, q in ((a, b), (b, a)):
                if p in index:
                    matrix[index[p], index[p]] += 1 / ohms
                    if q in index:
                        matrix[index[p], index[q]] -= 1 / ohms
        source = np.zeros(len(nodes))
        for node, amps in currents.items():
            source[index[node]] += amps
        volts = np.linalg.solve(matrix, source)
        return {node: volts[index[node]] for node in nodes} | {node: 0.0 for node in self.grounded}


def via(top, metal_a, metal_b, box):
    low, high = sorted((metal_a, metal_b), key=kit.METALS.index)
    return kit.via_stack(top, low, high, *box) if low != high else {}


def stack_counts(low, high, box):
    vias = kit.VIAS[kit.METALS.index(low):kit.METALS.index(high)]
    return {name: kit.via_count(name, *box) for name in vias}


def centred(x0, x1, width):
    if x1 - x0 <= width:
        return x0, x1
    middle = (x0 + x1) / 2
    return middle - width / 2, middle + width / 2


def pieces(x0, x1, length, pitch, keep_out=()):
    count = max(1, int((x1 - x0 - length) / pitch) + 1)
    start = (x0 + x1 - length - (count - 1) * pitch) / 2
    found = [start + i * pitch for i in range(count)]
    return [x for x in found if not any(x < b and a < x + length for a, b in keep_out)]


def track_order(stubs):
    """Track of each bias net, lowest first, such that no rising stub meets a falling one."""
    before = set()
    for (net_a, x0_a, x1_a, rising_a), (net_b, x0_b, x1_b, rising_b) in itertools.permutations(stubs, 2):
        if net_a != net_b and rising_a and not rising_b and x0_a < x1_b + 1.0 and x0_b < x1_a + 1.0:
            before.add((net_a, net_b))
    best = None
    for order in itertools.permutations(BIAS_NETS):
        level = {net: i for i, net in enumerate(order)}
        if any(level[a] > level[b] for a, b in before):
            continue
        length = sum(level[net] if rising else len(order) - level[net] for net, _, _, rising in stubs)
        if best is None or length < best[0]:
            best = (length, level)
    if best is None:
        raise SystemExit("no order of the bias tracks keeps the stubs apart")
    return best[1]


def cap_cells():
    params = {name: {"w": kit.um(side), "l": kit.um(side)} for name, side in CAPS.items()}
    cells = kit.pcells({kit.pcell_name("cmim", p): ("cmim", p) for p in params.values()})
    return {name: cells[kit.pcell_name("cmim", p)] for name, p in params.items()}


def place_cap(top, cell, name, x, y):
    """Cap with its metal5 plate's lower left corner at (x, y); returns plate and topmetal1 boxes."""
    side = CAPS[name]
    top.add(gdstk.Reference(cell, (kit.snap(x + PLATE), kit.snap(y + PLATE))))
    plate = (x, y, x + side + 2 * PLATE, y + side + 2 * PLATE)
    return plate, (x + PLATE + 0.4, y + PLATE + 0.4, x + PLATE + side - 0.4, y + PLATE + side - 0.4)


def build():
    inp = Block(input_stage)
    gain = Block(gain_stage)
    buf = Block(buffer)
    bia = Block(bias)
    unit, unit_ports = decap.build()
    caps = cap_cells()
    top = gdstk.Cell("lna_core")
    pins = {}
    wires = {net: Wire() for net in ("x", "fb", "vb1", "a", "pk1", "pk2", "b", "rf_out", "rf_in")}
    supplies = {}

    def pin(name, metal, box):
        pins.setdefault(name, []).append((metal, tuple(kit.snap(v) for v in box)))

    # floorplan: decap in two rows at the bottom, three more beside the bias block and three over its
    # lower rows, the signal row along the top edge, bias lines and the vss spine between
    tile_x = EDGE + decap.GAP
    tile_y = decap.GAP / 2 + 0.05
    pitch = decap.PITCH
    tiles = [(tile_x + i * pitch, tile_y + j * pitch) for j in range(2) for i in range(4)]
    tiles += [(tile_x, tile_y + (2 + k) * pitch) for k in range(3)]
    bias_x = tile_x + decap.SIDE + decap.GAP
    over_x = bias_x + (bia.width - 3 * pitch + decap.GAP) / 2
    tiles += [(over_x + k * pitch, tile_y + 2 * pitch) for k in range(3)]
    if len(tiles) != decap.UNITS:
        raise SystemExit(f"{len(tiles)} decap tiles for {decap.UNITS} units")
    bias_y = tile_y + 2 * pitch + decap.STRIP + 0.5
    bia.place(top, bias_x, bias_y)
    for x, y in tiles:
        top.add(gdstk.Reference(unit, (kit.snap(x), kit.snap(y))))
    side_top = tile_y + 4 * pitch + decap.SIDE + decap.GAP / 2 + 0.05
    signal_y = kit.snap(max(side_top + 1.7 + SPINE - SPINE_OVER,
                            bia.top + 2 * STUB + 0.4 + len(BIAS_NETS + CONTROL_NETS) * TRACK_PITCH))
    # the left column sets the height: the x wire, xcin, fb and xcf1 one above the other
    fb_y = signal_y + inp.ports["fb"][0][1][1]
    height = fb_y + FB + 0.65 + 2 * PLATE + CAPS["xcf1"] + 0.6
    rail = (height - PIN - RAIL, height - PIN)

    # left column: xcin above the x wire, fb, then xcf1 up to the top
    cin_plate, cin_top = place_cap(top, caps["xcin"], "xcin", 0.6, signal_y + 12.4)
    cf1_plate, cf1_top = place_cap(top, caps["xcf1"], "xcf1", 0.6, height - 2 * PLATE - CAPS["xcf1"] - 0.6)
    vb1_riser = (cf1_plate[2] + 1.0, cf1_plate[2] + 3.0)
    inp.place(top, vb1_riser[1] + 0.8, signal_y)

    # a channel: a riser, then the vss strap of xdec1 over the vdd link
    a_riser = (inp.right + 0.6, inp.right + 0.6 + RISER)
    a_strap = (a_riser[1] + 1.0, a_riser[1] + 1.0 + STRAP)
    gain.place(top, a_strap[1] + 1.7, rail[0] - gain.height)

    # b channel: b riser, then the vss strap of xdec2
    b_riser = (gain.right + 0.6, gain.right + 0.6 + RISER)
    b_strap = (b_riser[1] + 1.0, b_riser[1] + 1.0 + STRAP - 2.0)
    # the buffer as high as xdec2 allows, so that b runs short from the gain stage
    buf.place(top, b_strap[1] + 1.7, rail[1] - 1.0 - CAPS["xdec2"] - 2 * PLATE - 0.6 - buf.height)
    width = kit.snap(buf.right + 0.6 + EDGE)
    if bia.right > width - EDGE - 0.6 or tiles[3][0] + decap.SIDE > width - EDGE - 0.6:
        raise SystemExit("the lower part is wider than the signal row")

    # x: input stage to xcin's plate and out at the left edge
    _, x_port = inp.port("x", "left")
    kit.rect(top, "m3", cin_plate[0] + 1.4, x_port[1], x_port[2], x_port[3])
    kit.rect(top, "m5", cin_plate[0] + 2.0, x_port[1], cin_plate[2] - 2.0, cin_plate[1])
    x_stack = (cin_plate[0] + 2.5, x_port[1] + 0.3, cin_plate[2] - 2.5, x_port[3] - 0.3)
    via(top, "m3", "m5", x_stack)
    x_pin = kit.rect(top, "m5", 0, cin_plate[3] - 10.0, cin_plate[0] + 1.0, cin_plate[3] - 2.0)
    pin("x", "m5", x_pin)
    wires["x"].run(("m3",), x_port[2] - (cin_plate[0] + cin_plate[2]) / 2, x_port[3] - x_port[1])
    wires["x"].vias(stack_counts("m3", "m5", x_stack))
    wires["x"].run(("m5",), x_pin[1] - x_port[3], cin_plate[2] - cin_plate[0])

    # rf_in from xcin's top plate
    rf_in = kit.rect(top, "tm1", 0, cin_top[1] + 6.0, cin_top[0] + 2.0, cin_top[1] + 26.0)
    pin("rf_in", "tm1", rf_in)
    wires["rf_in"].run(("tm1",), cin_top[0] + 2.0, rf_in[3] - rf_in[1])

    # fb straight out to the left edge, between xcin and xcf1
    _, fb_port = inp.port("fb", "left")
    fb = kit.rect(top, "m5", 0, fb_port[1], fb_port[2], fb_port[1] + FB)
    pin("fb", "m5", (0, fb[1], PIN, fb[3]))
    wires["fb"].run(("m5",), fb_port[0], fb[3] - fb[1])

    # vb1: xcf1's top plate to the left edge
    vb1_pin = kit.rect(top, "tm1", 0, cf1_top[1] + 20.0, cf1_top[0] + 2.0, cf1_top[1] + 40.0)
    pin("vb1", "tm1", vb1_pin)
    wires["vb1"].run(("tm1",), cf1_top[0] + 2.0, vb1_pin[3] - vb1_pin[1])
    vb1_stack = (vb1_riser[0] + 0.1, cf1_plate[1] + 1.0, vb1_riser[1] - 0.1, cf1_plate[1] + 2.8)
    via(top, "m4", "tm1", vb1_stack)
    kit.rect(top, "tm1", cf1_top[2] - 2.0, vb1_stack[1] - 0.42, vb1_stack[2] + 0.42, vb1_stack[3] + 0.42)

    # xdec1 over the input stage's vdd tap, xdec2 over the buffer beside the gain stage's
    dec_y = rail[1] - 1.0 - CAPS["xdec1"] - 2 * PLATE + PLATE
    dec1_plate, dec1_top = place_cap(top, caps["xdec1"], "xdec1", inp.x + 42.5, dec_y)
    dec2_plate, dec2_top = place_cap(top, caps["xdec2"], "xdec2", buf.x, dec_y)
    if dec1_plate[2] > inp.right or dec1_plate[1] < inp.top + 0.6 or dec2_plate[1] < buf.top + 0.6:
        raise SystemExit("xdec1 or xdec2 overlaps its stage")

    # vdd: stage taps into the caps, the caps under the rail, the rail to pins on the top edge
    _, tap1 = inp.port("vdd", "top")
    kit.rect(top, "m4", tap1[0], tap1[3], tap1[2], tap1[3] + 4.2)
    tap1_stack = via(top, "m4", "tm1", (tap1[0] + 0.1, tap1[3] + 0.4, tap1[2] - 0.1, tap1[3] + 4.0))
    kit.rect(top, "tm1", tap1[0] - 0.32, tap1[3] - 0.02, dec1_top[0] + 3.0, dec1_top[1] + 3.0)
    kit.rect(top, "tm1", dec1_plate[0], rail[0], dec2_plate[2], rail[1])
    _, tap2 = gain.port("vdd", "top")
    tap2_stack = via(top, "m3", "tm1", (tap2[0] + 0.5, rail[0] + 0.6, tap2[2] - 0.5, rail[1] - 0.6))
    kit.rect(top, "m3", tap2[0], tap2[3], tap2[2], rail[1] - 0.1)
    _, buf_vdd = buf.port("vdd", "top")
    buf_tap = (buf.x + 18.0, buf_vdd[1] + 0.6, buf.x + 26.0, buf_vdd[3] - 0.6)
    buf_stack = via(top, "m3", "tm1", buf_tap)
    kit.rect(top, "tm1", buf_tap[0] - 0.42, buf_tap[1] - 0.42, buf_tap[2] + 0.42, dec2_top[1] + 1.0)
    for plate in (dec1_plate, dec2_plate):
        pin("vdd", "tm1", kit.rect(top, "tm1", plate[0] + 8.0, rail[1], plate[2] - 8.0, height))
    supplies["vdd input_stage"] = Wire()
    supplies["vdd input_stage"].vias(tap1_stack)
    supplies["vdd input_stage"].run(("tm1",), rail[0] - tap1[3], dec1_top[2] - dec1_top[0])
    # the cascode twins' own tap into the rail
    _, twin_tap = gain.port("vdd", "top", ("m4",))
    kit.rect(top, "m4", twin_tap[0], twin_tap[3], twin_tap[2], rail[1] - 0.1)
    via(top, "m4", "tm1", (twin_tap[0] + 0.2, rail[0] + 0.6, twin_tap[2] - 0.2, rail[1] - 0.6))
    supplies["vdd gain_stage"] = Wire()
    supplies["vdd gain_stage"].vias(tap2_stack)
    supplies["vdd gain_stage"].run(("tm1",), (dec2_plate[0] + dec2_plate[2]) / 2 - tap2[2], RAIL)
    supplies["vdd buffer"] = Wire()
    supplies["vdd buffer"].vias(buf_stack)
    supplies["vdd buffer"].run(("tm1",), rail[1] - buf_tap[3], dec2_top[2] - dec2_top[0])

    # vss of xcf1, xdec1 and xdec2: plates joined, tabs into the channel straps
    kit.rect(top, "m5", cf1_plate[2] - 1.0, dec1_plate[1] + 6.0, dec1_plate[0] + 1.0, dec1_plate[3] - 3.0)
    tab_y = dec_y + 8.0
    # xdec1's tab crosses the a riser and stops short of the vdd link under the strap
    tabs = (((dec1_plate[2] - 1.0, a_strap[0] + 2.9), (a_strap[0] + 0.6, a_strap[0] + 2.3), a_strap),
            ((b_strap[0] + 0.8, dec2_plate[0] + 1.0), (b_strap[0] + 1.4, b_strap[1] - 0.6), b_strap))
    for (x0, x1), (hole0, hole1), strap in tabs:
        kit.rect(top, "m5", x0, tab_y, x1, tab_y + TAB + 1.0)
        via(top, "m5", "tm1", (hole0, tab_y + 0.3, hole1, tab_y + TAB + 0.7))
        kit.rect(top, "tm1", strap[0], signal_y - SPINE + SPINE_OVER, strap[1], tab_y + TAB + 1.4)

    # vdd link from the rail down the a channel to the bias block's metal5 rail
    link = (a_strap[0] + 3.5, a_strap[1] - 0.5)
    kit.rect(top, "m5", link[0], bia.top - 2.5, link[1], rail[1] - 0.5)
    via(top, "m5", "tm1", (link[0] + 0.3, rail[0] + 0.6, link[1] - 0.3, rail[1] - 0.9))
    # the gain stage's decoder fed from the link
    _, decoder_vdd = gain.port("vdd", "left", ("m5",))
    kit.rect(top, "m5", link[0], decoder_vdd[1], decoder_vdd[2], decoder_vdd[3])

    # a: input stage across to the gain stage and up to the top edge
    _, a_in = inp.port("a", "right")
    _, a_out = gain.port("a", "left", ("m3",))
    a_top = (a_riser[0], a_in[3] - 8.0, a_riser[1], height)
    for layer in ("m3", "m4"):
        kit.rect(top, layer, *a_top)
    kit.via_array(top, "via3", a_top[0] + 0.3, a_top[1] + 0.3, a_top[2] - 0.3, a_top[3] - 0.6)
    kit.rect(top, "m3", a_in[0], a_in[1], a_riser[0], a_in[3])
    a_join = (a_out[1] + 6.0, a_out[1] + 14.0)
    kit.rect(top, "m3", a_riser[1], a_join[0], a_out[2], a_join[1])
    pin("a", "m3", (a_riser[0], height - PIN, a_riser[1], height))
    wires["a"].run(("m3", "m4"), height - a_top[1], RISER)

    # pk1 and pk2 straight up through the rail
    for net in ("pk1", "pk2"):
        _, (x0, _, x1, y1) = gain.port(net, "top")
        # under 10 um, so the port's own neighbours inside the block keep the narrow-metal spacing (Mn.f)
        x0, x1 = centred(x0, x1, 8.0)
        kit.rect(top, "m3", x0, y1, x1, height)
        pin(net, "m3", (x0, height - PIN, x1, height))
        wires[net].run(("m3",), height - y1, x1 - x0)

    # b: gain stage up to the top edge and down to the buffer
    _, b_in = gain.port("b", "right")
    _, b_out = buf.port("b", "left")
    b_join = (b_out[1] + 3.0, b_out[3] - 3.0)
    b_top = (b_riser[0], b_join[0], b_riser[1], height)
    for layer in ("m3", "m4"):
        kit.rect(top, layer, *b_top)
    kit.via_array(top, "via3", b_top[0] + 0.3, b_top[1] + 0.3, b_top[2] - 0.3, b_top[3] - 0.6)
    kit.rect(top, "m3", b_in[0], b_in[1], b_riser[0], b_in[3])
    kit.rect(top, "m3", b_riser[1], b_join[0], b_out[2], b_join[1])
    pin("b", "m3", (b_riser[0], height - PIN, b_riser[1], height))
    wires["b"].run(("m3", "m4"), height - (b_in[1] + b_in[3]) / 2, RISER)

    # rf_out out of the buffer's edge
    _, out = buf.port("rf_out", "right")
    kit.rect(top, "m5", out[0], out[1], width, out[3])
    pin("rf_out", "m5", (width - PIN, out[1], width, out[3]))
    wires["rf_out"].run(("m5",), width - out[0], out[3] - out[1])

    # en out of the bias block's left edge, under the decap beside it
    _, en = bia.port("en", "left")
    kit.rect(top, "m3", 0, en[1], en[2], en[3])
    pin("en", "m3", (0, en[1], PIN, en[3]))

    # bias channel: stubs up from the bias block, down from the signal row, metal4 tracks between
    stubs = []
    rising = {}
    channel = bia.top
    for net in BIAS_NETS:
        metal, (x0, y0, x1, y1) = bia.port(net, "top", ("m4", "tm1"))
        x0, x1 = centred(x0, x1, 3.0)
        kit.rect(top, metal, x0, channel - 0.5, x1, channel + STUB)
        inset = 0.45 if metal == "tm1" else 0.1
        via(top, metal, "m5", (x0 + inset, channel + 1.0, x1 - inset, channel + STUB - 0.4))
        rising[net] = (x0, x1)
        stubs.append((net, x0, x1, True))
    falling = []
    for block in (inp, gain, buf):
        for net in BIAS_NETS:
            if net not in block.ports:
                continue
            metal, (x0, y0, x1, y1) = block.port(net, "bottom", ("m3", "m4"))
            kit.rect(top, metal, x0, block.y - STUB - 0.2, x1, block.y)
            via(top, metal, "m5", (x0 + 0.1, block.y - STUB, x1 - 0.1, block.y - 1.2))
            falling.append((net, x0, x1, block.y))
            stubs.append((net, x0, x1, False))
    falling.append(("vb1", *vb1_riser, None))
    stubs.append(("vb1", *vb1_riser, False))
    level = track_order(stubs)
    tracks = {}
    for net in BIAS_NETS:
        y0 = channel + STUB + 0.4 + (len(CONTROL_NETS) + level[net]) * TRACK_PITCH
        xs = [x for n, x0, x1, _ in stubs if n == net for x in (x0, x1)]
        kit.rect(top, "m4", min(xs), y0, max(xs), y0 + TRACK)
        tracks[net] = y0
    if max(tracks.values()) + TRACK > signal_y - STUB - 0.4:
        raise SystemExit("the channel is too low for its tracks")
    for net, (x0, x1) in rising.items():
        kit.rect(top, "m5", x0, channel + 0.6, x1, tracks[net] + TRACK)
        kit.via_array(top, "via4", x0 + 0.1, tracks[net] + 0.05, x1 - 0.1, tracks[net] + TRACK - 0.05)
    for net, x0, x1, y in falling:
        if y is None:
            kit.rect(top, "m4", x0, tracks[net], x1, vb1_stack[3] + 0.05)
            continue
        kit.rect(top, "m5", x0, tracks[net], x1, y - STUB + 0.2)
        kit.via_array(top, "via4", x0 + 0.1, tracks[net] + 0.05, x1 - 0.1, tracks[net] + TRACK - 0.05)

    # g1 and g0 in from the left edge on the lowest tracks, which no rising stub reaches
    for index, net in enumerate(CONTROL_NETS):
        metal, (x0, y0, x1, y1) = gain.port(net, "bottom", ("m4",))
        if any(x0 < b + 1.0 and a < x1 + 1.0 for a, b in rising.values()):
            raise SystemExit(f"the {net} stub meets a rising bias stub")
        y = channel + STUB + 0.4 + index * TRACK_PITCH
        kit.rect(top, "m4", 0, y, x1, y + TRACK)
        kit.rect(top, metal, x0, gain.y - STUB - 0.2, x1, gain.y)
        via(top, metal, "m5", (x0 + 0.1, gain.y - STUB, x1 - 0.1, gain.y - 1.2))
        kit.rect(top, "m5", x0, y, x1, gain.y - STUB + 0.2)
        kit.via_array(top, "via4", x0 + 0.1, y + 0.05, x1 - 0.1, y + TRACK - 0.05)
        pin(net, "m4", (0, y, PIN, y + TRACK))
        stubs.append((net, x0, x1, False))
    keep_out = [(x0 - 1.5, x1 + 1.5) for _, x0, x1, _ in stubs] + [(link[0] - 1.5, link[1] + 1.5)]

    # vss spine under the signal row, narrower over the decap beside the bias block, with stacks from
    # the buses and the drops over them; blocks above the spine hang from it on topmetal1 strips
    spine = kit.rect(top, "tm1", bias_x + 1.7, channel + STUB + 2.0, width, signal_y + SPINE_OVER)
    left_spine = kit.rect(top, "tm1", 0, side_top + 1.7, bias_x + 2.0, signal_y + SPINE_OVER)
    grid = Grid()
    taps = {}
    for block in (inp, gain, buf):
        boxes = [(m, (block.x + b[0], block.y + b[1], block.x + b[2], block.y + b[3])) for m, b in block.ports["vss"]]
        bus, *drops = [box for m, box in boxes if m == "m3"]
        # a plate on another metal has stacks of its own down to the bus
        skip = [(x0 - 1.1, x1 + 1.1) for m, (x0, _, x1, _) in boxes if m != "m3"]
        skip += [(x0 - 0.6, x1 + 0.6) for x0, _, x1, _ in drops]
        hung = block.y > signal_y + 1e-6
        spans = strips(bus[0] + 0.5, bus[2] - 0.5) if hung else [(bus[0] + 0.5, bus[2] - 0.5)]
        points = []
        for x0, x1 in spans:
            if hung:
                kit.rect(top, "tm1", x0, spine[1], x1, bus[3] - 0.1)
            points += stacks(top, x0 + 0.3, x1 - 0.3, bus[1] + 0.5, bus[3] - 0.5, keep_out + skip)
        for x0, y0, x1, y1 in drops:
            kit.rect(top, "tm1", x0 + 0.5, y0, x1 - 1.5, y1 - 0.1)
            points += stacks(top, x0 + 0.5, x1 - 1.5, y0 + 0.5, y1 - 0.5, keep_out)
        if hung:
            share = {span: sum(1 for x, _ in points if span[0] - 3 <= x <= span[1] + 3) for span in spans}
            hang = {}
            for x, ohms in points:
                span = min(spans, key=lambda s: abs((s[0] + s[1]) / 2 - x))
                hang[x] = ohms + kit.ohms("tm1", bus[1] - spine[3], span[1] - span[0]) * share[span]
            points = list(hang.items())
        taps[block] = points

    # bias block's top vss rail up to the spine in metal3 fingers
    _, bias_vss = bia.port("vss", "top", ("m3",))
    fingers = []
    for x in pieces(bias_vss[0] + 12.0, bias_vss[2] - 12.0, 3.0, 14.0, keep_out):
        kit.rect(top, "m3", x, bias_vss[1], x + 3.0, signal_y - 0.6)
        counts = via(top, "m3", "tm1", (x + 0.3, signal_y - 3.0, x + 2.7, signal_y - 1.0))
        fingers.append((x + 1.5, kit.ohms("m3", signal_y - bias_vss[3], 3.0)
                        + sum(kit.VIA_OHMS[v] / n for v, n in counts.items())))

    # edge straps: metal5 from the bottom to the spine, on the right up to just under rf_out
    straps = {"left": (0, EDGE), "right": (width - EDGE, width)}
    strap_top = {"left": spine[3], "right": out[1] - 0.6}
    for side, (x0, x1) in straps.items():
        box = kit.rect(top, "m5", x0, 0, x1, strap_top[side])
        via(top, "m5", "tm1", (x0 + 0.5, left_spine[1] + 0.5, x1 - 0.5, spine[3] - 0.5))
        pin("vss", "m5", box)
        pin("vss", "tm1", (x0, left_spine[1], x1, spine[3]))

    # decap vss lines out to the straps, and the row over the bias block up into its lower rail
    line = unit_ports["vss"][0][1]
    rows = sorted({y for _, y in tiles})
    for y in rows:
        y0, y1 = y + line[1], y + line[3]
        right = width - 0.3 if y < bias_y else tile_x + decap.SIDE
        kit.rect(top, "m3", 0.3, y0, right, y1)
        via(top, "m5", "m3", (0.5, y0 + 0.2, EDGE - 0.5, y1 - 0.2))
        if right > width - EDGE:
            via(top, "m5", "m3", (width - EDGE + 0.5, y0 + 0.2, width - 0.5, y1 - 0.2))
    _, bias_floor = bia.port("vss", "bottom", ("m3",))
    for k in range(3):
        for dx in (4.0, decap.SIDE - 8.0):
            x = over_x + k * pitch + dx
            kit.rect(top, "m3", x, tile_y + 2 * pitch + line[1], x + 3.0, bias_floor[1] + 1.0)

    # vdd of the decap: bridges across to the tiles over the bias block and into its vdd spines
    over_top = tile_y + 2 * pitch + decap.SIDE
    kit.rect(top, "tm1", tile_x + decap.SIDE, tile_y + 2 * pitch + 20.0, over_x + 1.0, tile_y + 2 * pitch + 40.0)
    spine_stacks = {}
    for metal, (x0, y0, x1, y1) in bia.ports["vdd"]:
        if metal != "m4":
            continue
        x0, x1 = bia.x + x0, bia.x + x1
        stack = (x0 + 0.2, over_top + 1.1, x1 - 0.2, over_top + 3.1)
        for name, count in via(top, "m4", "tm1", stack).items():
            spine_stacks[name] = spine_stacks.get(name, 0) + count
        kit.rect(top, "tm1", x0 - 0.3, over_top - 1.0, x1 + 0.3, stack[3] + 0.42)
    supplies["vdd bias"] = Wire()
    supplies["vdd bias"].vias(spine_stacks)
    supplies["vdd bias"].run(("tm1",), over_top, tiles[3][0] + decap.SIDE - tile_x)
    pin("vdd", "tm1", (tile_x + 2.0, 0, tiles[3][0] + decap.SIDE - 2.0, PIN))

    # the grid of the vss return: spine, buses and block drops, all measured on the drawing
    for block, points in taps.items():
        name = block.cell.name
        _, bus = block.port("vss", "bottom")
        xs = [x for x, _ in points] + [block.x + x for x, _, _ in block.grounds.values()]
        grid.line(name, xs, "m3", bus[3] - bus[1])
        for x, ohms in points:
            grid.link((name, x), ("spine", x), ohms)
    spine_xs = [x for points in taps.values() for x, _ in points] + [x for x, _ in fingers] + [0.0, width]
    grid.line("spine", spine_xs, "tm1", spine[3] - spine[1])
    grid.grounded |= {("spine", 0.0), ("spine", width)}
    for x, ohms in fingers:
        grid.link("bias", ("spine", x), ohms)
    currents = {"bias": BIAS_CURRENT}
    for block in (inp, gain, buf):
        for device, (x, ohms, parent) in block.grounds.items():
            grid.link(device, parent or (block.cell.name, block.x + x), ohms)
            currents[device] = CURRENTS[device]
    volts = grid.solve(currents)
    offsets = {
        "dvss_m1": volts["xm1"] - volts["xm1r"],
        "dvss_m3": volts["xm3"] - volts["xm3r"],
        "dvss_sink2": volts["xm2f"] - volts["xmsf"],
        "dvss_sink6": volts["xm6f"] - volts["xmsf"],
    }
    for block in (inp, gain, buf):
        name = block.cell.name
        centre = min((n for n in volts if isinstance(n, tuple) and n[0] == name),
                     key=lambda n: abs(n[1] - block.x - block.width / 2))
        supplies[f"vss {name}"] = Wire()
        supplies[f"vss {name}"].ohms = grid.solve({centre: 1.0})[centre]
    supplies["vss bias"] = Wire()
    supplies["vss bias"].ohms = grid.solve({"bias": 1.0})["bias"]

    # pins on the edges, labelled
    for name, shapes in pins.items():
        for metal, (x0, y0, x1, y1) in shapes:
            if not (x0 <= 1e-6 or y0 <= 1e-6 or x1 >= width - 1e-6 or y1 >= height - 1e-6):
                raise SystemExit(f"pin {name} is off the core's edge")
        metal, (x0, y0, x1, y1) = shapes[0]
        kit.label(top, metal, name, (x0 + x1) / 2, (y0 + y1) / 2)
    (x0, y0), (x1, y1) = top.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6 or abs(x1 - width) > 1e-6 or abs(y1 - height) > 1e-6:
        raise SystemExit(f"core spans ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return top, pins, wires, supplies, offsets


def stacks(top, x0, x1, y0, y1, keep_out, step=4.0):
    """Metal3 to topmetal1 stacks over the span, around the keep-outs, as taps every step um."""
    cuts = sorted((a, b) for a, b in keep_out if a < x1 and b > x0)
    spans, start = [], x0
    for a, b in cuts:
        if a - start >= 2.0:
            spans.append((start, a))
        start = max(start, b)
    if x1 - start >= 2.0:
        spans.append((start, x1))
    points = []
    for a, b in spans:
        counts = via(top, "m3", "tm1", (a, y0, b, y1))
        ohms = sum(kit.VIA_OHMS[v] / n for v, n in counts.items())
        count = max(1, round((b - a) / step))
        points += [(a + (i + 0.5) * (b - a) / count, ohms * count) for i in range(count)]
    return points


def strips(x0, x1, widest=26.0, slit=3.0):
    """Topmetal1 strips over a span, none wider than the kit allows without slits (Slt.c)."""
    count = int((x1 - x0 + slit) / (widest + slit) + 0.999)
    each = (x1 - x0 - (count - 1) * slit) / count
    return [(x0 + i * (each + slit), x0 + i * (each + slit) + each) for i in range(count)]


def library(top):
    """One cell of each name: blocks that share a kit pcell size bring two copies of it."""
    cells = {}
    for cell in [top, *top.dependencies(True)]:
        cells.setdefault(cell.name, cell)
    for cell in cells.values():
        for reference in cell.references:
            reference.cell = cells[reference.cell.name]
    result = gdstk.Library()
    result.add(*cells.values())
    return result


def rectangles(polygons):
    """Rectilinear polygons cut into rectangles along every vertex height."""
    boxes = []
    for polygon in polygons:
        ys = sorted({round(y, 4) for _, y in polygon.points})
        for y0, y1 in zip(ys, ys[1:]):
            (left, _), (right, _) = polygon.bounding_box()
            band = gdstk.rectangle((left - 1, y0), (right + 1, y1))
            for piece in gdstk.boolean(polygon, band, "and"):
                (a, b), (c, d) = piece.bounding_box()
                boxes.append((a, b, c, d))
    return boxes


def write_lef(top, pins, path):
    (_, _), (width, height) = top.bounding_box()
    core = gdstk.rectangle((0, 0), (width, height))
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO lna_core", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lna_core 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    kinds = {"rf_in": ("INPUT", "SIGNAL"), "en": ("INPUT", "SIGNAL"), "g1": ("INPUT", "SIGNAL"),
             "g0": ("INPUT", "SIGNAL"), "rf_out": ("OUTPUT", "SIGNAL"),
             "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND")}
    for name in sorted(pins):
        direction, use = kinds.get(name, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, (x0, y0, x1, y1) in pins[name]:
            lines += [f"      LAYER {METAL_NAMES[metal]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;"]
        lines += ["    END", f"  END {name}"]

    # everything else is obstruction, layer by layer, with the pin shapes cut out
    lines.append("  OBS")
    for metal in kit.METALS:
        shapes = [gdstk.rectangle(box[:2], box[2:]) for m, box in itertools.chain(*pins.values()) if m == metal]
        free = gdstk.boolean(core, shapes, "not") if shapes else [core]
        lines.append(f"    LAYER {METAL_NAMES[metal]} ;")
        for x0, y0, x1, y1 in rectangles(free):
            lines.append(f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
    lines += ["  END", "END lna_core", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))


def write_wires(wires, supplies, offsets, path):
    worst = {net: max(w.ohms for key, w in supplies.items() if key.startswith(net + " ")) for net in ("vdd", "vss")}
    lines = ["* generated by tools/layout/lna_core.py: series resistance of the drawn wires (ohm) and vss offsets (v)"]
    lines += [f".param r_{net} = {wire.ohms:.4g}" for net, wire in wires.items()]
    lines += [f".param r_{net} = {ohms:.4g}" for net, ohms in worst.items()]
    lines += [f".param {name} = {volts:.3e}" for name, volts in offsets.items()]
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    top, pins, wires, supplies, offsets = build()
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library(top).write_gds(str(kit.BUILD / "lna_core.gds"))
    write_lef(top, pins, LEF)
    write_wires(wires, supplies, offsets, WIRES)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lna_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    for name, shapes in pins.items():
        for metal, box in shapes:
            print(f"  {name:8s} {metal:4s} " + " ".join(f"{v:8.2f}" for v in box))
    print("wire resistance (ohm)")
    for net, wire in wires.items():
        print(f"  {net:20s} {wire.ohms:8.3f}")
    for key, wire in supplies.items():
        print(f"  {key:20s} {wire.ohms:8.3f}")
    print("vss offsets, device less replica (mV)")
    for name, volts in offsets.items():
        print(f"  {name:20s} {volts * 1e3:8.3f}")
