#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the first three signoff corners and the crossings outside them; ss_hot_low and ff_hot_wcs are now signoff
# corners too (ss_hot and ff_hot_wcs), kept here so that the earlier records can be run again
CROSSINGS = {
    "tt": ("tt", 3.3, 27, "typ"),
    "ss_cold": ("ss", 3.0, -20, "wcs"),
    "ff_hot": ("ff", 3.6, 85, "bcs"),
    "ss_hot_low": ("ss", 3.0, 85, "wcs"),
    "ff_hot_low": ("ff", 3.0, 85, "bcs"),
    "ff_cold_high": ("ff", 3.6, -20, "bcs"),
    "sf_cold_low": ("sf", 3.0, -20, "wcs"),
    "fs_cold_low": ("fs", 3.0, -20, "wcs"),
    "fs_hot_high": ("fs", 3.6, 85, "bcs"),
    "sf_hot_high": ("sf", 3.6, 85, "bcs"),
    "ss_cold_bcs": ("ss", 3.0, -20, "bcs"),
    "ff_hot_wcs": ("ff", 3.6, 85, "wcs"),
}


def header(process, vdd, temp, passives):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{passives}",
             f".lib {models}/cornerCAP.lib cap_{passives}",
             f".lib {models}/cornerDIO.lib dio_{diode}",
             f".option method=gear reltol=1e-4",
             f".temp {temp}",
             f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    lines.append(f"set sourcepath = ( {ROOT} )")
    return "\n".join(lines) + "\n"


DRAWN = ("baomedi_enable", "baomedi_bias", "baomedi_core", "baomedi_follower")


def netlists(extracted):
    """the extracted netlists given, as a list: one path or several"""
    return [extracted] if isinstance(extracted, (str, Path)) else list(extracted)


def cells_with(extracted, folder):
    """a copy of cells/ in which each drawn block given is its extracted netlist"""
    copy = folder / "cells"
    copy.mkdir(parents=True, exist_ok=True)
    for cell in (ROOT / "cells").glob("*.spice"):
        (copy / cell.name).write_text(cell.read_text())
    for path in netlists(extracted):
        text = Path(path).read_text()
        match = re.search(r"^\.subckt\s+(\w+)\s", text, re.M)
        if not text.lstrip().startswith("*") or not match or match.group(1) not in DRAWN:
            raise ValueError(f"{path}: not an extracted block of {', '.join(DRAWN)}")
        # the benches' clamp probes instantiate the clamp cells of the preamplifier's file
        extra = "\n.include baomedi_preamp.spice\n" if match.group(1) == "baomedi_core" else ""
        (copy / f"{match.group(1)}.spice").write_text(text + extra)
    return copy


def flat_probes(line, nets):
    """node paths into the core's inner cells, renamed as in the flat extraction (x1.n becomes x1_n)"""
    def rename(match):
        parts = match.group(0).split(".")
        for k in range(1, len(parts) - 1):
            if "_".join(parts[k:]).lower() in nets:
                return ".".join(parts[:k]) + "." + "_".join(parts[k:])
        return match.group(0)
    return re.sub(r"(?<![\w.@])[A-Za-z]\w*(?:\.\w+){2,}", rename, line)


def run(deck, crossing, folder, extracted=None):
    # ngspice runs inside the folder, so the include of the copied cells must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text().split("\n")
    cells = f".include {cells_with(extracted, folder) if extracted else ROOT / 'cells'}/"
    body = [re.sub(r"^\.include cells/", cells, line) for line in text[1:]]
    if extracted:
        nets = {word.lower() for path in netlists(extracted) for word in re.findall(r"[\w.]+", Path(path).read_text()) if "_" in word}
        body = [flat_probes(line, nets) for line in body]
    (folder / "run.sp").write_text(text[0] + "\n" + header(*CROSSINGS[crossing]) + "\n".join(body))
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|error:)", line) or "Timestep too small" in line]
    figures = [line.strip() for line in log.split("\n") if re.match(r"^\w+ = \S+$", line.strip())]
    return result.returncode, errors, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("crossing", choices=sorted(CROSSINGS))
    parser.add_argument("--out", default=str(ROOT / "build/crossings"))
    parser.add_argument("--extracted", action="append", help="netlist of a drawn block, from signoff extract")
    args = parser.parse_args()
    name = Path(args.deck).stem
    code, errors, figures = run(args.deck, args.crossing, Path(args.out) / name / args.crossing, args.extracted)
    for line in figures:
        print(f"{name} {args.crossing}: {line}")
    if code or errors:
        for line in errors:
            print(f"{name} {args.crossing}: {line}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
