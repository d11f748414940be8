#!/usr/bin/env python3
"""The model bench: simulates the preamplifier, the rank stage and the follower each alone (model/*.sp) at
the run's corner, builds the model from their tables, and compares the model's static error with the whole
selector's operating point on input sets that no parameter came from.

It runs through signoff (command bench), which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner. The preamplifier and rank benches take the core that the netlist holds (extracted, and flat) with its
inner nets held by sources; only the mismatch benches take the blocks' schematics (cells/), where the netlist
holds no subckt of theirs, because the kit's mismatch is switched by device there. The whole selector is the
netlist that signoff gives.
"""
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model")]

import baomedi_model as model  # noqa: E402

# the input sets of the error50 and error20 benches, as (VIN1, VIN2, VIN3)
ERROR50 = [(0.7, 0.75, 0.8), (0.7, 0.9, 1.7), (1.15, 1.2, 1.25), (0.7, 1.5, 1.7), (1.6, 1.65, 1.7)]
ERROR20 = [(0.75, 0.77, 1.7), (0.77, 1.7, 0.75), (1.7, 0.75, 0.77), (0.7, 0.72, 1.7),
           (1.65, 1.63, 0.7), (1.63, 0.7, 1.65), (0.7, 1.65, 1.63), (1.7, 1.68, 0.7)]
RANDOM_SETS, RANDOM_SEED = 40, 2026
LOW, HIGH = 0.7, 1.7

# output levels of the preamplifier bench, VOUT = VFB from 0.7 V to 1.7 V
LEVELS = [round(0.7 + 0.1 * k, 2) for k in range(11)]
QUIET = (0.9, 1.2, 1.5)
SAMPLES = 30
GROUPS = ("input_pair", "mirror", "folding_sinks", "others")
PREAMP_CELLS = {"baomedi_preamp", "baomedi_upper_clamp", "baomedi_lower_clamp"}
WORKERS = 4

# the settle bench's hand-over landings (cases 11 to 26), from the lower clamp near the top of the range and
# from the upper clamp near the bottom: (before, after) of VIN1 to VIN3; each case steps there and back
LANDINGS = (0.001, 0.0022, 0.0025, 0.003, 0.004, 0.005, 0.006, 0.01)
SETTLE_WINDOW = 13.9e-6


def landing_cases(landing):
    return {"lower": ((0.7, 1.69, 1.7), (1.69 + landing, 1.69, 1.7)),
            "upper": ((1.7, 0.71, 0.7), (0.71 - landing, 0.71, 0.7))}


ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|no such variable|Unable to open|failed!|"
                        r"^Undefined parameter|Too (few|many) parameters", re.M)


# a block bench holds every node it needs by a source, so an operating point that ngspice finds by its
# transient start is that block's one point; the whole selector's operating point must be found directly
TRANSIENT_OP = re.compile(r"Transient op", re.M)


class SimulationError(RuntimeError):
    pass


def read_sweep(path, names):
    """a DC table (names[0] its sweep) in rising order of its sweep, which the deck may run down"""
    table = model.read_table(path, names)
    order = np.argsort(table[names[0]], kind="stable")
    if np.any(np.diff(table[names[0]][order]) <= 0):
        raise ValueError(f"{path}: a sweep value taken twice")
    return {name: column[order] for name, column in table.items()}


def random_sets(count=RANDOM_SETS, seed=RANDOM_SEED):
    """fixed-seed triples, uniform over the input range, rounded to 0.1 mV"""
    generator = np.random.default_rng(seed)
    return [tuple(round(float(v), 4) for v in row) for row in generator.uniform(LOW, HIGH, (count, 3))]


def subckts(text):
    """the names of the subckts that a netlist defines"""
    return {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not line.lower().startswith(".include"))


def cell_text(name):
    return without_includes((ROOT / f"cells/{name}.spice").read_text())


