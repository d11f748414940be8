import math
import re
import struct
from pathlib import Path

import pytest

import noise_plot

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent

# 100 nV/sqrt(Hz) from 1 Hz to 1 MHz, and to 100 MHz
FLAT_RMS = 1e-7 * math.sqrt(1e6 - 1)
FLAT_FULL_RMS = 1e-7 * math.sqrt(1e8 - 1)


def test_flat_spectrum():
    frequency, density = noise_plot.read_spectrum(CASES / "noise_flat.dat")
    assert frequency == [10.0**k for k in range(7)]
    assert density == [1e-7] * 7
    assert noise_plot.rms(frequency, density) == pytest.approx(FLAT_RMS, rel=1e-9)


def test_flat_spectrum_over_both_bands():
    frequency, density = noise_plot.read_spectrum(CASES / "noise_flat_full.dat")
    assert noise_plot.rms(frequency, density) == pytest.approx(FLAT_RMS, rel=1e-9)
    assert noise_plot.rms(frequency, density, high=noise_plot.FULL_HZ) == pytest.approx(FLAT_FULL_RMS, rel=1e-9)


def test_row_band_ignores_the_noise_above_it():
    # 100 nV/sqrt(Hz) to 1 MHz, the power rising linearly to (400 nV)^2 at 10 MHz and flat to 100 MHz
    frequency, density = noise_plot.read_spectrum(CASES / "noise_rising.dat")
    assert noise_plot.rms(frequency, density) == pytest.approx(FLAT_RMS, rel=1e-9)
    power = 1e-14 * (1e6 - 1) + 9e6 * (1e-14 + 16e-14) / 2 + 9e7 * 16e-14
    assert noise_plot.rms(frequency, density, high=noise_plot.FULL_HZ) == pytest.approx(math.sqrt(power), rel=1e-9)


def test_short_spectrum_fails_the_full_band():
    frequency, density = noise_plot.read_spectrum(CASES / "noise_short.dat")
    assert noise_plot.rms(frequency, density) == pytest.approx(FLAT_RMS, rel=1e-9)
    with pytest.raises(ValueError, match=r"to 1e\+07 Hz, expected 1 Hz to 1e\+08 Hz"):
        noise_plot.rms(frequency, density, high=noise_plot.FULL_HZ)


def test_band_is_cut_from_a_wider_spectrum():
    assert noise_plot.rms([0.1, 1e7], [2e-7, 2e-7]) == pytest.approx(2 * FLAT_RMS, rel=1e-9)


def test_sloped_power_is_exact():
    # density squared rising linearly from 0 to 2e-14 V^2/Hz across the band
    total = noise_plot.rms([1.0, 1e6], [0.0, math.sqrt(2e-14)])
    assert total == pytest.approx(math.sqrt((1e6 - 1) * 1e-14), rel=1e-9)


def test_narrow_spectrum_fails():
    frequency, density = noise_plot.read_spectrum(CASES / "noise_narrow.dat")
    with pytest.raises(ValueError, match="expected 1 Hz to 1e"):
        noise_plot.rms(frequency, density)


def test_silent_spectrum_fails():
    with pytest.raises(ValueError):
        noise_plot.rms([1.0, 1e6], [0.0, 0.0])


@pytest.mark.parametrize("name", ["noise_empty", "noise_header_only", "noise_garbled_number",
                                  "noise_garbled_row", "noise_swapped_columns", "noise_swapped_values"])
def test_bad_spectra_fail(name):
    with pytest.raises(ValueError):
        noise_plot.read_spectrum(CASES / f"{name}.dat")


def test_garbled_line_is_named():
    with pytest.raises(ValueError, match=r"noise_garbled_row\.dat:5:"):
        noise_plot.read_spectrum(CASES / "noise_garbled_row.dat")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise_plot.read_spectrum(tmp_path / "absent.dat")


def test_main_fails_on_a_bad_run(tmp_path):
    png = tmp_path / "noise.png"
    with pytest.raises(ValueError):
        noise_plot.main([str(png), f"tt={CASES / 'noise_flat_full.dat'}", f"ff_hot={CASES / 'noise_header_only.dat'}"])
    with pytest.raises(ValueError, match="expected 1 Hz to 1e\\+08 Hz"):
        noise_plot.main([str(png), f"tt={CASES / 'noise_flat_full.dat'}", f"ss_cold={CASES / 'noise_flat.dat'}"])
    with pytest.raises(SystemExit) as stop:
        noise_plot.main([str(png), str(CASES / "noise_flat.dat")])
    assert stop.value.code != 0
    assert not png.exists()


def test_main_prints_both_totals(tmp_path, capsys):
    png = tmp_path / "noise.png"
    assert noise_plot.main([str(png), f"tt={CASES / 'noise_flat_full.dat'}", f"ff_hot={CASES / 'noise_rising.dat'}"]) == 0
    out = capsys.readouterr().out
    assert f"tt: {1e6 * FLAT_RMS:.1f} uV rms from 1 Hz to 1 MHz, {1e6 * FLAT_FULL_RMS:.1f} uV rms to 100 MHz" in out
    assert f"ff_hot: {1e6 * FLAT_RMS:.1f} uV rms from 1 Hz to 1 MHz," in out
    header = png.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (600, 400)


def test_more_corners_than_colours_fail(tmp_path):
    png = tmp_path / "noise.png"
    runs = [f"c{k}={CASES / 'noise_flat_full.dat'}" for k in range(len(noise_plot.COLOURS) + 1)]
    with pytest.raises(ValueError, match="at most 5 colours"):
        noise_plot.main([str(png)] + runs)
    assert not png.exists()
    assert noise_plot.main([str(png)] + runs[:-1]) == 0


def test_bench_writes_the_bands_and_columns():
    deck = (ROOT / "benches" / "noise.sp").read_text()
    sweeps = re.findall(r"^noise\s+v\(out\)\s+\w+\s+dec\s+\d+\s+(\S+)\s+(\S+)\s*$", deck, re.MULTILINE)
    assert sweeps == [("1", "1meg"), ("1", "100meg")]
    assert (noise_plot.LOW_HZ, noise_plot.HIGH_HZ, noise_plot.FULL_HZ) == (1.0, 1e6, 1e8)
    row = re.search(r"1meg\s*\n(.*?)^noise\s", deck, re.MULTILINE | re.DOTALL)
    assert row and re.search(r"^echo \"noise_uv = \$&noise_uv\"$", row.group(1), re.MULTILINE)
    full = deck[deck.index("100meg"):]
    assert re.search(r"^echo \"noise_full_uv = \$&noise_full_uv\"$", full, re.MULTILINE)
    assert re.search(r"^setplot noise3\s*$", full, re.MULTILINE)
    assert re.search(r"^wrdata\s+noise\.dat\s+onoise_spectrum\s*$", full, re.MULTILINE)
    assert re.search(r"^set wr_singlescale\s*$", deck, re.MULTILINE)
    assert re.search(r"^set wr_vecnames\s*$", deck, re.MULTILINE)
