# ---------------------------------------------------------------------------
# offset_map.py  Record of the systematic offset map
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "comparator.toml"
BENCH = "offset_map"
FIGURES = ("sys_offset_mv", "fold_gain", "mirror_margin_mv", "trip_above_x_mv")
COMMON_MODES = 5

COMMON_MODE = re.compile(r"^common mode (\S+) V\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
HEADER = re.compile(r"^\* run at \w+, (\S+) V, (\S+) C")


@dataclass(frozen=True)
class Point:
    corner: str
    vdd: float
    temp: float
    vcm: float
    sys_offset_mv: float
    fold_gain: float
    mirror_margin_mv: float
    trip_above_x_mv: float

# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what}: {text!r} is not finite")
    return value


def parse_log(text):
    """Figures of one run, a dict for each common mode in the order printed."""
    blocks = []
    for line in text.splitlines():
        match = COMMON_MODE.match(line)
        if match:
            blocks.append({"vcm": number(match[1], "common mode")})
            continue
        match = FIGURE.match(line)
        if match and match[1] in FIGURES:
            if not blocks:
                raise ValueError(f"{match[1]} printed before any common mode")
            block = blocks[-1]
            if match[1] in block:
                raise ValueError(f"{match[1]} printed twice at {block['vcm']} V")
            block[match[1]] = number(match[2], match[1])

    if len(blocks) != COMMON_MODES:
        raise ValueError(f"{len(blocks)} common modes in the log, not {COMMON_MODES}")
    for block in blocks:
        missing = [name for name in FIGURES if name not in block]
        if missing:
            raise ValueError(f"common mode {block['vcm']} V lacks {', '.join(missing)}")
    return blocks


def parse_header(text):
    """Supply and temperature from the title line that signoff writes."""
    match = HEADER.match(text.splitlines()[0] if text else "")
    if not match:
        raise ValueError("the deck does not begin with a '* run at' line")
    return number(match[1], "supply"), number(match[2], "temperature")


def corner_of(folder, corners):
    for name in sorted(corners, key=len, reverse=True):
        if folder == name or folder.startswith(name + "_"):
            return name
    raise ValueError(f"run folder {folder!r} names no known corner")


def collect(runs, corners):
    """Every point of every run folder under runs, sorted."""
    points = []
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir())
    if not folders:
        raise ValueError(f"{runs}: no run folders")
    for folder in folders:
        deck = folder / "run.sp"
        log = folder / "run.log"
        for path in (deck, log):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
        vdd, temp = parse_header(deck.read_text())
        corner = corner_of(folder.name, corners)
        for block in parse_log(log.read_text()):
            points.append(Point(corner, vdd, temp, **block))
    order = {name: index for index, name in enumerate(corners)}
    return sorted(points, key=lambda p: (order[p.corner], p.vdd, p.temp, p.vcm))

# ---------------------------------------------------------------------------
# Limits and verdict
# ---------------------------------------------------------------------------


def limits(config=CONFIG):
    """Bounds of the project rows on this bench, by figure."""
    with open(config, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    bounds = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == BENCH:
            bounds[figure] = (row.get("min", -math.inf), row.get("max", math.inf))
    if not bounds:
        raise ValueError(f"{config}: no rows on the {BENCH} bench")
    return bounds


def misses(points, bounds):
    """Every point and figure outside its bounds."""
    found = []
    for point in points:
        for figure, (low, high) in bounds.items():
            value = getattr(point, figure)
            if not low <= value <= high:
                found.append((point, figure, value))
    return found


def extreme(points, figure, pick):
    """The point whose figure is least (pick=min) or greatest (pick=max)."""
    if not points:
        raise ValueError("no points")
    return pick(points, key=lambda point: getattr(point, figure))

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------


def write_csv(points, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "vdd_v", "temp_c", "vcm_v", *FIGURES])
        for p in points:
            writer.writerow([p.corner, f"{p.vdd:g}", f"{p.temp:g}", f"{p.vcm:g}",
                             f"{p.sys_offset_mv:.4f}", f"{p.fold_gain:.0f}",
                             f"{p.mirror_margin_mv:.1f}", f"{p.trip_above_x_mv:.1f}"])


def where(point):
    return f"{point.corner}, {point.vdd:g} V, {point.temp:g} C, {point.vcm:g} V common mode"


