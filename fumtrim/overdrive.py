# ---------------------------------------------------------------------------
# overdrive.py  Delay against overdrive and its t0 + q/Vod fit
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from fumtrim import delay, waves

# The overdrive read from the transient must match the declared one to this
# fraction, so a schedule out of step with the command fails.
OVERDRIVE_TOLERANCE = 0.01


# ---------------------------------------------------------------------------
# Fit
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class DelayFit:
    t0:          float
    q:           float
    worst_error: float

    def delay(self, overdrive):
        return self.t0 + self.q / overdrive


def fit_delay(overdrives, delays):
    """Fit delay = t0 + q / overdrive, weighted for relative error.

    Returns the fit and its worst relative error over the points.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    delays     = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1:
        raise ValueError("overdrives and delays differ in length")
    if len(np.unique(overdrives)) < 2:
        raise ValueError(f"{len(np.unique(overdrives))} distinct "
                         f"overdrive, fewer than the two a fit needs")
    for name, values in (("overdrive", overdrives), ("delay", delays)):
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ValueError(f"every {name} must be a positive number")

    # Each row is divided by its delay, so the residuals are relative.
    matrix = np.column_stack([1 / delays, 1 / (overdrives * delays)])
    (t0, q), *_ = np.linalg.lstsq(matrix, np.ones_like(delays), rcond=None)
    fitted = t0 + q / overdrives
    worst  = float(np.max(np.abs(fitted / delays - 1)))
    return DelayFit(float(t0), float(q), worst)


# ---------------------------------------------------------------------------
# Edges of one schedule
# ---------------------------------------------------------------------------

def schedule_delays(edges, overdrives, time, difference, trip):
    """Rising and falling delay at each overdrive, in schedule order.

    edges come from delay.edge_delays for a transient that steps up, then
    down, once for each overdrive in turn. The overdrive of each edge is read
    from the differential input at its output crossing and must match.
    """
    expected = [1, -1] * len(overdrives)
    found = [edge.direction for edge in edges]
    if found != expected:
        names = ", ".join(edge.name for edge in edges)
        raise ValueError(f"expected {len(expected)} edges, rising then "
                         f"falling for each overdrive, found {len(edges)}: "
                         f"{names}")

    rising, falling = [], []
    for index, edge in enumerate(edges):
        declared = overdrives[index // 2]
        level = float(np.interp(edge.output_time, time, difference)) - trip
        measured = level * edge.direction
        if abs(measured / declared - 1) > OVERDRIVE_TOLERANCE:
            raise ValueError(f"{edge.name} edge at "
                             f"{edge.input_time * 1e6:.6g} us steps to "
                             f"{level * 1e3:+.4g} mV from the trip point, "
                             f"declared {edge.direction * declared * 1e3:+g} "
                             f"mV")
        (rising if edge.direction > 0 else falling).append(edge.delay)
    return rising, falling


def file_schedule(path, vdd, trip, overdrives, inp="v(inp)", inn="v(inn)",
                  out="v(out)"):
    table = waves.read(path, ("time", inp, inn, out))
    try:
        edges = delay.edge_delays(table["time"], table[inp], table[inn],
                                  table[out], vdd, trip)
        return schedule_delays(edges, overdrives, table["time"],
                               table[inp] - table[inn], trip)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def overdrive_list(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma list of "
                                         f"numbers") from None
    if not values or any(not (math.isfinite(value) and value > 0)
                         for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} must list positive "
                                         f"overdrives")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fumtrim.overdrive",
        description="Delay at each overdrive from one transient, with the "
                    "fit t0 + q/Vod for each edge.")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V, the output level is half of it")
    parser.add_argument("--trip", type=float, required=True,
                        help="trip point in V, differential")
    parser.add_argument("--overdrives", type=overdrive_list, required=True,
                        help="overdrives in mV, in schedule order (2,5,10)")
    parser.add_argument("file", help="wrdata file of the transient")
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser.parse_args(
        delay._attach_numbers(argv, ("--vdd", "--trip")))
    overdrives = [value * 1e-3 for value in options.overdrives]

    try:
        rising, falling = file_schedule(options.file, options.vdd,
                                        options.trip, overdrives)
        rise_fit = fit_delay(overdrives, rising)
        fall_fit = fit_delay(overdrives, falling)
    except ValueError as error:
        print(f"overdrive: {error}", file=sys.stderr)
        return 1

    for value, rise, fall in zip(options.overdrives, rising, falling):
        name = f"{value:g}".replace(".", "p")
        print(f"tpd_rise_od{name}_us = {rise * 1e6:.4f}")
        print(f"tpd_fall_od{name}_us = {fall * 1e6:.4f}")
    for edge, fit in (("rise", rise_fit), ("fall", fall_fit)):
        print(f"delay_t0_{edge}_us = {fit.t0 * 1e6:.4f}")
        print(f"delay_q_{edge}_mv_us = {fit.q * 1e9:.4f}")
    worst = max(rise_fit.worst_error, fall_fit.worst_error)
    print(f"delay_fit_error_pct = {worst * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
