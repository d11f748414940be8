"""The general method of benches/loop.sp, run on five loops of known gain."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/loop.sp"
KNOWN = ROOT / "tests/cases/loop_known.sp"
FIRST = "* loop gain, general method"
AFTER = "* mirror pole of state 1"
FIGURES = ("pm_deg", "pm_voltage_deg", "loop_gain_db", "unity_gain_hz")
STATE = re.compile(r"^state (\S+): unity gain (\S+) Hz, phase margin (\S+) deg, "
                   r"voltage injection alone (\S+) deg, dc loop gain (\S+) dB$", re.M)

# the loops of loop_known.sp: the stage's dc gain and its poles as (R, C), the source resistance, the load
LOOPS = {
    1: (1000, [(1e6, 530e-12)], 40e3, 1e6, 0.6e-12),
    2: (300, [(10e3, 16e-9), (1e3, 53e-12)], 36e3, 400e3, 0.5e-12),
    3: (100, [(1e6, 32e-12), (1e3, 227e-12)], 45e3, 1e6, 1e-12),
    4: (2000, [(100e3, 10.6e-9), (1e3, 40e-12)], 40e3, 200e3, 1.5e-12),
    5: (50, [(1e6, 8e-12)], 42e3, 2e6, 3e-12),
}
FREQUENCY = np.logspace(0, 8, 160001)


class LoopError(Exception):
    pass


def section(path):
    """the general method's lines of a loop deck, verbatim"""
    lines = Path(path).read_text().split("\n")
    marks = [line.strip() for line in lines]
    if marks.count(FIRST) != 1 or marks.count(AFTER) != 1 or marks.index(FIRST) > marks.index(AFTER):
        raise LoopError(f"{path}: no single section from '{FIRST}' to '{AFTER}'")
    return "\n".join(lines[marks.index(FIRST):marks.index(AFTER)])


def run(folder, bench=BENCH):
    """the known loops measured by the bench's section, after the missing value the bench presets"""
    circuit = [line for line in KNOWN.read_text().split("\n") if line.strip().lower() != ".end"]
    echoes = [f'echo "{name} = ${name}"' for name in FIGURES]
    control = [".control", "set num_threads=1", "let missing = 1e30", section(bench), *echoes, ".endc", ".end"]
    (folder / "loop.sp").write_text("\n".join(circuit + control) + "\n")
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop.log").write_text(log)
    if result.returncode:
        raise LoopError(f"ngspice exit {result.returncode}")
    return log


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"not a number: {text}") from None
    if not np.isfinite(value):
        raise LoopError(f"not finite: {text}")
    return value


def parse(log):
    """per state (unity gain Hz, margin deg, voltage injection alone deg, dc loop gain dB), and the figures"""
    states = {}
    for match in STATE.finditer(log):
        states[match[1]] = tuple(number(text) for text in match.groups()[1:])
    if sorted(states) != [str(n) for n in LOOPS] or len(STATE.findall(log)) != len(LOOPS):
        raise LoopError(f"state lines for {sorted(states)}, not one for each of {list(LOOPS)}")
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise LoopError(f"{len(found)} lines for {name}")
        figures[name] = number(found[0])
    return {int(n): values for n, values in states.items()}, figures


def loop_gains(gain, poles, source, resistance, capacitance):
    """the return ratio of the controlled source, and what the voltage injection alone reads"""
    s = 2j * np.pi * FREQUENCY
    stage = gain / np.prod([1 + s * r * c for r, c in poles], axis=0)
    load = resistance / (1 + s * resistance * capacitance)
    return stage * load / (source + load), stage + source / load


def margin(gain):
    """unity gain frequency and phase margin at the first fall through 0 dB"""
    k = np.flatnonzero(np.abs(gain) < 1)[0]
    level = np.log(np.abs(gain[k - 1:k + 1]))
    share = level[0] / (level[0] - level[1])
    frequency = np.log(FREQUENCY[k - 1:k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))[k - 1:k + 1]
    return (np.exp(frequency[0] + share * (frequency[1] - frequency[0])),
            180 + phase[0] + share * (phase[1] - phase[0]))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return parse(run(tmp_path_factory.mktemp("loop")))


@pytest.mark.parametrize("n", LOOPS)
def test_general_method_finds_the_true_loop_gain(measured, n):
    unity, pm, _, dc = measured[0][n]
    true, _ = loop_gains(*LOOPS[n])
    true_unity, true_pm = margin(true)
    assert pm == pytest.approx(true_pm, abs=0.3)
    assert unity == pytest.approx(true_unity, rel=0.01)
    assert dc == pytest.approx(20 * np.log10(abs(true[0])), abs=0.05)


@pytest.mark.parametrize("n", LOOPS)
def test_voltage_injection_alone_reads_high(measured, n):
    # the voltage injection reads A + Rout/Z_load, and near the crossover Rout/Z_load is mostly
    # j w Rout C_load, a lead that props up the phase, so the margin comes out optimistic
    _, pm, voltage_pm, _ = measured[0][n]
    true, voltage = loop_gains(*LOOPS[n])
    assert voltage_pm - margin(true)[1] > 2
    assert voltage_pm - pm > 2
    assert voltage_pm == pytest.approx(margin(voltage)[1], abs=0.3)


def test_figures_are_the_worst_states(measured):
    states, figures = measured
    true = [loop_gains(*LOOPS[n])[0] for n in LOOPS]
    assert figures["pm_deg"] == pytest.approx(min(margin(gain)[1] for gain in true), abs=0.3)
    assert figures["pm_deg"] == pytest.approx(min(values[1] for values in states.values()), abs=1e-3)
    assert figures["pm_voltage_deg"] == pytest.approx(min(values[2] for values in states.values()), abs=1e-3)
    assert figures["loop_gain_db"] == pytest.approx(min(20 * np.log10(abs(gain[0])) for gain in true), abs=0.05)
    assert figures["unity_gain_hz"] == pytest.approx(min(margin(gain)[0] for gain in true), rel=0.01)


@pytest.mark.parametrize("mark", [FIRST, AFTER])
def test_a_bench_without_its_marks_fails(tmp_path, mark):
    bench = tmp_path / "loop.sp"
    bench.write_text("\n".join(line for line in BENCH.read_text().split("\n") if line.strip() != mark))
    with pytest.raises(LoopError):
        section(bench)
    with pytest.raises(LoopError):
        run(tmp_path, bench)


@pytest.mark.parametrize("fault", ["state 3", "garbled", "figure", "empty"])
def test_a_broken_log_fails(tmp_path, fault):
    log = run(tmp_path)
    parse(log)
    broken = {
        "state 3": re.sub(r"^state 3:.*\n", "", log, flags=re.M),
        "garbled": re.sub(r"phase margin \S+ deg", "phase margin nan deg", log, count=1),
        "figure": re.sub(r"^pm_deg = .*\n", "", log, flags=re.M),
        "empty": "",
    }[fault]
    with pytest.raises(LoopError):
        parse(broken)
