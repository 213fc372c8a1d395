import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

UNITS = 14
RF_CAPS = 2

# instance: kind, w, l
DEVICES = {
    "xrf": ("cmim", 36, 36),
    "xc": ("cmim", 70, 70),
    "xr": ("rppd", 10, 7.4),
}

EDGE = 5.0
GAP = 1.0
MARGIN = 1.0
STRAP = 3.0
STACK = 0.8
TAP = 1.2
PLATE = 0.6
RPPD_REACH = 0.61


def bridge(cell, layer, a, b, inset):
    x0, x1 = max(a[0], b[0]) + inset, min(a[1], b[1]) - inset
    if x1 - x0 > 2.0:
        kit.rect(cell, layer, x0, a[2], x1, b[2])


def build():
    names = {name: kit.pcell_name(kind, {"w": kit.um(w), "l": kit.um(l)}) for name, (kind, w, l) in DEVICES.items()}
    cells = kit.pcells({names[name]: (kind, {"w": kit.um(w), "l": kit.um(l)})
                        for name, (kind, w, l) in DEVICES.items()})
    cell = gdstk.Cell("decap")
    _, rf_w, rf_l = DEVICES["xrf"]
    _, cap_w, cap_l = DEVICES["xc"]
    _, res_w, res_l = DEVICES["xr"]

    # floorplan
    pitch = cap_w + 2 * PLATE + GAP
    rf_pitch = rf_w + 2 * PLATE + GAP
    rf_site = RF_CAPS * rf_pitch - GAP
    bottom_units = math.ceil(UNITS / 2)
    top_units = UNITS - bottom_units
    width = 2 * MARGIN + max(rf_site + GAP + top_units * pitch, bottom_units * pitch) - GAP
    bottom_y = EDGE + GAP + PLATE
    stack_b = bottom_y + cap_l + PLATE + 0.6
    res_b = stack_b + STACK + 0.2 + RPPD_REACH
    tap_y = res_b + res_l + RPPD_REACH + 0.6
    res_t = tap_y + TAP + 0.6 + RPPD_REACH
    stack_t = res_t + res_l + RPPD_REACH + 0.2
    top_y = stack_t + STACK + 0.6 + PLATE
    height = top_y + cap_l + PLATE + GAP + EDGE

    # supply rails
    rails = {}
    for side, y0 in (("bottom", 0), ("top", height - EDGE)):
        rails[side] = kit.rect(cell, "tm1", 0, y0, width, y0 + EDGE)
        kit.rect(cell, "m5", 0, y0, width, y0 + EDGE)
    kit.tap(cell, "p", MARGIN, tap_y, width - MARGIN, tap_y + TAP)
    kit.via_stack(cell, "m1", "m4", MARGIN + 0.2, tap_y + 0.12, width - MARGIN - 0.2, tap_y + TAP - 0.12)
    spine = (res_b - 0.2, res_t + res_l + 0.2)
    kit.rect(cell, "m4", MARGIN, spine[0], width - MARGIN, spine[1])

    # rf caps
    rf_top = height - EDGE - GAP - PLATE
    for i in range(RF_CAPS):
        x = MARGIN + PLATE + i * rf_pitch
        cell.add(gdstk.Reference(cells[names["xrf"]], (kit.snap(x), kit.snap(rf_top - rf_l))))
        kit.rect(cell, "tm1", x + PLATE, rf_top - 1.0, x + rf_w - PLATE, height - EDGE)
    kit.rect(cell, "m5", MARGIN, rf_top - rf_l - PLATE, MARGIN + rf_site, height - EDGE)
    strap_x = MARGIN + 1.0
    kit.rect(cell, "m4", strap_x, spine[0], strap_x + STRAP, height - 0.5)
    kit.via_stack(cell, "m4", "m5", strap_x + 0.1, height - EDGE + 0.5, strap_x + STRAP - 0.1, height - 0.5)

    # damped units
    rows = {"bottom": [], "top": []}
    for i in range(UNITS):
        if i < bottom_units:
            side, x = "bottom", width - MARGIN - (bottom_units - i) * pitch + GAP + PLATE
        else:
            side, x = "top", MARGIN + rf_site + GAP + (i - bottom_units) * pitch + PLATE
        y = bottom_y if side == "bottom" else top_y
        cell.add(gdstk.Reference(cells[names["xc"]], (kit.snap(x), kit.snap(y))))
        res_x = x + (cap_w - res_w) / 2
        box_x = (res_x + 0.3, res_x + res_w - 0.3)
        strap_x = x - PLATE + 1.0
        if side == "bottom":
            res_y, box_y = res_b, (stack_b, stack_b + STACK)
            kit.rect(cell, "m5", box_x[0], y + cap_l + PLATE - 0.3, box_x[1], box_y[1])
            kit.rect(cell, "m1", box_x[0], box_y[0], box_x[1], res_y - 0.13)
            kit.rect(cell, "m1", res_x + 0.02, res_y + res_l + 0.13, res_x + res_w - 0.02, tap_y + 0.5)
            kit.rect(cell, "tm1", x + PLATE, EDGE - 0.5, x + cap_w - PLATE, y + 1.0)
            kit.rect(cell, "m4", strap_x, 0.5, strap_x + STRAP, spine[1])
            kit.via_stack(cell, "m4", "m5", strap_x + 0.1, 0.5, strap_x + STRAP - 0.1, EDGE - 0.5)
        else:
            res_y, box_y = res_t, (stack_t, stack_t + STACK)
            kit.rect(cell, "m5", box_x[0], box_y[0], box_x[1], y + 0.3 - PLATE)
            kit.rect(cell, "m1", box_x[0], res_y + res_l + 0.13, box_x[1], box_y[1])
            kit.rect(cell, "m1", res_x + 0.02, tap_y + TAP - 0.5, res_x + res_w - 0.02, res_y - 0.13)
            kit.rect(cell, "tm1", x + PLATE, y + cap_l - 1.0, x + cap_w - PLATE, height - EDGE + 0.5)
            kit.rect(cell, "m4", strap_x, spine[0], strap_x + STRAP, height - 0.5)
            kit.via_stack(cell, "m4", "m5", strap_x + 0.1, height - EDGE + 0.5, strap_x + STRAP - 0.1, height - 0.5)
        cell.add(gdstk.Reference(cells[names["xr"]], (kit.snap(res_x), kit.snap(res_y))))
        kit.via_stack(cell, "m1", "m5", box_x[0], box_y[0], box_x[1], box_y[1])
        rows[side].append((x, x + cap_w, y + cap_l - 1.0 if side == "bottom" else y + 1.0))

    # vdd across the channel
    for a in rows["bottom"]:
        for b in rows["top"]:
            bridge(cell, "tm1", a, b, PLATE)

    ports = {"vdd": [("tm1", rails["top"]), ("tm1", rails["bottom"])],
             "vss": [("m5", rails["top"]), ("m5", rails["bottom"])]}
    kit.label_ports(cell, ports)
    kit.check_origin(cell)
    return cell, ports


if __name__ == "__main__":
    kit.write_block(build()[0])
