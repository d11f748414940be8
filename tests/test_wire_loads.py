import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import wire_loads  # noqa: E402

CASES = ROOT / "tests/cases/wire_loads"


def loads(whole=CASES / "whole.spice", top=CASES / "top.spice", blocks=CASES / "blocks"):
    return wire_loads.wire_loads(whole, top, blocks)


def test_wiring_is_the_whole_less_the_blocks():
    found = loads()
    assert found["MID"] == pytest.approx((10.0, 6.0, 4.0))
    assert found["OUT"] == pytest.approx((2.0, 0.5, 1.5))
    assert found["IN"] == pytest.approx((1.0, 1.0, 0.0))
    assert "VSS" not in found and "VDD" not in found


def test_block_ports_follow_the_instance_order(tmp_path):
    swapped = (CASES / "top.spice").read_text().replace("XB VDD VSS MID OUT", "XB VDD VSS OUT MID")
    (tmp_path / "top.spice").write_text(swapped)
    found = loads(top=tmp_path / "top.spice")
    assert found["MID"] == pytest.approx((10.0, 3.5, 6.5))
    assert found["OUT"] == pytest.approx((2.0, 3.0, -1.0))


def test_units_are_read():
    assert wire_loads.farads("2f") == pytest.approx(2e-15)
    assert wire_loads.farads("1.5e-15") == pytest.approx(1.5e-15)
    assert wire_loads.farads("0.3p") == pytest.approx(3e-13)
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.farads("lots")


def test_garbled_capacitor_fails(tmp_path):
    text = (CASES / "whole.spice").read_text().replace("C3 MID VSS 4f", "C3 MID VSS")
    (tmp_path / "whole.spice").write_text(text)
    with pytest.raises(wire_loads.NetlistError):
        loads(whole=tmp_path / "whole.spice")


def test_missing_block_or_file_fails(tmp_path):
    with pytest.raises(wire_loads.NetlistError):
        loads(whole=tmp_path / "none.spice")
    with pytest.raises(wire_loads.NetlistError):
        loads(blocks=tmp_path)


def test_port_count_mismatch_fails(tmp_path):
    text = (CASES / "top.spice").read_text().replace("XB VDD VSS MID OUT", "XB VDD VSS MID")
    (tmp_path / "top.spice").write_text(text)
    with pytest.raises(wire_loads.NetlistError):
        loads(top=tmp_path / "top.spice")


def test_command_prints_and_refuses():
    run = [sys.executable, str(ROOT / "scripts/wire_loads.py"), str(CASES / "whole.spice"),
           str(CASES / "top.spice"), str(CASES / "blocks")]
    done = subprocess.run(run + ["MID"], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1].split() == ["MID", "10.00", "6.00", "4.00"]
    assert subprocess.run(run + ["NONE"], capture_output=True, text=True).returncode == 1
    assert subprocess.run(run[:3], capture_output=True, text=True).returncode == 2
