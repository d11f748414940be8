import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import baomedi_model as model
import model_bench as bench

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted(path.stem for path in (ROOT / "model").glob("*.sp"))

# a preamplifier and one of its clamps in the shape of cells/baomedi_preamp.spice, XML2 with its drain and
# source the other way round, and a bias cell whose NBF-gated sink is not a preamplifier device
NETLIST = """.subckt baomedi_preamp VDD VSS INP INN OUT VRL GU P NB NBF NCAS PB PCAS PD PD_B T
XMT T PB VDD VDD sg13_hv_pmos w=4u l=4u ng=2
XM1 F1 INP T T sg13_hv_pmos w=20u l=1u ng=2 $ input pair
XM2 F2 INN T T sg13_hv_pmos w=20u l=1u ng=2
XMS1A F1 NBF S1 VSS sg13_hv_nmos w=2u l=10u
XML1 E1 D1 VDD VDD sg13_hv_pmos w=10u l=2u ng=2
XML2 VDD D1 E2 VDD sg13_hv_pmos w=10u l=2u ng=2
XMK1 D1 PCAS E1 VDD sg13_hv_pmos w=10u l=1u
XMP3 D1 PD_B VDD VDD sg13_hv_pmos w=0.5u l=0.5u
XCL VDD VSS OUT VRL NB PD PD_B baomedi_lower_clamp
.ends
.subckt baomedi_lower_clamp VDD VSS OUT VRL NB PD PD_B
XMLA VDD OUT CT VSS sg13_hv_nmos w=8u l=1u ng=8
.ends
.subckt baomedi_bias VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B
XMFA NBF NBF SF VSS sg13_hv_nmos w=2u l=10u $ sink diode
.ends
"""
PREAMP = ["XMT", "XM1", "XM2", "XMS1A", "XML1", "XML2", "XMK1", "XMP3", "XMLA"]


def with_mismatch(text, cells=bench.PREAMP_CELLS, group=None):
    """the devices that keep the kit's mismatch, and those switched off"""
    lines = [line for line in bench.with_mismatch_in(text, cells, group).split("\n") if "sg13_hv_" in line]
    return ([line.split()[0] for line in lines if "mm_ok=0" not in line],
            [line.split()[0] for line in lines if "mm_ok=0" in line])


def test_random_sets():
    sets = bench.random_sets()
    assert len(sets) == 40 and sets == bench.random_sets()
    assert sets != bench.random_sets(seed=bench.RANDOM_SEED + 1)
    assert all(len(inputs) == 3 for inputs in sets)
    assert all(0.7 <= value <= 1.7 and round(value, 4) == value for inputs in sets for value in inputs)
    assert len(set(sets)) == 40


def test_parameters_go_just_before_the_control_section():
    body = "VR vr 0 {vr}\n.control\nop\n.endc"
    assert bench.with_parameters(body, {"vr": 1.85, "uk": -0.0125}) == \
        "VR vr 0 {vr}\n.param vr=1.85 uk=-0.0125\n.control\nop\n.endc"
    assert bench.with_parameters(body, {}) == body
    with pytest.raises(bench.SimulationError):
        bench.with_parameters("VR vr 0 {vr}\nop\n", {"vr": 1.85})


def test_parameters_come_after_the_deck_own():
    # the last .param wins, so the bench's values must follow the deck's defaults
    lines = bench.with_parameters(bench.deck_body("preamp"), {"level": 1.3, "vr": 1.123456789012}).split("\n")
    added = lines.index(".param level=1.3 vr=1.12345679")
    assert lines[added + 1] == ".control"
    assert added > next(k for k, line in enumerate(lines) if line.startswith(".param level=1.2"))


@pytest.mark.parametrize("name", DECKS)
def test_deck_body(name):
    lines = (ROOT / f"model/{name}.sp").read_text().split("\n")
    body = bench.deck_body(name).split("\n")
    assert body == [line for line in lines[1:] if not line.lower().startswith(".include") and line.lower() != ".end"]
    assert lines[0] not in body
    assert ".control" in body and ".endc" in body


