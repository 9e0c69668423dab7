# ---------------------------------------------------------------------------
# offset.py  Offset extraction from DC sweeps
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from fumtrim import waves

DIRECTIONS     = {"up": 1, "down": -1}

# ngspice's notes when Newton fails at a dc point
# A point whose first stepping fails goes on to the next kind, which is
# still one fall-back.
FALLBACK       = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|"
                            r"source) stepping")
STEPPING_FAIL  = re.compile(r"stepping failed")
CROSSINGS      = 2
SWEEP_MARK     = re.compile(r"^sweep (\w+)\s*$")

# A step may differ from the declared one by 1 %, because wrdata prints nine
# significant digits (10 nV at 0.9 V against a 20 uV step).
STEP_TOLERANCE = 0.01


# ---------------------------------------------------------------------------
# One sweep
# ---------------------------------------------------------------------------

def _check_grid(sweep_input, step, span):
    if not (math.isfinite(step) and step > 0):
        raise ValueError(f"declared step {step} V is not a positive number")
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"declared span {span} V is not a positive number")
    intervals = span / step
    if abs(intervals - round(intervals)) > 1e-6 * max(1.0, intervals):
        raise ValueError(f"declared span {span:g} V is not a whole number "
                         f"of {step:g} V steps")

    expected = round(intervals) + 1
    if len(sweep_input) < expected:
        raise ValueError(f"{len(sweep_input)} points, fewer than the "
                         f"{expected} of a {span:g} V span in {step:g} V "
                         f"steps (sweep cut short)")
    if len(sweep_input) > expected:
        raise ValueError(f"{len(sweep_input)} points, more than the "
                         f"{expected} of a {span:g} V span in {step:g} V "
                         f"steps")

    spacing = np.abs(np.diff(sweep_input))
    if np.max(np.abs(spacing - step)) > STEP_TOLERANCE * step:
        raise ValueError(f"steps run from {spacing.min():.6g} to "
                         f"{spacing.max():.6g} V, declared {step:g} V")
    covered = abs(sweep_input[-1] - sweep_input[0])
    if abs(covered - span) > STEP_TOLERANCE * step:
        raise ValueError(f"sweep covers {covered:.6g} V, declared "
                         f"{span:g} V")


def find_crossing(sweep_input, output, vdd, direction, step, span):
    """Input at which the output crosses vdd/2, for one sweep.

    direction is "up" (input rising, output rising through the level) or
    "down" (input falling, output falling). step and span are the sweep's
    declared step and full width in volts, so a sweep cut short fails even
    when it still crosses.
    """
    if direction not in DIRECTIONS:
        raise ValueError(f"direction must be up or down, not {direction!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} V is not a positive number")
    sweep_input = np.asarray(sweep_input, dtype=float)
    output      = np.asarray(output, dtype=float)
    if sweep_input.shape != output.shape or sweep_input.ndim != 1:
        raise ValueError("input and output differ in length")
    if len(sweep_input) < 2:
        raise ValueError(f"{len(sweep_input)} point, too few for a sweep")

    # sweep direction
    sense  = DIRECTIONS[direction]
    change = np.diff(sweep_input) * sense
    if np.all(change < 0):
        other = "down" if direction == "up" else "up"
        raise ValueError(f"input runs {other}, but the sweep was given as "
                         f"{direction}")
    if not np.all(change > 0):
        raise ValueError(f"input is not strictly monotonic, so this is not "
                         f"one {direction} sweep")
    _check_grid(sweep_input, step, span)

    # crossing
    level = vdd / 2
    found = waves.crossings(sweep_input, output, level)
    if not found:
        raise ValueError(f"output never crosses {level:g} V (it stays "
                         f"within {output.min():.4g} to {output.max():.4g} V)")
    if len(found) > 1:
        places = ", ".join(f"{crossing.position:.6g}" for crossing in found)
        raise ValueError(f"output crosses {level:g} V {len(found)} times "
                         f"(at {places} V)")
    crossing = found[0]

    # The output must move with the input, so it falls in a downward sweep.
    if crossing.direction != sense:
        moves = "falls" if crossing.direction < 0 else "rises"
        raise ValueError(f"output {moves} through {level:g} V in the "
                         f"{direction} sweep (inverted output or swapped "
                         f"inputs)")
    return crossing.position


def sweep_crossing(path, vdd, direction, step, span,
                   input_column="v-sweep", output_column="v(out)"):
    table = waves.read(path, (input_column, output_column))
    try:
        return find_crossing(table[input_column], table[output_column],
                             vdd, direction, step, span)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Both directions
