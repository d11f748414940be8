import json
import math
from pathlib import Path

PREAMP_KEYS = ("gain", "secant_gain", "offset_at_balance", "balance_level")
RANK_KEYS = ("gain", "offset")
FOLLOWER_KEYS = ("gain", "shift")
NOISE_KEYS = ("frequency", "input_density", "follower_density", "forward", "feedback", "follower")


def loop_gain(preamp_gain, rank_gain, follower_gain):
    """T = A_p g_r g_f, the DC loop gain through the median preamplifier"""
    return preamp_gain * rank_gain * follower_gain


def needed_level(vin, follower_shift, rank_offset):
    """V_k,need = V_IN + V_sh + V_os,r, the preamplifier output at which VOUT = V_IN

    The follower drops V_sh from VR to VOUT, and the rank stage puts VR at V_k - V_os,r."""
    return vin + follower_shift + rank_offset


def preamp_offset(needed, balance_level, offset_at_balance, secant_gain):
    """V_os,p = V_os,bal + (V_k,need - V_bal) / A_s

    The preamplifier is balanced (zero systematic current) with its output at the level V_bal of
    its mirror's diode side, where its input offset is V_os,bal. Holding the output at any other
    level takes (V_k,need - V_bal) / A_s more, with A_s the gain over that span."""
    return offset_at_balance + (needed - balance_level) / secant_gain


def median_error(vin, preamp, rank, follower):
    """e = VOUT - V_IN = -V_os,p T / (1 + T)

    The median preamplifier's input offset, at the output level the rank stage and the follower
    need, is cancelled by the loop down to a 1 / (1 + T) part."""
    need = needed_level(vin, follower["shift"], rank["offset"])
    offset = preamp_offset(need, preamp["balance_level"], preamp["offset_at_balance"], preamp["secant_gain"])
    gain = loop_gain(preamp["gain"], rank["gain"], follower["gain"])
    return -offset * gain / (1 + gain)


def finite_gain_error(vin, preamp, rank, follower):
    """the part of e that the finite gain causes: -(V_k,need - V_bal) / A_s"""
    need = needed_level(vin, follower["shift"], rank["offset"])
    return -(need - preamp["balance_level"]) / preamp["secant_gain"]


def offset_sigma(groups):
    """sigma = sqrt(sum of sigma_g^2) over the device groups, whose mismatch is independent"""
    return math.sqrt(sum(sigma ** 2 for sigma in groups.values()))


def closed_loop(forward, feedback, follower):
    """H = F G / (1 + F G_fb) from the median input to VOUT, and S = 1 / (1 + F G_fb) for noise
    that enters at VOUT; G and G_fb are the core's gains to VR from the input and from VFB"""
    loop = follower * feedback
    return follower * forward / (1 + loop), 1 / (1 + loop)


def output_density(input_density, follower_density, forward, feedback, follower):
    """v_n,out^2 = |H|^2 v_n,in^2 + |S|^2 v_n,f^2, the core's noise referred to the median input
    and the follower's own noise at VOUT"""
    transfer, sensitivity = closed_loop(forward, feedback, follower)
    return math.sqrt(abs(transfer) ** 2 * input_density ** 2 + abs(sensitivity) ** 2 * follower_density ** 2)


def integrated_noise(frequency, density, low=1.0, high=1e6):
    """v_n = sqrt(integral of v_n,out^2 df from f_low to f_high), trapezoids of the density squared
    between the points, cut at the band's edges"""
    if len(frequency) != len(density) or len(frequency) < 2:
        raise ValueError(f"{len(frequency)} frequencies against {len(density)} densities")
    if any(f2 <= f1 for f1, f2 in zip(frequency, frequency[1:])):
        raise ValueError("frequencies must rise")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ValueError(f"spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz, expected {low:g} Hz to {high:g} Hz")
    power = [d ** 2 for d in density]
    total = 0.0
    for k in range(1, len(frequency)):
        start, stop = max(frequency[k - 1], low), min(frequency[k], high)
        if stop > start:
            rise = (power[k] - power[k - 1]) / (frequency[k] - frequency[k - 1])
            first = power[k - 1] + rise * (start - frequency[k - 1])
            last = power[k - 1] + rise * (stop - frequency[k - 1])
            total += (stop - start) * (first + last) / 2
    return math.sqrt(total)


