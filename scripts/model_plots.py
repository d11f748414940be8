"""The datasheet's plots of the model's records (records.json of model/model_bench.py, one per corner): the
worst static error over the 10 mV grid, the static error against the nearest spacing, the hand-over time
against landing and the offset draws, each with the transistor points that the records (or make handover's
tables) hold."""
import argparse
import json
import math
import sys
from pathlib import Path

import figures
import handover_plot

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import baomedi_model  # noqa: E402

SECTIONS = {
    "error_map": ("grid", "sets", "worst", "worst_set", "worst_error"),
    "spacing": ("cases", "spacing_mv", "model_mv", "transistor_spacing_mv", "transistor_mv"),
    "handover": ("landing_mv", "model_us"),
    "offset": ("model_sigma_mv", "model_draws_mv", "transistor_samples_mv"),
}
# the records' hand-over cases, named as handover_plot's columns without "_us"
HANDOVER_CASES = tuple(column[:-len("_us")] for column in handover_plot.CASES)
COLOURS = handover_plot.COLOURS
# line style and marker of each spacing case, in the records' order
SPACING_STYLES = (("-", "o"), ("--", "s"), ("-.", "^"), (":", "v"))
PNGS = ("model_error_map.png", "model_spacing.png", "model_handover.png", "model_offset.png")
# relative tolerance of the map's worst against the record's worst_error, which the bench takes from the same
# numbers
SAME = 1e-9


