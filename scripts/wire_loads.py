"""The capacitance that the assembly's wiring adds to each net between the blocks: the net's capacitance in
the whole selector's extraction less what the blocks' own extractions give it. A net's capacitance is the sum
of every capacitor on it, to ground or to another net. Exits 1 on a file that can't be read, a block or port
that the top level names and no extraction has, or a capacitor line that can't be parsed.

usage: python3 scripts/wire_loads.py WHOLE.spice TOP.spice BLOCKS_FOLDER [NET ...]
"""
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
SUPPLIES = {"VDD", "VSS"}


class NetlistError(Exception):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([a-zA-Z]?)[fF]?", text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subcircuit(path, name=None):
    """(ports, body lines) of the named subcircuit, or of the first one"""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and (name is None or words[1] == name):
            end = next((k for k in range(index + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
            if end is None:
                raise NetlistError(f"{path}: {words[1]} has no .ends")
            return words[2:], lines[index + 1:end]
    raise NetlistError(f"{path}: no subcircuit {name or ''}".rstrip())


def capacitance(body, where):
    """net -> farads, from the capacitor lines of a subcircuit's body"""
    nets = {}
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"{where}: not 'C a b value': {line!r}")
        value = farads(words[3])
        for net in set(words[1:3]):
            nets[net.upper()] = nets.get(net.upper(), 0.0) + value
    return nets


def instances(body):
    """(ports, cell) of each subcircuit instance of the top level"""
    found = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and not any("=" in word for word in words):
            found.append((words[1:-1], words[-1]))
    return found


def wire_loads(whole, top, folder):
    """net -> (whole, blocks, wiring) in fF for every net of the top level but the supplies"""
    ports, body = subcircuit(whole)
    total = capacitance(body, whole)
    _, top_body = subcircuit(top, "baomedi")
    blocks = {}
    nets = set(ports)
    for connections, cell in instances(top_body):
        block_ports, block_body = subcircuit(Path(folder) / f"{cell}.spice", cell)
        if len(block_ports) != len(connections):
            raise NetlistError(f"{cell}: {len(block_ports)} ports extracted, {len(connections)} connected")
        own = capacitance(block_body, cell)
        for port, net in zip(block_ports, connections):
            blocks[net.upper()] = blocks.get(net.upper(), 0.0) + own.get(port.upper(), 0.0)
            nets.add(net)
    return {net.upper(): (1e15 * total.get(net.upper(), 0.0), 1e15 * blocks.get(net.upper(), 0.0),
                          1e15 * (total.get(net.upper(), 0.0) - blocks.get(net.upper(), 0.0)))
            for net in nets if net.upper() not in SUPPLIES}


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        loads = wire_loads(*argv[:3])
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wanted = [net.upper() for net in argv[3:]] or sorted(loads)
    missing = [net for net in wanted if net not in loads]
    if missing:
        print(f"error: no net {', '.join(missing)} in the top level", file=sys.stderr)
        return 1
    print("net  whole_fF  blocks_fF  wiring_fF")
    for net in wanted:
        print(f"{net}  {loads[net][0]:.2f}  {loads[net][1]:.2f}  {loads[net][2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
