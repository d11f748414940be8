import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from strip import HALF, LANE, MARGIN, RAIL, WIDTH, box, drop, label, lane, layout, pcell, place, rail, via, write  # noqa: E402

cell = layout.create_cell("baomedi_bias")
reach = {}


def device(kind, w, l, x, y):
    """an ng=1 piece lying with its length along the strip, active from (x, y) to (x + w, y + l + 0.68)"""
    place(cell, pcell(kind, w=f"{w}u", l=f"{l}u", ng=1), x + w, y, rotation=1)
    return y + 0.15, y + l + 0.53


def bridge(x1, x2, y, l):
    box(cell, "GatPoly", x1, y + 0.34, x2, y + 0.34 + l)


def head(x, side, y, l):
    """poly beside the active for a gate contact 0.14 um off it; returns the contact's x"""
    box(cell, "GatPoly", x, y + 0.34, x + 0.37 * side, y + 0.34 + l)
    return x + 0.22 * side


def contact(x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def pin(net, x, y, track, half_metal1=0.23):
    via(cell, 1, x, y)
    box(cell, "Metal1", x - HALF, y - half_metal1, x + HALF, y + half_metal1)
    low, high = min(y, track), max(y, track)
    grow = max(0.0, 0.35 - (high - low) / 2)
    box(cell, "Metal2", x - HALF, low - grow, x + HALF, high + grow)
    via(cell, 2, x, track)
    reach.setdefault((net, track), []).append(x)


def gate(net, x, y, track=None):
    contact(x, y)
    box(cell, "Metal1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    pin(net, x, y, y if track is None else track, 0.145)


def riser(x, y1, y2):
    via(cell, 1, x, y1)
    via(cell, 1, x, y2)
    box(cell, "Metal2", x - HALF, y1, x + HALF, y2)


def stack(net, x, y):
    for level in (1, 2, 3):
        via(cell, level, x, y)
    box(cell, "Metal2", x - HALF, y - 0.35, x + HALF, y + 0.35)
    box(cell, "Metal3", x - 0.35, y - HALF, x + 0.35, y + HALF)
    drop(cell, net, y)


def dummy(kind, w, l, x, y, side):
    """a piece with gate and both ends on the row's supply, tied by metal1 round its outer side"""
    bottom, top = device(kind, w, l, x, y)
    cx = head(x if side < 0 else x + w, side, y, l)
    contact(cx, (bottom + top) / 2)
    box(cell, "Metal1", cx - 0.08, y + 0.07, cx + 0.08, y + l + 0.61)
    for end in (y + 0.07, y + l + 0.45):
        box(cell, "Metal1", min(cx - 0.08, x), end, max(cx + 0.08, x + w), end + 0.16)
    return bottom, top


def jumper(x1, x2, end):
    box(cell, "Metal1", x1, end - 0.08, x2, end + 0.08)


def mirror_row(kind, w, l, y, units, pitch, ends, nets, line, supply):
    """one line's mirror units side by side, gates bridged in poly onto the diode's net, a dummy at each end;
    each unit's drain goes to its net's track, 0 to 1 um under the row's top"""
    bottom, top = dummy(kind, ends[0], l, 0.92, y, -1)
    xs = [ends[1] + pitch * k for k in range(len(units))]
    for name, x in zip(units, xs):
        device(kind, w, l, x, y)
        net, drop_by = nets[name]
        pin(net, x + w / 2, top, top - drop_by)
    for x1, x2 in zip(xs, xs[1:]):
        bridge(x1 + w, x2, y, l)
        gate(line, (x1 + w + x2) / 2, top - 0.5)
    dummy(kind, ends[0], l, ends[2], y, 1)
    box(cell, "Metal1", 0.62, bottom - 0.08, 19.32, bottom + 0.08)
    stack(supply, LANE[supply], bottom)
    return bottom, top


# nb line: the input diode between the pmos-line and cascode-gate units
ya = MARGIN
l, w = 6, 1.5
bottom, top = mirror_row("nmosHV", w, l, ya, ["XMG", "XMN", "XMN", "XMKN", "XMN", "XMN", "XMG"], 2.0, (w, 3.22, 17.52),
                         {"XMG": ("PB", 0.0), "XMN": ("NB", 0.5), "XMKN": ("PCAS", 1.0)}, "NB", "VSS")
top_a = ya + l + 0.68

# park switches and the series switch, with the substrate tie under the vss lane
yb = top_a + 0.62
l, w = 0.6, 0.5
place(cell, pcell("ptap1", w="1u", l="1u"), 0.6, yb)
stack("VSS", LANE["VSS"], yb + 0.75)
parks = [("XMP6", "SF"), ("XMP1", "NB"), ("XMP2", "NBF"), ("XMP3", "NCAS"), ("XMP8", "SC2"), ("XMP7", "SC1")]
xs = [2.4 + 1.0 * k for k in range(len(parks))]
bottom, top = yb + 0.15, yb + l + 0.53
for (_, net), x in zip(parks, xs):
    device("nmosHV", w, l, x, yb)
    if net in ("NB", "NBF", "NCAS"):
        pin(net, x + w / 2, top, top + {"NB": 0.0, "NBF": 0.5, "NCAS": 1.0}[net])
for x1, x2 in zip(xs, xs[1:]):
    bridge(x1 + w, x2, yb, l)
    gate("PD", (x1 + w + x2) / 2, yb + 0.64)
box(cell, "Metal1", 1.5, bottom - 0.08, xs[-1] + w, bottom + 0.08)
track_pd_b = top + 1.5
park_top = top

device("nmosHV", 1.0, l, 8.7, yb)
pin("IBIAS", 9.2, bottom, bottom)
pin("NB", 9.2, top, top)
gate("PD_B", head(9.7, 1, yb, l), yb + 0.64, track_pd_b)
top_b = yb + l + 0.68

# folding-sink diode, nmos cascode-gate string, and the pmos cascode-gate diode in the n-well on the right
yc = top_b + 1.82
l = 10
bottom, top = yc + 0.15, yc + l + 0.53
for x, w in ((0.55, 2), (3.05, 2), (6.0, 0.3), (7.0, 0.3), (8.0, 0.3)):
    device("nmosHV", w, l, x, yc)
bridge(2.55, 3.05, yc, l)
bridge(6.3, 7.0, yc, l)
bridge(7.3, 8.0, yc, l)
jumper(0.55, 5.05, bottom)
jumper(6.0, 7.3, top)
jumper(7.0, 8.3, bottom)
pin("VSS", 4.05, top, top)
pin("NBF", 1.55, top, top - 0.5)
gate("NBF", 2.8, top - 0.5)
pin("VSS", 6.15, bottom, bottom)
pin("NCAS", 8.15, top, top - 1.0)
gate("NCAS", 7.65, top - 1.0)
# park drains straight up: sf and sc1 to the bottom jumpers, sc2 past the string to its top jumper
riser(2.65, park_top, bottom)
riser(7.65, park_top, bottom)
riser(6.65, park_top, top)

device("pmosHV", 1.0, l, 9.6, yc)
pin("PCAS", 10.1, top, top - 1.5)
gate("PCAS", head(10.6, 1, yc, l), top - 1.5)
for x in (11.8, 12.8):
    device("pmosHV", 0.5, 0.5, x, yc)
bridge(12.3, 12.8, yc, 0.5)
pin("PB", 12.05, yc + 1.03, yc + 1.03)
pin("PCAS", 13.05, yc + 1.03, top - 1.5)
gate("PD_B", 12.55, yc + 0.62, track_pd_b)
box(cell, "pSD", 11.4, yc - 0.18, 13.7, yc + 1.36)
place(cell, pcell("ntap1", w="1u", l="1u"), 18.0, yc)
box(cell, "Metal1", 9.6, bottom - 0.08, 18.5, bottom + 0.08)
stack("VDD", LANE["VDD"], yc + 0.5)
top_c = yc + l + 0.68

# pmos line: the diode's units among the folding-sink and cascode-gate units
yd = top_c + 1.24
l, w = 4, 2
bottom, top = mirror_row("pmosHV", w, l, yd, ["XMFP", "XMPB", "XMFP", "XMCP", "XMPB", "XMFP"], 2.5, (1.0, 2.72, 18.02),
                         {"XMFP": ("NBF", 0.0), "XMPB": ("PB", 0.5), "XMCP": ("NCAS", 1.0)}, "PB", "VDD")
box(cell, "pSD", 0.52, yd - 0.18, 19.42, yd + l + 0.86)
top_d = yd + l + 0.68

height = top_d + 0.62 + MARGIN

# n-wells on vdd: the pmos line across the strip, the diode's island joined to it
box(cell, "NWell", 0.0, yd - 0.62, WIDTH, top_d + 0.62)
box(cell, "NWell", 8.95, yc - 0.62, WIDTH, yd - 0.62)

# metal3 tracks, each to its lane or to the ibias stub
stub = sum(RAIL["IBIAS"]) / 2
for (net, y), xs in reach.items():
    end = LANE.get(net, stub)
    if net == "IBIAS":
        drop(cell, "IBIAS", y)
        box(cell, "Metal4", end - HALF, y - 0.35, end + HALF, y + 0.35)
    if net in LANE or net == "IBIAS":
        via(cell, 3, end, y)
        xs = xs + [end]
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    grow = max(0.0, 0.35 - (x2 - x1) / 2)
    box(cell, "Metal3", x1 - grow, y - HALF, x2 + grow, y + HALF)

for net in ("VSS", "VDD", "IBIAS"):
    rail(cell, net, 0.0, height)
    label(cell, "Metal5", net, sum(RAIL[net]) / 2, height / 2)
for net in ("VSS", "VDD", "PD", "PD_B", "NB", "NBF", "NCAS", "PB", "PCAS"):
    lane(cell, net, 0.0, height)
    if net not in ("VSS", "VDD"):
        label(cell, "Metal4", net, LANE[net], height / 2)
box(cell, "ThickGateOx", 0.0, 0.0, WIDTH, height)

write(cell, sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi_bias.gds")
