import os
import sys
from pathlib import Path

kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYER = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
         "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
         "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0),
         "ThickGateOx": (44, 0), "label": (30, 25)}
VERTICAL = {"Metal1", "Metal2", "Metal4", "Metal5"}

GAP = 0.6      # active to active along a row
PITCH = 0.7    # metal3 tracks and metal4 trunks
EDGE = 0.4     # first device from the cell edge
HALF = 0.105   # half a wire
QUIET = {"VR"}  # nets whose tracks keep an empty track on each side

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def box(cell, layer, x1, y1, x2, y2):
    nm = [int(round(v * 1000)) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))]
    cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(*nm))


def via(cell, level, x, y):
    box(cell, f"Via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (f"Metal{level}", f"Metal{level + 1}"):
        along, across = (0.145, HALF) if metal in VERTICAL else (HALF, 0.145)
        box(cell, metal, x - across, y - along, x + across, y + along)


def place(cell, child, x, y):
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


def label(cell, net, x, y):
    cell.shapes(layout.layer(*LAYER["label"])).insert(db.Text(net, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def dev(name, kind, w, l, drain, gate, source):
    """name is the schematic's device that this piece belongs to"""
    return (kind, w, l, drain, gate, source)


def tap(net):
    return ("tap", 1.0, 1.0, None, None, net)


def dummy(kind, w, l, net):
    return (kind, w, l, net, net, net)


class Block:
    """Rows of devices, bottom up. Gates strap down and diffusions strap up on metal2 to metal3 tracks
    between the rows, one track a net; metal4 trunks join a net's tracks inside the block. Nets of
    the spine leave by tracks that reach the left edge, and the level above joins them."""

    def __init__(self, name, width, rows, spine=(), ports=(), full=()):
        self.cell = layout.create_cell(name)
        self.width = width
        self.rows = rows
        self.spine = set(spine)
        self.full = set(full)
        self.ports = dict(ports)
        self.straps = []
        self.reach = {}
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
            return sorted({e[4] for e in entries if e[0] != "tap"})
        return sorted({e[3] for e in entries if e[0] != "tap"} | {e[5] for e in entries})

    def draw_rows(self):
        y = 1.0
        self.top = []
        for index, (well, entries) in enumerate(self.rows):
            below = self.nets(index - 1, "sd") + self.nets(index, "gate")
            y += (len(below) + 2 * len(QUIET & set(below))) * PITCH + 1.6
            x = EDGE + (1.6 if well else 0.0)
            height = 1.0
            for kind, w, l, drain, gate, source in entries:
                if kind == "tap":
                    x = self.tap(index, well, x, y, source)
                else:
                    x = self.device(index, kind, w, l, x, y, drain, gate, source)
                    height = max(height, w)
                x += GAP
            assert x - GAP <= self.width - EDGE - (1.6 if well else 0.0), (self.cell.name, index, x)
            if well == "VDD":
                box(self.cell, "NWell", 0.0, y - 0.62, self.width, y + height + 0.62)
            elif well:
                # a well on a signal net loads it with its junction, so it ends 0.62 um past its first and last active
                edges = (EDGE + 1.6 - 0.62, y - 0.62, x - GAP + 0.62, y + height + 0.62)
                box(self.cell, "NWell", *edges)
                self.wells.append((well, *edges))
            if well:
                for run in filter(None, self.pmos[index]):
                    box(self.cell, "pSD", min(run) - 0.18, y - 0.4, max(run) + 0.18, y + height + 0.4)
            y += height
            self.top.append(y)
        last = self.nets(len(self.rows) - 1, "sd")
        self.height = y + (len(last) + 2 * len(QUIET & set(last))) * PITCH + 1.0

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
            y = (self.top[channel] if channel >= 0 else 1.0) + 0.6
            for part, row in (("sd", channel), ("gate", channel + 1)):
                for net in self.nets(row, part):
                    if net in QUIET:
                        y += PITCH
                    self.track[(channel, part, net)] = y
                    y += PITCH * (2 if net in QUIET else 1)

    def plan_trunks(self):
        """a metal4 trunk for each net on several tracks, near the median of its straps"""
        xs = {}
        for channel, part, net, x, _ in self.straps:
            xs.setdefault(net, []).append(x)
        count = {}
        for channel, part, net in self.track:
            count[net] = count.get(net, 0) + 1
        wanted = {net for net in count if count[net] > 1 and net not in self.spine} | set(self.ports)
        wanted |= {"VDD", "VSS"} & set(count)
        self.trunk = {}
        for net in sorted(wanted, key=lambda net: sorted(xs[net])[len(xs[net]) // 2]):
            x = min(max(sorted(xs[net])[len(xs[net]) // 2], 0.6), self.width - 0.6)
            while any(abs(x - other) < PITCH - 1e-6 for other in self.trunk.values()):
                x = x + PITCH if x + PITCH <= self.width - 0.6 else 0.6
            self.trunk[net] = x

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
            x1, x2 = min(xs) - 0.4, max(xs) + 0.4
            if net in self.spine:
                x1 = 0.0
            if net in self.full:
                x1, x2 = 0.0, self.width
            box(self.cell, "Metal3", x1, y - HALF, x2, y + HALF)

        for net, x in self.trunk.items():
            ys = [y for key, y in self.track.items() if key[2] == net]
            for y in ys:
                via(self.cell, 3, x, y)
            ys += self.reach.get(net, [])
            if net in self.ports:
                ys.append(0.0 if self.ports[net] == "bottom" else self.height)
            box(self.cell, "Metal4", x - HALF, min(ys) - 0.145, x + HALF, max(ys) + 0.145)

        box(self.cell, "ThickGateOx", 0, 0, self.width, self.height)

    def capacitor(self, side, top_net, bottom_net, x, y):
        """cap_cmim with its top plate taken up to a pad over one trunk and its bottom plate to another"""
        place(self.cell, pcell("cmim", w=f"{side}u", l=f"{side}u"), x, y)
        xt, xb = self.trunk[top_net], self.trunk[bottom_net]

        # bottom plate along its lower edge to the trunk
        box(self.cell, "Metal5", min(xb - 0.3, x - 0.6), y - 0.6, max(xb + 0.3, x + side + 0.6), y)
        via(self.cell, 4, xb, y - 0.3)
        self.reach.setdefault(bottom_net, []).append(y - 0.3)

        # top plate over the edge of the bottom plate to a pad of its own
        pad = y + side + 2.0
        box(self.cell, "Metal5", xt - 0.31, pad - 0.31, xt + 0.31, pad + 0.31)
        box(self.cell, "TopVia1", xt - 0.21, pad - 0.21, xt + 0.21, pad + 0.21)
        box(self.cell, "TopMetal1", min(xt - 0.82, x + 0.02), y + side - 2.0, max(xt + 0.82, x + side - 0.02), pad + 0.82)
        via(self.cell, 4, xt, pad)
        self.reach.setdefault(top_net, []).append(pad)

    def tracks_of(self, net):
        return sorted(y for key, y in self.track.items() if key[2] == net)


n, p = "n", "p"

# preamplifier: clamps at the bottom beside the rank stage, which makes their references;
# sinks as a cross-quad over two rows, input pair and mirror in ABBA with dummies
preamp_rows = [
    ("P", [tap("P"), dev("XMCU", p, 0.3, 1, "VSS", "GU", "OUT"), tap("P")]),
    ("VDD", [tap("VDD"), dev("XMLD", p, 1, 2, "CD", "CD", "VDD")]
     + [dev(f"XMLM{k}", p, 1, 2, "OUT", "CD", "VDD") for k in range(1, 4)]
     + [dev("XMP2", p, 0.5, 0.5, "CD", "PD_B", "VDD"), tap("VDD")]),
    (None, [tap("VSS"), *[dev("XMLA", n, 1, 1, "VDD", "OUT", "CT") for _ in range(8)], dev("XMLB", n, 1, 1, "CD", "VRL", "CT"),
            dev("XMLT", n, 1.5, 6, "CT", "NB", "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"),
            dev("XMS2B", n, 2, 10, "S2", "NBF", "VSS"), dev("XMS1B", n, 2, 10, "S1", "NBF", "VSS"),
            dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"),
            dev("XMS1A", n, 2, 10, "F1", "NBF", "S1"), dev("XMS2A", n, 2, 10, "F2", "NBF", "S2"),
            dummy(n, 2, 1, "VSS"), tap("VSS")]),
    (None, [tap("VSS"), dev("XMC1", n, 5, 1, "D1", "NCAS", "F1"), dev("XMC2", n, 5, 1, "OUT", "NCAS", "F2"),
            dev("XMP7", n, 0.5, 0.6, "S1", "PD", "VSS"), dev("XMP8", n, 0.5, 0.6, "S2", "PD", "VSS"),
            dev("XMP9", n, 0.5, 0.6, "CT", "PD", "VSS"), dev("XMP1", n, 0.5, 0.6, "OUT", "PD", "VSS"), tap("VSS")]),
    ("T", [tap("T"), dummy(p, 10, 1, "T"),
           dev("XM1", p, 10, 1, "F1", "INP", "T"), dev("XM2", p, 10, 1, "F2", "INN", "T"),
           dev("XM2", p, 10, 1, "F2", "INN", "T"), dev("XM1", p, 10, 1, "F1", "INP", "T"),
           dummy(p, 10, 1, "T"), tap("T")]),
    ("VDD", [tap("VDD"), dummy(p, 5, 2, "VDD"),
             dev("XML1", p, 5, 2, "E1", "D1", "VDD"), dev("XML2", p, 5, 2, "E2", "D1", "VDD"),
             dev("XML2", p, 5, 2, "E2", "D1", "VDD"), dev("XML1", p, 5, 2, "E1", "D1", "VDD"),
             dummy(p, 5, 2, "VDD"), dev("XMK1", p, 10, 1, "D1", "PCAS", "E1"),
             dev("XMK2", p, 10, 1, "OUT", "PCAS", "E2"), tap("VDD")]),
    ("VDD", [tap("VDD"), dev("XMT", p, 2, 4, "T", "PB", "VDD"), dev("XMT", p, 2, 4, "T", "PB", "VDD"),
             dev("XMP3", p, 0.5, 0.5, "D1", "PD_B", "VDD"), dev("XMP4", p, 0.5, 0.5, "T", "PD_B", "VDD"),
             dev("XMP5", p, 0.5, 0.5, "E1", "PD_B", "VDD"), dev("XMP6", p, 0.5, 0.5, "E2", "PD_B", "VDD"),
             tap("VDD")]),
]
SHARED = ["VDD", "VSS", "INN", "VRL", "GU", "P", "NB", "NBF", "NCAS", "PB", "PCAS", "PD", "PD_B"]
preamp = Block("baomedi_preamp", 34.0, preamp_rows, spine=SHARED, full=SHARED, ports={"OUT": "bottom"})
preamp.capacitor(11.2, "OUT", "VSS", 9.5, 28.0)
preamp.wire()

# rank stage: the pairs on top beside the preamplifiers, tails and I_SUM units right under them, so VR and
# the tail nodes stay short; tails and units common-centroid, each pair's halves interdigitated
tails = [dev(f"XMT{k}", n, 3, 6, f"T{k}", "NB", "VSS") for k in (1, 2, 3)]
units = [dev(f"XMU{k}", p, 2, 4, "VR", "PB", "VDD") for k in (1, 2, 3)]
pairs = []
for k in (1, 2, 3):
    half_a = dev(f"XMA{k}", n, 2, 1, "VDD", f"V{k}", f"T{k}")
    half_b = dev(f"XMB{k}", n, 2, 1, "VR", "VR", f"T{k}")
    pairs += [half_a, half_b, half_b, half_a]
parks = [dev(f"XMP{k}", n, 0.5, 0.6, net, "PD", "VSS")
         for k, net in enumerate(("VR", "VRL", "P", "GU", "T1", "T2", "T3", "S"), 1)]
rank_rows = [
    ("P", [tap("P"), *[dev("XMRU", p, 6, 1, "GU", "GU", "P") for _ in range(6)], tap("P")]),
    (None, [tap("VSS"), dev("XMF3", n, 0.6, 4, "P", "P", "S"), dev("XMF3", n, 0.6, 4, "P", "P", "S"), dev("XMRS", n, 0.75, 6, "GU", "NB", "VSS"), tap("VSS"),
            *[dev("XMFS", n, 1.5, 6, "S", "NB", "VSS") for _ in range(3)], tap("VSS"),
            *[dev("XMF2", n, 9, 1, "VRL", "VRL", "S") for _ in range(4)], *parks[1:4], *parks[7:], tap("VSS")]),
    ("VDD", [tap("VDD"), dev("XMFL", p, 1, 4, "VRL", "PB", "VDD"), dev("XMFP", p, 3, 4, "P", "PB", "VDD"),
             tap("VDD"), dummy(p, 2, 1, "VDD"), *units, tap("VDD"),
             *units[::-1], dummy(p, 2, 1, "VDD"), tap("VDD")]),
    (None, [tap("VSS"), dummy(n, 3, 1, "VSS"), *tails, tap("VSS"), *tails[::-1], dummy(n, 3, 1, "VSS"),
            tap("VSS"), *parks[4:7], tap("VSS")]),
    (None, [tap("VSS"), dummy(n, 2, 1, "VSS"), *pairs, dummy(n, 2, 1, "VSS"), tap("VSS"),
            dev("XMF1", n, 0.45, 1, "VDD", "VR", "S"), parks[0], tap("VSS")]),
]
rank = Block("baomedi_rank", 96.0, rank_rows, spine=["VRL", "GU", "P", "NB", "PB", "PD", "VDD", "VSS"],
             ports={"V1": "top", "V2": "top", "V3": "top"})
rank.wire()

# core: rank at the bottom, the three preamplifiers abutted above it, the shared nets on a spine to the left
core = layout.create_cell("baomedi_core")
gap_y = {f"V{k}": rank.height + 0.6 + (k - 1) * PITCH for k in (1, 2, 3)}
base = rank.height + 0.6 + 3 * PITCH + 0.4


def risers(rank_x):
    """metal4 from each output trunk and each rank input trunk to its track in the channel"""
    found = []
    for k in (1, 2, 3):
        net = f"V{k}"
        found.append((net, rank_x + rank.trunk[net], rank.height, gap_y[net]))
        found.append((net, (k - 1) * preamp.width + preamp.trunk["OUT"], gap_y[net], base))
    return found


def clear(found):
    return all(abs(a[1] - b[1]) > 0.42 or a[2] > b[3] + 0.4 or b[2] > a[3] + 0.4
               for i, a in enumerate(found) for b in found[i + 1:])


rank_x = next(x for x in (round((3 * preamp.width - rank.width) / 2 + 0.1 * step, 2) for step in range(200))
              if clear(risers(x)))
place(core, rank.cell, rank_x, 0)
for k in range(3):
    place(core, preamp.cell, k * preamp.width, base)
for net, x, y1, y2 in risers(rank_x):
    box(core, "Metal4", x - HALF, y1 - 0.145, x + HALF, y2 + 0.145)
    via(core, 3, x, gap_y[net])
for net, y in gap_y.items():
    xs = [x for name, x, _, _ in risers(rank_x) if name == net]
    box(core, "Metal3", min(xs) - 0.4, y - HALF, max(xs) + 0.4, y + HALF)

# spine: one metal4 line a shared net, with stubs to the tracks of both blocks
for j, net in enumerate(SHARED):
    x = -1.0 - j * PITCH
    ys = [base + y for y in preamp.tracks_of(net)]
    if len(ys) + len(rank.tracks_of(net)) < 2:
        continue
    for y in ys:
        box(core, "Metal3", x - 0.3, y - HALF, 0.0, y + HALF)
    for y in rank.tracks_of(net):
        box(core, "Metal3", x - 0.3, y - HALF, rank_x, y + HALF)
        ys.append(y)
    for y in ys:
        via(core, 3, x, y)
    box(core, "Metal4", x - HALF, min(ys) - 0.145, x + HALF, max(ys) + 0.145)

spine_left = -1.0 - len(SHARED) * PITCH
box(core, "ThickGateOx", spine_left, 0, 3 * preamp.width, base + preamp.height)

# port labels on metal3
for net, port in (("VDD", "VDD"), ("VSS", "VSS"), ("INN", "VFB"), ("NB", "NB"), ("NBF", "NBF"), ("NCAS", "NCAS"),
                  ("PB", "PB"), ("PCAS", "PCAS"), ("PD", "PD"), ("PD_B", "PD_B"), ("P", "P")):
    label(core, port, 0.3, base + preamp.tracks_of(net)[0])
for k in range(3):
    for net, port in (("INP", f"VIN{k + 1}"), ("T", f"TP{k + 1}")):
        channel, part, net, x, _ = next(s for s in preamp.straps if s[2] == net)
        label(core, port, k * preamp.width + x, base + preamp.track[(channel, part, net)])
channel, part, net, x, _ = next(s for s in rank.straps if s[2] == "VR")
label(core, "VR", rank_x + x, rank.track[(channel, part, net)])

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi_core.gds")
out.parent.mkdir(parents=True, exist_ok=True)
core.write(str(out))

# the n-wells on signal nets, as drawn (each merged with the taps' own wells), for their junction estimate
drawn = db.Region(core.begin_shapes_rec(layout.layer(*LAYER["NWell"]))).merged()
wells = {}
for block, x0, y0, nets in [(rank, rank_x, 0.0, {"P": "P"})] + [
        (preamp, k * preamp.width, base, {"P": "P", "T": f"TP{k + 1}"}) for k in range(3)]:
    for net, x1, y1, x2, y2 in block.wells:
        inner = db.Region(db.Box(*[int(round(v * 1000)) for v in (x0 + x1 + 0.1, y0 + y1 + 0.1, x0 + x2 - 0.1, y0 + y2 - 0.1)]))
        found = list(drawn.interacting(inner).each())
        assert len(found) == 1, (block.cell.name, net)
        area, edge = wells.get(nets[net], (0.0, 0.0))
        wells[nets[net]] = (area + found[0].area() * 1e-6, edge + found[0].perimeter() * 1e-3)
with out.with_name(out.stem + "_wells.txt").open("w") as table:
    table.write("# n-wells of baomedi_core on signal nets, from layout/baomedi_core.py: net, area um2, perimeter um\n")
    for net, (area, edge) in sorted(wells.items()):
        table.write(f"{net} {area:.2f} {edge:.2f}\n")
        print(f"n-well on {net}: {area:.2f} um2, {edge:.2f} um")
print(f"{out}: {core.bbox().width() / 1000:.1f} um x {core.bbox().height() / 1000:.1f} um")
