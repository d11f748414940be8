#!/usr/bin/env python3
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "scripts")]

import baomedi_model as model  # noqa: E402
from crossing import flat_probes  # noqa: E402

# the input sets of the error50 and error20 benches, as (VIN1, VIN2, VIN3)
ERROR50 = [(0.7, 0.75, 0.8), (0.7, 0.9, 1.7), (1.15, 1.2, 1.25), (0.7, 1.5, 1.7), (1.6, 1.65, 1.7)]
ERROR20 = [(0.75, 0.77, 1.7), (0.77, 1.7, 0.75), (1.7, 0.75, 0.77), (0.7, 0.72, 1.7),
           (1.65, 1.63, 0.7), (1.63, 0.7, 1.65), (0.7, 1.65, 1.63), (1.7, 1.68, 0.7)]

# offset and noise are taken with the inputs of the offset and noise benches
QUIET = (0.9, 1.2, 1.5)
SAMPLES = 30
GROUPS = ("input_pair", "mirror", "folding_sinks", "rank_pairs", "others")
CORE_CELLS = {"baomedi_core", "baomedi_preamp", "baomedi_rank"}

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|no such variable|Unable to open|failed!|Transient op", re.M)


class SimulationError(RuntimeError):
    pass


def local_net(net):
    """a net of the core by its name inside its block, flat (xp2_d1) or not (d1)"""
    return re.sub(r"^(xp\d|xr)_", "", net.lower())


def group_of(kind, drain, gate, source):
    """the mismatch group of one core device; drain and source are interchangeable after extraction"""
    gate = local_net(gate)
    sides = {local_net(drain), local_net(source)}
    if kind == "pmos" and gate in {"vin1", "vin2", "vin3", "vfb", "inp", "inn"}:
        return "input_pair"
    if kind == "pmos" and gate == "d1" and "vdd" in sides:
        return "mirror"
    if kind == "nmos" and gate == "nbf":
        return "folding_sinks"
    if kind == "nmos" and gate in {"v1", "v2", "v3", "vr"} and sides & {"t1", "t2", "t3"}:
        return "rank_pairs"
    return "others"


