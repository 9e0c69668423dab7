# ---------------------------------------------------------------------------
# plot_data.py  Datasheet plot tables from signoff sim runs
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from fumtrim import record, waves

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "comparator.limits.toml"

WAVE_COLUMNS = ("time_us", "vdd_v", "pd_v", "dl_v", "out_v")
WAVE_SOURCE = ("time", "v(vdd)", "v(pd)", "v(xdut.dl)", "v(out)")
WAVE_STEP_US = 0.01

OVERDRIVE_COLUMNS = ("corner", "overdrive_mv", "tpd_rise_us", "tpd_fall_us")
FIT_COLUMNS = ("t0_rise_us", "q_rise_mv_us", "t0_fall_us", "q_fall_mv_us")
FIT_FIGURES = ("delay_t0_rise_us", "delay_q_rise_mv_us", "delay_t0_fall_us", "delay_q_fall_mv_us")
TPD_FIGURE = re.compile(r"^tpd_(rise|fall)_od(\d+(?:p\d+)?)_us$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

TRIM_COLUMNS = ("figure", "condition", "sample", "value_mv")
TRIM_FIGURES = ("vos_trim_mv", "vos_trim_all_mv")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def write_table(path, command, columns, rows):
    """A CSV whose first line names the command that made its data."""
    if not command.strip():
        raise ValueError("no command to name in the first line")
    if not rows:
        raise ValueError(f"{path}: no rows to write")
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command.strip()}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_table(path, columns, text_columns=(), optional=()):
    """Rows of a plot CSV as dicts, numbers as floats.

    The file must begin with its command line and then a header of exactly
    columns, or of columns followed by every optional column. Every field
    not in text_columns must be a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        first = handle.readline()
        if not first.startswith("# ") or not first[2:].strip():
            raise ValueError(f"{path}: first line does not name the command that made the data")
        reader = csv.reader(handle)
        header = next(reader, None)
        allowed = [list(columns), list(columns) + list(optional)]
        if header not in allowed:
            raise ValueError(f"{path}: header {header} is not {list(columns)}"
                             + (f" with or without {list(optional)}" if optional else ""))
        rows = []
        for line, fields in enumerate(reader, start=3):
            if len(fields) != len(header):
                raise ValueError(f"{path}:{line}: {len(fields)} fields, the header names {len(header)}")
            row = {}
            for name, text in zip(header, fields):
                if name in text_columns:
                    if not text.strip():
                        raise ValueError(f"{path}:{line}: {name} is empty")
                    row[name] = text
                else:
                    row[name] = number(text, f"{path}:{line}: {name}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    return rows


# ---------------------------------------------------------------------------
# Wake-up waveform
# ---------------------------------------------------------------------------

def wave_rows(path, step_us=WAVE_STEP_US):
    """The wrdata table of the wake-up deck on a uniform grid, in us and V."""
    table = waves.read(path, WAVE_SOURCE)
    time_us = table["time"] * 1e6
    if len(time_us) < 2 or np.any(np.diff(time_us) <= 0):
        raise ValueError(f"{path}: time does not rise through the table")
    grid = np.arange(0.0, time_us[-1] + step_us / 2, step_us)
    grid = grid[grid <= time_us[-1]]
    columns = [grid] + [np.interp(grid, time_us, table[name]) for name in WAVE_SOURCE[1:]]
    return [[f"{values[0]:.3f}"] + [f"{value:.5f}" for value in values[1:]] for values in zip(*columns)]


# ---------------------------------------------------------------------------
# Delay against overdrive
# ---------------------------------------------------------------------------

def delay_figure(name):
    return bool(TPD_FIGURE.match(name)) or name in FIT_FIGURES


def printed_figures(text, where, wanted=delay_figure):
    """Every wanted 'name = number' line, refusing a name printed twice."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or not wanted(match[1]):
            continue
        name = match[1]
        if name in found:
            raise ValueError(f"{where}: {name} printed twice")
        found[name] = number(match[2], f"{where}: {name}")
    return found


def overdrive_value(label):
    return float(label.replace("p", "."))


