import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from strip import CAP_SPAN, HALF, LANE, MARGIN, RAIL, WIDTH, box, drop, label, lane, layout, pcell, place, rail, via, write  # noqa: E402

cell = layout.create_cell("baomedi_follower")
reach = {}


def contact(x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def stack(net, x, y, top=2):
    """vias from metal1 up to a metal3 track at the same height"""
    for level in range(1, top + 1):
        via(cell, level, x, y)
    box(cell, "Metal2", x - HALF, y - 0.35, x + HALF, y + 0.35)
    reach.setdefault((net, y), []).append(x)


def riser(net, x, y, track):
    """via1 at (x, y), metal2 to a metal3 track"""
    via(cell, 1, x, y)
    grow = max(0.145, 0.35 - abs(track - y) / 2)
    box(cell, "Metal2", x - HALF, min(y, track) - grow, x + HALF, max(y, track) + grow)
    via(cell, 2, x, track)
    reach.setdefault((net, track), []).append(x)


def piece(w, l, x, y):
    """an ng=1 nmos lying with its length along the strip, active from (x, y) to (x + w, y + l + 0.68)"""
    place(cell, pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=1), x + w, y, rotation=1)
    return y + 0.15, y + l + 0.53


def tie(x, y):
    place(cell, pcell("ptap1", w="1u", l="1u"), x, y)
    return x + 0.5, y + 0.5


# sink: eight units of the bias generator's 1.5 um by 6 um, gates bridged in poly and contacted between them
ys = MARGIN + 0.1
l, w = 6, 1.5
xs = [2.5 + 2.0 * k for k in range(8)]
source, drain = ys + 0.15, ys + l + 0.53
for x in xs:
    piece(w, l, x, ys)
    riser("VOUT", x + w / 2, drain, drain)
for x1, x2 in zip(xs, xs[1:]):
    box(cell, "GatPoly", x1 + w, ys + 0.34, x2, ys + 0.34 + l)
    contact((x1 + w + x2) / 2, ys + 0.34 + l / 2)
    box(cell, "Metal1", (x1 + w + x2) / 2 - 0.13, ys + 0.16 + l / 2, (x1 + w + x2) / 2 + 0.13, ys + 0.52 + l / 2)
    stack("NB", (x1 + w + x2) / 2, ys + 0.34 + l / 2)
tie_x, sink_tie = tie(LANE["VSS"] - 0.5, ys)
stack("VSS", tie_x, sink_tie, 3)
box(cell, "Metal1", tie_x, source - 0.08, xs[-1] + w, source + 0.08)
box(cell, "Metal1", xs[0], drain - 0.08, xs[-1] + w, drain + 0.08)
sink_top = ys + l + 0.68

# park switch beside the follower's well, its own substrate tie under the vss lane
yp = sink_top + 1.2
l, w = 0.6, 0.5
source, drain = piece(w, l, 2.5, yp)
box(cell, "GatPoly", 3.0, yp + 0.34, 3.37, yp + 0.34 + l)
contact(3.22, yp + 0.64)
box(cell, "Metal1", 3.09, yp + 0.46, 3.35, yp + 0.82)
stack("PD", 3.22, yp + 0.64)
tie_x, park_tie = tie(LANE["VSS"] - 0.5, source - 0.5)
stack("VSS", tie_x, park_tie, 3)
box(cell, "Metal1", tie_x, source - 0.08, 3.0, source + 0.08)
park_track = drain + 0.8
riser("VOUT", 2.75, drain, park_track)

# follower: one four-finger device in the kit's isolated p-well, its body tied to the sources
# the kit's ring gives its n+ tie 0.24 um of n-well, the thin-oxide rule; under ThickGateOx the tie needs
# 0.62 um (NW.e1), so the ring's n-well is drawn 0.38 um wider on both sides and the devices keep clear of it
ring, extra = 1.05, 0.38
iso_l, iso_w = 10.0, 9.6
bx, by = 6.43, sink_top + 0.72 + ring + extra
place(cell, pcell("isolbox", w=f"{iso_w}u", l=f"{iso_l}u", cont_ring="O"), bx, by)
outer = (bx - ring - extra, by - ring - extra, bx + iso_l - ring + extra, by + iso_w - ring + extra)
inner = (bx + extra, by + extra, bx + iso_l - 2 * ring - extra, by + iso_w - 2 * ring - extra)
box(cell, "NWell", outer[0], outer[1], outer[2], inner[1])
box(cell, "NWell", outer[0], inner[3], outer[2], outer[3])
box(cell, "NWell", outer[0], outer[1], inner[0], outer[3])
box(cell, "NWell", inner[2], outer[1], outer[2], outer[3])
fx, fy = inner[0] + 2.22, inner[1] + 1.0
place(cell, pcell("nmosHV", w="20u", l="0.6u", ng=4), fx, fy)
fingers = [fx + 0.15 + 0.98 * k for k in range(5)]
gates = [fx + 0.64 + 0.98 * k for k in range(4)]

