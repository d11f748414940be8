import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_png.py"
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

SQUARE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("square")
cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 20000, 10000))
layout.write(sys.argv[1])
"""


def run(*args):
    return subprocess.run([KLAYOUT_PYTHON, *args], capture_output=True, text=True, timeout=120)


def test_picture_of_a_small_layout(tmp_path):
    gds, png = tmp_path / "square.gds", tmp_path / "square.png"
    assert run("-c", SQUARE, str(gds)).returncode == 0
    assert run(str(SCRIPT), str(gds), str(png)).returncode == 0
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (600, 300)


def test_picture_turned_across(tmp_path):
    gds, png = tmp_path / "square.gds", tmp_path / "square.png"
    assert run("-c", SQUARE, str(gds)).returncode == 0
    assert run(str(SCRIPT), str(gds), str(png), "--across", "--width", "300").returncode == 0
    header = png.read_bytes()[:24]
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (300, 600)
    assert gds.is_file() and sorted(path.name for path in tmp_path.iterdir()) == ["square.gds", "square.png"]


def test_missing_layout_fails(tmp_path):
    result = run(str(SCRIPT), str(tmp_path / "absent.gds"), str(tmp_path / "absent.png"))
    assert result.returncode != 0
    assert not (tmp_path / "absent.png").exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    result = run(str(SCRIPT), str(gds), str(tmp_path / "garbled.png"))
    assert result.returncode != 0