def _numbers(path, where, values, length=None, allow_none=False):
    """a list of finite numbers (None kept where allowed), of length entries where given"""
    if not isinstance(values, list):
        raise ValueError(f"{path}: {where}: expected a list, found {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ValueError(f"{path}: {where}: {len(values)} entries, expected {length}")
    for value in values:
        if value is None and allow_none:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: {where}: not a finite number: {value!r}")
    return [None if value is None else float(value) for value in values]


def _number(path, where, value):
    return _numbers(path, where, [value])[0]


def _rising(path, where, values, least=2):
    values = _numbers(path, where, values)
    if len(values) < least:
        raise ValueError(f"{path}: {where}: {len(values)} entries, expected at least {least}")
    if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise ValueError(f"{path}: {where}: not positive and rising: {values}")
    return values


def map_peak(worst):
    """(value, median index, spacing index) of the largest entry of the map; the first wins a tie"""
    peak = None
    for median_index, row in enumerate(worst):
        for spacing_index, value in enumerate(row):
            if value is not None and (peak is None or value > peak[0]):
                peak = (value, median_index, spacing_index)
    return peak


def _grid_index(path, where, value, start, step, count):
    index = round((value - start) / step)
    if not 0 <= index < count or abs(start + index * step - value) > 1e-3 * step:
        raise ValueError(f"{path}: {where} {value:g} V is not on the grid")
    return index


def _error_map(path, section):
    grid = _rising(path, "error_map.grid", section["grid"])
    step = grid[1] - grid[0]
    if any(abs((b - a) - step) > 1e-3 * step for a, b in zip(grid, grid[1:])):
        raise ValueError(f"{path}: error_map.grid: uneven steps")
    sets = section["sets"]
    if isinstance(sets, bool) or not isinstance(sets, int) or sets < 1:
        raise ValueError(f"{path}: error_map.sets: not a count of sets: {sets!r}")
    rows = section["worst"]
    if not isinstance(rows, list) or len(rows) != len(grid):
        raise ValueError(f"{path}: error_map.worst: expected {len(grid)} rows, one per median level")
    worst = [_numbers(path, f"error_map.worst[{k}]", row, len(grid), allow_none=True) for k, row in enumerate(rows)]
    if any(value is not None and value < 0 for row in worst for value in row):
        raise ValueError(f"{path}: error_map.worst: a negative |error|")
    peak = map_peak(worst)
    if peak is None:
        raise ValueError(f"{path}: error_map.worst: no set")
    worst_set = sorted(_numbers(path, "error_map.worst_set", section["worst_set"], 3))
    worst_error = _number(path, "error_map.worst_error", section["worst_error"])
    if abs(abs(worst_error) - peak[0]) > SAME * peak[0]:
        raise ValueError(f"{path}: error_map: worst_error {1e3 * worst_error:+.4f} mV is not the map's worst, "
                         f"{1e3 * peak[0]:.4f} mV")
    median_index = _grid_index(path, "error_map.worst_set median", worst_set[1], grid[0], step, len(grid))
    spacing = min(worst_set[1] - worst_set[0], worst_set[2] - worst_set[1])
    spacing_index = _grid_index(path, "error_map.worst_set spacing", spacing, 0.0, step, len(grid))
    cell = worst[median_index][spacing_index]
    if cell is None or abs(cell - peak[0]) > SAME * peak[0]:
        raise ValueError(f"{path}: error_map: the worst set's cell (median {worst_set[1]:g} V, spacing "
                         f"{1e3 * spacing:g} mV) holds {cell}, not the worst {1e3 * peak[0]:.4f} mV")
    return {"grid": grid, "step": step, "sets": sets, "worst": worst, "worst_set": worst_set,
            "worst_error": worst_error, "median": worst_set[1], "spacing": spacing}


def _spacing(path, section):
    cases = section["cases"]
    if not isinstance(cases, list) or not cases:
        raise ValueError(f"{path}: spacing.cases: expected a list of cases")
    cases = [_numbers(path, f"spacing.cases[{k}]", case, 3) for k, case in enumerate(cases)]
    if any(side not in (1.0, -1.0) for _, side, _ in cases):
        raise ValueError(f"{path}: spacing.cases: a side other than +1 or -1")
    spacing = _rising(path, "spacing.spacing_mv", section["spacing_mv"])
    points = _rising(path, "spacing.transistor_spacing_mv", section["transistor_spacing_mv"], least=1)
    if points[0] < spacing[0] * (1 - SAME) or points[-1] > spacing[-1] * (1 + SAME):
        raise ValueError(f"{path}: spacing.transistor_spacing_mv: {points[0]:g} to {points[-1]:g} mV, outside "
                         f"the model's {spacing[0]:g} to {spacing[-1]:g} mV")
    curves = {}
    for key, length in (("model_mv", len(spacing)), ("transistor_mv", len(points))):
        rows = section[key]
        if not isinstance(rows, list) or len(rows) != len(cases):
            raise ValueError(f"{path}: spacing.{key}: expected {len(cases)} rows, one per case")
        curves[key] = [_numbers(path, f"spacing.{key}[{k}]", row, length) for k, row in enumerate(rows)]
    return {"cases": [tuple(case) for case in cases], "spacing_mv": spacing, "model_mv": curves["model_mv"],
            "transistor_spacing_mv": points, "transistor_mv": curves["transistor_mv"]}


def _handover(path, section):
    """the model's hand-over times as a table of handover_plot's columns"""
    landing = _rising(path, "handover.landing_mv", section["landing_mv"])
    times = section["model_us"]
    if not isinstance(times, dict) or sorted(times) != sorted(HANDOVER_CASES):
        found = " ".join(times) if isinstance(times, dict) else type(times).__name__
        raise ValueError(f"{path}: handover.model_us: cases {found}, expected {' '.join(HANDOVER_CASES)}")
    table = {"landing_mv": landing}
    for case in HANDOVER_CASES:
        column = _numbers(path, f"handover.model_us.{case}", times[case], len(landing))
        if min(column) < 0:
            raise ValueError(f"{path}: handover.model_us.{case}: a negative time")
        table[f"{case}_us"] = column
    return table


def _offset(path, section):
    sigma = _number(path, "offset.model_sigma_mv", section["model_sigma_mv"])
    if sigma <= 0:
        raise ValueError(f"{path}: offset.model_sigma_mv: not positive: {sigma:g}")
    draws = _numbers(path, "offset.model_draws_mv", section["model_draws_mv"])
    samples = _numbers(path, "offset.transistor_samples_mv", section["transistor_samples_mv"])
    for key, values in (("model_draws_mv", draws), ("transistor_samples_mv", samples)):
        if len(values) < 2:
            raise ValueError(f"{path}: offset.{key}: {len(values)} values, expected at least two")
    return {"model_sigma_mv": sigma, "model_draws_mv": draws, "transistor_samples_mv": samples,
            "transistor_sigma_mv": baomedi_model.sigma(samples), "draws_sigma_mv": baomedi_model.sigma(draws)}


def read_records(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path}: expected an object of records")
    for name, keys in SECTIONS.items():
        if not isinstance(data.get(name), dict):
            raise ValueError(f"{path}: no {name} records")
        missing = [key for key in keys if key not in data[name]]
        if missing:
            raise ValueError(f"{path}: {name}: no {', '.join(missing)}")
    return {"error_map": _error_map(path, data["error_map"]), "spacing": _spacing(path, data["spacing"]),
            "handover": _handover(path, data["handover"]), "offset": _offset(path, data["offset"])}


def case_label(case):
    median, side, _ = case
    return f"median {median:g} V, neighbour {'above' if side > 0 else 'below'}"


def disagreement(spacing):
    """(model - transistors in mV, case index, spacing in mV, model in mV, transistors in mV) where the two differ
    most, the model's curve interpolated in log spacing; the first wins a tie"""
    import numpy as np

    log = np.log(spacing["spacing_mv"])
    worst = None
    for k, (curve, points) in enumerate(zip(spacing["model_mv"], spacing["transistor_mv"])):
        for at, point in zip(spacing["transistor_spacing_mv"], points):
            modelled = float(np.interp(math.log(at), log, curve))
            if worst is None or abs(modelled - point) > abs(worst[0]):
                worst = (modelled - point, k, at, modelled, point)
    return worst


def _colours(records):
    if len(records) > len(COLOURS):
        raise ValueError(f"{len(records)} corners, at most {len(COLOURS)} colours")
    return dict(zip(records, COLOURS))


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_error_map(records, png):
    import numpy as np
    from matplotlib.colors import LogNorm, Normalize
    from matplotlib.ticker import FixedLocator, FuncFormatter, LogLocator, NullFormatter

    plt = _pyplot()
    _colours(records)
    maps = {corner: np.array([[np.nan if v is None else 1e3 * v for v in row] for row in record["error_map"]["worst"]])
            for corner, record in records.items()}
    values = np.concatenate([m[np.isfinite(m)] for m in maps.values()])
    positive = values[values > 0]
    if len(positive):
        low = float(positive.min())
        norm = LogNorm(vmin=low, vmax=max(float(positive.max()), 1.01 * low))
    else:
        low, norm = 0.0, Normalize(0.0, 1.0)

    count = len(records)
    figure, axes = plt.subplots(1, count, figsize=(max(6.0, 2.8 * count + 1.4), 4), dpi=100, sharey=True,
                                squeeze=False, layout="constrained")
    axes = axes[0]
    top = 0.0
    for panel, (corner, record) in zip(axes, records.items()):
        error_map = record["error_map"]
        grid, step = np.array(error_map["grid"]), 1e3 * error_map["step"]
        worst = maps[corner]
        # median levels on x; spacing on y from 0 V, the first row's cell starting at 0 on the square-root axis
        x = np.concatenate([grid - error_map["step"] / 2, [grid[-1] + error_map["step"] / 2]])
        y = np.maximum(0.0, (np.arange(len(grid) + 1) - 0.5) * step)
        used = np.flatnonzero(np.isfinite(worst).any(axis=0))
        top = max(top, (used[-1] + 0.5) * step)
        # an error of zero takes the lowest colour of the log scale; no set leaves the cell blank
        shown = np.ma.masked_invalid(np.where(np.isnan(worst), np.nan, np.maximum(worst, low)))
        mesh = panel.pcolormesh(x, y, shown.T, norm=norm, cmap="viridis")
        panel.plot([error_map["median"]], [1e3 * error_map["spacing"]], marker="*", markersize=11, color="white",
                   markeredgecolor="red", markeredgewidth=1.2, linestyle="none", clip_on=False, zorder=3)
        worst_set = ", ".join(f"{v:g}" for v in error_map["worst_set"])
        panel.set_title(f"{corner}: worst {1e3 * error_map['worst_error']:+.3f} mV\nat ({worst_set}) V", fontsize=8)
        panel.set_xlabel("median input (V)", fontsize=8)
        panel.tick_params(labelsize=7)
    axes[0].set_yscale("function", functions=(lambda v: np.sqrt(np.maximum(v, 0.0)), np.square))
    axes[0].set_ylim(0, top)
    axes[0].yaxis.set_major_locator(FixedLocator([t for t in (0, 10, 20, 50, 100, 200, 500, 1000) if t <= top]))
    axes[0].yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}"))
    axes[0].set_ylabel("spacing of the nearest input (mV)", fontsize=8)
    bar = figure.colorbar(mesh, ax=list(axes), fraction=0.05, pad=0.02)
    if isinstance(norm, LogNorm):
        bar.locator = LogLocator(subs=(1.0, 2.0, 5.0))
        bar.formatter = FuncFormatter(lambda value, position: f"{value:g}")
        bar.ax.yaxis.set_minor_formatter(NullFormatter())
        bar.update_ticks()
    bar.ax.tick_params(labelsize=7)
    bar.set_label("worst |static error| over the third input (mV)", fontsize=8)
    steps = {f"{1e3 * record['error_map']['step']:.4g} mV" for record in records.values()}
    grid = f"the {steps.pop()} input grid" if len(steps) == 1 else "the input grid"
    figure.suptitle(f"baomedi model: worst |static error| over {grid}\n"
                    "star: worst set; blank: no set; spacing on a square-root axis", fontsize=9)
    figures.save(figure, png)