def noise(parameters):
    """integrated output noise from 1 Hz to 1 MHz, from the blocks' spectra"""
    spectra = parameters["noise"]
    density = [output_density(*values) for values in zip(
        spectra["input_density"], spectra["follower_density"], spectra["forward"], spectra["feedback"],
        spectra["follower"])]
    return integrated_noise(spectra["frequency"], density)


def errors(parameters):
    """the model's median error of every input set, in volts, by set name"""
    return {entry["name"]: median_error(entry["median"], entry["preamp"], entry["rank"], entry["follower"])
            for entry in parameters["sets"]}


def worst(values):
    """the largest magnitude among the values"""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(abs(value) for value in values)


def agreement(predicted, measured):
    """the largest |e_model - e_transistors| over the input sets, which both must name alike"""
    if set(predicted) != set(measured) or not predicted:
        raise ValueError("the model and the transistors must cover the same input sets")
    return worst(predicted[name] - measured[name] for name in predicted)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not a finite number")
    return float(value)


def _block(entry, name, keys, where):
    block = entry.get(name)
    if not isinstance(block, dict):
        raise ValueError(f"{where}: no {name} block")
    return {key: _number(block.get(key), f"{where}.{name}.{key}") for key in keys}


def _complex(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise ValueError(f"{where}: {value!r} is not a [real, imaginary] pair")
    return complex(_number(value[0], where), _number(value[1], where))


def load_parameters(path):
    """the block parameters that the model bench wrote, checked for every key the equations use"""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("sets"), list) or not data["sets"]:
        raise ValueError(f"{path}: no input sets")

    sets = []
    for index, entry in enumerate(data["sets"]):
        where = f"{path}: set {index}"
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ValueError(f"{where}: no name")
        inputs = entry.get("inputs")
        if not isinstance(inputs, list) or len(inputs) != 3:
            raise ValueError(f"{where}: inputs must be three voltages")
        inputs = [_number(value, f"{where}.inputs") for value in inputs]
        for key in ("preamp", "rank", "follower"):
            if key in entry and not isinstance(entry[key], dict):
                raise ValueError(f"{where}: {key} is not a block")
        sets.append({"name": entry["name"], "inputs": inputs, "median": sorted(inputs)[1],
                     "preamp": _block(entry, "preamp", PREAMP_KEYS, where),
                     "rank": _block(entry, "rank", RANK_KEYS, where),
                     "follower": _block(entry, "follower", FOLLOWER_KEYS, where)})
        if sets[-1]["preamp"]["secant_gain"] == 0:
            raise ValueError(f"{where}: zero secant gain")

    groups = data.get("offset_groups")
    if not isinstance(groups, dict) or not groups:
        raise ValueError(f"{path}: no offset groups")
    groups = {name: _number(value, f"{path}: offset group {name}") for name, value in groups.items()}

    spectra = data.get("noise")
    if not isinstance(spectra, dict):
        raise ValueError(f"{path}: no noise spectra")
    lengths = {len(spectra.get(key) or []) for key in NOISE_KEYS}
    if len(lengths) != 1 or 0 in lengths:
        raise ValueError(f"{path}: noise spectra missing or of unequal lengths")
    noise_data = {}
    for key in NOISE_KEYS:
        convert = _complex if key in ("forward", "feedback", "follower") else _number
        noise_data[key] = [convert(value, f"{path}: noise {key}") for value in spectra[key]]

    return {"corner": data.get("corner", ""), "sets": sets, "offset_groups": groups, "noise": noise_data}