# gates joined in poly under the fingers
box(cell, "GatPoly", fx + 0.34, fy - 0.7, fx + 3.88, fy - 0.18)
for x in gates:
    contact(x, fy - 0.55)
box(cell, "Metal1", gates[0] - 0.13, fy - 0.69, gates[-1] + 0.13, fy - 0.41)
stack("VR", fingers[2], fy - 0.55)

# sources and the body tie joined in metal1 over the fingers
bar = fy + 5.28
for x in fingers[::2]:
    box(cell, "Metal1", x - 0.08, fy + 4.9, x + 0.08, bar + 0.08)
box(cell, "Metal1", fingers[0] - 0.08, bar - 0.08, fingers[-1] + 0.08, bar + 0.08)
body_x, body_y = tie(inner[0] + 0.62, fy + 2.0)
box(cell, "Metal1", body_x, body_y - 0.1, fingers[0], body_y + 0.1)
stack("VOUT", fingers[2], bar)

# drains up to the ring's upper side, which is on vdd
ring_y = by + iso_w - 2 * ring + 0.54
for x in fingers[1::2]:
    riser("VDD", x, fy + 4.7, ring_y)
for x in (bx + 0.5, bx + iso_l - 2.6):
    stack("VDD", x, ring_y)

# sample capacitor over the devices: bottom plate on vss from its lower margin, top plate to a pad and a metal3 track to the vout lane
cap_w, cap_l = 13.6, 24.51
cx, cy = CAP_SPAN[0] + 0.6, 1.2
place(cell, pcell("cmim", w=f"{cap_w}u", l=f"{cap_l}u"), cx, cy)
plate_y = cy - 0.3
for x in (12.0, 14.0, 16.0):
    via(cell, 4, x, plate_y)
    via(cell, 3, x, sink_tie)
    box(cell, "Metal4", x - HALF, plate_y - 0.145, x + HALF, sink_tie + 0.145)
    reach[("VSS", sink_tie)].append(x)
pad = cy + cap_l + 0.6 + 0.6 + 0.31
pad_x = 13.0
box(cell, "Metal5", pad_x - 0.31, pad - 0.31, pad_x + 0.31, pad + 0.31)
box(cell, "TopVia1", pad_x - 0.21, pad - 0.21, pad_x + 0.21, pad + 0.21)
box(cell, "TopMetal1", cx + 0.02, cy + cap_l - 2.0, cx + cap_w - 0.02, pad + 0.82)
via(cell, 4, pad_x, pad)
via(cell, 3, pad_x, pad)
box(cell, "Metal4", pad_x - HALF, pad - 0.35, pad_x + HALF, pad + 0.35)
reach.setdefault(("VOUT", pad), []).append(pad_x)
height = round(pad + 0.82 + 0.36, 2)

# metal3 tracks, each to its lane
for (net, y), xs in reach.items():
    end = LANE[net]
    if end not in xs:
        via(cell, 3, end, y)
    x1, x2 = min(xs + [end]) - 0.145, max(xs + [end]) + 0.145
    grow = max(0.0, 0.35 - (x2 - x1) / 2)
    box(cell, "Metal3", x1 - grow, y - HALF, x2 + grow, y + HALF)

for net in ("VSS", "VDD"):
    rail(cell, net, 0.0, height)
    label(cell, "Metal5", net, sum(RAIL[net]) / 2, height / 2)
    drop(cell, net, MARGIN + 3.0)
for net in ("VSS", "VDD", "PD", "NB", "VOUT", "VR"):
    lane(cell, net, 0.0, height)
    if net not in ("VSS", "VDD"):
        label(cell, "Metal4", net, LANE[net], height / 2)
box(cell, "ThickGateOx", 0.0, 0.0, WIDTH, height)

write(cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi_follower.gds")
