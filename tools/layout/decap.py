import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

UNITS = 14

# instance: kind, w, l
DEVICES = {
    "xc": ("cmim", 70, 70),
    "xr": ("rppd", 10, 7.4),
}

PLATE = 0.6
GAP = 0.6
LINE = (0.3, 1.9)
TAP = 1.2


def build():
    """One damped unit as a square tile, with its resistor and substrate ties under the cap's lower edge.

    Below the metal5 plate, a tile holds nothing above STRIP um from its lower edge, so it may lie
    over other wiring up to metal4 when that strip hangs over the edge of it.
    """
    names = {name: kit.pcell_name(kind, {"w": kit.um(w), "l": kit.um(l)}) for name, (kind, w, l) in DEVICES.items()}
    cells = kit.pcells({names[name]: (kind, {"w": kit.um(w), "l": kit.um(l)})
                        for name, (kind, w, l) in DEVICES.items()})
    cell = gdstk.Cell("decap_unit")
    _, cap_w, cap_l = DEVICES["xc"]
    _, res_w, res_l = DEVICES["xr"]
    side = cap_w + 2 * PLATE

    # cap, with topmetal1 over the whole tile, so tiles at PITCH join into one vdd plane
    cell.add(gdstk.Reference(cells[names["xc"]], (PLATE, PLATE)))
    kit.rect(cell, "tm1", -GAP / 2 - 0.05, -GAP / 2 - 0.05, side + GAP / 2 + 0.05, side + GAP / 2 + 0.05)

    # resistor from the plate down to the vss line
    res_x = (side - res_w) / 2
    res_y = LINE[1] + 0.2
    cell.add(gdstk.Reference(cells[names["xr"]], (kit.snap(res_x), kit.snap(res_y))))
    kit.resistor_end(cell, res_x, res_w, res_y, True, "m1", "m3")
    kit.resistor_end(cell, res_x, res_w, res_y + res_l, False, "m1", "m5")
    line = kit.rect(cell, "m3", -GAP / 2 - 0.05, LINE[0], side + GAP / 2 + 0.05, LINE[1])

    # substrate ties either side of the resistor
    for x in (res_x - 6.0, res_x + res_w + 3.0):
        kit.tap(cell, "p", x, 0.5, x + 3.0, 0.5 + TAP)
        kit.via_stack(cell, "m1", "m3", x + 0.2, 0.62, x + 2.8, 0.5 + TAP - 0.12)

    ports = {"vss": [("m3", line)], "vdd": [("tm1", (0, 0, side, side))]}
    return cell, ports


SIDE = DEVICES["xc"][1] + 2 * PLATE
PITCH = SIDE + GAP
STRIP = LINE[1] + 0.2 + DEVICES["xr"][2] + 1.6


if __name__ == "__main__":
    kit.write_block(build()[0])