def corner_rows(corner, figures, where):
    """Rows of one corner from its printed figures, with the fit where printed."""
    delays = {"rise": {}, "fall": {}}
    for name, value in figures.items():
        match = TPD_FIGURE.match(name)
        if match:
            delays[match[1]][overdrive_value(match[2])] = value
    if set(delays["rise"]) != set(delays["fall"]):
        raise ValueError(f"{where}: rising and falling delays at different overdrives")
    if len(delays["rise"]) < 2:
        raise ValueError(f"{where}: {len(delays['rise'])} overdrives printed, a plot needs two")

    fit = [figures.get(name) for name in FIT_FIGURES]
    if any(value is None for value in fit) and any(value is not None for value in fit):
        missing = [name for name, value in zip(FIT_FIGURES, fit) if value is None]
        raise ValueError(f"{where}: fit printed without {', '.join(missing)}")
    rows = []
    for overdrive in sorted(delays["rise"]):
        row = [corner, f"{overdrive:g}", f"{delays['rise'][overdrive]:.4f}", f"{delays['fall'][overdrive]:.4f}"]
        if fit[0] is not None:
            row += [f"{value:.4f}" for value in fit]
        rows.append(row)
    return rows, fit[0] is not None


def overdrive_rows(run, bench="overdrive"):
    """Rows of every corner folder of a signoff sim run of the bench."""
    folders = sorted(path for path in (Path(run) / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise ValueError(f"{run}: no run folders of the {bench} bench")
    rows, fitted = [], set()
    for folder in folders:
        logs = [folder / "run.log", folder / "post.log"]
        texts = []
        for path in logs:
            if not path.is_file():
                raise ValueError(f"{path} is missing")
            texts.append(path.read_text())
        figures = printed_figures("\n".join(texts), folder)
        own, has_fit = corner_rows(folder.name, figures, folder)
        rows += own
        fitted.add(has_fit)
    if len(fitted) != 1:
        raise ValueError(f"{run}: the fit is printed at some corners and not at others")
    columns = OVERDRIVE_COLUMNS + (FIT_COLUMNS if fitted.pop() else ())
    return columns, rows


# ---------------------------------------------------------------------------
# Trimmed offsets
# ---------------------------------------------------------------------------

def trim_rows_of(path, limits=LIMITS):
    """Trimmed offsets of every sample in a values.csv, by figure."""
    rows_of_figure = {}
    for spec in tomllib.loads(Path(limits).read_text()).get("spec", []):
        bench, _, figure = spec.get("figure", "").partition(".")
        if bench == "trim" and figure in TRIM_FIGURES:
            rows_of_figure[spec["name"]] = figure
    if set(rows_of_figure.values()) != set(TRIM_FIGURES):
        raise ValueError(f"{limits}: no rows on {' and '.join(TRIM_FIGURES)}")

    rows = []
    for value in record.read_values(path):
        figure = rows_of_figure.get(value["row"])
        if figure is None:
            continue
        # signoff numbers samples from 1, so 0 marks a run without mismatch
        sample = value["sample"] or 0
        rows.append([figure, value["condition"], str(sample), f"{value['value']:.4f}"])
    if not rows:
        raise ValueError(f"{path}: no values of the trimmed offset rows")
    order = {name: index for index, name in enumerate(TRIM_FIGURES)}
    rows.sort(key=lambda row: (order[row[0]], row[1], int(row[2])))
    return rows


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fumtrim.plot_data")
    parser.add_argument("kind", choices=("wave", "overdrive", "trim"))
    parser.add_argument("source", help="wrdata file (wave), run folder (overdrive) or values.csv (trim)")
    parser.add_argument("--csv", required=True, help="table written")
    parser.add_argument("--command", required=True, help="command that made the source")
    args = parser.parse_args(argv)

    try:
        if args.kind == "wave":
            columns, rows = WAVE_COLUMNS, wave_rows(args.source)
        elif args.kind == "overdrive":
            columns, rows = overdrive_rows(args.source)
        else:
            columns, rows = TRIM_COLUMNS, trim_rows_of(args.source)
        write_table(args.csv, args.command, columns, rows)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plot_data: {error}", file=sys.stderr)
        return 1
    print(f"plot_data: {len(rows)} rows in {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
