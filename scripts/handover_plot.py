import argparse
import math
import sys
from pathlib import Path

import figures

COLUMNS = ("landing_mv", "above_us", "below_us")


def read_handover(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    header = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(header) != 1:
        raise ValueError(f"{path}: expected one table header, found {len(header)}")
    names = lines[header[0]].split()[1:]
    if tuple(names) != COLUMNS:
        raise ValueError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")

    table = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[header[0] + 1:], header[0] + 2):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"}:
            continue
        if len(fields) != len(COLUMNS) + 1:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS) + 1}")
        try:
            index = int(fields[0])
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()}") from None
        if index != len(table["landing_mv"]) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: out of order or not finite: {line.strip()}")
        for name, value in zip(COLUMNS, values):
            table[name].append(value)
    if not table["landing_mv"]:
        raise ValueError(f"{path}: header but no data")
    return table


def slowest(table):
    return max(max(table["above_us"]), max(table["below_us"]))


def plot(tables, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    colours = ("tab:blue", "tab:green", "tab:red", "tab:purple")
    for colour, (corner, table) in zip(colours, tables.items()):
        axes.plot(table["landing_mv"], table["above_us"], color=colour, marker="o", markersize=3,
                  label=f"{corner}, from the lower clamp")
        axes.plot(table["landing_mv"], table["below_us"], color=colour, marker="s", markersize=3,
                  linestyle="--", label=f"{corner}, from the upper clamp")
    axes.axhline(4.0, color="0.5", linewidth=0.8)
    axes.set_xscale("log")
    landings = sorted({landing for table in tables.values() for landing in table["landing_mv"]})
    axes.xaxis.set_major_locator(FixedLocator(landings))
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("landing from the old output (mV)")
    axes.set_ylabel("time to 90 % of the move (us)")
    axes.set_title("baomedi hand-over time", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figures.save(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the baomedi hand-over time against landing.")
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=handover.dat")
    args = parser.parse_args(argv)

    tables = figures.by_corner(parser, args.runs, read_handover)
    plot(tables, args.png)
    for corner, table in tables.items():
        print(f"{corner}: slowest hand-over {slowest(table):.3g} us")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