def test_deck_names():
    assert DECKS == ["follower", "preamp", "preamp_offset", "rank", "rank_free", "rank_offset"]


def test_deck_body_keeps_a_subckt_end(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "model/deck.sp").write_text("title\n.subckt cell a b\nR1 a b 1k\n.ends\n.control\nop\n.endc\n.end\n")
    saved, bench.ROOT = bench.ROOT, tmp_path
    try:
        body = bench.deck_body("deck")
    finally:
        bench.ROOT = saved
    assert body.split("\n") == [".subckt cell a b", "R1 a b 1k", ".ends", ".control", "op", ".endc", ""]


def test_groups_of_preamplifier_devices():
    assert bench.group_of("pmos", "F1", "INP", "T") == "input_pair"
    assert bench.group_of("pmos", "f2", "inn", "t") == "input_pair"
    assert bench.group_of("pmos", "E1", "D1", "VDD") == "mirror"
    assert bench.group_of("pmos", "VDD", "D1", "E2") == "mirror"
    assert bench.group_of("pmos", "D1", "PD_B", "VDD") == "others"
    assert bench.group_of("pmos", "D1", "PCAS", "E1") == "others"
    assert bench.group_of("pmos", "E1", "D1", "F1") == "others"
    assert bench.group_of("nmos", "F1", "NBF", "S1") == "folding_sinks"
    assert bench.group_of("nmos", "S1", "nbf", "VSS") == "folding_sinks"
    assert bench.group_of("nmos", "F1", "INP", "T") == "others"
    assert bench.group_of("pmos", "F1", "NBF", "S1") == "others"
    assert bench.group_of("nmos", "D1", "NCAS", "F1") == "others"


@pytest.mark.parametrize("group, kept", [("input_pair", ["XM1", "XM2"]), ("mirror", ["XML1", "XML2"]),
                                         ("folding_sinks", ["XMS1A"]), ("others", ["XMT", "XMK1", "XMP3", "XMLA"]),
                                         (None, PREAMP)])
def test_mismatch_only_in_the_group(group, kept):
    free, off = with_mismatch(NETLIST, group=group)
    assert free == kept
    assert sorted(free + off) == sorted(PREAMP + ["XMFA"])


def test_mismatch_in_the_rank_stage_alone():
    text = NETLIST + ".subckt baomedi_rank VDD VSS V1\nXMB1 T1 V1 VR VDD sg13_hv_pmos w=4u l=1u\n.ends\n"
    assert with_mismatch(text, {"baomedi_rank"})[0] == ["XMB1"]


def test_mismatch_switch_goes_before_an_inline_comment():
    text = bench.with_mismatch_in(NETLIST, bench.PREAMP_CELLS, "mirror")
    assert "XMFA NBF NBF SF VSS sg13_hv_nmos w=2u l=10u mm_ok=0 $ sink diode" in text.split("\n")
    assert "XM1 F1 INP T T sg13_hv_pmos w=20u l=1u ng=2 mm_ok=0 $ input pair" in text.split("\n")


def test_group_without_devices_fails():
    with pytest.raises(ValueError):
        bench.with_mismatch_in(NETLIST.replace("INP T", "PCAS T").replace("INN T", "PCAS T"), bench.PREAMP_CELLS,
                               "input_pair")
    with pytest.raises(ValueError):
        bench.with_mismatch_in(NETLIST, {"baomedi_rank"})


def test_groups_of_the_drawn_preamplifier():
    text = (ROOT / "cells/baomedi_preamp.spice").read_text()
    for group in bench.GROUPS:
        assert with_mismatch(text, group=group)[0], group


def test_mismatch_off_on_a_top_level_device_after_a_cell():
    text = NETLIST.replace(".subckt baomedi_bias", "XTOP D G 0 0 sg13_hv_nmos w=1u l=1u\n.subckt baomedi_bias")
    free, off = with_mismatch(text)
    assert "XTOP" in off and free == PREAMP


