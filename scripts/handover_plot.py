import argparse
import math
import sys
from pathlib import Path

import figures

# hand-over cases in the deck's column order, with their legend text and line style
CASES = {
    "top_rise_us": ("near the top, rising", "-", "^", "full"),
    "bottom_fall_us": ("near the bottom, falling", "--", "v", "full"),
    "middle_rise_us": ("middle, rising", "-.", "^", "none"),
    "middle_fall_us": ("middle, falling", ":", "v", "none"),
}
COLUMNS = ("landing_mv",) + tuple(CASES)
COLOURS = ("tab:blue", "tab:green", "tab:red", "tab:purple", "tab:orange")
LIMIT_US = 4.0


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
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite: {line.strip()}")
        landings = table["landing_mv"]
        if index != len(landings) or values[0] <= (landings[-1] if landings else 0.0):
            raise ValueError(f"{path}:{number}: row out of order: {line.strip()}")
        if min(values[1:]) < 0:
            raise ValueError(f"{path}:{number}: negative time: {line.strip()}")
        for name, value in zip(COLUMNS, values):
            table[name].append(value)
    if not table["landing_mv"]:
        raise ValueError(f"{path}: header but no data")
    return table


def slowest(table):
    """(time in us, case column, landing in mV) of the slowest hand-over; the first wins a tie"""
    worst = None
    for case in CASES:
        for landing, time in zip(table["landing_mv"], table[case]):
            if worst is None or time > worst[0]:
                worst = (time, case, landing)
    return worst


XLABEL = "landing from the old output (mV)"
YLABEL = "time to within 2 mV of the new median (us)"


def label_axes(axes, ticks, xlabel, ylabel, title):
    """x ticks at the given values, printed as plain numbers with no minor ticks, the labels and a light grid"""
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator

    axes.xaxis.set_major_locator(FixedLocator(ticks))
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes.xaxis.set_minor_locator(NullLocator())
    axes.tick_params(labelsize=8)
    axes.set_xlabel(xlabel, fontsize=9)
    axes.set_ylabel(ylabel, fontsize=9)
    axes.set_title(title, fontsize=10)
    axes.grid(True, linewidth=0.3)


def plot(tables, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    if len(tables) > len(COLOURS):
        raise ValueError(f"{len(tables)} corners, at most {len(COLOURS)} colours")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for colour, table in zip(COLOURS, tables.values()):
        for case, (_, style, marker, fill) in CASES.items():
            axes.plot(table["landing_mv"], table[case], color=colour, linestyle=style, linewidth=1,
                      marker=marker, markersize=4, fillstyle=fill, clip_on=False)
    axes.axhline(LIMIT_US, color="0.3", linewidth=1.2)

    # the ticks are the landings simulated
    axes.set_xscale("log")
    axes.set_xlim(1, 50)
    axes.set_ylim(bottom=0)
    landings = sorted({landing for table in tables.values() for landing in table["landing_mv"]})
    label_axes(axes, landings, XLABEL, YLABEL, "baomedi hand-over time")

    # one legend for the corners' colours, one for the cases' line styles
    corners = [Line2D([], [], color=colour, linewidth=2) for colour in COLOURS[:len(tables)]]
    first = axes.legend(corners, list(tables), title="corner", fontsize=7, title_fontsize=7,
                        loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    axes.add_artist(first)
    cases = [Line2D([], [], color="black", linestyle=style, linewidth=1, marker=marker, markersize=4,
                    fillstyle=fill) for _, style, marker, fill in CASES.values()]
    cases.append(Line2D([], [], color="0.3", linewidth=1.2))
    labels = [label for label, *_ in CASES.values()] + [f"limit, {LIMIT_US:g} us"]
    axes.legend(cases, labels, title="case", fontsize=7, title_fontsize=7,
                loc="lower left", bbox_to_anchor=(1.02, 0.0), borderaxespad=0, handlelength=3)
    figure.subplots_adjust(left=0.1, right=0.66, bottom=0.12, top=0.92)
    figures.save(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the baomedi hand-over time against landing.")
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=handover.dat")
    args = parser.parse_args(argv)

    tables = figures.by_corner(parser, args.runs, read_handover)
    plot(tables, args.png)
    for corner, table in tables.items():
        time, case, landing = slowest(table)
        print(f"{corner}: slowest hand-over {time:.3g} us, {CASES[case][0]}, {landing:g} mV landing")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
