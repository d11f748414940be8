import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)

MIN_GATE_LENGTH = {"sg13_hv_nmos": 0.6e-6, "sg13_hv_pmos": 0.5e-6}
CONTROL_GATES = {"PD", "PD_B", "EN"}
SOURCE_LETTERS = set("VIEFGB")
INLINE_COMMENT = re.compile(r";.*|[ \t]\$[ \t].*|[ \t]\$$")


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Netlist:
    path: Path
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a spice number: {text}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def _logical_lines(text):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = INLINE_COMMENT.sub("", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number, line.strip()])
    return joined


def _instance(number, tokens):
    name, rest = tokens[0], tokens[1:]
    params = {}
    positional = []
    for token in rest:
        if "=" in token:
            key, _, val = token.partition("=")
            params[key.lower()] = val
        else:
            positional.append(token)
    letter = name[0].upper()
    if letter == "X":
        nodes, model = positional[:-1], positional[-1] if positional else ""
    elif letter == "M":
        nodes, model = positional[:4], positional[4] if len(positional) > 4 else ""
    else:
        nodes, model = positional[:2], " ".join(positional[2:])
    return Instance(name, nodes, model, params, number)


def read_netlist(path):
    path = Path(path)
    netlist = Netlist(path)
    current = None
    for number, line in _logical_lines(path.read_text()):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t])
            netlist.subckts[current.name] = current
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("."):
            continue
        else:
            instance = _instance(number, tokens)
            (current.instances if current else netlist.top).append(instance)
    return netlist


def instances(netlist):
    for subckt in netlist.subckts.values():
        for instance in subckt.instances:
            yield subckt.name, instance
    for instance in netlist.top:
        yield None, instance


def multiplier_violations(netlist):
    return [instance.name for _, instance in instances(netlist) if "m" in instance.params]


def source_violations(netlist):
    return [instance.name for cell, instance in instances(netlist)
            if cell is not None and instance.name[0].upper() in SOURCE_LETTERS]


def gate_length_violations(netlist):
    found = []
    for _, instance in instances(netlist):
        least = MIN_GATE_LENGTH.get(instance.model.lower())
        if least is None or len(instance.nodes) < 4:
            continue
        if instance.nodes[1].upper() not in CONTROL_GATES:
            continue
        length = instance.params.get("l")
        if length is None or value(length) < least * (1 - 1e-9):
            found.append(instance.name)
    return found


def wiring_capacitor_nets(subckt):
    nets = set()
    for instance in subckt.instances:
        if instance.name.upper().startswith("CW"):
            nets.update(node.upper() for node in instance.nodes)
    return nets
