import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit
from kit import Mos, fill, merged, place, rect, request, resistor_end, ring, span, via_array, via_stack

NAME = "input_stage"

# device sizes as in circuits/input_stage.sp: kind, w, l, ng
DEVICES = {
    "xm1_1": ("nmos", 95, 0.13, 19),
    "xm1_2": ("nmos", 95, 0.13, 19),
    "xm1_3": ("nmos", 95, 0.13, 19),
    "xm1_4": ("nmos", 95, 0.13, 19),
    "xm1r_1": ("nmos", 10, 0.13, 2),
    "xm1r_2": ("nmos", 10, 0.13, 2),
    "xm1c": ("nmos", 100, 0.13, 20),
    "xm2": ("nmos", 50, 0.13, 10),
    "xm2s": ("nmos", 100, 0.25, 10),
    "xm2f": ("nmos", 100, 0.13, 10),
    "xrl1": ("rppd", 6, 7.0, 1),
    "xrcg": ("rppd", 1, 0.7, 1),
    "xrf": ("rppd", 2.5, 3.0, 1),
    "xccg": ("cmim", 36, 36, 1),
    "xcf": ("cmim", 36, 36, 1),
}
DUMMIES = 2

RING = 1.0
BUS = 3.0
PORT = 2.0
CAP_GAP = 3.0


def bar_vias(cell, bar, x0=None, x1=None):
    left = bar[0] if x0 is None else max(bar[0], x0)
    right = bar[2] if x1 is None else min(bar[2], x1)
    via_array(cell, "via1", left + 0.06, bar[1] + 0.035, right - 0.06, bar[3] - 0.035)


def extent(pcell):
    boxes = kit.boxes_on(pcell, "activ")
    return max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes)


def short_dummy(cell, device, first, last):
    bar = device.gate_bars["bottom"]
    x0 = device.strips[first][0] - 0.03
    x1 = device.strips[last][1] + 0.03
    rect(cell, "m2", x0, bar[1], x1, device.top)
    bar_vias(cell, bar, x0, x1)


