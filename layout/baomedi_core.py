import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from strip import (FREE, HALF, LANE, LAYER, MARGIN, WIDTH, box, db, drop, label, lane, layout, pcell,  # noqa: E402
                   place, rail, via, write)

GAP = 0.6      # active to active along a row
PITCH = 0.5    # metal3 tracks
EDGE = 0.4     # first device from the strip's side
INSET = 1.4    # first device from the side in a well row
QUIET = {"VR"}  # nets whose tracks keep an empty track on each side


def dev(name, kind, w, l, drain, gate, source):
    """name is the schematic's device that this piece belongs to"""
    return (kind, w, l, drain, gate, source)


def tap(net):
    return ("tap", 1.0, 1.0, None, None, net)


def dummy(kind, w, l, net):
    return (kind, w, l, net, net, net)


def resistor(w, l, left, right):
    return ("r", w, l, left, None, right)


class Block:
    """Rows of devices across the strip, bottom up. Gates strap down and diffusions strap up on metal2 to
    metal3 tracks between the rows, one track a net; metal4 joins a net's tracks, on its lane for a net
    between blocks (drawn over the block's whole height) and on a free trunk for the block's own nets."""

    def __init__(self, name, rows, lanes, ends=None, pinned=None):
        self.cell = layout.create_cell(name)
        self.rows = rows
        self.lanes = lanes
        self.ends = ends or {}
        self.pinned = pinned or {}
        self.straps = []
        self.pmos = {}
        self.wells = []
        self.draw_rows()
        self.plan_tracks()
        self.plan_trunks()

    def nets(self, row, part):
        if row < 0 or row >= len(self.rows):
            return []
        entries = self.rows[row][1]
        if part == "gate":
            return sorted({e[4] for e in entries if e[0] not in ("tap", "r")})
        return sorted({e[3] for e in entries if e[0] != "tap"} | {e[5] for e in entries})

    def draw_rows(self):
        y = MARGIN
        self.top = []
        for index, (well, entries) in enumerate(self.rows):
            below = self.nets(index - 1, "sd") + self.nets(index, "gate")
            y += (len(below) + 2 * sum(net in QUIET for net in below)) * PITCH + 1.6
            inset = INSET if well else EDGE
            x = inset
            height = 1.0
            for kind, w, l, drain, gate, source in entries:
                if kind == "tap":
                    x = self.tap(index, well, x, y, source)
                elif kind == "r":
                    x = self.resistor(index, w, l, x, y, drain, source)
                    height = max(height, w)
                else:
                    x = self.device(index, kind, w, l, x, y, drain, gate, source)
                    height = max(height, w)
                x += GAP
            assert x - GAP <= WIDTH - inset + 1e-6, (self.cell.name, index, x)
            if well == "VDD":
                box(self.cell, "NWell", 0.0, y - 0.62, WIDTH, y + height + 0.62)
            elif well:
                # a well on a signal net loads it with its junction, so it ends 0.62 um past its first and last active
                edges = (INSET - 0.62, y - 0.62, x - GAP + 0.62, y + height + 0.62)
                box(self.cell, "NWell", *edges)
                self.wells.append((well, *edges))
            if well:
                for run in filter(None, self.pmos[index]):
                    box(self.cell, "pSD", min(run) - 0.18, y - 0.4, max(run) + 0.18, y + height + 0.4)
            y += height
            self.top.append(y)
        last = self.nets(len(self.rows) - 1, "sd")
        self.height = y + (len(last) + 2 * sum(net in QUIET for net in last)) * PITCH + 0.6 + MARGIN

    def device(self, row, kind, w, l, x, y, drain, gate, source):
        place(self.cell, pcell("nmosHV" if kind == "n" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=1), x, y)
        right = x + l + 0.68
        if kind == "p":
            self.pmos.setdefault(row, [[]])[-1].extend([x, right])

        # gate head and contact below the active
        gx = x + 0.34 + l / 2
        box(self.cell, "GatPoly", x + 0.34, y - 0.7, x + 0.34 + l, y)
        box(self.cell, "Cont", gx - 0.08, y - 0.63, gx + 0.08, y - 0.47)
        box(self.cell, "Metal1", gx - 0.15, y - 0.75, gx + 0.15, y - 0.36)
        via(self.cell, 1, gx, y - 0.555)
        self.straps.append((row - 1, "gate", gate, gx, y - 0.555))

        for sx, net in ((x + 0.15, source), (right - 0.15, drain)):
            box(self.cell, "Metal1", sx - HALF, max(y - 0.18, y + w - 0.5), sx + HALF, y + w)
            via(self.cell, 1, sx, y + w - 0.145)
            self.straps.append((row, "sd", net, sx, y + w - 0.145))
        return right

    def resistor(self, row, w, l, x, y, left, right):
        """rhigh turned along the row, its heads strapped up like a device's diffusions"""
        origin = x + l + 0.61
        place(self.cell, pcell("rhigh", w=f"{w}u", l=f"{l}u"), origin, y, rotation=1)
        for hx, net in ((origin - l - 0.28, left), (origin + 0.28, right)):
            via(self.cell, 1, hx, y + w / 2)
            self.straps.append((row, "sd", net, hx, y + w / 2))
        return origin + 0.61

    def tap(self, row, well, x, y, net):
        self.pmos.setdefault(row, [[]]).append([])
        place(self.cell, pcell("ntap1" if well else "ptap1", w="1u", l="1u"), x, y)
        via(self.cell, 1, x + 0.5, y + 0.5)
        self.straps.append((row, "sd", net, x + 0.5, y + 0.5))
        return x + 1.0

    def plan_tracks(self):
        """diffusion tracks low in each channel, gate tracks high, so their straps never meet"""
        self.track = {}
        for channel in range(-1, len(self.rows)):
            y = (self.top[channel] if channel >= 0 else MARGIN) + 0.6
            for part, row in (("sd", channel), ("gate", channel + 1)):
                for net in self.nets(row, part):
                    if net in QUIET:
                        y += PITCH
                    self.track[(channel, part, net)] = y
                    y += PITCH * (2 if net in QUIET else 1)

    def plan_trunks(self):
        """a net between blocks on its lane; one of the block's own on several tracks on the free x nearest
        the median of its straps"""
        xs = {}
        for channel, part, net, x, _ in self.straps:
            xs.setdefault(net, []).append(x)
        count = {}
        for channel, part, net in self.track:
            count[net] = count.get(net, 0) + 1
        self.trunk = {net: LANE[lane_name] for net, lane_name in self.lanes.items() if net in count}
        taken = set(self.trunk.values())

        # a pinned trunk shares its x with a trunk that lies clear of it along the strip
        self.trunk |= self.pinned
        own = [net for net in count if count[net] > 1 and net not in self.lanes and net not in self.pinned]
        for net in sorted(own, key=lambda net: sorted(xs[net])[len(xs[net]) // 2]):
            middle = sorted(xs[net])[len(xs[net]) // 2]
            self.trunk[net] = min((x for x in FREE if x not in taken), key=lambda x: abs(x - middle))
            taken.add(self.trunk[net])

    def wire(self):
        spans = {}
        for channel, part, net, x, y in self.straps:
            yt = self.track[(channel, part, net)]
            box(self.cell, "Metal2", x - HALF, min(y, yt) - 0.145, x + HALF, max(y, yt) + 0.145)
            via(self.cell, 2, x, yt)
            spans.setdefault((channel, part, net), []).append(x)

        for key, y in self.track.items():
            net = key[2]
            xs = spans[key] + ([self.trunk[net]] if net in self.trunk else [])
            box(self.cell, "Metal3", min(xs) - 0.4, y - HALF, max(xs) + 0.4, y + HALF)

        for net, x in self.trunk.items():
            ys = [y for key, y in self.track.items() if key[2] == net]
            for y in ys:
                via(self.cell, 3, x, y)
            if net in self.lanes:
                # a lane reaches only the edges where its net goes on, so the net carries no stub
                end = self.ends.get(net)
                lane(self.cell, self.lanes[net], min(ys) - 0.145 if end == "up" else 0.0,
                     max(ys) + 0.145 if end == "down" else self.height)
            else:
                box(self.cell, "Metal4", x - HALF, min(ys) - 0.145, x + HALF, max(ys) + 0.145)

        for net in ("VDD", "VSS"):
            rail(self.cell, net, 0.0, self.height)
            drop(self.cell, net, 0.5)
            drop(self.cell, net, self.height - 0.5)
        box(self.cell, "ThickGateOx", 0, 0, WIDTH, self.height)

    def capacitor(self, side, top_net, bottom_net, x):
        """cap_cmim just above its bottom plate's track, the plate taken down its trunk from the plate's lower
        margin and the top plate up to a pad over a trunk"""
        xb = self.trunk[bottom_net]
        (yb,) = [yt for key, yt in self.track.items() if key[2] == bottom_net]
        y = yb + 0.9
        assert x <= xb <= x + side, (self.cell.name, xb)
        place(self.cell, pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        xt = self.trunk[top_net]

        # bottom plate down to its track
        for net, xo in self.trunk.items():
            spans = [yt for key, yt in self.track.items() if key[2] == net]
            assert net == bottom_net or xo != xb or min(spans) > y + 0.5 or max(spans) < yb - 0.5, (self.cell.name, net)
        via(self.cell, 4, xb, y - 0.3)
        box(self.cell, "Metal4", xb - HALF, yb - 0.145, xb + HALF, y - 0.155)

        # top plate over the edge of the bottom plate to a pad of its own
        pad = y + side + 2.0
        box(self.cell, "Metal5", xt - 0.31, pad - 0.31, xt + 0.31, pad + 0.31)
        box(self.cell, "TopVia1", xt - 0.21, pad - 0.21, xt + 0.21, pad + 0.21)
        box(self.cell, "TopMetal1", min(xt - 0.82, x + 0.02), y + side - 2.0, max(xt + 0.82, x + side - 0.02), pad + 0.82)
        via(self.cell, 4, xt, pad)


n, p = "n", "p"

# preamplifier, bottom up: the clamps, C1's series resistor in three rows, the folding sinks as two stacks
# in ABBA along the strip, the cascodes, the input pair in ABBA with dummies, the mirror as a cross-quad over
# two rows, its cascodes and the tail; the sink and mirror dummies are kept short, so each row fits across
# the strip
preamp_rows = [
    ("P", [tap("P"), dev("XMCU", p, 0.3, 1, "VSS", "GU", "OUT"), tap("P")]),
    ("VDD", [tap("VDD"), dev("XMLD", p, 1, 2, "CD", "CD", "VDD")]
     + [dev(f"XMLM{k}", p, 1, 2, "OUT", "CD", "VDD") for k in range(1, 4)] + [tap("VDD")]),
    (None, [tap("VSS"), *[dev("XMLA", n, 1, 1, "VDD", "OUT", "CT") for _ in range(2)], dev("XMLB", n, 1, 1, "CD", "VRL", "CT"),
            *[dev("XMLA", n, 1, 1, "VDD", "OUT", "CT") for _ in range(2)], tap("VSS")]),
    (None, [tap("VSS"), *[dev("XMLA", n, 1, 1, "VDD", "OUT", "CT") for _ in range(4)],
            dev("XMLT", n, 1.5, 6, "CT", "NB", "VSS"), tap("VSS")]),
    (None, [tap("VSS"), resistor(0.5, 16, "VSS", "ZN")]),
    (None, [tap("VSS"), resistor(0.5, 16, "ZM", "ZN")]),
    (None, [tap("VSS"), resistor(0.5, 16, "ZM", "Z")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"), dev("XMS2B", n, 2, 10, "S2", "NBF", "VSS"), dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"), dev("XMS1B", n, 2, 10, "S1", "NBF", "VSS"), dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"), dev("XMS1A", n, 2, 10, "F1", "NBF", "S1"), dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"), dev("XMS2A", n, 2, 10, "F2", "NBF", "S2"), dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dev("XMC1", n, 5, 1, "D1", "NCAS", "F1"), dev("XMC2", n, 5, 1, "OUT", "NCAS", "F2"),
            dev("XMP7", n, 0.5, 0.6, "S1", "PD", "VSS"), dev("XMP8", n, 0.5, 0.6, "S2", "PD", "VSS"),
            dev("XMP9", n, 0.5, 0.6, "CT", "PD", "VSS"), dev("XMP1", n, 0.5, 0.6, "OUT", "PD", "VSS"), tap("VSS")]),
    ("T", [tap("T"), dummy(p, 10, 1, "T"),
           dev("XM1", p, 10, 1, "F1", "INP", "T"), dev("XM2", p, 10, 1, "F2", "INN", "T"),
           dev("XM2", p, 10, 1, "F2", "INN", "T"), dev("XM1", p, 10, 1, "F1", "INP", "T"),
           dummy(p, 10, 1, "T"), tap("T")]),
    ("VDD", [tap("VDD"), dummy(p, 5, 2, "VDD"), dev("XML1", p, 5, 2, "E1", "D1", "VDD"),
             dev("XML2", p, 5, 2, "E2", "D1", "VDD"), dummy(p, 5, 2, "VDD"), tap("VDD")]),
    ("VDD", [tap("VDD"), dummy(p, 5, 2, "VDD"), dev("XML2", p, 5, 2, "E2", "D1", "VDD"),
             dev("XML1", p, 5, 2, "E1", "D1", "VDD"), dummy(p, 5, 2, "VDD"), tap("VDD")]),
    ("VDD", [tap("VDD"), dev("XMK1", p, 10, 1, "D1", "PCAS", "E1"), dev("XMK2", p, 10, 1, "OUT", "PCAS", "E2"),
             dev("XMP3", p, 0.5, 0.5, "D1", "PD_B", "VDD"), dev("XMP4", p, 0.5, 0.5, "T", "PD_B", "VDD"),
             dev("XMP5", p, 0.5, 0.5, "E1", "PD_B", "VDD"), dev("XMP6", p, 0.5, 0.5, "E2", "PD_B", "VDD"), tap("VDD")]),
    ("VDD", [tap("VDD"), dev("XMT", p, 2, 4, "T", "PB", "VDD"), dev("XMT", p, 2, 4, "T", "PB", "VDD"),
             dev("XMP2", p, 0.5, 0.5, "CD", "PD_B", "VDD"), tap("VDD")]),
]
SHARED = ["VDD", "VSS", "VRL", "GU", "P", "NB", "NBF", "NCAS", "PB", "PCAS", "PD", "PD_B"]
preamps = []
for k in (1, 2, 3):
    lanes = {net: net for net in SHARED} | {"INP": f"VIN{k}", "INN": "VOUT", "OUT": f"V{k}"}
    ends = {"INP": "down", "OUT": "up"} | ({net: "up" for net in ("VRL", "GU", "P")} if k == 1 else {})
    preamp = Block(f"baomedi_preamp{k}", preamp_rows, lanes, ends, {"Z": 14.0})
    preamp.capacitor((9.76, 10.2, 10.61)[k - 1], "OUT", "Z", 4.4)
    preamp.wire()
    preamps.append(preamp)

# rank stage, bottom up: the clamp references, the tails and the I_SUM units each common-centroid over
# three rows (1 2 / 3 3 / 2 1), the pairs' halves in ABBA a row each, so VR stays among the pairs and units
tails = [dev(f"XMT{k}", n, 3, 6, f"T{k}", "NB", "VSS") for k in (1, 2, 3)]
units = [dev(f"XMU{k}", p, 2, 4, "VR", "PB", "VDD") for k in (1, 2, 3)]
parks = [dev(f"XMP{k}", n, 0.5, 0.6, net, "PD", "VSS")
         for k, net in enumerate(("VR", "VRL", "P", "GU", "T1", "T2", "T3", "S"), 1)]


def pair(k):
    half_a = dev(f"XMA{k}", n, 2, 1, "VDD", f"V{k}", f"T{k}")
    half_b = dev(f"XMB{k}", n, 2, 1, "VR", "VR", f"T{k}")
    return [tap("VSS"), dummy(n, 2, 1, "VSS"), half_a, half_b, half_b, half_a, dummy(n, 2, 1, "VSS"), parks[3 + k], tap("VSS")]


fs = dev("XMFS", n, 1.5, 6, "S", "NB", "VSS")
rank_rows = [
    ("P", [tap("P"), *[dev("XMRU", p, 6, 1, "GU", "GU", "P") for _ in range(6)], tap("P")]),
    (None, [tap("VSS"), fs, fs, tap("VSS")]),
    (None, [tap("VSS"), fs, dev("XMRS", n, 0.75, 6, "GU", "NB", "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dev("XMF3", n, 0.6, 4, "P", "P", "S"), dev("XMF3", n, 0.6, 4, "P", "P", "S"),
            dev("XMF1", n, 0.45, 1, "VDD", "VR", "S"), parks[7], parks[2], tap("VSS")]),
    (None, [tap("VSS"), *[dev("XMF2", n, 9, 1, "VRL", "VRL", "S") for _ in range(4)], parks[1], parks[3], tap("VSS")]),
    ("VDD", [tap("VDD"), dev("XMFL", p, 1, 4, "VRL", "PB", "VDD"), dev("XMFP", p, 3, 4, "P", "PB", "VDD"), tap("VDD")]),
    (None, [tap("VSS"), tails[0], tails[1], tap("VSS")]),
    (None, [tap("VSS"), tails[2], tails[2], parks[0], tap("VSS")]),
    (None, [tap("VSS"), tails[1], tails[0], tap("VSS")]),
    (None, pair(1)),
    (None, pair(2)),
    (None, pair(3)),
    ("VDD", [tap("VDD"), dummy(p, 2, 1, "VDD"), units[0], units[1], dummy(p, 2, 1, "VDD")]),
    ("VDD", [tap("VDD"), dummy(p, 2, 1, "VDD"), units[2], units[2], dummy(p, 2, 1, "VDD")]),
    ("VDD", [tap("VDD"), dummy(p, 2, 1, "VDD"), units[1], units[0], dummy(p, 2, 1, "VDD")]),
]
rank = Block("baomedi_rank", rank_rows, {net: net for net in ("VDD", "VSS", "V1", "V2", "V3", "VR", "VRL", "GU", "P",
                                                               "NB", "PB", "PD", "PD_B")},
             {"VR": "up"} | {net: "down" for net in ("V1", "V2", "V3", "VRL", "GU", "P", "PB", "PD_B")})
rank.wire()

# core: the three preamplifiers one above the other from the inputs, the rank stage above them, and the
# lanes of the nets that only pass a block
core = layout.create_cell("baomedi_core")
y = 0.0
spans = []
for block in (*preamps, rank):
    place(core, block.cell, 0, y)
    spans.append((y, y + block.height))
    y += block.height
passing = {"VIN2": [0], "VIN3": [0, 1], "V1": [1, 2], "V2": [2], "VOUT": [3]}
for net, blocks in passing.items():
    for index in blocks:
        lane(core, net, *spans[index])
box(core, "ThickGateOx", 0, 0, WIDTH, y)

# port labels on the lanes and rails
for net in ("VIN1", "VIN2", "VIN3", "NB", "NBF", "NCAS", "PB", "PCAS", "PD", "PD_B"):
    label(core, "Metal4", net, LANE[net], 0.3)
label(core, "Metal4", "P", LANE["P"], spans[2][1] - 0.3)
label(core, "Metal4", "VFB", LANE["VOUT"], 0.3)
label(core, "Metal4", "VR", LANE["VR"], y - 0.3)
for net in ("VDD", "VSS"):
    label(core, "Metal4", net, LANE[net], 0.3)
for k, (preamp, (bottom, _)) in enumerate(zip(preamps, spans), 1):
    label(core, "Metal4", f"TP{k}", preamp.trunk["T"], bottom + min(y for key, y in preamp.track.items() if key[2] == "T"))

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi_core.gds")
write(core, out)

# the n-wells on signal nets, as drawn (each merged with the taps' own wells), for their junction estimate
drawn = db.Region(core.begin_shapes_rec(layout.layer(*LAYER["NWell"]))).merged()
wells = {}
for block, (y0, _), nets in [(preamp, span, {"P": "P", "T": f"TP{k}"}) for k, (preamp, span) in
                             enumerate(zip(preamps, spans), 1)] + [(rank, spans[3], {"P": "P"})]:
    for net, x1, y1, x2, y2 in block.wells:
        inner = db.Region(db.Box(*[int(round(v * 1000)) for v in (x1 + 0.1, y0 + y1 + 0.1, x2 - 0.1, y0 + y2 - 0.1)]))
        found = list(drawn.interacting(inner).each())
        assert len(found) == 1, (block.cell.name, net)
        area, edge = wells.get(nets[net], (0.0, 0.0))
        wells[nets[net]] = (area + found[0].area() * 1e-6, edge + found[0].perimeter() * 1e-3)
with out.with_name(out.stem + "_wells.txt").open("w") as table:
    table.write("# n-wells of baomedi_core on signal nets, from layout/baomedi_core.py: net, area um2, perimeter um\n")
    for net, (area, edge) in sorted(wells.items()):
        table.write(f"{net} {area:.2f} {edge:.2f}\n")
        print(f"n-well on {net}: {area:.2f} um2, {edge:.2f} um")
