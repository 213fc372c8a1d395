import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import Mos, fill, merged, place, rect, request, resistor_end, ring, span, via_array, via_stack

NAME = "gain_stage"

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
    "xm4": ("nmos", 160, 0.13, 32),
    "xrl2": ("rppd", 6, 3.1, 1),
    "xrcg": ("rppd", 1, 0.7, 1),
    "xccg": ("cmim", 26, 26, 1),
}

RING = 1.0
BUS = 3.0
PORT = 2.0


def bar_vias(cell, bar):
    via_array(cell, "via1", bar[0] + 0.06, bar[1] + 0.035, bar[2] - 0.06, bar[3] - 0.035)


def build():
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
    ccg_w, ccg_l = DEVICES["xccg"][1:3]

    # floorplan: xcc at left, m3 and m4 along the top edge, xccg under them
    cc_x = RING + 3.8
    m3_x = cc_x + cc_w + 0.6 + 0.7
    ccg_y = BUS + 1.2
    row_y = ccg_y + ccg_l + 0.6 + 2.1
    height = row_y + DEVICES[parts[0]][1] / DEVICES[parts[0]][3] + 3.3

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
    m4_x = gate3_x + PORT + 0.8
    m4 = Mos(top, cell_of["xm4"], m4_x, row_y, DEVICES["xm4"][1], DEVICES["xm4"][3], gate_ends=("bottom",))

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
    rect(top, "m3", vss_left, 0, reps[-1].source[2], first.source[3])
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
    # m4 is drawn with its odd strips (upper strap) as the source, so pk2 faces the top edge as well
    pk2 = (m4.drain[0], m4.drain[1], m4.drain[2], height)
    rect(top, "m3", *pk2)
    fill(top, "via2", m4.drain)
    ports["pk2"] = [("m3", (pk2[0], height - PORT, pk2[2], height))]

    # cascode gate hub right of m4
    hub = (m4.right + 0.6, row_y - 2.1, m4.right + 2.6, row_y - 0.355)
    cg_bar = m4.gate_bars["bottom"]
    rect(top, "m2", cg_bar[0], cg_bar[1] - 0.015, hub[2], cg_bar[3] + 0.015)
    bar_vias(top, cg_bar)
    rect(top, "m2", *hub)
    via_stack(top, "m2", "m4", hub[0] + 0.05, hub[1] + 0.05, hub[2] - 0.05, hub[3] - 0.55)
    hub_middle = (hub[0] + hub[2]) / 2

    rcg_w, rcg_l = DEVICES["xrcg"][1:3]
    rcg_y = BUS + 2.0
    place(top, cell_of["xrcg"], hub_middle - rcg_w / 2, rcg_y)
    enh_end = resistor_end(top, hub_middle - rcg_w / 2, rcg_w, rcg_y, True, "m1", "m4")
    rect(top, "m4", hub_middle - PORT / 2, 0, hub_middle + PORT / 2, enh_end[3])
    ports["enh"] = [("m4", (hub_middle - PORT / 2, 0, hub_middle + PORT / 2, PORT))]
    cg_end = resistor_end(top, hub_middle - rcg_w / 2, rcg_w, rcg_y + rcg_l, False, "m1", "m4")
    rect(top, "m4", hub[0], cg_end[1] - 0.05, hub[2], hub[3] - 0.5)

    # cascode gate cap under m3 and m4, its top plate out to the hub line
    ccg_x = m4.right - ccg_w - 1.5
    place(top, cell_of["xccg"], ccg_x, ccg_y)
    tap_y = ccg_y + ccg_l / 2
    via_stack(top, "m4", "tm1", hub[0] + 0.2, tap_y - 0.5, hub[2] - 0.2, tap_y + 0.5)
    rect(top, "tm1", ccg_x + ccg_w - 2.0, tap_y - 0.92, hub[2] - 0.2 + 0.42, tap_y + 0.92)

    # b out to the right edge through the load
    width = hub[0] + 6.0 + 0.6 + 0.6 + RING
    b_exit = (m4.source[2] - 1.0, m4.source[1], width, m4.source[3])
    rect(top, "m3", *span(m4.source, b_exit))
    fill(top, "via2", m4.source)
    ports["b"] = [("m3", (width - PORT - 0.5, b_exit[1], width, b_exit[3]))]
    rl_w, rl_l = DEVICES["xrl2"][1:3]
    rl_x = hub[0] + 0.2
    rl_y = row_y + 2.4
    place(top, cell_of["xrl2"], rl_x, rl_y)
    resistor_end(top, rl_x, rl_w, rl_y, True, "m1", "m3")
    vdd_end = resistor_end(top, rl_x, rl_w, rl_y + rl_l, False, "m1", "m3")
    vdd = rect(top, "m3", rl_x, vdd_end[1] - 0.05, rl_x + rl_w, height)
    ports["vdd"] = [("m3", (vdd[0], height - PORT, vdd[2], height))]

    # vss: ring, bus, and the cap's bottom plate down onto the bus
    ring(top, RING, 0, 0, width, height)
    rect(top, "m3", 0, 0, width, BUS)
    via_array(top, "via2", 0.2, 0.2, width - 0.2, RING - 0.2)
    plate = rect(top, "m5", ccg_x - 0.6, 0.5, ccg_x + ccg_w + 0.6, ccg_y)
    for x0, x1 in ((ccg_x, gate3_x - 0.7), (gate3_x + PORT + 0.7, ccg_x + ccg_w)):
        if x1 - x0 > 1.0:
            via_stack(top, "m3", "m5", x0, 0.6, x1, BUS - 0.6)
    ports["vss"] = [("m3", (0, 0, width, BUS)), ("m5", plate)]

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
