import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
         "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
         "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
         "pSD": (14, 0), "ThickGateOx": (44, 0),
         "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
         "Metal4.label": (50, 25), "Metal5.label": (67, 25)}
VERTICAL = {"Metal1", "Metal2", "Metal4", "Metal5"}
HALF = 0.105  # half a minimum wire

# every block spans the strip's width and is stacked along it from the inputs (y = 0) to VOUT; a net
# between blocks keeps one x all the way, on its lane, which each block that uses it draws over its
# height and the assembly draws over the blocks that it only passes
WIDTH = 20.0
MARGIN = 1.0  # devices, wells and implants from a block's lower and upper edges

# Metal5 rails along the whole strip, clear of its sides so that strips abut: (left, right); IBIAS and EN
# outside, so a capacitor's plate beside a rail is on VSS or VDD
RAIL = {"IBIAS": (0.35, 0.65), "VSS": (1.0, 2.0), "VDD": (18.0, 19.0), "EN": (19.35, 19.65)}
# Metal5 left to the capacitors: 0.6 um from a rail, the space beside a plate wider than 10 um
CAP_SPAN = (2.6, 17.4)

# Metal4 lanes, 0.5 um apart: VSS and VDD under their rails, the output between the VSS lane and an empty
# one, then the inputs, the enable and bias lines, and the core's own lines between its preamplifiers and
# its rank stage. A lane couples about 0.17 fF/um to the next, so the output runs beside no bias line, VR
# beside PCAS (which the rank stage and the follower do not use) and an empty lane, and each preamplifier's
# output, which crosses the preamplifiers above it to the rank stage, between two empty lanes.
LANE = {"VSS": 1.5, "VDD": 18.5, "VOUT": 2.0, "VIN1": 3.0, "VIN2": 3.5, "VIN3": 4.0, "PD": 4.5, "PD_B": 5.0,
        "NB": 5.5, "NBF": 6.0, "NCAS": 6.5, "PB": 7.0, "PCAS": 7.5, "VR": 8.0,
        "GU": 9.0, "P": 9.5, "V1": 10.5, "V2": 11.5, "V3": 12.5, "VRL": 13.5}
EMPTY = [2.5, 8.5, 10.0, 11.0, 12.0, 13.0]
# Metal4 x left for a block's own trunks: the rest of the 0.5 um grid, and the stubs under IBIAS and EN
FREE = [x for x in (round(0.5 + 0.5 * k, 2) for k in range(39)) if x not in LANE.values() and x not in EMPTY]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYER[layer])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via(cell, level, x, y):
    """Via1 to Via4 with the least landing on both metals, long along each metal's own direction"""
    box(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (f"Metal{level}", f"Metal{level + 1}"):
        along, across = (0.145, HALF) if metal in VERTICAL else (HALF, 0.145)
        box(cell, metal, x - across, y - along, x + across, y + along)


def place(cell, child, x, y, rotation=0):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))


def label(cell, layer, net, x, y):
    cell.shapes(layout.layer(*LAYER[f"{layer}.label"])).insert(db.Text(net, db.Trans(nm(x), nm(y))))


def pcell(name, **params):
    """a device of the kit's SG13_dev library; values as the PCells take them ('2u')"""
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def rail(cell, net, y1, y2):
    box(cell, "Metal5", RAIL[net][0], y1, RAIL[net][1], y2)


def lane(cell, net, y1, y2):
    x = LANE[net]
    box(cell, "Metal4", x - HALF, y1, x + HALF, y2)


def drop(cell, net, y):
    """VDD or VSS from its rail down to its lane; IBIAS or EN down to a Metal4 stub under the rail"""
    x = LANE[net] if net in LANE else sum(RAIL[net]) / 2
    via(cell, 4, x, y)


def write(cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(path))
    print(f"{path}: {cell.bbox().width() / 1000:.2f} um x {cell.bbox().height() / 1000:.2f} um")
