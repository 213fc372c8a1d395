import itertools
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias
import buffer
import decap
import gain_stage
import input_stage
import kit

# xcin, cap_cmim w = l
CAP = 42.0
PLATE = 0.6

STRIP = 3.0
SUPPLY_GAP = 12.0
CHANNEL = 30.0
STRAP = 10.0
SIDE_GAP = 3.0
SIGNAL_GAP = 7.0
RAIL = 8.0
RAIL_GAP = 4.0
TRACK = 2.5
TRACK_PITCH = 3.5
STUB = 3.0
PIN = 2.0

BIAS_NETS = ("enh", "vbs", "gate1", "replica1", "vb3", "vb1")


class Block:
    def __init__(self, module):
        self.cell, self.ports = module.build()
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

    def port(self, name, side):
        for metal, (x0, y0, x1, y1) in self.ports[name]:
            touches = {
                "left": x0 <= 1e-6,
                "right": x1 >= self.width - 1e-6,
                "bottom": y0 <= 1e-6,
                "top": y1 >= self.height - 1e-6,
            }
            if touches[side]:
                return metal, (self.x + x0, self.y + y0, self.x + x1, self.y + y1)
        raise SystemExit(f"{self.cell.name}: no {name} access on the {side} edge")


def via(top, metal_a, metal_b, box):
    low, high = sorted((metal_a, metal_b), key=kit.METALS.index)
    if low != high:
        kit.via_stack(top, low, high, *box)


def centred(x0, x1, width):
    if x1 - x0 <= width:
        return x0, x1
    middle = (x0 + x1) / 2
    return middle - width / 2, middle + width / 2


def pieces(x0, x1, length, pitch):
    count = max(1, int((x1 - x0 - length) / pitch) + 1)
    start = (x0 + x1 - length - (count - 1) * pitch) / 2
    return [start + i * pitch for i in range(count)]


def expect(block, name, side, metals):
    metal, box = block.port(name, side)
    if metal not in metals:
        raise SystemExit(f"{block.cell.name}: {name} is on {metal}, the core expects {' or '.join(metals)}")
    return metal, box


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


