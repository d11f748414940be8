import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from strip import HALF, LANE, MARGIN, RAIL, WIDTH, box, drop, label, lane, layout, pcell, place, rail, via, write  # noqa: E402

cell = layout.create_cell("baomedi_enable")

# one row, gates contacted below the active and every strap taken up to a metal3 track
ROW = MARGIN + 0.7
TRACK = {"VSS": ROW + 1.5, "VDD": ROW + 1.5, "PD": ROW + 2.0, "PD_B": ROW + 2.5, "EN": ROW + 3.0}
HEIGHT = TRACK["EN"] + 0.6
reach = {}


def strap(net, x, y):
    via(cell, 1, x, y)
    box(cell, "Metal2", x - HALF, y - 0.145, x + HALF, TRACK[net] + 0.145)
    via(cell, 2, x, TRACK[net])
    reach.setdefault(net, []).append(x)


def device(kind, l, x, drain, gate, source):
    """a 1 um piece, source on its left"""
    place(cell, pcell(kind, w="1u", l=f"{l}u", ng=1), x, ROW)
    gx = x + 0.34 + l / 2
    box(cell, "GatPoly", x + 0.34, ROW - 0.7, x + 0.34 + l, ROW)
    box(cell, "Cont", gx - 0.08, ROW - 0.63, gx + 0.08, ROW - 0.47)
    box(cell, "Metal1", gx - 0.15, ROW - 0.75, gx + 0.15, ROW - 0.36)
    strap(gate, gx, ROW - 0.555)
    strap(source, x + 0.15, ROW + 0.855)
    strap(drain, x + l + 0.53, ROW + 0.855)
    return x + l + 0.68


# nmos: substrate tie, then the two pull-downs
place(cell, pcell("ptap1", w="1u", l="1u"), 1.0, ROW)
strap("VSS", LANE["VSS"], ROW + 0.5)
x = device("nmosHV", 0.6, 2.6, "PD", "EN", "VSS")
device("nmosHV", 0.6, x + 0.6, "PD_B", "PD", "VSS")

# pmos: each 2 um device as two 1 um pieces, then the well tie
x = 7.0
for drain, gate in (("PD", "EN"), ("PD", "EN"), ("PD_B", "PD"), ("PD_B", "PD")):
    x = device("pmosHV", 0.5, x, drain, gate, "VDD") + 0.6
box(cell, "pSD", 6.82, ROW - 0.4, x - 0.42, ROW + 1.4)
place(cell, pcell("ntap1", w="1u", l="1u"), x + 0.2, ROW)
strap("VDD", x + 0.7, ROW + 0.5)
box(cell, "NWell", 6.38, ROW - 0.62, x + 1.82, ROW + 1.62)

# tracks to the lanes, and EN down from its rail
en_x = sum(RAIL["EN"]) / 2
for net, xs in reach.items():
    end = LANE.get(net, en_x)
    via(cell, 3, end, TRACK[net])
    box(cell, "Metal3", min(xs + [end]) - 0.3, TRACK[net] - HALF, max(xs + [end]) + 0.3, TRACK[net] + HALF)
for net in ("VSS", "VDD", "PD", "PD_B"):
    lane(cell, net, 0, HEIGHT)
drop(cell, "EN", TRACK["EN"] - 0.6)
box(cell, "Metal4", en_x - HALF, TRACK["EN"] - 0.745, en_x + HALF, TRACK["EN"] + 0.145)

# rails
for net in ("VSS", "VDD", "EN"):
    rail(cell, net, 0, HEIGHT)
for net in ("VSS", "VDD"):
    drop(cell, net, ROW)
box(cell, "ThickGateOx", 0, 0, WIDTH, HEIGHT)

# port labels
for net in ("VDD", "VSS", "EN"):
    label(cell, "Metal5", net, sum(RAIL[net]) / 2, HEIGHT / 2)
for net in ("PD", "PD_B"):
    label(cell, "Metal4", net, LANE[net], HEIGHT / 2)

write(cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi_enable.gds")