def loads_text():
    """the subckt baomedi_loads of cells/baomedi.spice: the top level's estimated wire loads and well junctions"""
    text = (ROOT / "cells/baomedi.spice").read_text()
    match = re.search(r"^\.subckt baomedi_loads .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError("cells/baomedi.spice holds no baomedi_loads")
    return match.group(0)


def group_of(kind, drain, gate, source):
    """the mismatch group of one preamplifier device"""
    gate, sides = gate.lower(), {drain.lower(), source.lower()}
    if kind == "pmos" and gate in {"inp", "inn"}:
        return "input_pair"
    if kind == "pmos" and gate == "d1" and "vdd" in sides:
        return "mirror"
    if kind == "nmos" and gate == "nbf":
        return "folding_sinks"
    return "others"


def with_mismatch_in(netlist, cells, group=None):
    """the netlist with the kit's mismatch switched off (mm_ok=0) on every MOS outside the named cells, and
    inside them outside the group (no group: all of the cells' devices keep it)"""
    lines, cell, count = [], None, 0
    for line in netlist.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        match = re.match(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_(nmos|pmos)\b", line, re.I)
        if match:
            drain, gate, source, kind = match.groups()
            keep = cell in cells and (group is None or group_of(kind.lower(), drain, gate, source) == group)
            count += keep
            if not keep:
                body, _, comment = line.partition("$")
                line = body.rstrip() + " mm_ok=0" + (" $" + comment if comment else "")
        lines.append(line)
    if not count:
        raise ValueError(f"no device of {group or 'the cells'} in the netlist")
    return "\n".join(lines)


def deck_body(name):
    """a deck of model/ without its title, includes and .end, which the bench supplies"""
    lines = (ROOT / f"model/{name}.sp").read_text().split("\n")[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include") and line.lower().strip() != ".end")


def inner_names(body, flat):
    """the deck with its probes below the core's instance xc as the netlist names them: xc.xp1.xcl.cd in the
    schematic, xc.xp1_xcl_cd in a flat extraction"""
    if not flat:
        return body
    return re.sub(r"\bxc\.(x\w+(?:\.\w+)+)", lambda match: "xc." + match.group(1).replace(".", "_"), body,
                  flags=re.I)


def with_parameters(body, parameters):
    """the deck with .param lines for the given values just before its .control section: the last .param wins"""
    if not parameters:
        return body
    line = ".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
    if "\n.control" not in body:
        raise SimulationError("a model deck without a .control section")
    return body.replace("\n.control", f"\n{line}\n.control", 1)


class Bench:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environment["SIGNOFF_NETLIST"]).read_text()
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        defined = subckts(self.netlist)
        if "baomedi_core" not in defined:
            raise SimulationError("the netlist holds no baomedi_core")
        # the blocks' own schematics, where the netlist (an extracted, flat core) has no subckt of theirs
        self.flat = "baomedi_preamp" not in defined
        self.blocks = "".join(cell_text(name) + "\n" for name in ("baomedi_preamp", "baomedi_rank")
                              if name not in defined)
        self.support = loads_text() + "\n" + (ROOT / "benches/fixture.sp").read_text()
        self.top = without_includes((ROOT / "cells/baomedi.spice").read_text())
        self.top = re.sub(r"^\.subckt baomedi_loads .*?^\.ends\n?", "", self.top, flags=re.M | re.S | re.I)

    def run(self, name, body, folder=None, header=None, netlist=None, whole=False):
        """one ngspice run in its own folder; a netlist given whole carries the blocks already; a run of the
        whole selector (whole) also fails on an operating point found by a transient start"""
        folder = folder or self.folder
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        blocks = "" if netlist else self.blocks
        deck.write_text(f"baomedi model, {name}\n{header or self.header}\n{netlist or self.netlist}\n{blocks}\n"
                        f"{self.support}\n{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)
        failed = ERROR_LINE.search(log) or (whole and TRANSIENT_OP.search(log))
        if result.returncode or failed:
            raise SimulationError(f"{folder.name}/{name}: {failed.group(0).strip() if failed else 'ngspice exit ' + str(result.returncode)}")
        return log

    # block benches

    def follower(self):
        """the follower alone, at the VR that puts VOUT at the quiet median"""
        folder = self.folder / "follower"
        self.run("follower", deck_body("follower"), folder)
        block = model.Follower.from_table(folder / "follower_dc.dat")
        vr = float(block.drive(QUIET[1]))
        self.run("follower", with_parameters(deck_body("follower"), {"vr": vr}), folder)
        return model.Follower.from_table(folder / "follower_dc.dat"), folder

    def rank(self, follower):
        folder = self.folder / "rank"
        # VR over VOUT from 0.1 V below to 0.1 V above the input range, on the deck's 0.1 V grid
        span = {"vrlo": math.floor(10 * float(follower.drive(LOW - 0.1))) / 10,
                "vrhi": math.ceil(10 * float(follower.drive(HIGH + 0.1))) / 10}
        # the held and the free copy are two runs: in one deck at ss_cold the sweeps failed or crawled
        quiet = float(follower.drive(QUIET[1]))
        runs = [("rank", {"vq": quiet, **span}), ("rank_free", {"vm": quiet, **span})]
        with ThreadPoolExecutor(2) as pool:
            list(pool.map(lambda run: self.run(run[0], with_parameters(deck_body(run[0]), run[1]), folder), runs))
        return model.Rank.from_table(folder / "rank_share.dat"), folder

    def preamp(self, follower, rank):
        """the preamplifier alone at every level, four runs at a time, each in a folder of its own"""
        def one(level):
            vr = float(follower.drive(level))
            folder = self.folder / f"preamp_{level:.2f}"
            parameters = {"level": level, "vr": vr, "uk": rank.median_distance(vr)}
            self.run("preamp", with_parameters(inner_names(deck_body("preamp"), self.flat), parameters), folder)
            paths = sorted(folder.glob("preamp_static_*.dat"), key=lambda path: int(path.stem.split("_")[-1]))
            if len(paths) < 3:
                raise SimulationError(f"{folder.name}: {len(paths)} static tables")
            return level, vr, paths, folder

        with ThreadPoolExecutor(WORKERS) as pool:
            levels = list(pool.map(one, LEVELS))
        return model.Preamp.from_tables([entry[:3] for entry in levels]), [(level, vr, folder)
                                                                        for level, vr, _, folder in levels]

    # offset

    def preamp_offsets(self, follower, rank):
        """vd* at the median's output distance from VR, at the quiet median, with the kit's mismatch in one
        group of the preamplifier's devices at a time, SAMPLES fixed seeds each"""
        level = QUIET[1]
        vr = float(follower.drive(level))
        parameters = {"level": level, "vr": vr, "uk": rank.median_distance(vr)}
        body = with_parameters(deck_body("preamp_offset"), parameters)
        header = self.mismatch_header()
        netlist = self.netlist + "\n" + self.blocks

        def one(job):
            index, group, sample = job
            seed = 1000 * (index + 1) + sample
            seeded = re.sub(r"\bseed=\d+", f"seed={seed}", header)
            folder = self.folder / f"offset_{group}_{sample}"
            log = self.run("preamp_offset", body, folder, seeded, with_mismatch_in(netlist, PREAMP_CELLS, group))
            found = re.findall(r"^vd_star = (\S+)", log, re.M)
            if len(found) != 1:
                raise SimulationError(f"{folder.name}: no vd_star")
            return group, float(found[0])

        jobs = [(index, group, sample) for index, group in enumerate(GROUPS) for sample in range(1, SAMPLES + 1)]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(one, jobs))
        return {group: [value for name, value in results if name == group] for group in GROUPS}

    def rank_offsets(self, follower):
        """the median pair's distance from VR with the kit's mismatch in the rank stage alone"""
        vr = float(follower.drive(QUIET[1]))
        body = with_parameters(deck_body("rank_offset"), {"vr": vr})
        header = self.mismatch_header()
        netlist = self.netlist + "\n" + self.blocks

        def one(sample):
            seeded = re.sub(r"\bseed=\d+", f"seed={5000 + sample}", header)
            folder = self.folder / f"offset_rank_{sample}"
            log = self.run("rank_offset", body, folder, seeded, with_mismatch_in(netlist, {"baomedi_rank"}))
            found = re.findall(r"^u_median = (\S+)", log, re.M)
            if len(found) != 1:
                raise SimulationError(f"{folder.name}: no u_median")
            return float(found[0])

        with ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(one, range(1, SAMPLES + 1)))

    def mismatch_header(self):
        header = re.sub(r"(cornerMOShv\.lib mos_\w+)", r"\1_mismatch", self.header)
        if header == self.header:
            raise SimulationError("the header loads no cornerMOShv.lib section")
        return header

    # the whole selector

    def transistors(self, sets, name="whole"):
        """the whole selector's static median error at each input set, from its operating point"""
        body = [self.top, "VA a 0 {va}", "VB b 0 {vb}", "VC c 0 {vc}", "X1 a in1 column", "X2 b in2 column",
                "X3 c in3 column", "XDUT vdd 0 in1 in2 in3 out ib en baomedi", ".control"]
        for inputs in sets:
            body += [f"alterparam va = {inputs[0]}", f"alterparam vb = {inputs[1]}", f"alterparam vc = {inputs[2]}",
                     "reset", "op", "print v(out)"]
        body.append(".endc")
        log = self.run(name, ".param va=0.9 vb=1.2 vc=1.5\n" + "\n".join(body), self.folder / name, whole=True)
        outputs = [float(value) for value in re.findall(r"^v\(out\) = (\S+)", log, re.M)]
        if len(outputs) != len(sets):
            raise SimulationError(f"{name}: {len(outputs)} operating points for {len(sets)} input sets")
        return [out - model.median(inputs) for out, inputs in zip(outputs, sets)]

    def whole_offsets(self):
        """VOUT - 1.2 V of the whole selector at the offset bench's inputs (0.9 V, 1.2 V, 1.5 V), with the
        kit's mismatch everywhere, seeds 1 to SAMPLES (the seeds of signoff's samples)"""
        header = self.mismatch_header()
        body = "\n".join([self.top, "VA a 0 0.9", "VB b 0 1.2", "VC c 0 1.5", "X1 a in1 column", "X2 b in2 column",
                          "X3 c in3 column", "XDUT vdd 0 in1 in2 in3 out ib en baomedi", ".control", "op",
                          "print v(out)", ".endc"])

        def one(sample):
            seeded = re.sub(r"\bseed=\d+", f"seed={sample}", header)
            folder = self.folder / f"whole_offset_{sample}"
            log = self.run("whole_offset", body, folder, header=seeded, netlist=self.netlist, whole=True)
            found = re.findall(r"^v\(out\) = (\S+)", log, re.M)
            if len(found) != 1:
                raise SimulationError(f"{folder.name}: no output level")
            return float(found[0]) - 1.2

        with ThreadPoolExecutor(WORKERS) as pool:
            return list(pool.map(one, range(1, SAMPLES + 1)))


GRID_STEP = 0.01
SPACINGS_MV = [1, 2, 5, 10, 20, 50, 100]
# the spacing cases: (median, neighbour above (+1) or below (-1), the third input)
SPACING_CASES = [(1.2, -1, 1.7), (1.2, 1, 0.7), (0.8, 1, 0.7), (1.6, -1, 1.7)]
# the hand-over bench's cases: VIN1 from start to level, VIN2 the landing below level on a rise and above it
# on a fall, VIN3 at far
HANDOVER_CASES = {"top_rise": (0.7, 1.69, 1, 1.7), "bottom_fall": (1.7, 0.71, -1, 0.7),
                  "middle_rise": (0.7, 1.2, 1, 1.21), "middle_fall": (1.7, 1.2, -1, 1.19)}
HANDOVER_LANDINGS_MV = [1, 2, 3, 4, 5, 6, 8, 10, 15, 20, 30, 50]
DRAWS, DRAW_SEED = 10000, 7


def error_map(preamp, rank, follower):
    """the model's static error over every input set of the 10 mV grid; the model's three preamplifiers are
    one benched block, so each sorted set stands for its six orders. Returns the worst |e| for each median
    and spacing of the nearest input, and the worst set"""
    grid = np.round(np.arange(LOW, HIGH + GRID_STEP / 2, GRID_STEP), 4)
    n = len(grid)
    a, b, c = np.meshgrid(np.arange(n), np.arange(n), np.arange(n), indexing="ij")
    keep = (a <= b) & (b <= c)
    a, b, c = a[keep], b[keep], c[keep]
    triples = np.stack([grid[a], grid[b], grid[c]], axis=1)
    errors = model.static_errors(triples, preamp, rank, follower)
    spacing = np.minimum(b - a, c - b)
    worst = np.full((n, n), np.nan)
    for median_index, step, error in zip(b, spacing, np.abs(errors)):
        if not error <= worst[median_index, step]:
            worst[median_index, step] = error
    k = int(np.argmax(np.abs(errors)))
    return {"grid": grid.tolist(), "sets": int(len(triples)),
            "worst": [[None if np.isnan(v) else float(v) for v in row] for row in worst],
            "worst_set": triples[k].tolist(), "worst_error": float(errors[k])}


def records(bench, parts, dynamics, sigmas):
    """the records that only the model makes, with transistor points where an operating point is cheap"""
    preamp, rank, follower = parts["preamp"], parts["rank"], parts["follower"]
    started = {"error_map": error_map(preamp, rank, follower)}
    # the whole selector at the map's worst set, as a transistor point beside it
    started["error_map"]["worst_transistors"] = bench.transistors([started["error_map"]["worst_set"]], "whole_worst")[0]

    spacing = np.geomspace(1e-3, 0.1, 25)
    curves, points, sets = [], [], []
    for median_level, side, third in SPACING_CASES:
        curves.append([1e3 * model.static_error((median_level + side * s, median_level, third), preamp, rank, follower)
                       for s in spacing])
        sets += [(round(median_level + side * s * 1e-3, 4), median_level, third) for s in SPACINGS_MV]
    measured = bench.transistors(sets, "whole_spacing")
    for k in range(len(SPACING_CASES)):
        points.append([1e3 * value for value in measured[k * len(SPACINGS_MV):(k + 1) * len(SPACINGS_MV)]])
    started["spacing"] = {"cases": SPACING_CASES, "spacing_mv": (1e3 * spacing).tolist(), "model_mv": curves,
                          "transistor_spacing_mv": SPACINGS_MV, "transistor_mv": points}

    times = {}
    for name, (start, level, rise, far) in HANDOVER_CASES.items():
        times[name] = []
        for landing in HANDOVER_LANDINGS_MV:
            held = level - rise * landing * 1e-3
            before, after = (start, held, far), (level, held, far)
            times[name].append(1e6 * model.handover(before, after, parts, dynamics))
    started["handover"] = {"landing_mv": HANDOVER_LANDINGS_MV, "model_us": times}

    draws = model.offset_draws(sigmas, DRAWS, DRAW_SEED)
    started["offset"] = {"model_sigma_mv": 1e3 * model.offset_sigma(sigmas),
                         "model_draws_mv": (1e3 * draws).tolist(),
                         "transistor_samples_mv": [1e3 * v for v in bench.whole_offsets()]}
    return started


def block_summary(preamp, rank, follower, rank_folder):
    """each block's characteristics at every level of the preamplifier bench, as the datasheet gives them"""
    references = read_sweep(rank_folder / "rank_references.dat", ["v-sweep", "v(p)", "v(xc.gu)", "v(xc.vrl)"])
    median_table = read_sweep(rank_folder / "rank_median.dat", ["v-sweep", "v(vr2)"])
    rows = []
    for k, level in enumerate(preamp.levels):
        vr = float(follower.drive(level))
        u = rank.median_distance(vr)
        currents = preamp.current[k]
        at_u = np.array([np.interp(u, preamp.u, row) for row in currents])
        zero = int(np.argmin(np.abs(preamp.vd)))
        rows.append({
            "level": float(level), "vr": vr, "follower_gain": follower.gain(level), "u_median": u,
            "rank_gain": model.slope(median_table["v(vr2)"], median_table["v-sweep"], vr, 0.02) ** -1,
            "p_above_vr": float(np.interp(vr, references["v-sweep"], references["v(p)"])) - vr,
            "gu_below_vr": vr - float(np.interp(vr, references["v-sweep"], references["v(xc.gu)"])),
            "vrl_below_vr": vr - float(np.interp(vr, references["v-sweep"], references["v(xc.vrl)"])),
            "offset": preamp.needed(u, level),
            "gm": model.slope(preamp.vd, at_u, 0.0, 0.0011),
            "g_out": -model.slope(preamp.u, currents[zero], u, 0.011),
            "clamp_low": preamp.settled_at(preamp.vd[0], level), "clamp_high": preamp.settled_at(preamp.vd[-1], level),
            "source_max": float(at_u[-1]), "sink_max": float(at_u[0])})
    return rows


def print_summary(rows):
    for row in rows:
        print(f"block L {row['level']:.2f} V: VR {row['vr']:.4f} V, follower gain {row['follower_gain']:.4f}, "
              f"median pair at VR {1e3 * row['u_median']:+.2f} mV, rank gain {row['rank_gain']:.4f}, "
              f"P - VR {1e3 * row['p_above_vr']:.1f} mV, VR - GU {1e3 * row['gu_below_vr']:.1f} mV, "
              f"VR - VRL {1e3 * row['vrl_below_vr']:.1f} mV; preamplifier offset {1e3 * row['offset']:+.4f} mV, "
              f"gm {1e6 * row['gm']:.3f} uS, output conductance at fixed VR {1e9 * row['g_out']:.2f} nS, "
              f"clamps at VR {1e3 * row['clamp_low']:+.1f} mV and {1e3 * row['clamp_high']:+.1f} mV, "
              f"output current {1e9 * row['sink_max']:+.1f} nA to {1e9 * row['source_max']:+.1f} nA")


def output_parts(runs, quiet_folder):
    """the lower clamp's mirror gate and the input pair's tail, from every level of the preamplifier bench"""
    gate = model.MirrorGate.from_tables(quiet_folder / "preamp_mirror.dat",
                                        [(level, vr, folder / "preamp_mirror_gate.dat") for level, vr, folder in runs])
    tail = model.Tail.from_tables([(level, folder / "preamp_tail.dat") for level, _, folder in runs])
    return gate, tail


def output_dynamics(preamp_folder, rank_folder, follower_folder, i_tail):
    """the hand-over's capacitances, the zero resistor, the couplings of the tail, the lower clamp's mirror gate
    and the lanes, the PMOS mirror's pole and the folding sink, at the quiet median: each capacitance from its
    node's admittance at 100 kHz, each coupling from the current or the voltage that one node's drive puts on
    the other"""
    def ac(folder, name, *columns):
        return model.read_table(folder / name, ["frequency", *columns])

    admittance = ac(preamp_folder, "preamp_admittance.dat", "i(vk)")
    output = ac(preamp_folder, "preamp_output_ac.dat", "v(xc.z1)", "cd")
    gate = ac(preamp_folder, "preamp_mirror_ac.dat", "cd")
    tail = ac(preamp_folder, "preamp_tail_ac.dat", "v(tp1)", "i(vinp)", "i(vinn)", "cd")
    feedback = ac(preamp_folder, "preamp_feedback.dat", "i(vinn)", "v(tp1)", "v(tp2)", "v(tp3)")
    inputs = ac(preamp_folder, "preamp_input.dat", "i(vinn)", "v(tp1)", "d1")
    lanes = [ac(rank_folder, "rank_lanes_1.dat", "i(vg2)", "i(vg3)"),
             ac(rank_folder, "rank_lanes_2.dat", "i(vg1)", "i(vg3)")]
    load = ac(follower_folder, "follower_output.dat", "v(vout)")
    zero = model.read_table(preamp_folder / "preamp_zero.dat", ["i-sweep", "v(xc.z1)"])
    sink = model.read_table(preamp_folder / "preamp_sink.dat", ["i-sweep", "i(vk)"])

    def at(table, values):
        return model.capacitance(table["frequency"], values)

    c_out = at(admittance, -admittance["i(vk)"])
    r_zero = model.resistance(zero["i-sweep"], zero["v(xc.z1)"])
    c_zero = model.series_capacitance(output["frequency"], output["v(xc.z1)"], r_zero)
    # ICD draws its current from CD, so CD's admittance is -1 / V_CD; a node that drives CD puts Y_CD V_CD on it
    y_gate = -1 / gate["cd"]
    c_tail = at(tail, 1 / tail["v(tp1)"])
    c_feedback = at(tail, tail["i(vinn)"] / tail["v(tp1)"])
    # the VFB net with the tails held: the tails follow INN in this run and carry part of C_b with them
    held = -feedback["i(vinn)"] + 2j * np.pi * feedback["frequency"] * c_feedback * (
        feedback["v(tp1)"] + feedback["v(tp2)"] + feedback["v(tp3)"])
    # what INP puts into VFB apart from what it puts there through its tail
    direct = inputs["i(vinn)"] - 2j * np.pi * inputs["frequency"] * c_feedback * inputs["v(tp1)"]
    couplings = [at(lanes[0], lanes[0]["i(vg2)"]), at(lanes[0], lanes[0]["i(vg3)"]), at(lanes[1], lanes[1]["i(vg3)"])]
    if abs(at(lanes[1], lanes[1]["i(vg1)"]) - couplings[0]) > 0.05 * abs(couplings[0]) + 1e-16:
        raise ValueError("rank: the couplings of V1 to V2 and of V2 to V1 differ")
    return {"c_out": c_out, "c_wire": c_out - c_zero, "c_zero": c_zero, "r_zero": r_zero, "c_gate": at(gate, y_gate),
            "c_gate_tail": at(tail, y_gate * tail["cd"] / tail["v(tp1)"]),
            "c_gate_output": at(output, y_gate * output["cd"]),
            "c_tail": c_tail, "c_tail_input": at(tail, tail["i(vinp)"] / tail["v(tp1)"]), "c_tail_feedback": c_feedback,
            "c_vfb": at(feedback, held), "c_lane_input": at(inputs, direct),
            "c_lanes": [[0.0, couplings[0], couplings[1]], [couplings[0], 0.0, couplings[2]],
                        [couplings[1], couplings[2], 0.0]],
            "tau_mirror": model.pole_time_constant(inputs["frequency"], -inputs["d1"]),
            "i_tail": i_tail, "i_sink": model.folding_sink(sink["i-sweep"], sink["i(vk)"], i_tail),
            "c_follower": at(load, 1 / load["v(vout)"])}


def noise_and_dynamics(folders, i_tail):
    """the blocks' small-signal tables at the quiet median: the loop's response to each block's noise, the
    integrated output noise, and the capacitances and time constants of the hand-over model"""
    preamp_folder, rank_folder, follower_folder = folders
    inp = model.read_table(preamp_folder / "preamp_gm_inp.dat", ["frequency", "i(vk)"])
    inn = model.read_table(preamp_folder / "preamp_gm_inn.dat", ["frequency", "i(vk)"])
    out = model.read_table(preamp_folder / "preamp_admittance.dat", ["frequency", "i(vk)"])
    ref = model.read_table(preamp_folder / "preamp_reference.dat", ["frequency", "i(vk)"])
    gain = model.read_table(rank_folder / "rank_gain.dat", ["frequency", "v(vr2)"])
    impedance = model.read_table(rank_folder / "rank_impedance.dat", ["frequency", "v(vr2)"])
    stage = model.read_table(follower_folder / "follower_ac.dat", ["frequency", "v(vout)"])
    noise = {"preamp": model.read_table(preamp_folder / "preamp_noise.dat", ["frequency", "inoise_spectrum"]),
             "rank": model.read_table(rank_folder / "rank_noise.dat", ["frequency", "onoise_spectrum"]),
             "follower": model.read_table(follower_folder / "follower_noise.dat", ["frequency", "onoise_spectrum"])}
    frequency = noise["preamp"]["frequency"]
    for name, table in [("gm_inp", inp), ("gm_inn", inn), ("admittance", out), ("reference", ref), ("rank_gain", gain),
                        ("impedance", impedance), ("follower", stage)] + list(noise.items()):
        if len(table["frequency"]) < len(frequency) or np.any(
                np.abs(table["frequency"][:len(frequency)] - frequency) > 1e-6 * frequency):
            raise ValueError(f"{name}: another frequency grid")
    n = len(frequency)
    # the current into VK is the current the preamplifier drives out; with VK driven it is minus the admittance
    density = []
    for k in range(n):
        responses = model.loop_response(inp["i(vk)"][k], -inn["i(vk)"][k], -out["i(vk)"][k], ref["i(vk)"][k],
                                        gain["v(vr2)"][k], stage["v(vout)"][k])
        sources = (noise["preamp"]["inoise_spectrum"][k], noise["rank"]["onoise_spectrum"][k],
                   noise["follower"]["onoise_spectrum"][k])
        density.append(model.output_density(sources, responses))
    total = model.integrated_noise(list(frequency), density)

    dynamics = {"c_vr": model.capacitance(impedance["frequency"], 1 / impedance["v(vr2)"]),
                "tau_follower": model.pole_time_constant(stage["frequency"], stage["v(vout)"]),
                "tau_input": 20e3 * 2e-12, **output_dynamics(preamp_folder, rank_folder, follower_folder, i_tail)}
    return total, {"frequency": frequency.tolist(), "density": density}, dynamics


def main():
    bench = Bench(os.environ)
    follower, follower_folder = bench.follower()
    rank, rank_folder = bench.rank(follower)
    preamp, runs = bench.preamp(follower, rank)
    quiet_folder = bench.folder / f"preamp_{QUIET[1]:.2f}"
    gate, tail = output_parts(runs, quiet_folder)
    parts = {"preamp": preamp, "rank": rank, "follower": follower, "gate": gate, "tail": tail}

    # static error: the model against the whole selector
    sets = [(f"error50_{k + 1}", inputs) for k, inputs in enumerate(ERROR50)]
    sets += [(f"error20_{k + 1}", inputs) for k, inputs in enumerate(ERROR20)]
    sets += [(f"random_{k + 1}", inputs) for k, inputs in enumerate(random_sets())]
    predicted = {name: model.static_error(inputs, preamp, rank, follower) for name, inputs in sets}
    measured = dict(zip([name for name, _ in sets], bench.transistors([inputs for _, inputs in sets])))
    swapped = {name: -value for name, value in predicted.items()}
    for name, inputs in sets:
        print(f"set {name} {' '.join(f'{v:g}' for v in inputs)}: model {1e3 * predicted[name]:+.4f} mV, "
              f"transistors {1e3 * measured[name]:+.4f} mV")

    # the rank stage's own check: its model against the free copy's VR over the median gate, where the held
    # copy's table has VR (beyond it the table is held at its end)
    median_table = read_sweep(rank_folder / "rank_median.dat", ["v-sweep", "v(vr2)"])
    rank_check = max(abs(rank.output([vm - 0.25, vm, vm + 0.25], vr) - vr)
                     for vm, vr in zip(median_table["v-sweep"], median_table["v(vr2)"]) if rank.vr[0] <= vr <= rank.vr[-1])

    summary = block_summary(preamp, rank, follower, rank_folder)
    print_summary(summary)

    # offset, referred to the input
    groups = bench.preamp_offsets(follower, rank)
    sigmas = {group: model.sigma(values) for group, values in groups.items()}
    level, vr = QUIET[1], float(follower.drive(QUIET[1]))
    u_median = rank.median_distance(vr)
    sensitivity = (preamp.needed(u_median + 1e-3, level) - preamp.needed(u_median - 1e-3, level)) / 2e-3
    sigmas["rank"] = abs(sensitivity) * model.sigma(bench.rank_offsets(follower))

    noise, spectrum, dynamics = noise_and_dynamics((quiet_folder, rank_folder, follower_folder),
                                                   preamp.tail_current(u_median, level))
    dynamics["pair_slope"] = float(tail.slope_at(level))

    # the step and the step back of each landing, as the settle bench takes both edges of a case
    handover = {}
    for landing in LANDINGS:
        for side, (before, after) in landing_cases(landing).items():
            handover[f"{side}_{1e3 * landing:g}mv"] = model.handover(before, after, parts, dynamics,
                                                                     stop=SETTLE_WINDOW)
            handover[f"{side}_{1e3 * landing:g}mv_back"] = model.handover(after, before, parts, dynamics,
                                                                          stop=SETTLE_WINDOW)

    model.save(bench.folder / "model_parameters.json", {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "levels": LEVELS,
        "sets": [{"name": name, "inputs": list(inputs), "model": predicted[name], "transistors": measured[name]}
                 for name, inputs in sets],
        "blocks": summary, "offset_samples": groups, "offset_groups": sigmas, "dynamics": dynamics, "handover": handover,
        "noise": spectrum})

    for group, value in sigmas.items():
        print(f"offset_{group}_mv = {1e3 * value:.4f}")
    print(f"model_offset_mv = {1e3 * model.offset_sigma(sigmas):.4f}")
    print(f"model_noise_uv = {1e6 * noise:.2f}")
    for key, value in dynamics.items():
        if key == "c_lanes":
            for j, k in ((1, 2), (1, 3), (2, 3)):
                print(f"c_lane_{j}{k} = {value[j - 1][k - 1]:.6g}")
        else:
            print(f"{key} = {value:.6g}")
    for key, value in handover.items():
        print(f"model_handover_{key}_us = {1e6 * value:.3f}")
    print(f"rank_model_check_mv = {1e3 * rank_check:.4f}")
    print(f"model_error_mv = {1e3 * model.worst(predicted.values()):.4f}")
    print(f"transistor_error_mv = {1e3 * model.worst(measured.values()):.4f}")
    agreement = model.agreement(predicted, measured)
    null = model.agreement(model.null_errors(measured), measured)
    against_swapped = model.agreement(swapped, measured)
    print(f"null_agreement_mv = {1e3 * null:.4f}")
    print(f"swapped_agreement_mv = {1e3 * against_swapped:.4f}")
    print(f"agreement_mv = {1e3 * agreement:.4f}", flush=True)

    # the records come after the figures, so that a records run stopped by its time-out has printed them
    if os.environ.get("SIGNOFF_RECORDS", "0") not in ("", "0"):
        model.save(bench.folder / "records.json", records(bench, parts, dynamics, sigmas))
        print(f"records: {bench.folder / 'records.json'}")

    if not model.beats_null(agreement, null, against_swapped):
        print(f"error: the model agrees within {1e3 * agreement:.4f} mV, not within a tenth of the null model's "
              f"{1e3 * null:.4f} mV", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
