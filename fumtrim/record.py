# ---------------------------------------------------------------------------
# record.py  Long mismatch and crossing records from signoff sim
# ---------------------------------------------------------------------------
"""Summarises the values.csv files that `signoff sim` leaves, for the
records in doc/ that run outside CI. Each row and condition gets its count,
mean, sigma and worst sample, and every sample beyond the row's limit is
listed as a miss."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\w+ [^:]+: \w+=")
ERROR_WORD = re.compile(r"\b(error|fail(ed|s|ure)?|void(ed|s)?)\b", re.I)


def read_limits(paths):
    """Row name to (min, max, unit, corners), from limits or configuration files.

    Either bound may be None, and corners is None for a row held at every corner.
    """
    limits = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("corners"))
    if not limits:
        raise ValueError(f"no [[spec]] rows in {', '.join(map(str, paths))}")
    return limits


def split_where(where):
    """'tt temp=27 sample 3' gives ('tt temp=27', 3); a run without mismatch gives sample None."""
    words = where.split()
    if not words:
        raise ValueError("empty 'where' field")
    if len(words) >= 2 and words[-2] == "sample":
        return " ".join(words[:-2]), int(words[-1])
    if "sample" in words:
        raise ValueError(f"garbled 'where' field: {where!r}")
    return where.strip(), None


def read_values(path):
    """Rows of a values.csv as dicts, refusing a missing, empty or garbled file."""
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: header {reader.fieldnames} is not {COLUMNS}")
        rows = []
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[name] is None for name in COLUMNS):
                raise ValueError(f"{path}:{line}: wrong number of fields")
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: value {record['value']!r} is not finite")
            condition, sample = split_where(record["where"])
            rows.append({"row": record["row"], "condition": condition, "sample": sample,
                         "value": value, "netlist": record["netlist"]})
    if not rows:
        raise ValueError(f"{path}: no values")
    return rows


def worst_value(values, low, high):
    """The value nearest to or furthest beyond the row's bounds."""
    if low is not None and high is not None:
        return max(values, key=lambda value: max((value - high) / abs(high or 1), (low - value) / abs(low or 1)))
    if high is not None:
        return max(values)
    if low is not None:
        return min(values)
    return max(values, key=abs)


def summarise(rows, limits):
    """One entry for each row and condition, in the order first met."""
    groups = OrderedDict()
    for record in rows:
        if record["row"] not in limits:
            raise ValueError(f"row {record['row']!r} has no limits")
        groups.setdefault((record["row"], record["condition"]), []).append(record)
    summary = []
    for (row, condition), records in groups.items():
        low, high, unit, corners = limits[row]
        values = [record["value"] for record in records]

        # a row held at named corners only is printed, not judged, elsewhere
        judged = corners is None or condition.split()[0] in corners
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) if len(values) > 1 else 0.0
        misses = [record for record in records if judged and
                  ((low is not None and record["value"] < low) or (high is not None and record["value"] > high))]
        summary.append({"row": row, "condition": condition, "count": len(values), "mean": mean, "sigma": sigma,
                        "worst": worst_value(values, low, high), "low": low, "high": high, "unit": unit,
                        "netlist": records[0]["netlist"], "misses": misses,
                        "judged_at": None if judged else corners})
    return summary


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return "none"


def table(summary):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Condition", "     - Netlist", "     - Count", "     - Mean",
             "     - Sigma", "     - Worst", "     - Limit", "     - Misses"]
    for entry in summary:
        unit = f" {entry['unit']}" if entry["unit"] else ""
        lines += [f"   * - {entry['row']}", f"     - {entry['condition']}", f"     - {entry['netlist']}",
                  f"     - {entry['count']}", f"     - {entry['mean']:.4g}{unit}", f"     - {entry['sigma']:.3g}{unit}",
                  f"     - {entry['worst']:.4g}{unit}", f"     - {limit_text(entry['low'], entry['high'])}",
                  f"     - {len(entry['misses'])}" if entry["judged_at"] is None
                  else f"     - not judged, the row holds at {', '.join(entry['judged_at'])} only"]
    return lines


def miss_lines(summary):
    misses = [(entry, record) for entry in summary for record in entry["misses"]]
    if not misses:
        return ["No sample lies beyond its row's limit."]
    lines = ["These samples lie beyond their row's limit:", ""]
    for entry, record in misses:
        sample = f" sample {record['sample']}" if record["sample"] is not None else ""
        lines.append(f"- {entry['row']} at {entry['condition']}{sample}: {record['value']:.4g} {entry['unit']}".rstrip())
    return lines


def section(title, command, summary):
    return [title, "-" * len(title), "", "Made by::", "", f"   {command}", "",
            "The table gives each row at each condition.", "", *table(summary), "", *miss_lines(summary), ""]


def read_log(path):
    """Bench and row lines of a saved signoff sim output; one with no bench figure fails."""
    lines = [line.rstrip() for line in Path(path).read_text().splitlines() if line.strip()]
    figures = [line for line in lines if FIGURE_LINE.match(line)]
    if not figures:
        raise ValueError(f"{path}: no bench figures")
    return [line for line in lines if not line.startswith("Not a sign-off")]


def log_section(title, command, path):
    lines = read_log(path)
    unmet = [line for line in lines if line.startswith("row ") and ", met" not in line]
    unmet += [line for line in lines if not line.startswith("row ") and ERROR_WORD.search(line)]
    text = [title, "-" * len(title), "", "Made by::", "", f"   {command}", "",
            "It printed::", "", *(f"   {line}" for line in lines), ""]
    if unmet:
        text += ["These lines report a row that is not met, or an error:", "", *(f"- ``{line}``" for line in unmet), ""]
    else:
        text += ["Every row that it judged is met.", ""]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", action="append", required=True, help="limits or configuration file")
    parser.add_argument("--section", nargs=3, action="append", default=[],
                        metavar=("TITLE", "COMMAND", "VALUES_CSV"), help="one section from sampled values")
    parser.add_argument("--log", nargs=3, action="append", default=[],
                        metavar=("TITLE", "COMMAND", "OUTPUT"), help="one section from printed figures")
    parser.add_argument("--heading", required=True)
    parser.add_argument("--intro", default="")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    if not args.section and not args.log:
        parser.error("give at least one --section or --log")
    limits = read_limits(args.limits)
    lines = [args.heading, "=" * len(args.heading), "",
             "Written by fumtrim/record.py from the values that each command below left.", ""]
    if args.intro:
        lines += [args.intro, ""]
    for title, command, values in args.section:
        lines += section(title, command, summarise(read_values(values), limits))
    for title, command, output in args.log:
        lines += log_section(title, command, output)
    Path(args.output).write_text("\n".join(lines))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"record: {error}")
