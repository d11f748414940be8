"""Compare the n-well junctions that the top level models (ddnwpsub instances in baomedi_loads) with the
wells that make layout drew (build/gds/baomedi_core_wells.txt). Exits 1 on any difference above 1%, a well
on one side only, or a line that can't be read.

usage: python3 scripts/wells.py build/gds/baomedi_core_wells.txt cells/baomedi.spice
"""
import re
import sys
from pathlib import Path

TOLERANCE = 0.01
SCALE = {"p": 1e-12, "u": 1e-6}


def drawn(path):
    """net -> (area um2, perimeter um), from the layout's table"""
    wells = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 3:
            raise ValueError(f"{path}: not 'net area perimeter': {line!r}")
        net, area, edge = words[0], float(words[1]), float(words[2])
        if net in wells:
            raise ValueError(f"{path}: {net} twice")
        if not (area > 0 and edge > 0):
            raise ValueError(f"{path}: {net} has no area or edge")
        wells[net] = (area, edge)
    if not wells:
        raise ValueError(f"{path}: no well")
    return wells


def number(text, unit):
    """a SPICE number with the suffix p (area in m2 from um2) or u (perimeter in m from um), in um2 or um"""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"{text!r} is not a number with p or u")
    return float(match.group(1)) * SCALE[match.group(2).lower()] / unit


def modelled(path):
    """net -> (area um2, perimeter um), from the ddnwpsub instances of the netlist"""
    wells = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X") or "ddnwpsub" not in words:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if words.index("ddnwpsub") != 3 or set(params) != {"ab", "pb"}:
            raise ValueError(f"{path}: not 'X well substrate ddnwpsub ab= pb=': {line!r}")
        net = words[1]
        if net in wells:
            raise ValueError(f"{path}: two junctions on {net}")
        wells[net] = (number(params["ab"], 1e-12), number(params["pb"], 1e-6))
    if not wells:
        raise ValueError(f"{path}: no ddnwpsub junction")
    return wells


def differences(layout, netlist):
    found = []
    for net in sorted(set(layout) | set(netlist)):
        if net not in netlist:
            found.append(f"{net}: drawn but not modelled")
        elif net not in layout:
            found.append(f"{net}: modelled but not drawn")
        else:
            for what, a, b in zip(("area", "perimeter"), layout[net], netlist[net]):
                if abs(b - a) > TOLERANCE * a:
                    found.append(f"{net}: {what} drawn {a:g}, modelled {b:g}")
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        found = differences(drawn(argv[1]), modelled(argv[2]))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"error: {line}", file=sys.stderr)
    if not found:
        print(f"the modelled well junctions match the drawn wells within {TOLERANCE:.0%}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
