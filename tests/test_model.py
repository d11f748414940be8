import json
import math
from pathlib import Path

import pytest

import baomedi_model as model

CASES = Path(__file__).parent / "cases"

PREAMP = {"gain": 10000.0, "secant_gain": 12000.0, "offset_at_balance": 1e-05, "balance_level": 2.68}
RANK = {"gain": 0.99, "offset": -0.02}
FOLLOWER = {"gain": 0.98, "shift": 0.55}


def test_loop_gain():
    assert model.loop_gain(1e4, 0.99, 0.98) == pytest.approx(9702.0)


def test_needed_level():
    assert model.needed_level(0.75, 0.55, -0.02) == pytest.approx(1.28)


def test_preamp_offset_known_answer():
    # 10 uV at balance, and 1.40 V below it over a gain of 12000
    assert model.preamp_offset(1.28, 2.68, 1e-5, 12000.0) == pytest.approx(1e-5 - 1.4 / 12000.0)


def test_median_error_known_answer():
    offset = 1e-5 + (1.28 - 2.68) / 12000.0
    gain = 1e4 * 0.99 * 0.98
    assert model.median_error(0.75, PREAMP, RANK, FOLLOWER) == pytest.approx(-offset * gain / (1 + gain), rel=1e-12)


def test_median_error_sign_follows_the_offset():
    # an output held below balance needs a negative input, so VOUT sits above the input
    assert model.median_error(0.75, PREAMP, RANK, FOLLOWER) > 0
    above = dict(PREAMP, balance_level=0.5)
    assert model.median_error(0.75, above, RANK, FOLLOWER) < 0


def test_median_error_halves_with_twice_the_gain():
    doubled = dict(PREAMP, secant_gain=24000.0, offset_at_balance=0.0)
    single = dict(PREAMP, offset_at_balance=0.0)
    ratio = model.median_error(0.75, doubled, RANK, FOLLOWER) / model.median_error(0.75, single, RANK, FOLLOWER)
    assert ratio == pytest.approx(0.5, rel=1e-6)


def test_finite_gain_error():
    assert model.finite_gain_error(0.75, PREAMP, RANK, FOLLOWER) == pytest.approx(1.4 / 12000.0)


def test_low_loop_gain_leaves_a_part_of_the_offset():
    weak = dict(PREAMP, gain=1.0)
    error = model.median_error(0.75, weak, {"gain": 1.0, "offset": -0.02}, {"gain": 1.0, "shift": 0.55})
    assert error == pytest.approx(-model.preamp_offset(1.28, 2.68, 1e-5, 12000.0) / 2)


def test_offset_sigma_root_sum_square_in_both_orders():
    assert model.offset_sigma({"input_pair": 3e-3, "mirror": 4e-3}) == pytest.approx(5e-3)
    assert model.offset_sigma({"mirror": 4e-3, "input_pair": 3e-3}) == pytest.approx(5e-3)


def test_worst_in_both_orders():
    assert model.worst([1e-4, -3e-4, 2e-4]) == pytest.approx(3e-4)
    assert model.worst([2e-4, -3e-4, 1e-4][::-1]) == pytest.approx(3e-4)
    with pytest.raises(ValueError):
        model.worst([])


def test_agreement_picks_the_largest_difference_in_both_orders():
    predicted = {"low": 1.0e-4, "high": 0.5e-4}
    measured = {"low": 1.2e-4, "high": 0.1e-4}
    assert model.agreement(predicted, measured) == pytest.approx(0.4e-4)
    assert model.agreement(measured, predicted) == pytest.approx(0.4e-4)
    assert model.agreement({"high": 0.5e-4, "low": 1.0e-4}, measured) == pytest.approx(0.4e-4)


def test_agreement_needs_the_same_sets():
    with pytest.raises(ValueError):
        model.agreement({"low": 1e-4}, {"high": 1e-4})


def test_closed_loop_of_a_high_gain_loop():
    transfer, sensitivity = model.closed_loop(1000.0, 1000.0, 1.0)
    assert transfer == pytest.approx(1000 / 1001)
    assert sensitivity == pytest.approx(1 / 1001)


def test_output_density_adds_in_power():
    # unity transfer for the input noise and the follower noise alone at VOUT
    assert model.output_density(3e-8, 4e-8, 1.0, 0.0, 1.0) == pytest.approx(5e-8)


def test_integrated_noise_of_a_flat_density():
    frequency = [1.0, 10.0, 1e3, 1e6]
    assert model.integrated_noise(frequency, [1e-7] * 4) == pytest.approx(1e-7 * math.sqrt(1e6 - 1), rel=1e-9)
    assert model.integrated_noise(frequency, [2e-7] * 4) == pytest.approx(2e-7 * math.sqrt(1e6 - 1), rel=1e-9)


def test_integrated_noise_needs_the_whole_band_in_rising_order():
    with pytest.raises(ValueError):
        model.integrated_noise([10.0, 1e6], [1e-7, 1e-7])
    with pytest.raises(ValueError):
        model.integrated_noise([1.0, 1e5], [1e-7, 1e-7])
    with pytest.raises(ValueError):
        model.integrated_noise([1.0, 1e6, 1e3, 1e6], [1e-7] * 4)


def test_integrated_noise_cuts_a_wider_spectrum_at_the_band():
    assert model.integrated_noise([0.1, 1e7], [1e-7, 1e-7]) == pytest.approx(1e-7 * math.sqrt(1e6 - 1), rel=1e-9)


def test_parameters_of_the_case():
    parameters = model.load_parameters(CASES / "model_parameters.json")
    assert [entry["median"] for entry in parameters["sets"]] == [0.75, 1.65]
    errors = model.errors(parameters)
    assert errors["low"] == pytest.approx(model.median_error(0.75, PREAMP, RANK, FOLLOWER))
    assert model.offset_sigma(parameters["offset_groups"]) == pytest.approx(5e-3)
    # a flat 100 nV/rtHz input over 1 Hz to 1 MHz with a closed-loop gain of nearly one
    assert model.noise(parameters) == pytest.approx(1e-7 * math.sqrt(1e6 - 1), rel=1e-5)


def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture
def case():
    return json.loads((CASES / "model_parameters.json").read_text())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text((CASES / "model_parameters.json").read_text()[:300])
    with pytest.raises(ValueError):
        model.load_parameters(path)


def test_missing_key_fails(tmp_path, case):
    del case["sets"][1]["rank"]["offset"]
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, case))


def test_word_for_a_number_fails(tmp_path, case):
    case["sets"][0]["preamp"]["secant_gain"] = "high"
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, case))


def test_short_spectrum_fails(tmp_path, case):
    case["noise"]["input_density"] = case["noise"]["input_density"][:2]
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, case))


def test_no_sets_fails(tmp_path, case):
    case["sets"] = []
    with pytest.raises(ValueError):
        model.load_parameters(write(tmp_path, case))
