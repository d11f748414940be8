import struct
from pathlib import Path

import pytest

import handover_plot

CASES = Path(__file__).parent / "cases"


def table(**columns):
    landings = [1.0, 3.0, 50.0]
    base = {case: [0.5, 0.5, 0.5] for case in handover_plot.CASES}
    return {"landing_mv": landings, **base, **columns}


def test_known_table():
    known = handover_plot.read_handover(CASES / "handover_known.dat")
    assert list(known) == list(handover_plot.COLUMNS)
    assert known["landing_mv"] == [1.0, 3.0, 50.0]
    assert known["top_rise_us"] == [0.4, 3.9, 1.0]
    assert known["bottom_fall_us"] == [0.2, 5.5, 0.8]
    assert known["middle_rise_us"] == [0.3, 3.2, 0.9]
    assert known["middle_fall_us"] == [0.0, 4.5, 0.7]
    assert handover_plot.slowest(known) == (5.5, "bottom_fall_us", 3.0)


def test_slowest_across_cases():
    first = table(top_rise_us=[0.5, 6.0, 0.5], middle_fall_us=[0.5, 4.0, 0.5])
    assert handover_plot.slowest(first) == (6.0, "top_rise_us", 3.0)
    last = table(top_rise_us=[0.5, 4.0, 0.5], middle_fall_us=[0.5, 6.0, 0.5])
    assert handover_plot.slowest(last) == (6.0, "middle_fall_us", 3.0)


def test_slowest_across_landings():
    early = table(bottom_fall_us=[7.0, 2.0, 1.0])
    assert handover_plot.slowest(early) == (7.0, "bottom_fall_us", 1.0)
    late = table(middle_rise_us=[1.0, 2.0, 7.0])
    assert handover_plot.slowest(late) == (7.0, "middle_rise_us", 50.0)


@pytest.mark.parametrize("name", ["handover_empty", "handover_header_only", "handover_swapped_columns",
                                  "handover_missing_column", "handover_garbled", "handover_not_finite",
                                  "handover_short_row", "handover_out_of_order", "handover_unsorted"])
def test_bad_tables_fail(name):
    with pytest.raises(ValueError):
        handover_plot.read_handover(CASES / f"{name}.dat")


def test_garbled_line_is_named():
    with pytest.raises(ValueError, match=r"handover_garbled\.dat:7:"):
        handover_plot.read_handover(CASES / "handover_garbled.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        handover_plot.read_handover(tmp_path / "absent.dat")


def test_main_fails_on_a_bad_run(tmp_path):
    png = tmp_path / "handover.png"
    with pytest.raises(ValueError):
        handover_plot.main([str(png), f"tt={CASES / 'handover_known.dat'}",
                            f"ss_cold={CASES / 'handover_header_only.dat'}"])
    with pytest.raises(SystemExit) as stop:
        handover_plot.main([str(png), str(CASES / "handover_known.dat")])
    assert stop.value.code != 0
    assert not png.exists()


def test_a_corner_named_twice_fails(tmp_path):
    png = tmp_path / "handover.png"
    known = CASES / "handover_known.dat"
    with pytest.raises(ValueError, match="named twice"):
        handover_plot.main([str(png), f"tt={known}", f"tt={known}"])
    assert not png.exists()


def test_main_plots_and_prints_the_slowest(tmp_path, capsys):
    png = tmp_path / "handover.png"
    known = CASES / "handover_known.dat"
    assert handover_plot.main([str(png), f"tt={known}", f"ss_cold={known}", f"ff_hot={known}"]) == 0
    out = capsys.readouterr().out
    assert "tt: slowest hand-over 5.5 us, near the bottom, falling, 3 mV landing" in out
    assert out.count("slowest hand-over") == 3
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)
