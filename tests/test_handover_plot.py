from pathlib import Path

import pytest

import handover_plot

CASES = Path(__file__).parent / "cases"


def test_known_table():
    table = handover_plot.read_handover(CASES / "handover_known.dat")
    assert table["landing_mv"] == [3.0, 20.0, 50.0]
    assert table["above_us"] == [6.0, 1.5, 1.0]
    assert table["below_us"] == [4.5, 2.5, 0.5]


def test_slowest_from_either_side():
    assert handover_plot.slowest({"landing_mv": [3, 20], "above_us": [6.0, 1.0], "below_us": [4.5, 2.0]}) == 6.0
    assert handover_plot.slowest({"landing_mv": [3, 20], "above_us": [1.0, 2.0], "below_us": [4.5, 7.0]}) == 7.0


@pytest.mark.parametrize("name", ["handover_swapped_columns", "handover_garbled", "handover_header_only",
                                  "handover_out_of_order", "handover_empty"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        handover_plot.read_handover(CASES / f"{name}.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        handover_plot.read_handover(tmp_path / "absent.dat")


def test_plot_writes_png(tmp_path):
    table = handover_plot.read_handover(CASES / "handover_known.dat")
    png = tmp_path / "handover.png"
    handover_plot.plot({"tt": table}, png)
    assert png.stat().st_size > 1000