def plot_spacing(records, png):
    import numpy as np
    from matplotlib.lines import Line2D

    plt = _pyplot()
    colours = _colours(records)
    cases = next(iter(records.values()))["spacing"]["cases"]
    if len(cases) > len(SPACING_STYLES):
        raise ValueError(f"{len(cases)} spacing cases, at most {len(SPACING_STYLES)} line styles")
    for corner, record in records.items():
        if record["spacing"]["cases"] != cases:
            raise ValueError(f"{corner}: spacing cases differ from {next(iter(records))}'s")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, record in records.items():
        spacing = record["spacing"]
        for (style, marker), curve, points in zip(SPACING_STYLES, spacing["model_mv"], spacing["transistor_mv"]):
            axes.plot(spacing["spacing_mv"], curve, color=colours[corner], linestyle=style, linewidth=1)
            axes.plot(spacing["transistor_spacing_mv"], points, color=colours[corner], linestyle="none",
                      marker=marker, markersize=4, fillstyle="none", clip_on=False)
    axes.axhline(0.0, color="0.3", linewidth=0.6)
    axes.set_xscale("log")
    low = min(min(r["spacing"]["spacing_mv"][0], r["spacing"]["transistor_spacing_mv"][0]) for r in records.values())
    high = max(max(r["spacing"]["spacing_mv"][-1], r["spacing"]["transistor_spacing_mv"][-1]) for r in records.values())
    axes.set_xlim(low, high)
    handover_plot.label_axes(axes, [t for t in np.outer([1, 10, 100, 1000], [1, 2, 5]).ravel()
                                    if low * (1 - 1e-9) <= t <= high * (1 + 1e-9)],
                             "spacing of the nearest input (mV)", "static error, output - median (mV)",
                             "baomedi static error against spacing\nlines: model, markers: transistors")

    first = axes.legend([Line2D([], [], color=colours[corner], linewidth=2) for corner in records], list(records),
                        title="corner", fontsize=7, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                        borderaxespad=0)
    axes.add_artist(first)
    handles = [Line2D([], [], color="black", linestyle=style, linewidth=1, marker=marker, markersize=4,
                      fillstyle="none") for (style, marker), _ in zip(SPACING_STYLES, cases)]
    axes.legend(handles, [case_label(case) for case in cases], title="case", fontsize=7, title_fontsize=7,
                loc="lower left", bbox_to_anchor=(1.02, 0.0), borderaxespad=0, handlelength=3)
    figure.subplots_adjust(left=0.11, right=0.62, bottom=0.12, top=0.88)
    figures.save(figure, png)