def build():
    requests = {}
    names = {}
    for name, (kind, w, l, ng) in DEVICES.items():
        names[name], requests_entry = request(kind, w, l, ng)
        requests[names[name]] = requests_entry
    inputs = [name for name in DEVICES if name.startswith("xm1_")]
    replicas = [name for name in DEVICES if name.startswith("xm1r_")]
    _, w, l, ng = DEVICES[inputs[0]]
    finger = w / ng
    names["dummy"], requests_entry = request("nmos", finger * DUMMIES, l, DUMMIES)
    requests[names["dummy"]] = requests_entry
    pcells = kit.pcells(requests)
    cell_of = {name: pcells[names[name]] for name in names}
    top = gdstk.Cell(NAME)
    ports = {}

    gates = sorted({(b[0][0], b[1][0]) for b in kit.boxes_on(cell_of[inputs[0]], "poly")})
    pitch = gates[1][0] - gates[0][0]

    # input row: dummies, m1, replica, dummies
    # a part with an even finger count ends on a source strip, which the next part shares
    row_y = BUS + 2.6
    x = RING + 1.2
    row = []
    sizes = dict(DEVICES, dummy=("nmos", finger * DUMMIES, l, DUMMIES))
    for name in ["dummy"] + inputs + replicas + ["dummy"]:
        _, w, _, ng = sizes[name]
        ends = ("top", "bottom") if name in inputs else ("bottom",)
        row.append(Mos(top, cell_of[name], x, row_y, w, ng, gate_ends=ends))
        x += ng * pitch + (0.3 + 0.21 if ng % 2 else 0)
    left, right = row[0], row[-1]
    m1s = row[1:1 + len(inputs)]
    reps = row[1 + len(inputs):-1]
    short_dummy(top, left, 0, DUMMIES - 1)
    shared = DEVICES[replicas[-1]][3] % 2 == 0
    short_dummy(top, right, 1 if shared else 0, DUMMIES)
    row_right = right.right
    first, last = m1s[0], m1s[-1]

    # m1 gate bars to x
    x_low = rect(top, "m2", first.gate_bars["bottom"][0], first.bottom - 1.5, last.gate_bars["bottom"][2],
                 first.bottom - 0.355)
    x_high = rect(top, "m2", first.gate_bars["top"][0], first.top + 0.355, last.gate_bars["top"][2], first.top + 1.1)
    for device in m1s:
        bar_vias(top, device.gate_bars["bottom"])
        bar_vias(top, device.gate_bars["top"])
    x_column = (first.left, x_low[1], first.left + 2.0, x_high[3])
    rect(top, "m3", *x_column)
    fill(top, "via2", (x_low[0], x_low[1], x_column[2], x_low[3]))
    fill(top, "via2", (x_high[0], x_high[1], x_column[2], x_high[3]))
    x_port = rect(top, "m3", 0, x_column[1], x_column[2], x_column[3])
    ports["x"] = [("m3", x_port)]
    plate_left = x_column[2] + 0.3

    # vss under the input row
    rect(top, "m3", plate_left, first.bottom, reps[-1].source[2], first.source[3])
    rect(top, "m3", plate_left, 0, reps[0].left - 0.5, first.source[3])
    for group in merged([device.source for device in m1s + reps]):
        fill(top, "via2", (max(group[0], plate_left), group[1], group[2], group[3]))

    # cascode above m1, d1 plate between them
    m1c_w, _, m1c_ng = DEVICES["xm1c"][1:]
    m1c_x = (plate_left + last.right) / 2 - extent(cell_of["xm1c"]) / 2
    m1c = Mos(top, cell_of["xm1c"], m1c_x, first.top + 1.6, m1c_w, m1c_ng, gate_ends=("top",))
    rect(top, "m3", plate_left, first.drain[1], last.drain[2], first.drain[3])
    rect(top, "m3", m1c.source[0], first.drain[1], m1c.source[2], m1c.source[3])
    for device in m1s:
        fill(top, "via2", (max(device.drain[0], plate_left), device.drain[1], device.drain[2], device.drain[3]))
    fill(top, "via2", m1c.source)

    # replica gate and drain to the bottom edge
    rep_bar = span(*[device.gate_bars["bottom"] for device in reps])
    rect(top, "m2", rep_bar[0], first.bottom - 2.2, rep_bar[2], first.bottom - 0.355)
    for device in reps:
        bar_vias(top, device.gate_bars["bottom"])
    via_stack(top, "m2", "m4", rep_bar[0] + 0.05, first.bottom - 2.15, rep_bar[2] - 0.05, first.bottom - 1.05)
    centre = (rep_bar[0] + rep_bar[2]) / 2
    rect(top, "m4", centre - PORT / 2, 0, centre + PORT / 2, first.bottom - 1.1)
    ports["gate1"] = [("m4", (centre - PORT / 2, 0, centre + PORT / 2, PORT))]

    channel = row_right + 0.6
    rep_drain = span(*[device.drain for device in reps])
    rect(top, "m3", *rep_drain)
    for device in reps:
        fill(top, "via2", device.drain)
    fill(top, "via3", rep_drain)
    rect(top, "m4", rep_drain[0], rep_drain[1], channel + PORT, rep_drain[3])
    rect(top, "m4", channel, 0, channel + PORT, rep_drain[3])
    ports["replica1"] = [("m4", (channel, 0, channel + PORT, PORT))]
    vbs_x = channel + PORT + 0.8

    # follower column: footer, sink, follower
    column_x = vbs_x + PORT + 1.3
    widths = {name: extent(cell_of[name]) for name in ("xm2f", "xm2s", "xm2")}
    column_w = max(widths.values())
    middle = column_x + column_w / 2
    m2f = Mos(top, cell_of["xm2f"], middle - widths["xm2f"] / 2, row_y, DEVICES["xm2f"][1], DEVICES["xm2f"][3],
              gate_ends=("top",))
    m2s = Mos(top, cell_of["xm2s"], middle - widths["xm2s"] / 2, m2f.top + 2.0, DEVICES["xm2s"][1],
              DEVICES["xm2s"][3], gate_ends=("bottom",))
    m2 = Mos(top, cell_of["xm2"], middle - widths["xm2"] / 2, m2s.top + 1.0, DEVICES["xm2"][1], DEVICES["xm2"][3],
             gate_ends=("top",))
    column_right = column_x + column_w

    # p tap beside the column, whose upper end is over 20 um from the ring
    tap_x = vbs_x + PORT + 0.3
    kit.tap(top, "p", tap_x, RING + 0.5, tap_x + 0.5, m2.top)
    rect(top, "m1", tap_x + 0.02, RING - 0.1, tap_x + 0.48, RING + 0.6)

    rect(top, "m3", m2f.source[0], 0, m2f.source[2], m2f.source[3])
    fill(top, "via2", m2f.source)
    for lower, upper in ((m2f, m2s), (m2s, m2)):
        rect(top, "m3", min(lower.drain[0], upper.source[0]), lower.drain[1],
             max(lower.drain[2], upper.source[2]), upper.source[3])
        fill(top, "via2", lower.drain)
        fill(top, "via2", upper.source)

    # right column: cascode gate filter and feedback resistor
    rf_x = column_right + 1.5
    rf_w, rf_l = DEVICES["xrf"][1:3]
    # from r_f's centre, so its topmetal1 pad keeps its spacing whatever r_f's width
    cg_x = rf_x + rf_w / 2 + 4.0
    cg_middle = cg_x + 0.6
    rcg_w, rcg_l = DEVICES["xrcg"][1:3]
    rcg_y = BUS + 2.0
    place(top, cell_of["xrcg"], cg_middle - rcg_w / 2, rcg_y)
    enh_end = resistor_end(top, cg_middle - rcg_w / 2, rcg_w, rcg_y, True, "m1", "m4")
    rect(top, "m4", cg_middle - PORT / 2, 0, cg_middle + PORT / 2, enh_end[3])
    ports["enh"] = [("m4", (cg_middle - PORT / 2, 0, cg_middle + PORT / 2, PORT))]
    cg_low = rcg_y + rcg_l
    resistor_end(top, cg_middle - rcg_w / 2, rcg_w, cg_low, False, "m1", "m4")

    # enh and vbs gate bars
    enh_bar = m2f.gate_bars["top"]
    bar_vias(top, enh_bar)
    rect(top, "m2", enh_bar[0], enh_bar[1] - 0.015, cg_middle - 1.0, enh_bar[3] + 0.015)
    rect(top, "m2", cg_middle - 1.8, rcg_y - 1.45, cg_middle - 1.0, enh_bar[3] + 0.015)
    rect(top, "m2", cg_middle - 1.8, rcg_y - 1.45, cg_middle, rcg_y - 0.55)

    vbs_bar = m2s.gate_bars["bottom"]
    bar_vias(top, vbs_bar)
    rect(top, "m2", vbs_x, vbs_bar[1] - 0.015, vbs_bar[2], vbs_bar[3] + 0.015)
    via_stack(top, "m2", "m4", vbs_x + 0.1, m2s.bottom - 1.6, vbs_x + PORT - 0.1, m2s.bottom - 0.4)
    rect(top, "m4", vbs_x, 0, vbs_x + PORT, m2s.bottom - 0.45)
    ports["vbs"] = [("m4", (vbs_x, 0, vbs_x + PORT, PORT))]

    # f to the feedback resistor
    rf_y = m2s.top + 0.2
    place(top, cell_of["xrf"], rf_x, rf_y)
    rect(top, "m3", m2s.drain[2] - 1.0, m2s.drain[1], rf_x + rf_w, rf_y - 0.5)
    resistor_end(top, rf_x, rf_w, rf_y, True, "m1", "m3")
    nf_y = rf_y + rf_l
    rect(top, "m1", rf_x + 0.02, nf_y + 0.13, rf_x + rf_w - 0.02, nf_y + 1.6)
    nf_box = (rf_x + rf_w / 2 - 1.0, nf_y + 0.5, rf_x + rf_w / 2 + 1.0, nf_y + 1.5)
    via_stack(top, "m1", "tm1", *nf_box)

    # cg from the cascode gate to the filter
    cg_bar = m1c.gate_bars["top"]
    rect(top, "m2", cg_bar[0], cg_bar[1] - 0.015, cg_bar[2], cg_bar[3] + 0.015)
    bar_vias(top, cg_bar)
    cg_pad = (cg_bar[2] - 2.0, m1c.top + 1.0, cg_bar[2], m1c.top + 2.4)
    rect(top, "m2", cg_pad[0], cg_bar[1], cg_pad[2], cg_pad[3])
    via_stack(top, "m2", "m4", cg_pad[0] + 0.05, cg_pad[1] + 0.05, cg_pad[2] - 0.05, cg_pad[3] - 0.05)
    rect(top, "m4", cg_pad[0], cg_pad[1], cg_x + 1.2, cg_pad[3])

    # a: cascode drain, follower gate, load, right edge
    a_low = m2.top + 0.8
    a_high = a_low + 2.2
    # riser kept under 10 um wide so that the 0.24 um gap to d1 stays legal (M3.f)
    riser = (m1c.drain[0], m1c.drain[1], min(cg_pad[0] - 0.4, m1c.drain[0] + 9.5), a_high)
    rect(top, "m3", m1c.drain[0], m1c.drain[1], cg_pad[0] - 0.4, m1c.drain[3])
    rect(top, "m3", *riser)
    fill(top, "via2", (m1c.drain[0], m1c.drain[1], cg_pad[0] - 0.4, m1c.drain[3]))
    a_bar = m2.gate_bars["top"]
    bar_vias(top, a_bar)
    rect(top, "m2", a_bar[0], a_bar[1] - 0.015, a_bar[2], a_low + 1.2)
    fill(top, "via2", (a_bar[0], a_low, a_bar[2], a_low + 1.2))

    # vdd over the follower
    fill(top, "via2", m2.drain)
    rect(top, "m3", *m2.drain)
    fill(top, "via3", m2.drain)

    # load resistor between the a and vdd buses
    rl_w, rl_l = DEVICES["xrl1"][1:3]
    rl_x = (riser[0] + riser[2]) / 2 - rl_w / 2
    rl_y = a_high + 0.55
    place(top, cell_of["xrl1"], rl_x, rl_y)
    resistor_end(top, rl_x, rl_w, rl_y, True, "m1", "m3")
    vdd_low = rl_y + rl_l + 0.5
    vdd_high = vdd_low + 2.1
    resistor_end(top, rl_x, rl_w, rl_y + rl_l, False, "m1", "m3")

    # caps above everything
    cap_y = vdd_high + 1.6
    cf_w = DEVICES["xcf"][1]
    ccg_w = DEVICES["xccg"][1]
    cf_x = RING + 0.6 + 0.6
    ccg_x = cf_x + cf_w + 0.6 + CAP_GAP + 0.6
    place(top, cell_of["xcf"], cf_x, cap_y)
    place(top, cell_of["xccg"], ccg_x, cap_y)
    width = max(ccg_x + ccg_w + 0.6 + 0.6 + RING, cg_x + 1.2 + 1.5 + RING)
    height = cap_y + max(DEVICES["xcf"][2], DEVICES["xccg"][2]) + 0.6 + 0.6 + RING

    rect(top, "m3", m1c.drain[0], a_low, width, a_high)
    a_port = rect(top, "m3", width - 3.0, m2s.bottom, width, cap_y - 0.7)
    ports["a"] = [("m3", a_port)]

    vdd_x = cf_x + cf_w + 0.6 + CAP_GAP / 2 - PORT / 2
    rect(top, "m3", rl_x, vdd_low, max(m2.drain[2], vdd_x + PORT), vdd_high)
    rect(top, "m4", m2.drain[0], m2.drain[1], m2.drain[2], vdd_high)
    fill(top, "via3", (m2.drain[0], vdd_low, m2.drain[2], vdd_high))
    rect(top, "m4", vdd_x, vdd_low, vdd_x + PORT, height)
    fill(top, "via3", (vdd_x, vdd_low, vdd_x + PORT, vdd_high))
    ports["vdd"] = [("m4", (vdd_x, height - PORT, vdd_x + PORT, height))]

    # nf on topmetal1 into the feedback cap
    nf_low, nf_high = cap_y - 3.5, cap_y - 1.3
    nf_pad = (nf_box[0] - 0.42, nf_box[1] - 0.42, nf_box[2] + 0.42, nf_box[3] + 0.42)
    rect(top, "tm1", nf_pad[0], nf_pad[1], nf_pad[2], nf_high)
    cf_middle = cf_x + cf_w / 2
    rect(top, "tm1", cf_middle - 1.5, nf_low, nf_pad[2], nf_high)
    rect(top, "tm1", cf_middle - 1.5, nf_low, cf_middle + 1.5, cap_y + 2.0)

    # cg up to the filter cap
    rect(top, "m4", cg_x, cg_low + 0.55, cg_x + 1.2, cap_y - 1.75)
    cg_top = (cg_x + 0.1, cap_y - 2.8, cg_x + 1.1, cap_y - 1.7)
    via_stack(top, "m4", "tm1", *cg_top)
    rect(top, "tm1", cg_top[0] - 0.42, cg_top[1] - 0.42, cg_top[2] + 0.42, cap_y + 2.0)

    # cap plates to the edges: fb at left, vss into the ring
    fb_port = rect(top, "m5", 0, cap_y + 8, cf_x, cap_y + DEVICES["xcf"][2] - 8)
    ports["fb"] = [("m5", fb_port)]
    rect(top, "m5", ccg_x + ccg_w, cap_y - 0.6, width - 0.05, cap_y + ccg_w + 0.6)
    via_stack(top, "m2", "m5", width - RING + 0.1, cap_y, width - 0.1, cap_y + ccg_w)

    # guard ring and vss bus
    ring(top, RING, 0, 0, width, height)
    rect(top, "m3", 0, 0, width, BUS)
    via_array(top, "via2", 0.2, 0.2, width - 0.2, RING - 0.2)
    # the bus, and the drops of m1 and the footer below it, where the core can take vss straight up
    ports["vss"] = [("m3", (0, 0, width, BUS)), ("m3", (plate_left, 0, reps[0].left - 0.5, first.source[3])),
                    ("m3", (m2f.source[0], 0, m2f.source[2], m2f.source[3]))]

    # vss paths for the core's ground offsets: m1 straight down to the bus, its replica along the plate
    source_y = (first.bottom + first.source[3]) / 2
    m1_x = (first.left + last.right) / 2
    rep_x = (reps[0].left + reps[-1].right) / 2
    grounds = {
        "xm1": (m1_x, kit.ohms("m3", source_y - BUS, reps[0].left - 0.5 - plate_left) + kit.source_ohms(m1s), None),
        "xm1r": (rep_x, kit.ohms("m3", rep_x - reps[0].left + 0.5, first.source[3] - first.bottom)
                 + kit.source_ohms(reps), "xm1"),
        "xm2f": ((m2f.left + m2f.right) / 2, kit.ohms("m3", (m2f.bottom + m2f.source[3]) / 2 - BUS,
                                                     m2f.source[2] - m2f.source[0]) + kit.source_ohms([m2f]), None),
    }

    kit.label_ports(top, ports)
    return top, ports, grounds


if __name__ == "__main__":
    kit.write_block(build()[0])
