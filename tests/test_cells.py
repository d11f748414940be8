import re
import tomllib
from pathlib import Path

import pytest

import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL_FILES = sorted((ROOT / "cells").glob("*.spice"))

# nets of the top level that no drawn cell holds keep estimated wire loads, in the top level's loads subckt
WIRING_NETS = {("baomedi", "baomedi_loads"): {"VR", "VOUT", "NB", "NBF", "NCAS", "PB", "PCAS"}}


def drawn_cells():
    """cells with a layout in the selector's configuration, and the cells they include"""
    config = tomllib.loads((ROOT / "signoff" / "baomedi.toml").read_text())
    found = []
    library = config["library"]
    pending = list(library["cells"]) if library.get("layout") else []
    pending += [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    while pending:
        name = pending.pop()
        found.append(name)
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        pending += re.findall(r"^\.include\s+(\w+)\.spice", text, re.MULTILINE)
    return sorted(found)


def cell_id(path):
    return path.stem


def test_cells_exist():
    assert CELL_FILES


@pytest.mark.parametrize("path", CELL_FILES, ids=cell_id)
def test_subckt_named_for_file(path):
    assert path.stem in netlist.read_netlist(path).subckts


@pytest.mark.parametrize("path", CELL_FILES, ids=cell_id)
def test_no_multiplier(path):
    assert netlist.multiplier_violations(netlist.read_netlist(path)) == []


@pytest.mark.parametrize("path", CELL_FILES, ids=cell_id)
def test_no_ideal_source_in_subckt(path):
    assert netlist.source_violations(netlist.read_netlist(path)) == []


@pytest.mark.parametrize("path", CELL_FILES, ids=cell_id)
def test_control_gate_length(path):
    assert netlist.gate_length_violations(netlist.read_netlist(path)) == []


@pytest.mark.parametrize("cell, loads", sorted(WIRING_NETS))
def test_wiring_capacitors(cell, loads):
    subckt = netlist.read_netlist(ROOT / "cells" / f"{cell}.spice").subckts[loads]
    assert WIRING_NETS[(cell, loads)] <= netlist.wiring_capacitor_nets(subckt)


def test_top_level_and_loop_bench_carry_the_loads():
    """the loop bench opens the top level, so each of its copies must instantiate the same loads"""
    top = netlist.read_netlist(ROOT / "cells" / "baomedi.spice").subckts["baomedi"]
    assert sum(instance.model == "baomedi_loads" for instance in top.instances) == 1
    deck = (ROOT / "benches" / "loop.sp").read_text().lower().splitlines()
    cores = [line for line in deck if line.startswith("x") and line.split()[-1] == "baomedi_core"]
    loads = [line for line in deck if line.startswith("x") and line.split()[-1] == "baomedi_loads"]
    assert len(cores) == 2 and len(loads) == 2


def test_drawn_cells_found():
    assert drawn_cells() == ["baomedi_bias", "baomedi_core", "baomedi_enable", "baomedi_follower", "baomedi_preamp",
                             "baomedi_rank"]


@pytest.mark.parametrize("cell", drawn_cells())
def test_drawn_cells_have_no_wiring_capacitors(cell):
    subckt = netlist.read_netlist(ROOT / "cells" / f"{cell}.spice").subckts[cell]
    assert netlist.wiring_capacitor_nets(subckt) == set()


def test_values():
    assert netlist.value("0.6u") == pytest.approx(0.6e-6)
    assert netlist.value("600n") == pytest.approx(0.6e-6)
    assert netlist.value("6e-7") == pytest.approx(0.6e-6)
    assert netlist.value("100meg") == pytest.approx(1e8)
    assert netlist.value("2M") == pytest.approx(2e-3)
    assert netlist.value("0.5um") == pytest.approx(0.5e-6)
    with pytest.raises(ValueError):
        netlist.value("l")


def test_rules_catch_bad_case():
    bad = netlist.read_netlist(CASES / "rules_bad.spice")
    assert sorted(netlist.gate_length_violations(bad)) == ["XCOMMENT", "XLOWER", "XNOLENGTH", "XSHORTN", "XSHORTP"]
    assert sorted(netlist.multiplier_violations(bad)) == ["CMULTI", "XMULTI"]
    assert sorted(netlist.source_violations(bad)) == ["BIDEAL", "GIDEAL", "VIDEAL"]
    assert netlist.wiring_capacitor_nets(bad.subckts["rules_bad"]) == {"A", "VSS"}


@pytest.mark.parametrize("path", CELL_FILES, ids=cell_id)
def test_every_device_line_is_read(path):
    written = sum(" sg13_hv_" in line for line in path.read_text().splitlines() if not line.startswith("*"))
    read = [instance for _, instance in netlist.instances(netlist.read_netlist(path))
            if instance.model.startswith("sg13_hv_")]
    assert len(read) == written
    assert all(len(instance.nodes) == 4 for instance in read)


def test_rules_catch_misnamed_file():
    path = CASES / "rules_misnamed.spice"
    assert path.stem not in netlist.read_netlist(path).subckts
