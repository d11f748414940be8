import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from strip import LANE, RAIL, WIDTH, box, db, label, lane, layout, place, rail, write  # noqa: E402

# bottom up from the inputs, a gap between blocks; each block's lanes and rails reach its edges, and
# the gaps take a bridge on each lane that the blocks on either side share
ORDER = ["baomedi_enable", "baomedi_bias", "baomedi_core", "baomedi_follower"]
GAP = 1.0
BRIDGES = [
    ["VDD", "VSS", "PD", "PD_B"],
    ["VDD", "VSS", "PD", "PD_B", "NB", "NBF", "NCAS", "PB", "PCAS"],
    ["VDD", "VSS", "PD", "NB", "VR", "VOUT"],
]

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/baomedi.gds")
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
for name in ORDER:
    layout.read(str(out.with_name(f"{name}.gds")), options)

top = layout.create_cell("baomedi")
y = 0.0
spans = {}
for index, name in enumerate(ORDER):
    block = layout.cell(name)
    assert block is not None and block.bbox().left == 0 and block.bbox().right == round(WIDTH * 1000), name
    if index:
        for net in BRIDGES[index - 1]:
            lane(top, net, y - 0.1, y + GAP + 0.1)
        y += GAP
    place(top, block, 0, y - block.bbox().bottom / 1000)
    spans[name] = (y, y + block.bbox().height() / 1000)
    y += block.bbox().height() / 1000

# the inputs pass the enable and bias blocks to the first preamplifier
for net in ("VIN1", "VIN2", "VIN3"):
    lane(top, net, 0.0, spans["baomedi_core"][0] + 0.1)
for net in RAIL:
    rail(top, net, 0.0, y)
box(top, "ThickGateOx", 0, 0, WIDTH, y)

# pins: the inputs at the lower end, VOUT at the upper, the shared rails at both
for net in ("VIN1", "VIN2", "VIN3"):
    label(top, "Metal4", net, LANE[net], 0.3)
label(top, "Metal4", "VOUT", LANE["VOUT"], y - 0.3)
for net, (left, right) in RAIL.items():
    label(top, "Metal5", net, (left + right) / 2, 0.3)

write(top, out)
for name in ORDER:
    print(f"{name}: y {spans[name][0]:.2f} um to {spans[name][1]:.2f} um")