def plot_handover(records, tables, png):
    from matplotlib.lines import Line2D

    plt = _pyplot()
    colours = _colours(records)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, record in records.items():
        model = record["handover"]
        for case, (_, style, marker, fill) in handover_plot.CASES.items():
            axes.plot(model["landing_mv"], model[case], color=colours[corner], linestyle=style, linewidth=1)
            if corner in tables:
                axes.plot(tables[corner]["landing_mv"], tables[corner][case], color=colours[corner],
                          linestyle="none", marker=marker, markersize=4, fillstyle=fill, clip_on=False)
    axes.axhline(handover_plot.LIMIT_US, color="0.3", linewidth=1.2)
    landings = [v for table in [r["handover"] for r in records.values()] + list(tables.values())
                for v in table["landing_mv"]]
    axes.set_xscale("log")
    axes.set_xlim(min(landings), max(landings))
    axes.set_ylim(bottom=0)
    source = "lines: model, markers: transistors" if tables else "model"
    handover_plot.label_axes(axes, [t for t in (1, 2, 3, 5, 10, 20, 30, 50, 100) if min(landings) <= t <= max(landings)],
                             handover_plot.XLABEL, handover_plot.YLABEL, f"baomedi hand-over time\n{source}")

    first = axes.legend([Line2D([], [], color=colours[corner], linewidth=2) for corner in records], list(records),
                        title="corner", fontsize=7, title_fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                        borderaxespad=0)
    axes.add_artist(first)
    cases = [Line2D([], [], color="black", linestyle=style, linewidth=1, marker=marker if tables else None,
                    markersize=4, fillstyle=fill) for _, style, marker, fill in handover_plot.CASES.values()]
    cases.append(Line2D([], [], color="0.3", linewidth=1.2))
    labels = [label for label, *_ in handover_plot.CASES.values()] + [f"limit, {handover_plot.LIMIT_US:g} us"]
    axes.legend(cases, labels, title="case", fontsize=7, title_fontsize=7, loc="lower left",
                bbox_to_anchor=(1.02, 0.0), borderaxespad=0, handlelength=3)
    figure.subplots_adjust(left=0.1, right=0.66, bottom=0.12, top=0.88)
    figures.save(figure, png)