def build():
    inp = Block(input_stage)
    gain = Block(gain_stage)
    buf = Block(buffer)
    bia = Block(bias)
    dec = Block(decap)
    top = gdstk.Cell("lna_core")
    pins = {}

    def pin(name, metal, box):
        pins.setdefault(name, []).append((metal, tuple(kit.snap(v) for v in box)))

    # floorplan
    cap_x = PLATE + 0.9
    strap_x = cap_x + CAP + PLATE + SIDE_GAP
    inp_x = strap_x + STRAP + SIDE_GAP
    decap_y = STRIP
    bias_y = decap_y + dec.height + SUPPLY_GAP
    signal_y = bias_y + bia.height + CHANNEL
    dec.place(top, 0, decap_y)
    bia.place(top, inp_x, bias_y)
    inp.place(top, inp_x, signal_y)
    gain.place(top, inp.right + SIGNAL_GAP, signal_y)
    buf.place(top, gain.right + SIGNAL_GAP, signal_y)
    rail_y = max(block.top for block in (inp, gain, buf)) + RAIL_GAP
    height = rail_y + RAIL + PIN
    width = max(dec.width, buf.right + SIGNAL_GAP + STRAP, bia.right + SIDE_GAP + STRAP)
    left_strap = (strap_x, strap_x + STRAP)
    right_strap = (width - STRAP, width)

    # supply pins under the decap
    _, vdd_low = expect(dec, "vdd", "bottom", ("tm1",))
    _, vss_low = expect(dec, "vss", "bottom", ("m5",))
    pin("vdd", "tm1", kit.rect(top, "tm1", vdd_low[0], 0, vdd_low[2], decap_y))
    pin("vss", "m5", kit.rect(top, "m5", vss_low[0], 0, vss_low[2], decap_y))

    # decap to bias
    expect(dec, "vdd", "top", ("tm1",))
    expect(dec, "vss", "top", ("m5",))
    spine = dec.top
    kit.rect(top, "m5", 0, spine, width, spine + 4.0)
    kit.rect(top, "tm1", 0, spine, width, bias_y - 1.7)
    _, vdd_bias = expect(bia, "vdd", "bottom", ("m5",))
    _, vss_bias = expect(bia, "vss", "bottom", ("m3",))
    kit.rect(top, "m5", vdd_bias[0], bias_y - 5.0, vdd_bias[2], bias_y)
    # metal3 in fingers, because a solid band would make the bias rail wider than 10 um
    # and its neighbours inside the bias would then need 0.6 um (Mn.f)
    for x in pieces(vss_bias[0] + 1.0, vss_bias[2] - 1.0, 4.0, 10.0):
        kit.rect(top, "m3", x, spine + 1.2, x + 4.0, bias_y)
        kit.via_stack(top, "m3", "m5", x + 0.5, spine + 1.5, x + 3.5, spine + 3.5)
    for x in pieces(vdd_bias[0] + 1.0, vdd_bias[2] - 1.0, 12.0, 20.0):
        kit.via_stack(top, "m5", "tm1", x, bias_y - 4.5, x + 12.0, bias_y - 2.3)

    # vss band under the channel
    channel = bia.top
    expect(bia, "vss", "top", ("m3",))
    kit.rect(top, "m3", 0, channel, width, channel + STUB)

    # side straps
    kit.rect(top, "m5", 0, spine, STRAP - 2.0, channel + STUB)
    kit.via_stack(top, "m3", "m5", 0.5, channel + 0.5, STRAP - 2.5, channel + STUB - 0.5)
    pin("vss", "m5", (0, spine, STRAP - 2.0, channel + STUB))
    kit.rect(top, "tm1", left_strap[0], spine, left_strap[1], rail_y + RAIL)
    kit.rect(top, "tm1", right_strap[0], spine, right_strap[1], rail_y + RAIL)
    pin("vdd", "tm1", (right_strap[0], spine, right_strap[1], rail_y + RAIL))
    kit.rect(top, "m3", right_strap[0], spine + 1.2, right_strap[1], channel + STUB)
    kit.via_stack(top, "m3", "m5", right_strap[0] + 0.5, spine + 1.5, right_strap[1] - 0.5, spine + 3.5)
    pin("vss", "m3", (right_strap[0], spine + 1.2, right_strap[1], channel + STUB))
    _, vdd_bias_top = expect(bia, "vdd", "top", ("m5",))
    kit.rect(top, "m5", bia.right, vdd_bias_top[1], width, vdd_bias_top[3])
    kit.via_array(top, "topvia1", right_strap[0] + 0.5, vdd_bias_top[1] + 0.2, right_strap[1] - 0.5,
                  vdd_bias_top[3] - 0.2)

    # bias stubs
    stubs = []
    rising = {}
    for net in BIAS_NETS:
        metal, (x0, y0, x1, y1) = expect(bia, net, "top", ("m4", "m5", "tm1"))
        x0, x1 = centred(x0, x1, 3.0)
        kit.rect(top, metal, x0, channel, x1, channel + STUB)
        inset = 0.45 if metal == "tm1" else 0.1
        via(top, metal, "m5", (x0 + inset, channel + 1.0, x1 - inset, channel + STUB - 0.4))
        rising[net] = (x0, x1)
        stubs.append((net, x0, x1, True))
    falling = []
    keep_out = []
    for block in (inp, gain, buf):
        for net in BIAS_NETS:
            if net not in block.ports:
                continue
            metal, (x0, y0, x1, y1) = expect(block, net, "bottom", ("m3", "m4", "m5", "tm1"))
            x0, x1 = centred(x0, x1, 3.0)
            kit.rect(top, metal, x0, signal_y - STUB - 0.2, x1, signal_y)
            inset = 0.45 if metal == "tm1" else 0.1
            via(top, metal, "m5", (x0 + inset, signal_y - STUB, x1 - inset, signal_y - 1.2))
            falling.append((net, x0, x1))
            stubs.append((net, x0, x1, False))
            if metal == "m3":
                keep_out.append((x0 - 1.5, x1 + 1.5))

    # bias tracks
    level = track_order(stubs)
    tracks = {}
    for net in BIAS_NETS:
        y0 = channel + STUB + 1.0 + level[net] * TRACK_PITCH
        xs = [x for n, x0, x1, _ in stubs if n == net for x in (x0, x1)]
        if net == "vb1":
            xs.append(0)
            pin("vb1", "m4", (0, y0, PIN, y0 + TRACK))
        kit.rect(top, "m4", min(xs), y0, max(xs), y0 + TRACK)
        tracks[net] = y0
    for net, (x0, x1) in rising.items():
        kit.rect(top, "m5", x0, channel + 0.6, x1, tracks[net] + TRACK)
    for net, x0, x1 in falling:
        kit.rect(top, "m5", x0, tracks[net], x1, signal_y - STUB + 0.2)
    for net in BIAS_NETS:
        spans = sorted((x0, x1) for n, x0, x1, _ in stubs if n == net)
        merged = [list(spans[0])]
        for x0, x1 in spans[1:]:
            if x0 <= merged[-1][1] + 0.5:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        y0 = tracks[net]
        for x0, x1 in merged:
            kit.via_array(top, "via4", x0 + 0.1, y0 + 0.3, x1 - 0.1, y0 + TRACK - 0.3)
    if max(tracks.values()) + TRACK > signal_y - STUB - 1.0:
        raise SystemExit("the channel is too low for its tracks")

    # signal row vss
    for block in (inp, gain, buf):
        _, (x0, _, x1, _) = expect(block, "vss", "bottom", ("m3",))
        for x in pieces(x0 + 1.0, x1 - 1.0, 4.0, 10.0):
            if any(x < b and a < x + 4.0 for a, b in keep_out):
                continue
            kit.rect(top, "m3", x, channel + STUB - 0.5, x + 4.0, signal_y)

    # vdd rail over the signal row
    kit.rect(top, "tm1", left_strap[0], rail_y, width, rail_y + RAIL)
    for block in (inp, gain, buf):
        metal, (x0, y0, x1, y1) = expect(block, "vdd", "top", ("m3", "m4", "m5"))
        x0, x1 = centred(x0, x1, 8.0)
        kit.rect(top, metal, x0, y1, x1, y1 + 1.5)
        middle, half = (x0 + x1) / 2, max(2.0, (x1 - x0) / 2)
        x0, x1 = middle - half, middle + half
        kit.rect(top, metal, x0, y1 + 1.5, x1, rail_y + RAIL - 0.2)
        via(top, metal, "tm1", (x0 + 0.45, rail_y + 0.6, x1 - 0.45, rail_y + RAIL - 0.6))

    # input: x, xcin and rf_in
    metal, (_, x_low, x_end, x_high) = expect(inp, "x", "left", ("m3", "m5"))
    kit.rect(top, metal, 0, x_low, x_end, x_high)
    pin("x", metal, (0, x_low, PIN, x_high))
    cap_y = x_high + 1.5 + PLATE
    names = {"xcin": kit.pcell_name("cmim", {"w": kit.um(CAP), "l": kit.um(CAP)})}
    cells = kit.pcells({names["xcin"]: ("cmim", {"w": kit.um(CAP), "l": kit.um(CAP)})})
    top.add(gdstk.Reference(cells[names["xcin"]], (kit.snap(cap_x), kit.snap(cap_y))))
    kit.rect(top, "m5", cap_x + 2.0, x_low, cap_x + CAP - 2.0, cap_y - PLATE)
    via(top, metal, "m5", (cap_x + 2.5, x_low + 0.3, cap_x + CAP - 2.5, x_high - 0.3))
    rf_in = kit.rect(top, "tm1", 0, cap_y + 11.0, cap_x + 10.0, cap_y + CAP - 11.0)
    pin("rf_in", "tm1", (0, rf_in[1], PIN, rf_in[3]))

    # feedback over xcin
    metal, (_, fb_low, fb_end, fb_high) = expect(inp, "fb", "left", ("m3", "m4", "m5"))
    fb_low = max(fb_low, cap_y + CAP + PLATE + 1.5)
    if fb_high - fb_low < 3.0:
        raise SystemExit("fb leaves the input stage too low to pass over xcin")
    fb_low = max(fb_low, fb_high - 8.0)
    kit.rect(top, metal, 0, fb_low, fb_end, fb_high)
    pin("fb", metal, (0, fb_low, PIN, fb_high))

    # enable
    metal, (_, en_low, en_end, en_high) = expect(bia, "en", "left", ("m3", "m4"))
    kit.rect(top, metal, 0, en_low, en_end, en_high)
    pin("en", metal, (0, en_low, PIN, en_high))

    # a and b between the stages, out through the top
    for net, left, right in (("a", inp, gain), ("b", gain, buf)):
        metal_l, box_l = left.port(net, "right")
        metal_r, box_r = right.port(net, "left")
        if "tm1" in (metal_l, metal_r):
            raise SystemExit(f"{net} on tm1 would cross the vdd rail")
        x0, x1 = left.right + 1.5, right.x - 1.5
        low_l, high_l = centred(box_l[1], box_l[3], 8.0)
        low_r, high_r = centred(box_r[1], box_r[3], 8.0)
        kit.rect(top, metal_l, x0, min(low_l, low_r), x1, height)
        kit.rect(top, metal_l, left.right, low_l, x1, high_l)
        kit.rect(top, metal_r, x0, low_r, right.x, high_r)
        via(top, metal_l, metal_r, (x0 + 0.1, low_r + 0.1, x1 - 0.1, high_r - 0.1))
        pin(net, metal_l, (x0, height - PIN, x1, height))

    # peaking inductor terminals
    for net in ("pk1", "pk2"):
        metal, (x0, _, x1, y1) = expect(gain, net, "top", ("m3", "m4", "m5"))
        # under 10 um, so the port's own neighbours inside the block keep the narrow-metal spacing (Mn.f)
        x0, x1 = centred(x0, x1, 8.0)
        kit.rect(top, metal, x0, y1, x1, height)
        pin(net, metal, (x0, height - PIN, x1, height))

    # output
    metal, (_, out_low, out_start, out_high) = expect(buf, "rf_out", "right", ("m3", "m4", "m5"))
    out_low, out_high = centred(out_low, out_high, 6.0)
    kit.rect(top, metal, out_start, out_low, width, out_high)
    pin("rf_out", metal, (width - PIN, out_low, width, out_high))

    # pins
    for name, shapes in pins.items():
        for metal, (x0, y0, x1, y1) in shapes:
            if not (x0 <= 1e-6 or y0 <= 1e-6 or x1 >= width - 1e-6 or y1 >= height - 1e-6):
                raise SystemExit(f"pin {name} is off the core's edge")
            kit.label(top, metal, name, (x0 + x1) / 2, (y0 + y1) / 2)
    (x0, y0), (x1, y1) = top.bounding_box()
    if abs(x0) > 1e-6 or abs(y0) > 1e-6 or abs(x1 - width) > 1e-6 or abs(y1 - height) > 1e-6:
        raise SystemExit(f"core spans ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
    return top, pins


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


if __name__ == "__main__":
    top, pins = build()
    kit.BUILD.mkdir(parents=True, exist_ok=True)
    library(top).write_gds(str(kit.BUILD / "lna_core.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"lna_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    for name, shapes in pins.items():
        for metal, box in shapes:
            print(f"  {name:8s} {metal:4s} " + " ".join(f"{v:8.2f}" for v in box))
