import functools
import itertools
import json
import math
from pathlib import Path

import numpy as np
import pytest

import baomedi_model as model

CASES = Path(__file__).parent / "cases"

# Known blocks, built from equations:
# - follower: VOUT = VR - 0.6 V;
# - rank stage: I_B(u) = I_SS / (1 + exp((u - u0) / S)), J = I_SUM - 3 I_B with I_SUM = 1.5 I_SS, so with the
#   other two gates far below and far above VR the median pair takes I_SS / 2 and sits at u = u0, to within the
#   logistic's tails at the clamps. Rank takes J's last column, I_SUM - 3 I_B(0.55 V), as its I_SUM and
#   I_B - I_B(0.55 V) as the shares, so the balance of three shares against it is that of the I_B against I_SUM;
# - preamplifier: I_p(vd, u) = I_T tanh(GM d / I_T) + G_LIN d - G u with d = vd - vos, the same at every level,
#   its clamps where the tanh saturates, at u near -/+ (I_T + 0.3 G_LIN) / G = -/+ 0.41 V for inputs 0.3 V away.
I_SS, S, I_SUM = 0.5e-6, 0.04, 0.75e-6
I_T, GM, G_LIN, G = 1e-6, 1e-4, 1e-7, 2.5e-6
# the vd grid of model/preamp.sp
VD = np.array([-1, -0.5, -0.2, -0.1, -0.05, -0.02, -0.01, -0.005, -0.003, -0.002, -0.001, -0.0005, -0.00025, 0,
               0.00025, 0.0005, 0.001, 0.002, 0.003, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1])
U = np.round(np.arange(-0.45, 0.55 + 1e-9, 0.005), 6)
LEVELS = np.round(np.arange(0.7, 1.7 + 1e-9, 0.1), 6)
SPREAD = (0.9, 1.2, 1.5)


def preamp_current(vd, u, vos):
    d = vd - vos
    return I_T * np.tanh(GM * d / I_T) + G_LIN * d - G * u


@functools.lru_cache(maxsize=None)
def blocks(vos=2e-3, u0=0.0):
    grid = np.linspace(0.5, 3.0, 251)
    follower = model.Follower(grid, grid - 0.6)
    vr = np.round(np.arange(1.0, 2.6 + 1e-9, 0.1), 6)
    share = I_SS / (1 + np.exp((U - u0) / S))
    rank = model.Rank(vr, U, np.tile(I_SUM - 3 * share, (len(vr), 1)))
    table = preamp_current(VD[:, None], U[None, :], vos)
    preamp = model.Preamp(LEVELS, LEVELS + 0.6, VD, U, np.tile(table, (len(LEVELS), 1, 1)))
    return preamp, rank, follower


# the loop

