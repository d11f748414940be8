import os
import subprocess
import sys
from pathlib import Path

import pytest

import model_bench as bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

EXTRACTED = """.subckt baomedi_core VDD VSS VIN1 VIN2 VIN3 VFB VR NB NBF NCAS PB PCAS PD PD_B
X0 xp2_f1 VIN2 xp2_t xp2_t sg13_hv_pmos w=10u l=1u
X1 xp2_e2 xp2_d1 VDD VDD sg13_hv_pmos w=10u l=2u
X2 xp2_f2 NBF xp2_s2 VSS sg13_hv_nmos w=2u l=10u
X3 xr_t2 v2 VDD VSS sg13_hv_nmos w=2u l=1u
X4 xp2_d1 PCAS xp2_e1 VDD sg13_hv_pmos w=10u l=1u
X5 VDD v2 xp2_ct VSS sg13_hv_nmos w=4u l=1u
.ends
.subckt baomedi_bias VDD VSS IBIAS NB NBF NCAS PB PCAS PD PD_B
XMFA NBF NBF SF VSS sg13_hv_nmos w=2u l=10u $ sink diode
.ends
"""


def test_known_table_with_a_complex_column():
    table = bench.read_table(CASES / "model_ac.dat")
    assert table["frequency"] == [1.0, 1e3]
    assert table["v(out)"][1] == pytest.approx(complex(0.98668, -1.2921e-4))


def test_known_sweep():
    table = bench.read_table(CASES / "model_sweep.dat")
    assert table["v-sweep"] == pytest.approx([0.1, 0.0, -0.1, -0.2])
    assert table["v(vr)"][3] == pytest.approx(1.82)


def test_empty_and_garbled_tables_fail(tmp_path):
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "model_sweep.dat").read_text().replace("1.4200000000e+00", "1.42OO"))
    short = tmp_path / "short.dat"
    short.write_text((CASES / "model_sweep.dat").read_text().replace(" 2.6800000000e+00\n", "\n", 1))
    for path in (empty, garbled, short, tmp_path / "absent.dat"):
        with pytest.raises((ValueError, OSError)):
            bench.read_table(path)


def test_crossing_in_both_directions():
    assert bench.crossing([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], 3.0) == pytest.approx(1.5)
    assert bench.crossing([2.0, 1.0, 0.0], [4.0, 2.0, 0.0], 3.0) == pytest.approx(1.5)
    assert bench.crossing([0.0, 1.0], [1.0, -1.0], 0.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        bench.crossing([0.0, 1.0], [0.0, 1.0], 2.0)


def test_value_at_and_outside():
    assert bench.value_at([0.0, 1.0, 2.0], [1.0, 3.0, 7.0], 1.5) == pytest.approx(5.0)
    assert bench.value_at([2.0, 1.0, 0.0], [7.0, 3.0, 1.0], 0.5) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        bench.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_slope_of_a_line_and_of_too_few_points():
    xs = [0.1 * k for k in range(11)]
    assert bench.slope(xs, [3 * x + 1 for x in xs], 0.5, 0.2) == pytest.approx(3.0)
    assert bench.slope(xs, [-2 * x for x in xs], 0.5, 0.2) == pytest.approx(-2.0)
    with pytest.raises(ValueError):
        bench.slope(xs, xs, 0.5, 0.05)


def test_sigma_of_known_samples():
    assert bench.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    assert bench.sigma([4.0, 3.0, 2.0, 1.0]) == pytest.approx(1.2909944)


def test_groups_of_extracted_and_schematic_devices():
    assert bench.group_of("pmos", "xp2_f1", "VIN2", "xp2_t") == "input_pair"
    assert bench.group_of("pmos", "F2", "INN", "T") == "input_pair"
    assert bench.group_of("pmos", "xp2_e2", "xp2_d1", "VDD") == "mirror"
    assert bench.group_of("pmos", "VDD", "xp2_d1", "xp2_e2") == "mirror"
    assert bench.group_of("pmos", "xp2_d1", "PCAS", "xp2_e1") == "others"
    assert bench.group_of("nmos", "xp2_f2", "NBF", "xp2_s2") == "folding_sinks"
    assert bench.group_of("nmos", "xr_t2", "v2", "VDD") == "rank_pairs"
    assert bench.group_of("nmos", "VR", "VR", "T1") == "rank_pairs"
    assert bench.group_of("nmos", "VDD", "v2", "xp2_ct") == "others"
    assert bench.group_of("nmos", "T1", "NB", "VSS") == "others"


def test_mismatch_only_in_the_group():
    for group, kept in (("input_pair", ["X0"]), ("mirror", ["X1"]), ("folding_sinks", ["X2"]),
                        ("rank_pairs", ["X3"]), ("others", ["X4", "X5", "XMFA"])):
        lines = bench.with_mismatch_in(EXTRACTED, group).split("\n")
        free = [line.split()[0] for line in lines if "sg13_hv_" in line and "mm_ok=0" not in line]
        assert free == kept
    # the switch goes before an inline comment, so ngspice still reads it
    assert "l=10u mm_ok=0 $ sink diode" in bench.with_mismatch_in(EXTRACTED, "mirror")


def test_group_without_devices_fails():
    with pytest.raises(ValueError):
        bench.with_mismatch_in(EXTRACTED.replace("VIN2", "VSS"), "input_pair")


def test_opened_top_level():
    top = bench.top_level((ROOT / "cells/baomedi.spice").read_text())
    assert top[0].lower().startswith(".subckt baomedi ")
    assert not any(line.lower().startswith(".include") for line in top)
    ports = EXTRACTED.split("\n")[0].split()[2:]
    text = bench.opened(top, ports)
    loop, stage = text.split(".ends\n")[:2]
    assert loop.split("\n")[0].endswith(" VFB VR")
    core = next(line for line in loop.split("\n") if line.endswith("baomedi_core"))
    assert core.split()[1 + ports.index("VFB")] == "VFB"
    assert core.split()[1 + ports.index("VR")] == "VR"
    assert "baomedi_core" not in stage
    assert "VIN1" not in stage.split("\n")[0]


def test_other_subckts_keep_the_loads_and_drop_the_top_level():
    text = bench.other_subckts((ROOT / "cells/baomedi.spice").read_text())
    assert text.lower().startswith(".subckt baomedi_loads ")
    assert ".subckt baomedi " not in text.lower() and ".include" not in text.lower()
    assert text.lower().count(".ends") == 1


def test_bench_outside_signoff_fails():
    result = subprocess.run([sys.executable, str(ROOT / "model/model_bench.py")], capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                            timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_log_errors():
    assert bench.ERROR_LINE.search("Note: Transient op started\n")
    assert bench.ERROR_LINE.search("Error: no such vector v(out)\n")
    assert bench.ERROR_LINE.search("meas dc level failed!\n")
    clean = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nv(out) = 1.2e+00\n"
    assert not bench.ERROR_LINE.search(clean)


def test_bench_needs_the_corner_supply(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(bench.SimulationError):
        bench.Bench(environment)