def report(points, bounds, command, csv_name):
    corners = list(dict.fromkeys(p.corner for p in points))
    rows = []
    for corner in corners:
        own = [p for p in points if p.corner == corner]
        rows.append((corner,
                     f"{extreme(own, 'sys_offset_mv', min).sys_offset_mv:+.3f}",
                     f"{extreme(own, 'sys_offset_mv', max).sys_offset_mv:+.3f}",
                     f"{extreme(own, 'fold_gain', min).fold_gain:.0f}",
                     f"{extreme(own, 'mirror_margin_mv', min).mirror_margin_mv:.0f}",
                     f"{extreme(own, 'trip_above_x_mv', min).trip_above_x_mv:+.0f}",
                     f"{extreme(own, 'trip_above_x_mv', max).trip_above_x_mv:+.0f}"))
    head = ("Corner", "Least offset (mV)", "Greatest offset (mV)", "Least gain",
            "Least margin (mV)", "Trip above X, least (mV)", "Trip above X, greatest (mV)")
    widths = [max(len(str(row[i])) for row in [head, *rows]) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(), rule]
    table += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    table.append(rule)

    missed = misses(points, bounds)
    low_offset, high_offset = bounds["sys_offset_mv"]
    if missed:
        count = "1 value misses" if len(missed) == 1 else f"{len(missed)} values miss"
        verdict = [f"{count} the project limits. The first is "
                   f"{missed[0][1]} = {missed[0][2]:.4g} at {where(missed[0][0])}."]
    else:
        verdict = ["Every point meets the project limits: offset within "
                   f"{low_offset:g} mV to {high_offset:g} mV, fold gain at least "
                   f"{bounds['fold_gain'][0]:g} and margin at least "
                   f"{bounds['mirror_margin_mv'][0]:g} mV."]
    worst_margin = extreme(points, "mirror_margin_mv", min)
    worst_gain = extreme(points, "fold_gain", min)
    verdict.append(f"The least margin is {worst_margin.mirror_margin_mv:.1f} mV at "
                   f"{where(worst_margin)}, and the least gain is "
                   f"{worst_gain.fold_gain:.0f} at {where(worst_gain)}.")

    title = "Systematic offset map"
    lines = [title, "=" * len(title), "",
             "1 Conditions", "------------", "",
             "The offset_map bench finds the comparator's trip point at code 16",
             "without mismatch by an upward bisection of 12 operating points at",
             "each common mode, and reads the summing stage's DC gain and the",
             "least VDS beyond vdsat of its PMOS sources and NMOS mirror there.",
             "The bisection starts from a bracket of +-16 mV, so it resolves",
             "7.8 uV. The core is simulated from its extracted layout and the",
             "other blocks from their schematics with estimated wire loads.",
             "The corners ss_cold and ss_hot share one process, so the map's",
             "supply and temperature make their rows equal. The record",
             "was made by ``make offset-map``, which runs the command below and",
             f"writes every point to ``{csv_name}``.", "",
             "::", "", f"    {command}", "",
             "2 Results", "---------", "",
             "The table below gives the extremes of each corner over supply,",
             "temperature and common mode.", "",
             *table, "",
             "3 Verdict", "---------", "",
             *textwrap.wrap(" ".join(verdict), 72), ""]
    return "\n".join(lines)

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------


def corner_names(config=CONFIG):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    entries = data.get("corner", [])
    if include:
        with open(ROOT / include, "rb") as handle:
            entries = entries + tomllib.load(handle).get("corner", [])
    return [entry["name"] for entry in entries]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fumtrim.offset_map")
    parser.add_argument("runs", help="folder that holds one run folder per corner and condition")
    parser.add_argument("--expect", type=int, required=True, help="number of run folders")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--rst", required=True)
    parser.add_argument("--command", required=True, help="command that made the runs")
    args = parser.parse_args(argv)

    try:
        folders = [path for path in Path(args.runs).iterdir() if path.is_dir()]
        if len(folders) != args.expect:
            raise ValueError(f"{args.runs}: {len(folders)} run folders, not {args.expect}")
        points = collect(args.runs, corner_names())
        bounds = limits()
    except (OSError, ValueError) as error:
        print(f"offset_map: {error}", file=sys.stderr)
        return 1

    write_csv(points, args.csv, args.command)
    Path(args.rst).write_text(report(points, bounds, args.command, Path(args.csv).name))
    missed = misses(points, bounds)
    print(f"offset_map: {len(points)} points, {len(missed)} outside the project limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