def test_subckts():
    assert bench.subckts(".SUBCKT Foo a b\nR1 a b 1k\n.ends\n* .subckt commented a\n.subckt bar_x c\n.ends\n") == \
        {"foo", "bar_x"}
    assert bench.subckts(NETLIST) == {"baomedi_preamp", "baomedi_lower_clamp", "baomedi_bias"}
    assert bench.subckts((ROOT / "cells/baomedi.spice").read_text()) == {"baomedi", "baomedi_loads"}


def test_without_includes():
    assert bench.without_includes(".include a.spice\nX1 a b cell\n.INCLUDE b.spice\n") == "X1 a b cell\n"


def test_loads_text():
    text = bench.loads_text()
    lines = text.split("\n")
    assert lines[0].lower().startswith(".subckt baomedi_loads ")
    assert lines[-1].lower() == ".ends"
    assert text.lower().count(".subckt") == 1 and text.lower().count(".ends") == 1
    assert bench.subckts(text) == {"baomedi_loads"}


@pytest.mark.parametrize("line", [
    "Error: no such vector v(out)", "ERROR: (internal)  Unable to find definition of model", "Fatal error in ngspice",
    "error: the deck", "doAnalyses: TRAN:  Timestep too small; initial timepoint", "run simulation(s) aborted",
    "meas dc cross failed!", "Undefined parameter [vr]", "no such command: wrdta",
    "Too few parameters for subcircuit type \"baomedi_core\"", "Could not find: Unable to open cells/x.spice"])
def test_log_errors_are_caught(line):
    assert bench.ERROR_LINE.search(f"Note: Starting dynamic gmin stepping\n{line}\nv(out) = 1.2e+00\n")


def test_transient_start_fails_only_the_whole_selector():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert not bench.ERROR_LINE.search(log)
    assert bench.TRANSIENT_OP.search(log)
    assert not bench.TRANSIENT_OP.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_clean_log():
    clean = ("Circuit: baomedi model, preamp\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 201\nv(out) = 1.2e+00\n"
             "vd_star = -1.234e-04\nu_median = 3.2e-03\nerror_mv = 0.1\n  print error_mv\n")
    assert not bench.ERROR_LINE.search(clean)


