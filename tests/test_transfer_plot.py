import itertools
import re
import struct
from pathlib import Path

import pytest

import transfer_plot

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

KNOWN_VIN3 = [0.7, 0.9, 1.2, 1.5, 1.7]
KNOWN_VOUT = [0.903, 0.8995, 1.199, 1.502, 1.496]
KNOWN_ERROR_MV = [3.0, -0.5, -1.0, 2.0, -4.0]


def test_median_of_every_order():
    for order in itertools.permutations((0.7, 1.2, 1.7)):
        assert transfer_plot.median3(*order) == 1.2


def test_ideal_median_clips_to_the_fixed_inputs():
    assert transfer_plot.ideal_median(KNOWN_VIN3) == pytest.approx([0.9, 0.9, 1.2, 1.5, 1.5])


def test_known_error():
    errors = transfer_plot.error_mv(KNOWN_VIN3, KNOWN_VOUT)
    assert errors == pytest.approx(KNOWN_ERROR_MV, abs=1e-9)
    assert transfer_plot.max_error_mv(KNOWN_VIN3, KNOWN_VOUT) == pytest.approx(4.0, abs=1e-9)


def test_error_with_other_fixed_inputs():
    errors = transfer_plot.error_mv([1.0], [1.21], vin1=1.2, vin2=1.4)
    assert errors == pytest.approx([10.0], abs=1e-9)


def test_error_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        transfer_plot.error_mv([0.7, 0.8], [0.9])


@pytest.mark.parametrize("name", ["transfer_known.dat", "transfer_paired.dat"])
def test_read_known_curve(name):
    vin3, vout = transfer_plot.read_transfer(CASES / name)
    assert vin3 == pytest.approx(KNOWN_VIN3, abs=1e-12)
    assert vout == pytest.approx(KNOWN_VOUT, abs=1e-12)
    assert transfer_plot.error_mv(vin3, vout) == pytest.approx(KNOWN_ERROR_MV, abs=1e-9)


def test_missing_file_raises():
    path = CASES / "transfer_missing.dat"
    assert not path.exists()
    with pytest.raises(FileNotFoundError):
        transfer_plot.read_transfer(path)


@pytest.mark.parametrize("name", [
    "transfer_empty.dat",
    "transfer_header_only.dat",
    "transfer_garbled_number.dat",
    "transfer_garbled_row.dat",
    "transfer_wrong_vectors.dat",
])
def test_bad_file_raises(name):
    with pytest.raises(ValueError):
        transfer_plot.read_transfer(CASES / name)


def test_garbled_line_is_named():
    with pytest.raises(ValueError, match=r"transfer_garbled_number\.dat:3:"):
        transfer_plot.read_transfer(CASES / "transfer_garbled_number.dat")


def test_bench_holds_the_script_levels():
    deck = (ROOT / "benches" / "transfer.sp").read_text()
    levels = dict(re.findall(r"^(V[12])\s+\S+\s+0\s+(\S+)\s*$", deck, re.MULTILINE | re.IGNORECASE))
    assert float(levels["V1"]) == transfer_plot.VIN1
    assert float(levels["V2"]) == transfer_plot.VIN2


def test_plot_size(tmp_path):
    png = tmp_path / "transfer.png"
    transfer_plot.plot(KNOWN_VIN3, KNOWN_VOUT, png)
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)
