import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import wells  # noqa: E402

DRAWN = CASES / "wells_drawn.txt"
MATCHING = CASES / "wells_matching.spice"


def netlist(tmp_path, text):
    path = tmp_path / "loads.spice"
    path.write_text(text)
    return path


def test_known_tables_are_read_in_um():
    assert wells.drawn(DRAWN) == {"P": (200.0, 100.0), "TP1": (50.0, 30.0)}
    modelled = wells.modelled(MATCHING)
    assert sorted(modelled) == ["P", "TP1"]
    assert modelled["P"] == pytest.approx((200.0, 100.0)) and modelled["TP1"] == pytest.approx((50.0, 30.0))
    assert wells.differences(wells.drawn(DRAWN), wells.modelled(MATCHING)) == []


@pytest.mark.parametrize("line, found", [
    ("XJP P VSS ddnwpsub ab=400p pb=100u", ["P: area drawn 200, modelled 400"]),
    ("XJP P VSS ddnwpsub ab=200p pb=50u", ["P: perimeter drawn 100, modelled 50"]),
    ("XJP P VSS ddnwpsub ab=100p pb=200u", ["P: area drawn 200, modelled 100", "P: perimeter drawn 100, modelled 200"]),
    ("XJP P VSS ddnwpsub ab=202.5p pb=100u", ["P: area drawn 200, modelled 202.5"]),
    ("XJP P VSS ddnwpsub ab=201.5p pb=100.5u", []),
])
def test_a_wrong_junction_is_found(tmp_path, line, found):
    text = MATCHING.read_text().replace("XJP P VSS ddnwpsub ab=200p pb=100u", line)
    assert wells.differences(wells.drawn(DRAWN), wells.modelled(netlist(tmp_path, text))) == found


def test_a_well_on_one_side_only_is_found(tmp_path):
    text = "\n".join(line for line in MATCHING.read_text().splitlines() if not line.startswith("XJT1"))
    assert wells.differences(wells.drawn(DRAWN), wells.modelled(netlist(tmp_path, text))) == \
        ["TP1: drawn but not modelled"]
    assert wells.differences({"P": (200.0, 100.0)}, wells.modelled(MATCHING)) == ["TP1: modelled but not drawn"]


@pytest.mark.parametrize("text", [
    "",
    "* no junction\n.subckt loads VSS P\n.ends\n",
    "XJP P VSS ddnwpsub ab=200 pb=100u\n",
    "XJP P VSS ddnwpsub w=10u l=20u\n",
    "XJP P VSS ddnwpsub ab=200p pb=100u\nXJQ P VSS ddnwpsub ab=200p pb=100u\n",
])
def test_a_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(ValueError):
        wells.modelled(netlist(tmp_path, text))


@pytest.mark.parametrize("text", ["", "# header only\n", "P 200\n", "P x 100\n", "P 0 100\n", "P 1 1\nP 2 2\n"])
def test_a_garbled_table_fails(tmp_path, text):
    path = tmp_path / "wells.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        wells.drawn(path)


def test_command_fails_on_a_missing_file_and_passes_on_a_match(tmp_path):
    run = [sys.executable, str(ROOT / "scripts/wells.py")]
    missing = subprocess.run(run + [str(tmp_path / "none.txt"), str(MATCHING)], capture_output=True, text=True)
    assert missing.returncode == 1 and "error" in missing.stderr
    assert subprocess.run(run + [str(DRAWN), str(MATCHING)], capture_output=True).returncode == 0
    wrong = netlist(tmp_path, MATCHING.read_text().replace("ab=50p", "ab=25p"))
    assert subprocess.run(run + [str(DRAWN), str(wrong)], capture_output=True).returncode == 1
