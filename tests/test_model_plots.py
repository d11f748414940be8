import math
import struct
from pathlib import Path

import pytest

import model_plots

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "model_records_known.json"
LAST = CASES / "model_records_worst_last.json"


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_known_records():
    records = model_plots.read_records(KNOWN)
    error_map = records["error_map"]
    assert error_map["grid"] == [0.7, 0.71, 0.72]
    assert error_map["step"] == pytest.approx(0.01, rel=1e-9)
    assert error_map["sets"] == 10
    assert error_map["worst"] == [[4e-4, None, None], [2e-4, 1e-4, None], [3e-4, None, None]]
    assert error_map["worst_set"] == [0.7, 0.7, 0.72]
    assert error_map["worst_error"] == -4e-4
    assert (error_map["median"], error_map["spacing"]) == (0.7, 0.0)

    spacing = records["spacing"]
    assert spacing["cases"] == [(0.71, -1.0, 0.72), (0.71, 1.0, 0.7)]
    assert spacing["spacing_mv"] == [1.0, 10.0, 100.0]
    assert spacing["model_mv"] == [[0.3, 0.1, 0.05], [-0.2, 0.05, 0.06]]
    assert spacing["transistor_spacing_mv"] == [1.0, 10.0]
    assert spacing["transistor_mv"] == [[0.35, 0.12], [-0.1, 0.04]]

    assert records["handover"] == {"landing_mv": [1.0, 5.0, 50.0], "top_rise_us": [0.0, 2.0, 0.5],
                                   "bottom_fall_us": [0.1, 2.5, 0.4], "middle_rise_us": [0.0, 1.5, 0.3],
                                   "middle_fall_us": [0.2, 1.0, 0.6]}

    offset = records["offset"]
    assert offset["model_sigma_mv"] == 2.0
    assert offset["model_draws_mv"] == [-2.0, 2.0, -1.0, 1.0, 0.0, 3.0, -3.0, 0.5]
    assert offset["transistor_samples_mv"] == [1.0, -1.0, 2.0, -2.0]
    assert offset["transistor_sigma_mv"] == pytest.approx(math.sqrt(10 / 3), rel=1e-9)
    assert offset["draws_sigma_mv"] == pytest.approx(math.sqrt((28.25 - 8 * 0.0625**2) / 7), rel=1e-9)


def test_worst_at_the_last_median():
    error_map = model_plots.read_records(LAST)["error_map"]
    assert error_map["worst_error"] == 5e-4
    assert (error_map["median"], error_map["spacing"]) == (0.72, 0.0)


def test_map_peak_in_both_orders():
    assert model_plots.map_peak([[3.0, None], [1.0, 2.0]]) == (3.0, 0, 0)
    assert model_plots.map_peak([[1.0, None], [2.0, 3.0]]) == (3.0, 1, 1)
    assert model_plots.map_peak([[None, 2.0], [2.0, None]]) == (2.0, 0, 1)
    assert model_plots.map_peak([[None, None], [None, None]]) is None


def spacing(model_mv, transistor_mv):
    return {"cases": [(1.2, -1.0, 1.7), (1.2, 1.0, 0.7)], "spacing_mv": [1.0, 100.0], "model_mv": model_mv,
            "transistor_spacing_mv": [1.0, 10.0, 100.0], "transistor_mv": transistor_mv}


def test_disagreement_interpolates_in_log_spacing():
    # the model's 0 to 2 mV from 1 to 100 mV is 1 mV at 10 mV in log spacing (0.18 mV in linear spacing)
    assert model_plots.disagreement(spacing([[0.0, 2.0], [0.0, 0.0]], [[0.0, 0.4, 2.0], [0.0, 0.0, 0.0]])) \
        == pytest.approx((0.6, 0, 10.0, 1.0, 0.4))


def test_disagreement_in_both_orders():
    first = model_plots.disagreement(spacing([[1.0, 1.0], [1.0, 1.0]], [[0.7, 1.0, 1.0], [1.0, 1.0, 1.2]]))
    assert first == pytest.approx((0.3, 0, 1.0, 1.0, 0.7))
    last = model_plots.disagreement(spacing([[1.0, 1.0], [1.0, 1.0]], [[0.8, 1.0, 1.0], [1.0, 1.0, 1.3]]))
    assert last == pytest.approx((-0.3, 1, 100.0, 1.0, 1.3))


def test_known_disagreement_and_slowest():
    records = model_plots.read_records(KNOWN)
    assert model_plots.disagreement(records["spacing"]) == pytest.approx((-0.1, 1, 1.0, -0.2, -0.1))
    assert model_plots.handover_plot.slowest(records["handover"]) == (2.5, "bottom_fall_us", 5.0)