def test_median_error_is_minus_the_preamplifier_offset():
    # the median pair at u = 0 needs I_p(vd, 0) = 0, so vd = vos and VOUT = median - vos
    preamp, rank, follower = blocks()
    assert model.solve(SPREAD, preamp, rank, follower) == pytest.approx(1.2 - 2e-3, abs=2e-6)
    assert model.static_error(SPREAD, preamp, rank, follower) == pytest.approx(-2e-3, abs=2e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_median_pair_away_from_vr_shifts_the_error(sign):
    # put the median pair's balance at u0, where the preamplifier needs vd = vos + d: pick d = +/-1 mV and get
    # u0 from I_p(vos + d, u0) = 0; then VOUT = median - vos - d
    vos, d = 2e-3, sign * 1e-3
    u0 = (I_T * math.tanh(GM * d / I_T) + G_LIN * d) / G
    assert abs(u0) == pytest.approx(0.04, abs=1e-3)
    assert model.static_error(SPREAD, *blocks(vos, u0)) == pytest.approx(-(vos + d), abs=2e-6)


def test_many_sets_at_once_agree_with_one_at_a_time_in_every_order():
    preamp, rank, follower = blocks()
    for triple in ((0.9, 1.2, 1.5), (0.75, 0.8, 1.6), (1.0, 1.45, 1.5), (0.7, 1.69, 1.7)):
        orders = list(itertools.permutations(triple))
        together = model.static_errors(orders, preamp, rank, follower)
        alone = [model.static_error(order, preamp, rank, follower) for order in orders]
        assert together == pytest.approx(alone, abs=1e-7)
        assert alone == pytest.approx([alone[0]] * 6, abs=1e-9)


def test_no_settled_output_fails():
    # pairs whose tails take at most half of I_SUM between them leave VR rising at every VOUT
    preamp, rank, follower = blocks()
    weak = model.Rank(rank.vr, U, np.tile(np.linspace(1e-9, 2e-9, len(U)), (len(rank.vr), 1)))
    with pytest.raises(ValueError):
        model.solve(SPREAD, preamp, weak, follower)
    with pytest.raises(ValueError):
        model.static_errors([SPREAD], preamp, weak, follower)


# tables

def test_follower_of_a_known_line():
    # VOUT = 2 VR - 1.5 V over VR from 0.9 V to 1.3 V
    follower = model.Follower.from_table(CASES / "model_follower_known.dat")
    assert follower.gain(0.6) == pytest.approx(2.0, rel=1e-9)
    assert follower.drive(0.6) == pytest.approx(1.05)
    assert follower.output(1.05) == pytest.approx(0.6)
    for vout in (0.35, 0.6, 0.97):
        assert follower.output(follower.drive(vout)) == pytest.approx(vout)
    for vr in (0.93, 1.2):
        assert follower.drive(follower.output(vr)) == pytest.approx(vr)


def test_swapped_follower_columns_fail():
    with pytest.raises(ValueError):
        model.read_table(CASES / "model_follower_swapped.dat", ["v-sweep", "v(vout)"])
    with pytest.raises(ValueError):
        model.Follower.from_table(CASES / "model_follower_swapped.dat")
    with pytest.raises(ValueError):
        model.Follower.from_table(CASES / "model_follower_missing_column.dat")


def test_complex_vector_is_one_column():
    table = model.read_table(CASES / "model_follower_ac.dat", ["frequency", "v(vout)"])
    assert list(table) == ["frequency", "v(vout)"]
    assert table["frequency"] == pytest.approx([1.0, 1e3, 1e6])
    assert table["v(vout)"][1] == pytest.approx(complex(0.97, -2.5e-4))
    assert table["v(vout)"][2] == pytest.approx(complex(0.5, -0.5))


@pytest.mark.parametrize("name, reason", [("empty", "fewer than two rows"), ("header_only", "fewer than two rows"),
                                          ("one_row", "fewer than two rows"), ("garbled", "not numbers"),
                                          ("short_row", "row"), ("not_finite", "not finite")])
def test_bad_table_fails(name, reason):
    with pytest.raises(ValueError, match=reason):
        model.read_table(CASES / f"model_follower_{name}.dat", ["v-sweep", "v(vout)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_table(tmp_path / "absent.dat", ["v-sweep", "v(vout)"])


def test_sweep_that_does_not_rise_fails():
    with pytest.raises(ValueError):
        model.rising([0.1, 0.2, 0.2], "sweep")
    with pytest.raises(ValueError):
        model.rising([0.1], "sweep")
    with pytest.raises(ValueError):
        model.Follower.from_table(CASES / "model_follower_falling.dat")
    with pytest.raises(ValueError):
        model.Follower([0.9, 1.0, 1.1], [0.3, 0.3, 0.5])


def test_rank_of_a_known_table():
    # I_B(u, VR) = 0.5 uA (0.2 V - u) / 0.4 V * VR / 1.6 V and I_SUM = 0.75 uA + 0.2 uA/V (VR - 1.6 V)
    rank = model.Rank.from_table(CASES / "model_rank_known.dat")
    assert rank.vr == pytest.approx([1.5, 1.6, 1.7])
    assert rank.u == pytest.approx(np.arange(-0.2, 0.21, 0.05), abs=1e-12)
    assert rank.sum_current(1.65) == pytest.approx(0.76e-6)
    assert rank.share(0.03, 1.6) == pytest.approx(0.5e-6 * 0.17 / 0.4)
    assert rank.share(-0.1, 1.65) == pytest.approx(0.5e-6 * 0.3 / 0.4 * 1.65 / 1.6)
    assert rank.share(0.2, 1.5) == pytest.approx(0.0, abs=1e-15)
    # the median pair between gates at -0.2 V and +0.2 V: k I_SS + k I_SS (0.2 - u) / 0.4 = I_SUM, k = VR / 1.6
    for vr in (1.5, 1.6, 1.7):
        k, isum = vr / 1.6, 0.75e-6 + 0.2e-6 * (vr - 1.6)
        expected = 0.2 - 0.4 * (isum / (k * 0.5e-6) - 1)
        assert rank.median_distance(vr, -0.2, 0.2) == pytest.approx(expected, abs=1e-9)


def test_rank_of_the_wrong_shape_fails():
    for name in ("model_rank_one_vr.dat", "model_rank_uneven.dat"):
        with pytest.raises(ValueError):
            model.Rank.from_table(CASES / name)
    with pytest.raises(ValueError):
        model.Rank([1.5, 1.6], [0.0, 0.1, 0.2], [[1e-7, 2e-7, 3e-7]])
    # J must rise with u to a positive I_SUM
    with pytest.raises(ValueError):
        model.Rank([1.5, 1.6], [0.0, 0.1, 0.2], [[3e-7, 2e-7, 1e-7]] * 2)
    with pytest.raises(ValueError):
        model.Rank([1.5, 1.6], [0.0, 0.1, 0.2], [[-3e-7, -2e-7, -1e-7]] * 2)
    # a fall of 2 ppm of I_SUM fails, one of 0.2 ppm (the solver's noise seen at ss_cold) does not
    with pytest.raises(ValueError):
        model.Rank([1.5, 1.6], [0.0, 0.1, 0.2], [[1e-7, 3e-7, 3e-7 - 6e-13]] * 2)
    model.Rank([1.5, 1.6], [0.0, 0.1, 0.2], [[1e-7, 3e-7, 3e-7 - 6e-14]] * 2)


def preamp_levels(second=(0, 1, 2), level=1.4):
    """the case tables: I = 100 uS (vd - vos) - 10 uS u, vos 1 mV at L = 1.0 V and -1 mV at L = 1.4 V"""
    paths = [CASES / f"model_preamp_1.0_{k}.dat" for k in (0, 1, 2)]
    return [(1.0, 1.6, paths), (level, level + 0.6, [CASES / f"model_preamp_1.4_{k}.dat" for k in second])]


def test_preamp_of_known_tables():
    preamp = model.Preamp.from_tables(preamp_levels())
    assert preamp.vd == pytest.approx([-0.01, 0.0, 0.01], abs=1e-12)
    assert preamp.u == pytest.approx(np.arange(-0.2, 0.21, 0.05), abs=1e-9)
    # the zero crossing: vd* = vos + 0.1 u, and U(vd) = 10 (vd - vos)
    assert preamp.needed(0.05, 1.0) == pytest.approx(6e-3, abs=1e-12)
    assert preamp.needed(0.05, 1.4) == pytest.approx(4e-3, abs=1e-12)
    assert preamp.needed(0.05, 1.2) == pytest.approx(5e-3, abs=1e-12)
    assert preamp.needed(-0.09, 1.0) == pytest.approx(1e-3 - 9e-3, abs=1e-12)
    assert preamp.settled_at(5e-3, 1.0) == pytest.approx(0.04, abs=1e-9)
    assert preamp.settled_at(5e-3, 1.4) == pytest.approx(0.06, abs=1e-9)
    assert preamp.settled_at(-5e-3, 1.2) == pytest.approx(-0.05, abs=1e-9)
    assert preamp.current_at(5e-3, 0.05, 1.0) == pytest.approx(-1e-7)
    with pytest.raises(ValueError):
        preamp.needed(0.2, 1.0)


def test_preamp_needed_at_a_level_of_the_table_uses_that_level_alone():
    # at L = 1.0 V and u = -0.1 V the crossing is at vd = 1 mV - 10 mV, inside the vd grid; at L = 1.4 V it
    # would be at -11 mV, beyond it
    preamp = model.Preamp.from_tables(preamp_levels())
    assert preamp.needed(-0.1, 1.0) == pytest.approx(-9e-3, abs=1e-12)


def test_preamp_tables_of_the_wrong_shape_fail():
    # a vd missing at the second level, and tables of another level
    with pytest.raises(ValueError):
        model.Preamp.from_tables(preamp_levels(second=(0, 2)))
    with pytest.raises(ValueError):
        model.Preamp.from_tables(preamp_levels(level=1.3))
    with pytest.raises(ValueError):
        model.Preamp([1.0, 1.4], [1.6, 2.0], [-0.01, 0.0, 0.01], [-0.1, 0.1], np.zeros((2, 2, 3)))


def test_preamp_that_is_not_monotone_fails():
    vd, u = np.array([-0.01, 0.0, 0.01]), np.array([-0.1, 0.0, 0.1])
    good = 1e-4 * vd[:, None] - 1e-5 * u[None, :]
    model.Preamp([1.0, 1.4], [1.6, 2.0], vd, u, [good, good])
    for bad in (-good, good[::-1], good[:, ::-1], good + 1e-5):
        with pytest.raises(ValueError):
            model.Preamp([1.0, 1.4], [1.6, 2.0], vd, u, [bad, bad])
    # between the last two points in vd (where the pair is switched) or in u, a step back of 2 ppm of the
    # largest current fails and one of 0.2 ppm (solver noise) does not
    largest = np.max(np.abs(good))
    for ppm, fails in ((2.0, True), (0.2, False)):
        along_vd, along_u = good.copy(), good.copy()
        along_vd[2] = along_vd[1] - 1e-6 * ppm * largest
        along_u[:, 2] = along_u[:, 1] + 1e-6 * ppm * largest
        for table in (along_vd, along_u):
            if fails:
                with pytest.raises(ValueError):
                    model.Preamp([1.0, 1.4], [1.6, 2.0], vd, u, [table, table])
            else:
                model.Preamp([1.0, 1.4], [1.6, 2.0], vd, u, [table, table])


# agreement

def test_worst_in_both_orders():
    assert model.worst([1e-4, -3e-4, 2e-4]) == pytest.approx(3e-4)
    assert model.worst([2e-4, -3e-4, 1e-4][::-1]) == pytest.approx(3e-4)
    assert model.worst([-1e-4, 3e-4]) == pytest.approx(3e-4)
    with pytest.raises(ValueError):
        model.worst([])


def test_agreement_picks_the_largest_difference_in_both_orders():
    predicted = {"low": 1.0e-4, "high": 0.5e-4}
    measured = {"low": 1.2e-4, "high": 0.1e-4}
    assert model.agreement(predicted, measured) == pytest.approx(0.4e-4)
    assert model.agreement(measured, predicted) == pytest.approx(0.4e-4)
    assert model.agreement({"low": 0.8e-4, "high": 0.5e-4}, measured) == pytest.approx(0.4e-4)


def test_agreement_needs_the_same_sets():
    with pytest.raises(ValueError):
        model.agreement({"low": 1e-4}, {"high": 1e-4})
    with pytest.raises(ValueError):
        model.agreement({}, {})


def test_null_errors():
    assert model.null_errors({"a": 1e-3, "b": -2e-3}) == {"a": 0.0, "b": 0.0}


def test_bar_against_the_null_and_the_swapped_models():
    measured = {"a": 1.0e-3, "b": -0.4e-3, "c": 0.2e-3}
    close = {"a": 1.05e-3, "b": -0.45e-3, "c": 0.2e-3}
    null, swapped = model.null_errors(measured), {name: -value for name, value in close.items()}
    bar = (model.agreement(null, measured), model.agreement(swapped, measured))
    assert bar == pytest.approx((1e-3, 2.05e-3))
    assert model.beats_null(model.agreement(close, measured), *bar)
    assert not model.beats_null(model.agreement(null, measured), *bar)
    assert not model.beats_null(model.agreement(swapped, measured), *bar)


def test_bar_at_its_edge_and_with_either_reference_smaller():
    assert model.beats_null(1e-4, 1e-3, 2e-3)
    assert not model.beats_null(1.01e-4, 1e-3, 2e-3)
    assert model.beats_null(1e-4, 1e-3, 1.5e-4)
    assert not model.beats_null(1e-4, 1e-3, 0.9e-4)
    assert model.beats_null(1e-4, 1.5e-3, 1e-3)
    assert not model.beats_null(0.5e-4, 0.0, 1e-3)


def test_bar_of_the_recorded_run():
    record = json.loads((CASES / "model_agreement.json").read_text())
    assert record["sets"]
    predicted = {entry["name"]: float(entry["model"]) for entry in record["sets"]}
    measured = {entry["name"]: float(entry["transistors"]) for entry in record["sets"]}
    assert all(len(entry["inputs"]) == 3 for entry in record["sets"])
    found = model.agreement(predicted, measured)
    null = model.agreement(model.null_errors(measured), measured)
    swapped = model.agreement({name: -value for name, value in predicted.items()}, measured)
    assert model.beats_null(found, null, swapped)
    assert null > model.BAR * null and swapped > model.BAR * null


# offset

def test_sigma_of_known_samples_in_both_orders():
    assert model.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert model.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(ValueError):
        model.sigma([1.0])


def test_offset_sigma_root_sum_square_in_both_orders():
    assert model.offset_sigma({"a": 3e-3, "b": 4e-3}) == pytest.approx(5e-3)
    assert model.offset_sigma({"b": 4e-3, "a": 3e-3}) == pytest.approx(5e-3)
    assert model.offset_sigma({"a": 3e-3, "b": 4e-3, "c": 12e-3}) == pytest.approx(13e-3)


def test_offset_draws():
    groups = {"a": 3e-3, "b": 4e-3}
    draws = model.offset_draws(groups, 10000, 7)
    assert len(draws) == 10000
    assert np.array_equal(draws, model.offset_draws(groups, 10000, 7))
    assert not np.array_equal(draws, model.offset_draws(groups, 10000, 8))
    assert model.sigma(draws) == pytest.approx(5e-3, rel=0.03)
    assert model.sigma(model.offset_draws({"b": 4e-3, "a": 3e-3}, 10000, 7)) == pytest.approx(5e-3, rel=0.03)


# noise

def test_loop_response_of_a_known_loop():
    # VOUT (1 + T) = F G_r G_m,inp / Y' v_p + F (1 + G_r Y_r / Y') v_r + v_f, with Y' = Y - G_r Y_r and
    # T = F G_r G_m,inn / Y'
    gm_inp, gm_inn, admittance, reference, rank_gain, follower_gain = 2.0, 1.0, 1.5, 0.5, 1.0, 3.0
    net = admittance - rank_gain * reference
    loop = follower_gain * rank_gain * gm_inn / net
    expected = (follower_gain * rank_gain * gm_inp / net / (1 + loop),
                follower_gain * (1 + rank_gain * reference / net) / (1 + loop), 1 / (1 + loop))
    assert expected == pytest.approx((1.5, 1.125, 0.25))
    found = model.loop_response(gm_inp, gm_inn, admittance, reference, rank_gain, follower_gain)
    assert found == pytest.approx(expected)


def test_loop_response_of_a_high_gain_loop():
    # 1 mS into 1 nS: T = 0.98 * 0.99 * 1e6
    loop = 0.98 * 0.99 * 1e6
    preamp, rank, follower = model.loop_response(1e-3, 1e-3, 1e-9, 0.0, 0.99, 0.98)
    assert abs(preamp) == pytest.approx(1.0, abs=1e-5)
    assert abs(rank) == pytest.approx(0.98 / (1 + loop), rel=1e-9)
    assert abs(follower) == pytest.approx(1 / (1 + loop), rel=1e-9)


def test_output_density_adds_in_power():
    assert model.output_density((3e-8, 4e-8, 1.0), (1.0, 1.0, 0.0)) == pytest.approx(5e-8)
    assert model.output_density((4e-8, 1.0, 3e-8), (1j, 0.0, -1.0)) == pytest.approx(5e-8)
    assert model.output_density((3e-8, 4e-8, 0.0), (2.0, 0.5, 1.0)) == pytest.approx(math.sqrt(40e-16))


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
    with pytest.raises(ValueError):
        model.integrated_noise([1.0, 1e6], [1e-7])


def test_integrated_noise_cuts_a_wider_spectrum_at_the_band():
    assert model.integrated_noise([0.1, 1e7], [1e-7, 1e-7]) == pytest.approx(1e-7 * math.sqrt(1e6 - 1), rel=1e-9)


# hand-over, on the known blocks with a 0.5 mV offset (well inside the 2 mV band) and small capacitances.
# Known parts beside them:
# - mirror gate: D(V) = 1 nA exp(-(V - 2.8 V) / 40 mV), M = 3 D, read from a table drawn down to 200 nA; CD
#   settles at V*(u) = 2.9 V + 0.5 (u + 0.45 V), so D(V*) falls e times for each 80 mV of u;
# - tail: T*(vd) = L + 0.6 V - S_T ln(1 + exp(-vd / S_T)), the pair's log-sum with n U_T = S_T = 40 mV.
D0, V0, S_G, K_MIRROR = 1e-9, 2.8, 0.04, 3.0
S_T = 0.04


def gate_law(path):
    drawn = np.arange(0, 200.01e-9, 0.5e-9)
    gate = np.where(drawn > 0, V0 - S_G * np.log(np.maximum(drawn, 1e-30) / D0), 3.2)
    rows = [" i-sweep           cd                i(vk)            "]
    rows += [f" {i:.10e}  {v:.10e}  {-2e-8 + K_MIRROR * i:.10e} " for i, v in zip(drawn, gate)]
    path.write_text("\n".join(rows) + "\n")
    return path


def known_gate(tmp_path, settled=None):
    law = model.read_table(gate_law(tmp_path / "law.dat"), ["i-sweep", "cd", "i(vk)"])
    rows = [settled if settled is not None else 2.9 + 0.5 * (U + 0.45)] * len(LEVELS)
    return model.MirrorGate(law["i-sweep"], law["cd"], law["i(vk)"], LEVELS, U, rows)


def known_tail():
    vd = np.round(np.arange(-1, 1.0001, 0.005), 6)
    relative = 0.6 - S_T * np.logaddexp(0, -vd / S_T)
    return model.Tail(LEVELS, vd, [relative] * len(LEVELS))


def dynamics(c_out=1e-12, **changes):
    values = {"c_wire": c_out / 2, "c_zero": c_out / 2, "r_zero": 1e4, "c_gate": 2e-14, "c_gate_tail": 0.0,
              "c_gate_output": 0.0, "c_tail": 1e-13, "c_tail_input": 0.0, "c_tail_feedback": 0.0, "i_tail": I_T,
              "i_sink": 1.5 * I_T,
              "tau_mirror": 5e-9, "c_lanes": np.zeros((3, 3)), "c_lane_input": 0.0, "c_vr": 2e-14,
              "tau_input": 2e-7, "tau_follower": 5e-9, "c_follower": 5e-13, "c_vfb": 0.0}
    values.update(changes)
    return values


def parts(tmp_path, settled=None):
    preamp, rank, follower = blocks(0.5e-3)
    return {"preamp": preamp, "rank": rank, "follower": follower, "gate": known_gate(tmp_path, settled),
            "tail": known_tail()}


def handover(tmp_path, after, c_out=1e-12, stop=3e-6, settled=None, **changes):
    return model.handover(SPREAD, after, parts(tmp_path, settled), dynamics(c_out, **changes), stop=stop)


def test_mirror_gate_of_a_known_law(tmp_path):
    gate = known_gate(tmp_path)
    for v in (2.70, 2.75, 2.8, 2.85):
        assert gate.diode(v) == pytest.approx(D0 * math.exp(-(v - V0) / S_G), rel=2e-3)
        assert gate.mirror(v) == pytest.approx(K_MIRROR * gate.diode(v), rel=1e-6)
    # beyond the law's ends, exponential on the nearest slope
    for v in (2.95, 3.05, 2.55):
        assert gate.diode(v) == pytest.approx(D0 * math.exp(-(v - V0) / S_G), rel=0.02)
    assert gate.settled_at(np.array([-0.45, 0.0, 0.15]), 1.25) == pytest.approx([2.9, 3.125, 3.2])


def test_mirror_gate_that_rises_with_the_current_or_feeds_no_mirror_fails(tmp_path):
    law = model.read_table(gate_law(tmp_path / "law.dat"), ["i-sweep", "cd", "i(vk)"])
    drawn, gate, output = law["i-sweep"], law["cd"], law["i(vk)"]
    with pytest.raises(ValueError):
        model.MirrorGate(drawn, gate[::-1], output, LEVELS, U, [np.full(len(U), 2.9)] * len(LEVELS))
    with pytest.raises(ValueError):
        model.MirrorGate(drawn, gate, -output, LEVELS, U, [np.full(len(U), 2.9)] * len(LEVELS))
    with pytest.raises(ValueError):
        model.MirrorGate(drawn, gate, output, LEVELS, U, [2.9 - 0.5 * (U + 0.45)] * len(LEVELS))
    with pytest.raises(ValueError):
        model.MirrorGate(drawn, gate, output, LEVELS, U, [np.full(len(U), 2.9)] * 3)
    with pytest.raises(ValueError, match="columns"):
        model.MirrorGate.from_tables(CASES / "model_follower_known.dat", [])


def test_tail_of_a_known_pair():
    tail = known_tail()
    assert tail.slope_at(1.23) == pytest.approx(S_T, rel=1e-6)
    assert tail.settled_at(0.0, 1.2) == pytest.approx(1.8 - S_T * math.log(2), abs=1e-9)
    assert tail.settled_at(0.5, 1.2) == pytest.approx(1.8, abs=1e-6)
    assert tail.settled_at(-0.5, 1.2) == pytest.approx(1.3, abs=1e-6)
    # the pair takes the whole tail current at T*, half of it n U_T ln 2 lower
    at = tail.settled_at(0.003, 1.4)
    assert tail.share(at, 0.003, 1.4) == pytest.approx(1.0)
    assert tail.share(at - S_T * math.log(2), 0.003, 1.4) == pytest.approx(0.5)


def test_tail_from_tables_of_a_known_pair(tmp_path):
    # T against INP with INN at each level, as model/preamp.sp writes it
    levels = []
    for level in (1.0, 1.4):
        inp = np.round(np.arange(level - 1, level + 1.0001, 0.005), 6)
        tail = level + 0.6 - S_T * np.logaddexp(0, -(inp - level) / S_T)
        rows = [" v-sweep           v(tp1)           "] + [f" {a:.10e}  {b:.10e} " for a, b in zip(inp, tail)]
        (tmp_path / f"tail_{level}.dat").write_text("\n".join(rows) + "\n")
        levels.append((level, tmp_path / f"tail_{level}.dat"))
    tail = model.Tail.from_tables(levels)
    assert tail.slope_at(1.2) == pytest.approx(S_T, rel=1e-3)
    assert tail.settled_at(0.0, 1.2) == pytest.approx(1.8 - S_T * math.log(2), abs=1e-5)
    text = levels[1][1].read_text()
    levels[1][1].write_text(text.replace("v(tp1)", "v(tp2)"))
    with pytest.raises(ValueError, match="columns"):
        model.Tail.from_tables(levels)
    levels[1][1].write_text(text.replace("e-01", "e-O1", 1))
    with pytest.raises(ValueError, match="not numbers"):
        model.Tail.from_tables(levels)


def test_tail_that_falls_as_inp_rises_fails():
    vd = np.round(np.arange(-1, 1.0001, 0.005), 6)
    with pytest.raises(ValueError):
        model.Tail(LEVELS, vd, [0.6 + S_T * np.logaddexp(0, -vd / S_T)] * len(LEVELS))
    with pytest.raises(ValueError):
        model.Tail(LEVELS, vd[vd > 0], [np.full(np.count_nonzero(vd > 0), 0.6)] * len(LEVELS))


# each node's equation at a known state

H = model.HandOver
LANES = [[0.0, 2e-14, 1e-15], [2e-14, 0.0, 5e-15], [1e-15, 5e-15, 0.0]]


def loop(tmp_path, **changes):
    return model.HandOver(parts(tmp_path), dynamics(**changes))


def test_a_settled_loop_stays_settled(tmp_path):
    chosen = loop(tmp_path, c_tail_input=2e-14, c_tail_feedback=1e-14, c_vfb=5e-14, c_gate_tail=3e-15,
                  c_gate_output=2e-15, c_lanes=LANES, c_lane_input=6e-15)
    state = chosen.settled(SPREAD)
    rates = chosen.slope(state, SPREAD)
    # volts (or amperes) a microsecond: a wrong sign in any node's equation moves it by far more
    assert np.max(np.abs(rates[:H.MIRROR.start])) * 1e-6 < 1e-5
    assert np.max(np.abs(rates[H.VR:])) * 1e-6 < 1e-5
    assert np.max(np.abs(rates[H.MIRROR])) * 1e-6 < 1e-12


def test_zero_resistor_carries_the_difference_of_v_and_c1(tmp_path):
    chosen = loop(tmp_path)
    state = chosen.settled(SPREAD)
    state[3] -= 0.01
    rates = chosen.slope(state, SPREAD)
    assert rates[3] == pytest.approx(0.01 / 1e4 / 0.5e-12, rel=1e-6)
    assert rates[0] == pytest.approx(-0.01 / 1e4 / 0.5e-12, rel=1e-3)


def test_lanes_share_a_current_through_their_coupling(tmp_path):
    # 1 uA out of lane 1 alone: C_w dV_1/dt - C_12 dV_2/dt - C_13 dV_3/dt = -1 uA, and likewise for the others
    chosen = loop(tmp_path, c_lanes=LANES)
    state = chosen.settled(SPREAD)
    state[3] -= 0.01
    rates = chosen.slope(state, SPREAD)[H.OUTPUT]
    matrix = 0.5e-12 * np.eye(3) - np.array(LANES)
    assert matrix @ rates == pytest.approx([-1e-6, 0.0, 0.0], abs=1e-12)
    assert rates[1] / rates[0] == pytest.approx(2e-14 / 0.5e-12, rel=0.01)


def test_mirror_gate_behind_its_settled_level(tmp_path):
    # CD of the median 40 mV below where it settles: its diode feeds e - 1 times D(V*) more than the pair
    # takes, and the mirror three times that into the output
    chosen = loop(tmp_path)
    state = chosen.settled(SPREAD)
    resting = chosen.output_current(state)[1]
    settled = state[7]
    state[7] = settled - 0.04
    extra = (math.e - 1) * D0 * math.exp(-(settled - V0) / S_G)
    assert chosen.slope(state, SPREAD)[7] == pytest.approx(extra / 2e-14, rel=0.01)
    assert chosen.output_current(state)[1] - resting == pytest.approx(K_MIRROR * extra, rel=0.01)


def test_tail_left_low_charges_at_the_tail_current_and_starves_the_pair(tmp_path):
    # preamplifier 2 with vd = +5 mV and its tail 1 V low: the pair passes exp(-25) of its difference current
    chosen = loop(tmp_path)
    state = chosen.settled(SPREAD)
    state[18] = state[H.VOUT] + 5e-3
    state[10] = chosen.tail.settled_at(5e-3, chosen.level(state[H.VOUT]))
    state[13] = chosen.pair(state)[0][1]
    driven = chosen.output_current(state)[1]
    state[10] -= 1.0
    state[13] = 0.0
    starved = chosen.output_current(state)[1]
    rates = chosen.slope(state, (0.9, state[18], 1.5))
    assert rates[10] == pytest.approx(I_T / 1e-13, rel=1e-6)
    idle = float(chosen.preamp.currents(np.zeros(1), state[1:2] - state[H.VR], chosen.level(state[H.VOUT]))[0])
    assert starved == pytest.approx(idle, abs=1e-12)
    known = preamp_current(5e-3, 0.0, 0.5e-3) - preamp_current(0.0, 0.0, 0.5e-3)
    assert driven - idle == pytest.approx(known, rel=0.01)


def test_mirror_passes_the_inp_half_late(tmp_path):
    # Q of preamplifier 2 held 100 nA below the INP half's current: the output takes 100 nA more, and Q closes
    # the gap at 100 nA / tau_mirror
    chosen = loop(tmp_path)
    state = chosen.settled(SPREAD)
    resting = chosen.output_current(state)[1]
    state[13] -= 1e-7
    assert chosen.output_current(state)[1] - resting == pytest.approx(1e-7, rel=1e-6)
    assert chosen.slope(state, SPREAD)[13] == pytest.approx(1e-7 / 5e-9, rel=1e-6)


def test_tail_couples_an_input_step_and_injects_into_vout(tmp_path):
    # C_a = C_T / 4 takes a quarter of the input's slope into the tail; with a tail 1 V low, C_b = C_T / 10
    # puts I_tail C_b / C_T into VOUT over C_L + 3 C_b (1 - C_b / C_T)
    chosen = loop(tmp_path, c_tail_input=2.5e-14)
    state = chosen.settled(SPREAD)
    drive = (0.9, 1.2 + 0.02, 1.5)
    assert chosen.slope(state, drive)[10] == pytest.approx(0.25 * 0.02 / 2e-7, rel=1e-3)
    chosen = loop(tmp_path, c_tail_feedback=1e-14, c_vfb=3e-14)
    state = chosen.settled(SPREAD)
    state[10] -= 1.0
    assert chosen.slope(state, SPREAD)[H.VOUT] == pytest.approx(I_T * 0.1 / (5e-13 + 3e-14 * 0.9), rel=1e-3)


def test_input_lanes_couple_into_vout(tmp_path):
    # an input moving at 0.1 V / 0.2 us puts 6 fF times that into VOUT, which carries the follower's 0.5 pF
    chosen = loop(tmp_path, c_lane_input=6e-15, c_vfb=6e-15)
    state = chosen.settled(SPREAD)
    rate = chosen.slope(state, (0.9, 1.3, 1.5))[H.VOUT]
    assert rate == pytest.approx(6e-15 * 0.1 / 2e-7 / 5.06e-13, rel=1e-3)
    assert chosen.slope(state, (0.9, 1.1, 1.5))[H.VOUT] == pytest.approx(-rate, rel=1e-3)


def test_mirror_gate_follows_the_tail_and_the_output(tmp_path):
    # a tail charging at I_tail / C_T moves CD by C_gt / C_CD of that, an output moving moves it by C_gv / C_CD
    chosen = loop(tmp_path, c_gate_tail=4e-15)
    state = chosen.settled(SPREAD)
    state[10] -= 1.0
    rates = chosen.slope(state, SPREAD)
    assert rates[7] == pytest.approx(4e-15 / 2e-14 * I_T / 1e-13, rel=1e-3)
    chosen = loop(tmp_path, c_gate_output=4e-15)
    state = chosen.settled(SPREAD)
    state[4] -= 0.01
    rates = chosen.slope(state, SPREAD)
    assert rates[7] == pytest.approx(4e-15 / 2e-14 * rates[1], rel=1e-3)


# the hand-over

def test_handover_of_a_far_landing_follows_the_input(tmp_path):
    # the loop is fast against tau_input: VOUT = VIN2 - 0.5 mV enters the band around 1.0 V where
    # 0.2 V exp(-t / tau_input) = 2.5 mV
    assert handover(tmp_path, (0.9, 1.0, 1.5)) == pytest.approx(2e-7 * math.log(80), rel=0.1)


def test_handover_inside_the_band_takes_no_time(tmp_path):
    assert handover(tmp_path, (0.9, 1.2005, 1.5)) == 0.0
    assert handover(tmp_path, (0.8, 1.2, 1.5)) == 0.0


def test_handover_from_a_clamp_is_not_longer_with_a_smaller_output_capacitance(tmp_path):
    # VIN2 leaves the median, and the preamplifier at the upper (lower) clamp takes over
    for after in ((0.9, 1.6, 1.5), (0.9, 0.8, 1.5)):
        small, large = handover(tmp_path, after, 1e-12), handover(tmp_path, after, 2e-12)
        assert 0 < small < large


def test_a_slower_mirror_gate_pushes_the_output_off_the_clamp_sooner(tmp_path):
    # VIN1 rises past the median and its preamplifier leaves the clamp below, where CD settles 80 nA deep:
    # CD lags behind V*(u), and a larger C_CD keeps more of the mirror's current flowing into the output
    settled = 2.6 + 0.5 * (U + 0.45)
    times = [handover(tmp_path, (1.205, 1.2, 1.5), settled=settled, c_gate=c) for c in (1e-15, 1e-13, 3e-13)]
    assert 0 < times[2] < times[1] < times[0]


def test_handover_that_does_not_settle_in_the_window_takes_the_window(tmp_path):
    # as in the settle bench: VOUT is still outside the band at the window's end
    assert handover(tmp_path, (0.9, 1.0, 1.5), stop=0.4e-6) == pytest.approx(0.4e-6, rel=0.02)


# measurements of the hand-over's parts

def test_follower_time_constant_of_a_known_pole():
    # 0.987 / (1 + j f / 8.41 MHz) on the bench's grid of 20 points a decade: the nearest point is 6 % off
    table = model.read_table(CASES / "model_follower_pole.dat", ["frequency", "v(vout)"])
    tau = model.pole_time_constant(table["frequency"], table["v(vout)"])
    assert tau == pytest.approx(1 / (2 * math.pi * 10 ** 6.925), rel=1e-3)


def test_follower_time_constant_needs_the_whole_pole(tmp_path):
    table = model.read_table(CASES / "model_follower_pole.dat", ["frequency", "v(vout)"])
    frequency, response = table["frequency"], table["v(vout)"]
    below = frequency < 2e6
    with pytest.raises(ValueError, match="-45"):
        model.pole_time_constant(frequency[below], response[below])
    with pytest.raises(ValueError, match="near zero"):
        model.pole_time_constant(frequency, -response)
    with pytest.raises(ValueError):
        model.pole_time_constant(frequency[::-1], response[::-1])
    with pytest.raises(ValueError):
        model.pole_time_constant(frequency, response[1:])
    garbled = (CASES / "model_follower_pole.dat").read_text().replace("e+06", "e+O6", 1)
    (tmp_path / "garbled.dat").write_text(garbled)
    with pytest.raises(ValueError, match="not numbers"):
        model.read_table(tmp_path / "garbled.dat", ["frequency", "v(vout)"])
    with pytest.raises(OSError):
        model.read_table(tmp_path / "absent.dat", ["frequency", "v(vout)"])


FREQUENCY = 10 ** (np.arange(0, 161) / 20)


def test_capacitance_of_a_known_admittance():
    w = 2 * np.pi * FREQUENCY
    assert model.capacitance(FREQUENCY, 3e-6 + 1j * w * 0.25e-12) == pytest.approx(0.25e-12, rel=1e-9)
    assert model.capacitance(FREQUENCY, 3e-6 + 1j * w * 0.25e-12, at=1e6) == pytest.approx(0.25e-12, rel=1e-9)
    with pytest.raises(ValueError):
        model.capacitance(FREQUENCY[FREQUENCY < 5e4], 1j * w[FREQUENCY < 5e4])


def test_resistance_of_a_known_sweep():
    current = np.arange(0, 100.1e-9, 10e-9)
    assert model.resistance(current, 1.5e5 * current) == pytest.approx(1.5e5, rel=1e-9)
    assert model.resistance(current, 2e-3 + 3e5 * current) == pytest.approx(3e5, rel=1e-9)
    with pytest.raises(ValueError):
        model.resistance(current, -1.5e5 * current)
    with pytest.raises(ValueError):
        model.resistance(current, 1.5e5 * current + 1e12 * current ** 2)
    with pytest.raises(ValueError):
        model.resistance(current[::-1], 1.5e5 * current[::-1])
    with pytest.raises(ValueError):
        model.resistance(current[:2], 1.5e5 * current[:2])


def test_series_capacitance_of_a_known_zero():
    # V_Z / V_k = j w R C1 / (1 + j w R (C1 + C_Z)) with 4 fF on Z: C1 from the ratio and R
    w = 2 * np.pi * FREQUENCY
    r, c1, cz = 1.56e5, 0.147e-12, 4e-15
    ratio = 1j * w * r * c1 / (1 + 1j * w * r * (c1 + cz))
    assert model.series_capacitance(FREQUENCY, ratio, r) == pytest.approx(c1, rel=1e-3)
    assert model.series_capacitance(FREQUENCY, ratio, 2 * r) == pytest.approx(c1 / 2, rel=1e-3)


def test_folding_sink_of_a_known_sweep():
    # the output falls one for one from -I_tail until the INP half takes its 375 nA sink, then the INN half
    # takes the rest and the output rises again
    driven = np.arange(0, 300.1e-9, 1e-9)
    tail, sink = 250e-9, 375e-9
    output = 2e-10 - tail - np.minimum(driven, sink - tail) + np.maximum(driven - (sink - tail) - 20e-9, 0)
    assert model.folding_sink(driven, output, tail) == pytest.approx(sink, rel=1e-6)
    assert model.folding_sink(driven, output, 2 * tail) == pytest.approx(sink + tail, rel=1e-6)
    with pytest.raises(ValueError, match="still falls"):
        model.folding_sink(driven[:100], output[:100], tail)
    with pytest.raises(ValueError, match="follow"):
        model.folding_sink(driven, np.where(driven < 200e-9, -tail, output), tail)
    with pytest.raises(ValueError):
        model.folding_sink(driven[::-1], output[::-1], tail)


def test_an_overdriven_half_takes_no_more_than_its_sink(tmp_path):
    # preamplifier 2's tail 0.2 V above T*: the pair would take e^5 of I_tail, each half no more than I_sink
    chosen = loop(tmp_path)
    state = chosen.settled(SPREAD)
    state[10] += 0.2
    inp, inn, _ = chosen.pair(state)
    assert inp[1] == inn[1] == pytest.approx(1.5 * I_T)
    assert chosen.slope(state, SPREAD)[10] == pytest.approx((I_T - 3 * I_T) / 1e-13, rel=1e-6)