@pytest.mark.parametrize("landing", bench.LANDINGS)
def test_landing_cases(landing):
    cases = bench.landing_cases(landing)
    assert set(cases) == {"lower", "upper"}
    for side, sign, start in (("lower", 1, 0.7), ("upper", -1, 1.7)):
        before, after = cases[side]
        # VIN1 leaves its clamp at an end of the range and lands beside the old median as the new one
        assert before[0] == start and after[1:] == before[1:]
        assert model.median(after) == after[0]
        assert model.median(after) - model.median(before) == pytest.approx(sign * landing, abs=1e-12)
        assert all(0.7 <= value <= 1.7 for value in before + after)


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "model/model_bench.py")], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                            timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_bench_needs_the_corner_supply(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(bench.SimulationError, match="SIGNOFF_VDD"):
        bench.Bench(environment)


def test_bench_needs_the_core(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3"}
    with pytest.raises(bench.SimulationError, match="baomedi_core"):
        bench.Bench(environment)


def test_a_sweep_run_down_is_read_rising():
    # the rank deck sweeps VR and VM down; VR - 0.01, -0.02, -0.03 V must stay paired with their sweep points
    table = bench.read_sweep(ROOT / "tests/cases/model_sweep_down.dat", ["v-sweep", "v(vr2)"])
    assert list(table["v-sweep"]) == pytest.approx([1.1, 1.2, 1.3])
    assert list(table["v(vr2)"]) == pytest.approx([1.07, 1.18, 1.29])
    assert model.slope(table["v-sweep"], table["v(vr2)"], 1.2, 0.11) == pytest.approx(1.1)


def test_a_sweep_point_taken_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        bench.read_sweep(ROOT / "tests/cases/model_sweep_twice.dat", ["v-sweep", "v(vr2)"])


def test_a_sweep_with_swapped_columns_fails():
    with pytest.raises(ValueError, match="expected"):
        bench.read_sweep(ROOT / "tests/cases/model_sweep_down.dat", ["v(vr2)", "v-sweep"])


def test_inner_probes_of_a_flat_core():
    body = "ICD xc.xp1.xcl.cd 0 dc 0\nlet cd = v(xc.xp1.xcl.cd)\nVK xc.v1 0\nIZ 0 xc.z1\nprint v(tp1)"
    assert bench.inner_names(body, False) == body
    assert bench.inner_names(body, True) == body.replace("xc.xp1.xcl.cd", "xc.xp1_xcl_cd")


def test_preamp_deck_probes_name_the_core_as_the_netlist_does():
    body = "\n".join(line for line in bench.deck_body("preamp").split("\n") if not line.startswith("*"))
    flat = bench.inner_names(body, True)
    assert "xc.xp1.xcl.cd" in body and "xc.xp1_xcl_cd" not in body
    assert "xc.xp1_xcl_cd" in flat and "xc.xp1.xcl.cd" not in flat
    assert flat.count("xc.v1") == body.count("xc.v1") and flat.count("xc.z1") == body.count("xc.z1")


def write_table(path, names, columns):
    """a wrdata table, a complex column as two of one name"""
    header, data = [], []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            header += [name, name]
            data += [column.real, column.imag]
        else:
            header.append(name)
            data.append(column)
    rows = [" " + "  ".join(f"{name:<16}" for name in header)]
    rows += [" " + "  ".join(f"{value: .10e}" for value in row) for row in np.transpose(data)]
    path.write_text("\n".join(rows) + "\n")


def test_output_dynamics_of_known_nodes(tmp_path):
    # each node's admittance as the decks write it: VK, VINP, VINN and VG1 to VG3 take the current that flows
    # into them, ICD draws its current from CD, IZ, ITP and IO drive theirs in
    known = {"c_wire": 0.1e-12, "c_zero": 0.15e-12, "r_zero": 1.5e5, "c_gate": 40e-15, "c_gate_tail": 5e-15,
             "c_gate_output": 2.5e-15, "c_tail": 130e-15, "c_tail_input": 40e-15, "c_tail_feedback": 30e-15,
             "c_vfb": 0.2e-12, "c_lane_input": 6e-15, "c_follower": 0.6e-12, "tau_mirror": 25e-9}
    f = 10 ** (np.arange(0, 161) / 20)
    jw = 2j * np.pi * f
    preamp, rank, follower = tmp_path / "preamp", tmp_path / "rank", tmp_path / "follower"
    for folder in (preamp, rank, follower):
        folder.mkdir()
    zero = known["c_zero"] / (1 + jw * known["r_zero"] * known["c_zero"])
    write_table(preamp / "preamp_admittance.dat", ["frequency", "i(vk)"], [f, -(2e-8 + jw * (known["c_wire"] + zero))])
    current = np.arange(0, 100.1e-9, 10e-9)
    write_table(preamp / "preamp_zero.dat", ["i-sweep", "v(xc.z1)"], [current, known["r_zero"] * current])
    ratio = jw * known["r_zero"] * known["c_zero"] / (1 + jw * known["r_zero"] * known["c_zero"])
    y_gate = 5e-9 + jw * known["c_gate"]
    # the clamp pair's real transconductance from the output to CD beside the coupling
    write_table(preamp / "preamp_output_ac.dat", ["frequency", "v(xc.z1)", "cd"],
                [f, ratio, (3e-9 + jw * known["c_gate_output"]) / y_gate])
    write_table(preamp / "preamp_mirror_ac.dat", ["frequency", "cd"], [f, -1 / y_gate])
    tail = 1 / (6e-6 + jw * known["c_tail"])
    write_table(preamp / "preamp_tail_ac.dat", ["frequency", "v(tp1)", "i(vinp)", "i(vinn)", "cd"],
                [f, tail, jw * known["c_tail_input"] * tail, jw * known["c_tail_feedback"] * tail,
                 jw * known["c_gate_tail"] * tail / y_gate])
    # the bench's tails: the first follows INN half-way, the second not at all, the third wholly
    tails = [np.full(len(f), 0.5 + 0j), np.zeros(len(f), complex), np.ones(len(f), complex)]
    vfb = jw * (known["c_vfb"] - 3 * known["c_tail_feedback"]) + sum(
        jw * known["c_tail_feedback"] * (1 - t) for t in tails)
    write_table(preamp / "preamp_feedback.dat", ["frequency", "i(vinn)", "v(tp1)", "v(tp2)", "v(tp3)"],
                [f, -vfb] + tails)
    # INP moves its tail half-way, and the mirror's gate D1 down through one pole
    write_table(preamp / "preamp_input.dat", ["frequency", "i(vinn)", "v(tp1)", "d1"],
                [f, jw * (known["c_lane_input"] + known["c_tail_feedback"] * 0.5), tails[0],
                 -0.3 / (1 + jw * known["tau_mirror"])])
    lanes = {(1, 2): 20e-15, (1, 3): 1e-15, (2, 3): 5e-15}
    write_table(rank / "rank_lanes_1.dat", ["frequency", "i(vg2)", "i(vg3)"], [f, jw * lanes[1, 2], jw * lanes[1, 3]])
    write_table(rank / "rank_lanes_2.dat", ["frequency", "i(vg1)", "i(vg3)"], [f, jw * lanes[1, 2], jw * lanes[2, 3]])
    write_table(follower / "follower_output.dat", ["frequency", "v(vout)"],
                [f, 1 / (3e-5 + jw * known["c_follower"])])
    # the INP half takes its 390 nA sink 130 nA above the tail's 260 nA
    driven = np.arange(0, 300.1e-9, 1e-9)
    write_table(preamp / "preamp_sink.dat", ["i-sweep", "i(vk)"],
                [driven, -2.6e-7 - np.minimum(driven, 1.3e-7) + np.maximum(driven - 1.4e-7, 0)])
    found = bench.output_dynamics(preamp, rank, follower, 2.6e-7)
    assert found["i_sink"] == pytest.approx(3.9e-7, rel=1e-6)
    for key, value in known.items():
        assert found[key] == pytest.approx(value, rel=2e-3), key
    assert found["c_out"] == pytest.approx(known["c_wire"] + known["c_zero"], rel=2e-3)
    assert found["i_tail"] == 2.6e-7
    for (j, k), value in lanes.items():
        assert found["c_lanes"][j - 1][k - 1] == found["c_lanes"][k - 1][j - 1] == pytest.approx(value, rel=2e-3)
        assert found["c_lanes"][j - 1][j - 1] == 0.0

    # the two drives of the lanes must agree on their coupling
    write_table(rank / "rank_lanes_2.dat", ["frequency", "i(vg1)", "i(vg3)"],
                [f, 2 * jw * lanes[1, 2], jw * lanes[2, 3]])
    with pytest.raises(ValueError, match="differ"):
        bench.output_dynamics(preamp, rank, follower, 2.6e-7)
    write_table(rank / "rank_lanes_2.dat", ["frequency", "i(vg1)", "i(vg3)"], [f, jw * lanes[1, 2], jw * lanes[2, 3]])

    # a table missing, and one with its columns swapped
    (follower / "follower_output.dat").unlink()
    with pytest.raises(OSError):
        bench.output_dynamics(preamp, rank, follower, 2.6e-7)
    write_table(follower / "follower_output.dat", ["v(vout)", "frequency"], [f, f])
    with pytest.raises(ValueError):
        bench.output_dynamics(preamp, rank, follower, 2.6e-7)