def plot_offset(records, png):
    import numpy as np
    from matplotlib.ticker import FuncFormatter

    plt = _pyplot()
    colours = _colours(records)
    widest = max(max(record["offset"]["model_sigma_mv"], record["offset"]["transistor_sigma_mv"])
                 for record in records.values())
    reach = max([4.5 * widest] + [abs(v) for record in records.values()
                                  for v in record["offset"]["transistor_samples_mv"]])
    edges = np.linspace(-reach, reach, 61)
    curve = np.linspace(-reach, reach, 400)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    peak = 0.0
    for corner, record in records.items():
        offset = record["offset"]
        sigma = offset["model_sigma_mv"]
        samples = offset["transistor_samples_mv"]
        counts, *_ = axes.hist(offset["model_draws_mv"], bins=edges, density=True, histtype="step",
                               color=colours[corner], linewidth=1,
                               label=f"{corner}: sigma {sigma:.2f} mV model, {offset['transistor_sigma_mv']:.2f} mV "
                                     f"of {len(samples)} transistor samples")
        density = np.exp(-0.5 * (curve / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
        axes.plot(curve, density, color=colours[corner], linestyle="--", linewidth=1)
        peak = max(peak, float(counts.max()), float(density.max()))
    # the transistor samples as a rug below the histograms, one row per corner
    row = 0.06 * peak
    for k, (corner, record) in enumerate(records.items()):
        offset = record["offset"]
        axes.vlines(offset["transistor_samples_mv"], -row * (k + 0.9), -row * (k + 0.1), color=colours[corner],
                    linewidth=1.2)
    axes.axhline(0.0, color="0.3", linewidth=0.6)
    axes.set_ylim(-row * len(records), 1.35 * peak)
    axes.set_xlim(-reach, reach)
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, position: f"{value:g}" if value >= 0 else ""))
    axes.tick_params(labelsize=8)
    axes.set_xlabel("offset, output - 1.2 V at inputs 0.9, 1.2, 1.5 V (mV)", fontsize=9)
    axes.set_ylabel("probability density (1/mV)", fontsize=9)
    axes.set_title("baomedi offset from mismatch\nmodel draws (histogram), their normal curve (dashed), "
                   "transistor samples (ticks)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figures.save(figure, png)


def _map_summary(corner, record, tables):
    error_map = record["error_map"]
    worst_set = ", ".join(f"{v:g}" for v in error_map["worst_set"])
    return (f"{corner} worst {1e3 * error_map['worst_error']:+.4f} mV at ({worst_set}) V, median "
            f"{error_map['median']:g} V, nearest spacing {1e3 * error_map['spacing']:.0f} mV, "
            f"of {error_map['sets']} sets")


def _spacing_summary(corner, record, tables):
    spacing = record["spacing"]
    curves = [v for curve in spacing["model_mv"] for v in curve]
    difference, case, at, modelled, point = disagreement(spacing)
    return (f"{corner} model {min(curves):+.4f} to {max(curves):+.4f} mV, largest model - transistors "
            f"{difference:+.4f} mV ({modelled:+.4f} against {point:+.4f} mV) at "
            f"{case_label(spacing['cases'][case])}, {at:g} mV")


def _handover_summary(corner, record, tables):
    time, case, landing = handover_plot.slowest(record["handover"])
    part = f"{corner} slowest model {time:.3g} us, {handover_plot.CASES[case][0]}, {landing:g} mV landing"
    if corner in tables:
        time, case, landing = handover_plot.slowest(tables[corner])
        part += f"; transistors {time:.3g} us, {handover_plot.CASES[case][0]}, {landing:g} mV landing"
    return part


def _offset_summary(corner, record, tables):
    offset = record["offset"]
    return (f"{corner} model sigma {offset['model_sigma_mv']:.3f} mV ({len(offset['model_draws_mv'])} "
            f"draws {offset['draws_sigma_mv']:.3f} mV), transistors {offset['transistor_sigma_mv']:.3f} mV "
            f"({len(offset['transistor_samples_mv'])} samples)")


def summaries(records, tables):
    """one line per plot, with the figures it shows at each corner"""
    describe = (_map_summary, _spacing_summary, _handover_summary, _offset_summary)
    return [f"{png}: " + "; ".join(part(corner, record, tables) for corner, record in records.items())
            for png, part in zip(PNGS, describe)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the baomedi model's records: the static error map, the "
                                                 "error against spacing, the hand-over time and the offset.")
    parser.add_argument("outdir")
    parser.add_argument("runs", nargs="+", help="CORNER=records.json")
    parser.add_argument("--handover", action="extend", nargs="+", default=[], metavar="CORNER=handover.dat",
                        help="the transistor hand-over table of make handover at a corner of the records")
    args = parser.parse_args(argv)

    records = figures.by_corner(parser, args.runs, read_records)
    tables = figures.by_corner(parser, args.handover, handover_plot.read_handover)
    for run in args.handover:
        corner, _, path = run.partition("=")
        if corner not in records:
            raise ValueError(f"{path}: hand-over table of corner {corner}, which has no records")
    _colours(records)

    outdir = Path(args.outdir)
    plot_error_map(records, outdir / PNGS[0])
    plot_spacing(records, outdir / PNGS[1])
    plot_handover(records, tables, outdir / PNGS[2])
    plot_offset(records, outdir / PNGS[3])
    for line in summaries(records, tables):
        print(line)
    print(f"wrote {', '.join(PNGS)} in {outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