def with_mismatch_in(netlist, group):
    """the netlist with the kit's mismatch switched off (mm_ok=0) on every MOS outside the group"""
    lines, cell, count = [], None, 0
    for line in netlist.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        match = re.match(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_(nmos|pmos)\b", line, re.I)
        if match:
            drain, gate, source, kind = match.groups()
            own = group_of(kind.lower(), drain, gate, source) if cell in CORE_CELLS else "others"
            keep = own == group
            count += keep
            if not keep:
                body, _, comment = line.partition("$")
                line = body.rstrip() + " mm_ok=0" + (" $" + comment if comment else "")
        lines.append(line)
    if not count:
        raise ValueError(f"no device of the group {group} in the netlist")
    return "\n".join(lines)


def top_level(text):
    """the subckt baomedi of cells/baomedi.spice without its includes, which the netlist replaces"""
    lines = [line for line in text.split("\n") if not line.lower().startswith(".include")]
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt baomedi "))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return lines[start:end + 1]


def other_subckts(text):
    """every subckt of cells/baomedi.spice besides the top level (its estimated loads), which the opened
    top level instantiates as the top level does"""
    lines = [line for line in text.split("\n") if not line.lower().startswith(".include")]
    kept, inside = [], False
    for line in lines:
        if line.lower().startswith(".subckt "):
            inside = not line.lower().startswith(".subckt baomedi ")
        if inside:
            kept.append(line)
        if line.lower().startswith(".ends"):
            inside = False
    return "\n".join(kept) + "\n"


def opened(top, core_ports):
    """the top level opened at VFB (a port of its own) with VR brought out, and the follower stage
    alone, driven at VR; both keep the sample capacitor and the estimated wire loads"""
    header, body, ends = top[0], top[1:-1], top[-1]
    feedback = core_ports.index("VFB")
    core = [line for line in body if line.split() and line.split()[-1] == "baomedi_core"]
    if len(core) != 1:
        raise ValueError("the top level must hold exactly one baomedi_core")
    words = core[0].split()
    words[1 + feedback] = "VFB"
    ports = header.split()[2:]
    loop = [" ".join([".subckt baomedi_opened", *ports, "VFB VR"])]
    loop += [" ".join(words) if line == core[0] else line for line in body] + [ends]
    stage = [" ".join([".subckt baomedi_stage", *(port for port in ports if not port.startswith("VIN")), "VR"])]
    stage += [line for line in body if line != core[0]] + [ends]
    return "\n".join(loop) + "\n" + "\n".join(stage) + "\n"


def read_table(path):
    """columns of a wrdata file written with wr_vecnames and wr_singlescale, by name; a complex
    vector gives two columns of one name, read as one complex column"""
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    names, columns = lines[0], {}
    try:
        rows = [[float(word) for word in line] for line in lines[1:]]
    except ValueError:
        raise ValueError(f"{path}: a row that is not numbers") from None
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: rows of unequal length")
    k = 0
    while k < len(names):
        if k + 1 < len(names) and names[k + 1] == names[k]:
            columns[names[k]] = [complex(row[k], row[k + 1]) for row in rows]
            k += 2
        else:
            columns[names[k]] = [row[k] for row in rows]
            k += 1
    return columns


def crossing(xs, ys, target):
    """x where y(x) first passes target, linear between points"""
    for k in range(len(xs) - 1):
        y1, y2 = ys[k] - target, ys[k + 1] - target
        if y1 == 0:
            return xs[k]
        if y1 * y2 < 0:
            return xs[k] + (xs[k + 1] - xs[k]) * y1 / (y1 - y2)
    raise ValueError(f"no crossing of {target:g}")


def value_at(xs, ys, at):
    """y(at), linear between the points around it"""
    for k in range(len(xs) - 1):
        if min(xs[k], xs[k + 1]) <= at <= max(xs[k], xs[k + 1]) and xs[k] != xs[k + 1]:
            return ys[k] + (ys[k + 1] - ys[k]) * (at - xs[k]) / (xs[k + 1] - xs[k])
    raise ValueError(f"{at:g} lies outside the points")


def slope(xs, ys, at, span):
    """least-squares slope of y(x) over the points within span of at"""
    points = [(x, y) for x, y in zip(xs, ys) if abs(x - at) <= span]
    if len(points) < 3:
        raise ValueError(f"fewer than three points within {span:g} of {at:g}")
    mx = sum(x for x, _ in points) / len(points)
    my = sum(y for _, y in points) / len(points)
    return sum((x - mx) * (y - my) for x, y in points) / sum((x - mx) ** 2 for x, _ in points)


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        top_text = (ROOT / "cells/baomedi.spice").read_text()
        self.top = top_level(top_text)
        core = re.search(r"^\.subckt baomedi_core (.*)$", self.netlist, re.M | re.I)
        if not core:
            raise SimulationError("the netlist holds no baomedi_core")
        self.core_ports = core.group(1).split()
        self.nets = {word.lower() for word in re.findall(r"[\w.]+", self.netlist) if "_" in word}
        fixture = f".include {ROOT / 'benches/fixture.sp'}\n"
        self.circuit = opened(self.top, self.core_ports) + "\n".join(self.top) + "\n" + other_subckts(top_text) + fixture

    def probe(self, text):
        return flat_probes(text, self.nets)

    def run(self, name, body, header=None, netlist=None):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"baomedi model, {name}\n{header or self.header}\n{netlist or self.netlist}\n"
                        f"{self.circuit}\n{self.probe(body)}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                timeout=1800)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        failed = ERROR_LINE.search(log)
        if result.returncode or failed:
            raise SimulationError(f"{name}: {failed.group(0).strip() if failed else 'ngspice exit ' + str(result.returncode)}")
        return log

    def follower(self):
        """VOUT against VR, and the follower's gain and noise at VOUT = the median of the quiet inputs"""
        self.run("follower", f"""VR vr 0 1.75 ac 1
XS vdd 0 out ib en vr baomedi_stage
.control
set wr_singlescale
set wr_vecnames
dc VR 0.9 2.9 2m
wrdata follower_dc.dat v(out)
meas dc level when v(out)={QUIET[1]}
alter VR dc = $&level
ac dec 20 1 1meg
wrdata follower_ac.dat v(out)
noise v(out) VR dec 20 1 1meg
setplot previous
wrdata follower_noise.dat onoise_spectrum
.endc""")
        dc = read_table(self.folder / "follower_dc.dat")
        return dc["v-sweep"], dc["v(out)"]

    def sources(self, inputs, median=None):
        lines = [f"V{k} s{k} 0 {inputs[k - 1]}" + (" ac 1" if k == median else "") for k in (1, 2, 3)]
        return "\n".join(lines + [f"X{k} s{k} in{k} column" for k in (1, 2, 3)])

    def sweep(self, name, inputs, median):
        """the loop closed through a source in series from VOUT to VFB, swept so that VOUT runs from
        below the median input to beyond the level at which the median preamplifier is balanced; VFB
        stays at the median input, so the other preamplifiers keep their states"""
        vk, d1 = f"v(xdut.xc.v{median})", f"v(xdut.xc.xp{median}.d1)"
        last = sorted(inputs)[1] - self.vdd + 0.8
        self.run(name, f"""{self.sources(inputs)}
VX fb out 0
XDUT vdd 0 in1 in2 in3 out ib en fb vr baomedi_opened
.control
set wr_singlescale
set wr_vecnames
dc VX 0.2 {last:.3f} -10m
wrdata {name}.dat {vk} v(vr) {d1} v(fb)
.endc""")
        table = read_table(self.folder / f"{name}.dat")
        vk, d1 = self.probe(vk).lower(), self.probe(d1).lower()
        return table[vk], table["v(vr)"], table[d1], table["v(fb)"]

    def quiet(self, median, vfb):
        """the core opened at VFB, held where the loop would hold it: the gains to VR from the median
        input and from VFB, and the noise at VR referred to the median input"""
        self.run("quiet", f"""{self.sources(QUIET, median)}
VFB fb 0 {vfb:.9f} ac 0
XDUT vdd 0 in1 in2 in3 out ib en fb vr baomedi_opened
.control
set wr_singlescale
set wr_vecnames
op
print v(xdut.xc.v{median}) v(vr)
ac dec 20 1 1meg
wrdata quiet_forward.dat v(vr)
alter @V{median}[acmag] = 0
alter @VFB[acmag] = 1
ac dec 20 1 1meg
wrdata quiet_feedback.dat v(vr)
alter @VFB[acmag] = 0
alter @V{median}[acmag] = 1
noise v(vr) V{median} dec 20 1 1meg
setplot previous
wrdata quiet_noise.dat inoise_spectrum
.endc""")

    def block_parameters(self, name, inputs, follower_dc):
        """preamplifier, rank stage and follower of one input set, at VOUT = its median"""
        vin = sorted(inputs)[1]
        median = inputs.index(vin) + 1
        vr_sweep, vout = follower_dc
        vr_target = crossing(vr_sweep, vout, vin)
        follower = {"gain": slope(vr_sweep, vout, vr_target, 0.02), "shift": vr_target - vin}

        vk, vr, d1, vfb = self.sweep(name, inputs, median)
        vd = [vin - value for value in vfb]
        vk_op = crossing(vk, vr, vr_target)
        vd_op = value_at(vk, vd, vk_op)
        rank = {"gain": slope(vk, vr, vk_op, 0.05), "offset": vk_op - vr_target}

        difference = [a - b for a, b in zip(vk, d1)]
        vk_balance = crossing(vk, difference, 0.0)
        vd_balance = value_at(vk, vd, vk_balance)
        if vd_op == vd_balance:
            raise ValueError(f"{name}: the operating point sits at balance, so the secant gain is undefined")
        preamp = {"gain": 1 / slope(vk, vd, vk_op, 0.05), "secant_gain": (vk_op - vk_balance) / (vd_op - vd_balance),
                  "offset_at_balance": vd_balance, "balance_level": vk_balance, "level": vk_op}
        if inputs == QUIET:
            self.quiet(median, vin - vd_op)
        return {"name": name, "inputs": list(inputs), "median_input": median,
                "preamp": preamp, "rank": rank, "follower": follower}

    def transistors(self, sets):
        """the whole selector's static median error at each input set, from its operating point"""
        body = ["VA a 0 {va}", "VB b 0 {vb}", "VC c 0 {vc}", "X1 a in1 column", "X2 b in2 column",
                "X3 c in3 column", "XDUT vdd 0 in1 in2 in3 out ib en baomedi", ".control"]
        for inputs in sets:
            body += [f"alterparam va = {inputs[0]}", f"alterparam vb = {inputs[1]}", f"alterparam vc = {inputs[2]}",
                     "reset", "op", "print v(out)"]
        body.append(".endc")
        log = self.run("whole", ".param va=0.9 vb=1.2 vc=1.5\n" + "\n".join(body))
        outputs = [float(value) for value in re.findall(r"^v\(out\) = (\S+)", log, re.M)]
        if len(outputs) != len(sets):
            raise SimulationError(f"whole: {len(outputs)} operating points for {len(sets)} input sets")
        return [out - sorted(inputs)[1] for out, inputs in zip(outputs, sets)]

    def offsets(self):
        """sigma of VOUT with the kit's mismatch in one device group at a time, SAMPLES fixed seeds each"""
        circuit = "\n".join(["VA a 0 0.9", "VB b 0 1.2", "VC c 0 1.5", "X1 a in1 column", "X2 b in2 column",
                             "X3 c in3 column", "XDUT vdd 0 in1 in2 in3 out ib en baomedi"])
        log = self.run("nominal", circuit + "\n.control\nop\nprint all\n.endc")
        nominal = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
        if "v(out)" not in {key.lower() for key in nominal} and "out" not in nominal:
            raise SimulationError("nominal: no output level")
        reference = float(nominal.get("out", nominal.get("v(out)")))

        # a start from the nominal levels keeps each sample's operating point off gmin stepping
        nodeset = ".nodeset " + " ".join(f"v({node})={value}" for node, value in nominal.items()
                                         if "#" not in node and not node.startswith("v("))
        header = re.sub(r"(cornerMOShv\.lib mos_\w+)", r"\1_mismatch", self.header)
        if header == self.header:
            raise SimulationError("the header loads no cornerMOShv.lib section")
        sigmas = {}
        for index, group in enumerate(GROUPS):
            netlist = with_mismatch_in(self.netlist, group)
            values = []
            for sample in range(1, SAMPLES + 1):
                seed = 1000 * (index + 1) + sample
                seeded = re.sub(r"\bseed=\d+", f"seed={seed}", header)
                log = self.run(f"offset_{group}", f"{circuit}\n{nodeset}\n.control\nop\nprint v(out)\n.endc",
                               header=seeded, netlist=netlist)
                found = re.findall(r"^v\(out\) = (\S+)", log, re.M)
                if len(found) != 1:
                    raise SimulationError(f"offset_{group}: no output level at seed {seed}")
                values.append(float(found[0]) - reference)
            sigmas[group] = sigma(values)
        return sigmas

    def noise(self):
        spectra = {"follower": read_table(self.folder / "follower_ac.dat"),
                   "follower_noise": read_table(self.folder / "follower_noise.dat"),
                   "forward": read_table(self.folder / "quiet_forward.dat"),
                   "feedback": read_table(self.folder / "quiet_feedback.dat"),
                   "input": read_table(self.folder / "quiet_noise.dat")}
        frequency = spectra["input"]["frequency"]
        for name, table in spectra.items():
            if len(table["frequency"]) != len(frequency) or any(
                    abs(a - b) > 1e-6 * b for a, b in zip(table["frequency"], frequency)):
                raise ValueError(f"{name}: another frequency grid")
        pair = lambda values: [[value.real, value.imag] for value in values]  # noqa: E731
        return {"frequency": frequency,
                "input_density": spectra["input"]["inoise_spectrum"],
                "follower_density": spectra["follower_noise"]["onoise_spectrum"],
                "forward": pair(spectra["forward"]["v(vr)"]),
                "feedback": pair([-value for value in spectra["feedback"]["v(vr)"]]),
                "follower": pair(spectra["follower"]["v(out)"])}


def main():
    bench = Bench(os.environ)
    sets = [(f"error50_{k + 1}", inputs) for k, inputs in enumerate(ERROR50)]
    sets += [(f"error20_{k + 1}", inputs) for k, inputs in enumerate(ERROR20)]

    follower_dc = bench.follower()
    entries = [bench.block_parameters(name, inputs, follower_dc) for name, inputs in sets]
    bench.block_parameters("quiet", QUIET, follower_dc)
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "sets": entries,
                  "offset_groups": bench.offsets(), "noise": bench.noise()}
    path = bench.folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))

    parameters = model.load_parameters(path)
    predicted = model.errors(parameters)
    measured = dict(zip(predicted, bench.transistors([inputs for _, inputs in sets])))
    for entry in parameters["sets"]:
        name, gain_part = entry["name"], model.finite_gain_error(entry["median"], entry["preamp"], entry["rank"],
                                                                   entry["follower"])
        print(f"set {name} {' '.join(f'{v:g}' for v in entry['inputs'])}: model {1e3 * predicted[name]:+.6f} mV "
              f"(finite gain {1e3 * gain_part:+.6f} mV, offset at balance "
              f"{-1e3 * entry['preamp']['offset_at_balance']:+.6f} mV), transistors {1e3 * measured[name]:+.6f} mV")

    sigmas = parameters["offset_groups"]
    for group, value in sigmas.items():
        print(f"offset_{group}_mv = {1e3 * value:.4f}")
    print(f"model_offset_mv = {1e3 * model.offset_sigma(sigmas):.4f}")
    print(f"model_noise_uv = {1e6 * model.noise(parameters):.2f}")
    print(f"model_error_mv = {1e3 * model.worst(predicted.values()):.6f}")
    print(f"transistor_error_mv = {1e3 * model.worst(measured.values()):.6f}")
    print(f"agreement_mv = {1e3 * model.agreement(predicted, measured):.6f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