@pytest.mark.parametrize("name", ["missing_key", "missing_section", "unequal_spacing", "unequal_map",
                                  "unequal_handover", "not_finite", "infinite", "string_number", "garbled",
                                  "empty", "misplaced_worst", "wrong_worst_error", "transposed", "bad_side",
                                  "handover_case"])
def test_bad_records_fail_naming_the_file(name):
    with pytest.raises(ValueError, match=rf"model_records_{name}\.json: "):
        model_plots.read_records(CASES / f"model_records_{name}.json")


def test_bad_records_name_what_is_wrong():
    with pytest.raises(ValueError, match=r"offset: no transistor_samples_mv"):
        model_plots.read_records(CASES / "model_records_missing_key.json")
    with pytest.raises(ValueError, match=r"spacing\.model_mv\[1\]: 2 entries, expected 3"):
        model_plots.read_records(CASES / "model_records_unequal_spacing.json")
    with pytest.raises(ValueError, match=r"offset\.model_draws_mv: not a finite number: nan"):
        model_plots.read_records(CASES / "model_records_not_finite.json")
    with pytest.raises(ValueError, match=r"worst_error -0\.3000 mV is not the map's worst, 0\.4000 mV"):
        model_plots.read_records(CASES / "model_records_wrong_worst_error.json")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_plots.read_records(tmp_path / "absent.json")


def test_main_plots_and_prints(tmp_path, capsys):
    out = tmp_path / "plots"
    assert model_plots.main([str(out), f"tt={KNOWN}", f"ss_cold={LAST}", f"ff_hot={KNOWN}",
                             "--handover", f"tt={CASES / 'handover_known.dat'}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 5
    assert lines[0].startswith("model_error_map.png: tt worst -0.4000 mV at (0.7, 0.7, 0.72) V, median 0.7 V, "
                               "nearest spacing 0 mV, of 10 sets; ss_cold worst +0.5000 mV at (0.7, 0.72, 0.72) V")
    assert "tt model -0.2000 to +0.3000 mV, largest model - transistors -0.1000 mV (-0.2000 against -0.1000 mV) " \
           "at median 0.71 V, neighbour above, 1 mV" in lines[1]
    assert "tt slowest model 2.5 us, near the bottom, falling, 5 mV landing; transistors 5.5 us, near the bottom, " \
           "falling, 3 mV landing; ss_cold slowest model 2.5 us" in lines[2]
    assert lines[2].count("transistors") == 1
    assert "tt model sigma 2.000 mV (8 draws" in lines[3] and "transistors 1.826 mV (4 samples)" in lines[3]
    for name in model_plots.PNGS:
        assert (out / name).stat().st_size > 1000
    assert png_size(out / "model_error_map.png")[1] == 400
    for name in model_plots.PNGS[1:]:
        assert png_size(out / name) == (600, 400)


def test_main_fails_on_bad_runs(tmp_path):
    out = tmp_path / "plots"
    with pytest.raises(ValueError, match="model_records_garbled.json"):
        model_plots.main([str(out), f"tt={KNOWN}", f"ss_cold={CASES / 'model_records_garbled.json'}"])
    with pytest.raises(ValueError, match=rf"{LAST.name}: corner tt named twice"):
        model_plots.main([str(out), f"tt={KNOWN}", f"tt={LAST}"])
    with pytest.raises(ValueError, match="handover_known.dat: corner tt named twice"):
        model_plots.main([str(out), f"tt={KNOWN}", "--handover", f"tt={CASES / 'handover_known.dat'}",
                          f"tt={CASES / 'handover_known.dat'}"])
    with pytest.raises(ValueError, match="handover_known.dat: hand-over table of corner ss_cold, which has no"):
        model_plots.main([str(out), f"tt={KNOWN}", "--handover", f"ss_cold={CASES / 'handover_known.dat'}"])
    with pytest.raises(ValueError, match="handover_header_only.dat"):
        model_plots.main([str(out), f"tt={KNOWN}", "--handover", f"tt={CASES / 'handover_header_only.dat'}"])
    corners = [f"c{k}={KNOWN}" for k in range(len(model_plots.COLOURS) + 1)]
    with pytest.raises(ValueError, match="6 corners, at most 5 colours"):
        model_plots.main([str(out)] + corners)
    with pytest.raises(SystemExit) as stop:
        model_plots.main([str(out), str(KNOWN)])
    assert stop.value.code != 0
    assert not out.exists()
