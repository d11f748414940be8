import argparse
import math
import sys
from pathlib import Path

import figures

VIN1 = 0.9
VIN2 = 1.5


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_transfer(path):
    path = Path(path)
    lines = path.read_text().splitlines()
    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no data")

    # with wr_vecnames the first row names the columns; without wr_singlescale
    # every vector is preceded by its own copy of the sweep
    names = None
    if not _is_number(rows[0][1][0]):
        names = rows.pop(0)[1]
    if names is not None:
        try:
            vin3_col, vout_col = names.index("v(in3)"), names.index("v(out)")
        except ValueError:
            raise ValueError(f"{path}:1: no v(in3) and v(out) in {' '.join(names)}") from None
        width = len(names)
    else:
        width = len(rows[0][1])
        if width == 3:
            vin3_col, vout_col = 1, 2
        elif width == 4:
            vin3_col, vout_col = 1, 3
        else:
            raise ValueError(f"{path}: {width} columns, expected 3 or 4")
    if not rows:
        raise ValueError(f"{path}: header but no data")

    vin3, vout = [], []
    for number, fields in rows:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: not finite: {' '.join(fields)}")
        vin3.append(values[vin3_col])
        vout.append(values[vout_col])
    return vin3, vout


def median3(a, b, c):
    return sorted((a, b, c))[1]


def ideal_median(vin3, vin1=VIN1, vin2=VIN2):
    return [median3(vin1, vin2, v) for v in vin3]


def error_mv(vin3, vout, vin1=VIN1, vin2=VIN2):
    if len(vin3) != len(vout):
        raise ValueError(f"{len(vin3)} inputs against {len(vout)} outputs")
    return [1000.0 * (out - median) for out, median in zip(vout, ideal_median(vin3, vin1, vin2))]


def max_error_mv(vin3, vout, vin1=VIN1, vin2=VIN2):
    return max(abs(e) for e in error_mv(vin3, vout, vin1, vin2))


def plot(vin3, vout, png, vin1=VIN1, vin2=VIN2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, volts = plt.subplots(figsize=(6, 4), dpi=100)
    volts.plot(vin3, ideal_median(vin3, vin1, vin2), color="0.6", linewidth=3, label="ideal median")
    volts.plot(vin3, vout, color="tab:blue", linewidth=1.2, label="VOUT")
    volts.set_xlabel("VIN3 (V)")
    volts.set_ylabel("VOUT (V)")
    volts.grid(True, linewidth=0.3)

    millivolts = volts.twinx()
    millivolts.plot(vin3, error_mv(vin3, vout, vin1, vin2), color="tab:red", linewidth=1, label="error")
    millivolts.set_ylabel("VOUT - median (mV)", color="tab:red")
    millivolts.tick_params(axis="y", colors="tab:red")

    handles = volts.get_legend_handles_labels()
    extra = millivolts.get_legend_handles_labels()
    volts.legend(handles[0] + extra[0], handles[1] + extra[1], loc="upper left", fontsize=8)
    volts.set_title(f"baomedi transfer, VIN1 = {vin1:g} V, VIN2 = {vin2:g} V", fontsize=10)
    figure.tight_layout()
    figures.save(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the baomedi transfer curve.")
    parser.add_argument("data", help="transfer.dat from the transfer bench")
    parser.add_argument("png", nargs="?", default="doc/transfer.png")
    parser.add_argument("--vin1", type=float, default=VIN1)
    parser.add_argument("--vin2", type=float, default=VIN2)
    args = parser.parse_args(argv)

    vin3, vout = read_transfer(args.data)
    plot(vin3, vout, args.png, args.vin1, args.vin2)
    print(f"max_error_mv = {max_error_mv(vin3, vout, args.vin1, args.vin2):.4g}")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
