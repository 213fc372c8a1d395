import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

# instance: kind, w, l, ng (cmim: w, l)
DEVICES = {
    "xm5": ("nmos", 190, 0.13, 19),
    "xm6": ("nmos", 250, 0.25, 25),
    "xm6f": ("nmos", 250, 0.13, 10),
    "xrls": ("rppd", 1, 2.5),
    "xmsr": ("nmos", 10, 0.25, 1),
    "xmsf": ("nmos", 10, 0.13, 1),
    "xcout": ("cmim", 20, 20),
}

RAIL = 3.0
COLUMN = 2.0
DEVICE_GAP = 1.6
TAP = 1.2
PULLBACK = 0.2


def params(kind, *size):
    if kind in ("cmim", "rppd"):
        return {"w": kit.um(size[0]), "l": kit.um(size[1])}
    w, l, ng = size
    return kit.mos_params(w, l, round(ng))


def overlap(a, b, inset=0.06):
    return (max(a[0], b[0]) + inset, max(a[1], b[1]) + inset, min(a[2], b[2]) - inset, min(a[3], b[3]) - inset)


def join(cell, strap, band):
    kit.via_array(cell, "via2", *overlap(strap, band))


def gate_column(cell, bars, x0, low, high):
    for bar in bars:
        kit.rect(cell, "m1", x0, bar[1], bar[0] + 0.3, bar[3])
    kit.via_stack(cell, "m1", "m3", x0 + 0.1, low, x0 + COLUMN - 0.1, high)


