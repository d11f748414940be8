import os
from pathlib import Path

import pytest

import crossing


@pytest.fixture(autouse=True)
def kit_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_header_fast_slow_crossing():
    text = crossing.header(*crossing.CROSSINGS["fs_hot_high"])
    assert "cornerMOShv.lib mos_fs" in text
    assert "cornerDIO.lib dio_tt" in text
    assert "cornerRES.lib res_bcs" in text
    assert ".temp 85" in text
    assert ".param vdd=3.6" in text


def test_header_slow_keeps_slow_diodes():
    text = crossing.header(*crossing.CROSSINGS["ss_hot_low"])
    assert "dio_ss" in text
    assert ".param vdd=3.0" in text
    assert "res_wcs" in text


def test_every_crossing_inside_the_ranges():
    for process, vdd, temp, passives in crossing.CROSSINGS.values():
        assert process in ("tt", "ss", "ff", "sf", "fs")
        assert 3.0 <= vdd <= 3.6
        assert -20 <= temp <= 85
        assert passives in ("typ", "wcs", "bcs")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossing.run(tmp_path / "absent.sp", "tt", tmp_path / "out")


def test_unknown_crossing_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(KeyError):
        crossing.run(deck, "nokit_corner", tmp_path / "out")


def test_garbled_deck_reports_errors(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("garbled\nR1 a 0\nXQ a b nosuchcell\n.control\nop\n.endc\n.end\n")
    code, errors, figures = crossing.run(deck, "tt", tmp_path / "out")
    assert code or errors
    assert not figures


def test_figures_read_from_echo(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("divider\nV1 a 0 {vdd}\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet half = v(b)/v(a)\n"
                    "echo \"ratio = $&half\"\n.endc\n.end\n")
    code, errors, figures = crossing.run(deck, "ss_hot_low", tmp_path / "out")
    assert code == 0 and not errors
    assert figures == ["ratio = 0.75"]


EXTRACTED = "* baomedi_core, extracted\n.subckt baomedi_core VDD VSS\nC0 VDD VSS 1f\n.ends\n"


def test_extracted_core_replaces_the_schematic(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED)
    copy = crossing.cells_with(netlist, tmp_path / "run")
    assert (copy / "baomedi_core.spice").read_text() == EXTRACTED + "\n.include baomedi_preamp.spice\n"
    assert (copy / "baomedi_preamp.spice").read_text() == (crossing.ROOT / "cells/baomedi_preamp.spice").read_text()


def test_extracted_deck_includes_the_copy(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/baomedi.spice\n.end\n")
    crossing.run(deck, "tt", tmp_path / "out", netlist)
    run = (tmp_path / "out" / "run.sp").read_text()
    assert f".include {tmp_path / 'out' / 'cells'}/baomedi.spice" in run


def test_relative_out_folder_includes_an_absolute_copy(tmp_path, monkeypatch):
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/baomedi.spice\n.end\n")
    monkeypatch.chdir(tmp_path)
    crossing.run(deck, "tt", Path("out"), netlist)
    run = (tmp_path / "out" / "run.sp").read_text()
    assert f".include {tmp_path / 'out' / 'cells'}/baomedi.spice" in run
    assert (tmp_path / "out" / "cells" / "baomedi.spice").is_file()


NETS = {"xp2_d1", "xp1_e1", "sg13_hv_nmos"}


def test_inner_probe_takes_the_flat_name():
    assert crossing.flat_probes("let h = db(v(xc1.xp2.d1)/v(f1))", NETS) == "let h = db(v(xc1.xp2_d1)/v(f1))"
    assert crossing.flat_probes("let e = v(x2.xc.xp1.e1)", NETS) == "let e = v(x2.xc.xp1_e1)"


def test_probes_outside_the_inner_cells_stay():
    for line in ("let a = v(x2.xc.v1) - v(r2)", "let b = v(xc1.xp3.d1)", "let i = @n.xl.xc.xp2.xmlm1.nsg13_hv_pmos[ids]",
                 ".include /tmp/cells/baomedi.spice", "XC1 out 0 cap_cmim w=18.26u l=18.26u"):
        assert crossing.flat_probes(line, NETS) == line


def test_extracted_deck_renames_inner_probes(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(EXTRACTED.replace("C0 VDD VSS 1f", "C0 xp2_d1 VSS 1f"))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells/baomedi.spice\n.control\nprint v(xc1.xp2.d1)\n.endc\n.end\n")
    crossing.run(deck, "tt", tmp_path / "out", netlist)
    assert "print v(xc1.xp2_d1)" in (tmp_path / "out" / "run.sp").read_text()
    crossing.run(deck, "tt", tmp_path / "schematic")
    assert "print v(xc1.xp2.d1)" in (tmp_path / "schematic" / "run.sp").read_text()


@pytest.mark.parametrize("text", ["", "garbled\n", "* other\n.subckt baomedi_rank A\n.ends\n"])
def test_garbled_extraction_fails(tmp_path, text):
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(ValueError):
        crossing.cells_with(netlist, tmp_path / "run")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        crossing.cells_with(tmp_path / "absent.spice", tmp_path / "run")


def test_every_extracted_block_replaces_its_schematic(tmp_path):
    core, bias = tmp_path / "core.spice", tmp_path / "bias.spice"
    core.write_text(EXTRACTED)
    bias.write_text("* baomedi_bias, extracted\n.subckt baomedi_bias VDD VSS\nC0 VDD VSS 2f\n.ends\n")
    copy = crossing.cells_with([core, bias], tmp_path / "run")
    assert (copy / "baomedi_bias.spice").read_text() == bias.read_text()
    assert (copy / "baomedi_core.spice").read_text().startswith(EXTRACTED)
    assert (copy / "baomedi_follower.spice").read_text() == (crossing.ROOT / "cells/baomedi_follower.spice").read_text()
