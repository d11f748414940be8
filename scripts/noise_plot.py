import argparse
import math
import sys
from pathlib import Path

import figures

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import baomedi_model  # noqa: E402

COLUMNS = ("frequency", "onoise_spectrum")
LOW_HZ = 1.0
HIGH_HZ = 1e6
FULL_HZ = 1e8
COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange")


def read_spectrum(path):
    path = Path(path)
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")
    number, names = rows.pop(0)
    if tuple(names) != COLUMNS:
        raise ValueError(f"{path}:{number}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} points, expected a spectrum")

    frequency, density = [], []
    for number, fields in rows:
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            hertz, volts = (float(field) for field in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not (math.isfinite(hertz) and math.isfinite(volts)) or volts < 0:
            raise ValueError(f"{path}:{number}: not a noise density: {' '.join(fields)}")
        if hertz <= (frequency[-1] if frequency else 0):
            raise ValueError(f"{path}:{number}: frequency not rising: {' '.join(fields)}")
        frequency.append(hertz)
        density.append(volts)
    return frequency, density


def rms(frequency, density, low=LOW_HZ, high=HIGH_HZ):
    total = baomedi_model.integrated_noise(frequency, density, low, high)
    if total <= 0:
        raise ValueError(f"no noise from {low:g} Hz to {high:g} Hz")
    return total


def plot(spectra, totals, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import EngFormatter, FuncFormatter, LogLocator, NullFormatter

    if len(spectra) > len(COLOURS):
        raise ValueError(f"{len(spectra)} corners, at most {len(COLOURS)} colours")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for colour, (corner, (frequency, density)) in zip(COLOURS, spectra.items()):
        band, full = (1e6 * total for total in totals[corner])
        axes.plot(frequency, [1e9 * volts for volts in density], color=colour, linewidth=1.2,
                  label=f"{corner}, {band:.1f} uV rms to {HIGH_HZ / 1e6:g} MHz, {full:.1f} uV to {FULL_HZ / 1e6:g} MHz")
    axes.axvline(HIGH_HZ, color="grey", linestyle=":", linewidth=1)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.xaxis.set_major_formatter(EngFormatter(sep=""))
    axes.yaxis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/sqrt(Hz))")
    axes.set_title(f"baomedi output noise, {LOW_HZ:g} Hz to {FULL_HZ / 1e6:g} MHz", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figures.save(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the baomedi output noise spectrum.")
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=noise.dat")
    args = parser.parse_args(argv)

    spectra = figures.by_corner(parser, args.runs, read_spectrum)
    totals = {corner: (rms(*spectrum), rms(*spectrum, high=FULL_HZ)) for corner, spectrum in spectra.items()}
    plot(spectra, totals, args.png)
    for corner, (band, full) in totals.items():
        print(f"{corner}: {1e6 * band:.1f} uV rms from {LOW_HZ:g} Hz to {HIGH_HZ / 1e6:g} MHz, "
              f"{1e6 * full:.1f} uV rms to {FULL_HZ / 1e6:g} MHz")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