def build():
    requests = {}
    for name, (kind, *size) in DEVICES.items():
        requests[name] = (kind, params(kind, *size))
    names = {name: kit.pcell_name(*request) for name, request in requests.items()}
    cells = kit.pcells({names[name]: request for name, request in requests.items()})
    cell = gdstk.Cell("buffer")

    def mos(name, y, ends, x=None):
        _, w, _, ng = DEVICES[name]
        return kit.Mos(cell, cells[names[name]], x_device if x is None else x, y, w, round(ng), gate_ends=ends)

    # transistor stack
    enh_x = 0.0
    vbs_x = enh_x + COLUMN + 1.0
    x_device = vbs_x + COLUMN + 0.8
    m6f = mos("xm6f", 3.0, ("bottom",))
    m6 = mos("xm6", m6f.top + DEVICE_GAP, ("bottom",))
    m5 = mos("xm5", m6.top + DEVICE_GAP, ("top", "bottom"))
    devices = (m5, m6, m6f)
    right = max(d.right for d in devices)

    # sink replica and its footer beside m6 and m6f, at their fingers and heights
    replica_x = right + 1.0
    msf = mos("xmsf", m6f.y, ("bottom",), replica_x)
    msr = mos("xmsr", m6.y, ("bottom",), replica_x)
    enh_bar, footer_bar = m6f.gate_bars["bottom"], msf.gate_bars["bottom"]
    kit.rect(cell, "m1", enh_bar[2] - 0.2, enh_bar[1], footer_bar[2], enh_bar[3])
    # the replica footer's source on m6f's own drop, so both return through the same plate
    plate = kit.rect(cell, "m3", m6f.source[0], 0, msf.source[2], msf.source[3] - PULLBACK)
    join(cell, msf.source, plate)
    # stops 0.6 um under o5, which is over 10 um wide (M3.f)
    foot = kit.rect(cell, "m3", msf.left - 0.03, msf.drain[1], msf.right + 0.03, msr.source[3] - PULLBACK)
    join(cell, msf.drain, foot)
    join(cell, msr.source, foot)

    # xrls over the gatesink column, between the replica's gate and drain
    _, rls_w, rls_l = DEVICES["xrls"]
    rls_x = msr.right + 1.2
    rls_y = m6.y + 1.2
    cell.add(gdstk.Reference(cells[names["xrls"]], (kit.snap(rls_x), kit.snap(rls_y))))
    sink_x = rls_x + rls_w / 2 - COLUMN / 2
    gate_bar = msr.gate_bars["bottom"]
    kit.rect(cell, "m1", gate_bar[0], gate_bar[1], sink_x + 0.3, gate_bar[3])
    kit.rect(cell, "m1", sink_x + 0.1, m6.y - 1.7, sink_x + COLUMN - 0.1, rls_y - 0.13)
    kit.via_stack(cell, "m1", "m4", sink_x + 0.2, m6.y - 1.6, sink_x + COLUMN - 0.2, rls_y - 0.6)
    kit.rect(cell, "m4", sink_x, 0, sink_x + COLUMN, rls_y - 0.55)
    drain_end = kit.resistor_end(cell, rls_x, rls_w, rls_y + rls_l, False, "m1", "m2")
    kit.rect(cell, "m2", msr.drain[0], drain_end[1] - 0.05, drain_end[2] + 0.05, msr.drain[1] + 0.5)

    # substrate ties
    tap_x = vbs_x + COLUMN + 0.6
    column_x = sink_x + COLUMN + 1.2
    top_tap = m5.top + 1.0
    bottom_tap = 0.5
    kit.tap(cell, "p", tap_x, bottom_tap, column_x + TAP, bottom_tap + TAP)
    kit.tap(cell, "p", tap_x, top_tap, column_x + TAP, top_tap + TAP)
    column = (column_x, bottom_tap, column_x + TAP, top_tap + TAP)
    kit.rect(cell, "activ", *column)
    kit.rect(cell, "psd", column[0] - 0.03, column[1] - 0.03, column[2] + 0.03, column[3] + 0.03)
    kit.rect(cell, "m1", column[0] + 0.02, column[1] + 0.02, column[2] - 0.02, column[3] - 0.02)
    # keep the column's contacts clear of the strips' own, which would merge into bars
    kit.contact_array(cell, column_x + 0.07, bottom_tap + TAP + 0.15, column_x + TAP - 0.07, top_tap - 0.15)
    kit.via_stack(cell, "m1", "m3", tap_x + 0.1, bottom_tap + 0.12, column_x - 0.3, bottom_tap + TAP - 0.12)

    # tie beside m6f on its outer source (LU.b)
    if DEVICES["xm6f"][3] % 2:
        raise SystemExit("xm6f needs an even finger count to end on a source strip")
    tie_x = m6f.right + 0.5
    tie = kit.tap(cell, "p", tie_x, m6f.bottom, tie_x + TAP, m6f.top)
    kit.rect(cell, "m1", m6f.strips[-1][0], tie[1], tie[2], tie[3])

    # output capacitor
    stack_x = column_x + TAP + 1.0
    o5_low = m6.drain[1] + PULLBACK
    o5_high = m5.source[3] - PULLBACK
    stack = (stack_x + 0.42, o5_low + 0.5, stack_x + 3.5, o5_high - 0.5)
    kit.via_stack(cell, "m3", "tm1", *stack)
    plate_x = stack[2] + 0.42 + 1.5
    _, cap_w, cap_l = DEVICES["xcout"]
    height = m5.top + 1.4 + RAIL
    cap_y = min((o5_low + o5_high - cap_l) / 2, height - cap_l - 0.6)
    cap_y = max(cap_y, RAIL + 1.0)
    cap_x = plate_x + 0.6
    cell.add(gdstk.Reference(cells[names["xcout"]], (kit.snap(cap_x), kit.snap(cap_y))))
    kit.rect(cell, "tm1", stack[0] - 0.42, stack[1] - 0.42, cap_x + 2.0, stack[3] + 0.42)
    width = cap_x + cap_w + 0.6 + 2.0
    rf_out = kit.rect(cell, "m5", cap_x + cap_w, cap_y - 0.6, width, cap_y + cap_l + 0.6)

    # drain and source bands
    vdd_rail = kit.rect(cell, "m3", 0, height - RAIL, plate_x - 1.0, height)
    vdd = kit.rect(cell, "m3", m5.drain[0], m5.drain[1] + PULLBACK, m5.drain[2], height - RAIL)
    join(cell, m5.drain, vdd)
    o5 = kit.rect(cell, "m3", x_device, o5_low, stack[2] + 0.05, o5_high)
    join(cell, m5.source, o5)
    join(cell, m6.drain, o5)
    s6 = kit.rect(cell, "m3", x_device, m6f.drain[1] + PULLBACK, max(m6.right, m6f.right) + 0.03,
                  m6.source[3] - PULLBACK)
    join(cell, m6.source, s6)
    join(cell, m6f.drain, s6)
    vss_rail = kit.rect(cell, "m3", tap_x, 0, width, RAIL)
    vss = kit.rect(cell, "m3", m6f.source[0], 0, m6f.source[2], m6f.source[3] - PULLBACK)
    join(cell, m6f.source, vss)

    # gates
    top_bar, bottom_bar = m5.gate_bars["top"], m5.gate_bars["bottom"]
    b_low = (bottom_bar[1] + bottom_bar[3]) / 2 - 0.25
    b_high = (top_bar[1] + top_bar[3]) / 2 + 0.25
    gate_column(cell, (top_bar, bottom_bar), vbs_x, b_low, b_high)
    b = kit.rect(cell, "m3", 0, b_low - 0.05, vbs_x + COLUMN - 0.05, b_high + 0.05)
    ports = {"b": [("m3", b)], "rf_out": [("m5", rf_out)], "vdd": [("m3", vdd_rail)],
             "vss": [("m3", vss_rail), ("m3", plate)], "gatesink": [("m4", (sink_x, 0, sink_x + COLUMN, COLUMN))]}
    for name, device, x in (("vbs", m6, vbs_x), ("enh", m6f, enh_x)):
        bar = device.gate_bars["bottom"]
        middle = (bar[1] + bar[3]) / 2
        gate_column(cell, (bar,), x, middle - 0.25, middle + 0.25)
        kit.rect(cell, "m3", x, 0, x + COLUMN, middle + 0.3)
        ports[name] = [("m3", (x, 0, x + COLUMN, COLUMN))]

    # vss paths for the core's ground offsets: m6f down to the rail, the replica's footer along the plate
    source_y = (m6f.bottom + m6f.source[3]) / 2
    replica = (msf.left + msf.right) / 2
    grounds = {
        "xm6f": ((m6f.left + m6f.right) / 2, kit.ohms("m3", source_y - RAIL, m6f.source[2] - m6f.source[0])
                 + kit.source_ohms([m6f]), None),
        "xmsf": (replica, kit.ohms("m3", replica - m6f.right, plate[3]) + kit.source_ohms([msf]), "xm6f"),
    }

    kit.label_ports(cell, ports)
    kit.check_origin(cell)
    return cell, ports, grounds


if __name__ == "__main__":
    kit.write_block(build()[0])