# ---------------------------------------------------------------------------

def offset_pair(up, down):
    """Offset (mean of both crossings) and hysteresis (up minus down)."""
    return (up + down) / 2, up - down


def figure_names(prefix):
    if not re.fullmatch(r"vos\w*", prefix):
        raise ValueError(f"prefix {prefix!r} must start with vos and hold "
                         f"only letters, digits and underscores")
    return f"{prefix}_mv", f"hyst{prefix[3:]}_mv"


# ---------------------------------------------------------------------------
# Fall-backs in the deck's log
# ---------------------------------------------------------------------------

def sweep_fallbacks(text, sweeps):
    """Fall-backs counted under each "sweep NAME" line of an ngspice log.

    sweeps names the sweeps in the order that the deck runs them, and a log
    must end its last one with "sweep end", so a run cut short fails.
    """
    counts   = {}
    current  = None
    previous = ""
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        mark = SWEEP_MARK.match(line)
        if mark:
            current = mark.group(1)
            if current in counts:
                raise ValueError(f"sweep {current} is marked twice")
            counts[current] = 0
        elif FALLBACK.search(line) and not STEPPING_FAIL.search(previous):
            if current is None or current == "end":
                raise ValueError("a fall-back outside the marked sweeps")
            counts[current] += 1
        previous = line

    expected = list(sweeps) + ["end"]
    if list(counts) != expected:
        raise ValueError(f"log marks sweeps {list(counts) or 'none'}, "
                         f"expected {expected}")
    del counts["end"]
    return counts


def check_fallbacks(path, sweeps, lead, coarse=()):
    """Fail when a sweep fell back beyond its lead-in points.

    A sweep named in coarse may also fall back once at each of its two
    crossings, where one step swings the output from rail to rail.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "Circuit:" not in text:
        raise ValueError(f"{path}: not an ngspice log")
    try:
        counts = sweep_fallbacks(text, sweeps)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    over = {name: count for name, count in counts.items()
            if count > lead + (CROSSINGS if name in coarse else 0)}
    if over:
        listed = ", ".join(f"{name} {count}" for name, count in over.items())
        raise ValueError(f"{path}: fall-backs to gmin stepping beyond the "
                         f"{lead} lead-in points of a sweep and the "
                         f"crossings of a coarse one ({listed})")
    return counts


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fumtrim.offset",
        description="Trip point from an upward and a downward DC sweep.")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V, the output level is half of it")
    parser.add_argument("--step", type=float, required=True,
                        help="sweep step in V (20e-6 for the fine sweeps)")
    parser.add_argument("--span", type=float, required=True,
                        help="full width of each sweep in V, last point "
                             "minus first (1e-3 for +-0.5 mV)")
    parser.add_argument("--up", required=True, help="upward sweep file")
    parser.add_argument("--down", required=True, help="downward sweep file")
    parser.add_argument("--column", default="v(out)",
                        help="output column (default v(out))")
    parser.add_argument("--input", default="v-sweep",
                        help="differential input column (default v-sweep)")
    parser.add_argument("--prefix", default="vos",
                        help="figure prefix (vos prints vos_mv and hyst_mv)")
    parser.add_argument("--log",
                        help="the deck's ngspice log, checked for fall-backs")
    parser.add_argument("--sweeps", default="",
                        help="comma-separated sweep names that the log marks")
    parser.add_argument("--lead", type=int, default=0,
                        help="lead-in points at the start of each sweep, "
                             "where a fall-back is allowed")
    parser.add_argument("--coarse", default="",
                        help="comma-separated sweeps that only place the fine "
                             "windows, allowed one fall-back at each crossing")
    options = parser.parse_args(argv)

    try:
        vos_name, hyst_name = figure_names(options.prefix)
        if options.log is not None:
            sweeps = [name for name in options.sweeps.split(",") if name]
            if not sweeps:
                raise ValueError("--log needs the sweeps' names in --sweeps")
            coarse = [name for name in options.coarse.split(",") if name]
            unknown = set(coarse) - set(sweeps)
            if unknown:
                raise ValueError(f"--coarse names unknown sweeps {sorted(unknown)}")
            check_fallbacks(options.log, sweeps, options.lead, coarse)
        up   = sweep_crossing(options.up, options.vdd, "up", options.step,
                              options.span, options.input, options.column)
        down = sweep_crossing(options.down, options.vdd, "down",
                              options.step, options.span, options.input,
                              options.column)
    except ValueError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    vos, hyst = offset_pair(up, down)
    print(f"{vos_name} = {vos * 1e3:.4f}")
    print(f"{hyst_name} = {hyst * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
