# ---------------------------------------------------------------------------
# delay.py  Propagation delay from an overdrive step transient
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from fumtrim import waves

EDGE_NAMES = {1: "rising", -1: "falling"}


# ---------------------------------------------------------------------------
# Edges
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Edge:
    direction:   int
    input_time:  float
    output_time: float

    @property
    def name(self):
        return EDGE_NAMES[self.direction]

    @property
    def delay(self):
        return self.output_time - self.input_time


def edge_delays(time, inp, inn, out, vdd, trip):
    """Every input edge through the trip point, paired with its output edge.

    The differential input v(inp) - v(inn) is taken through trip (volts),
    and the output through vdd/2. Each output crossing must follow its own
    input crossing, in the same direction, before the next input crossing.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd} V is not a positive number")
    if not math.isfinite(trip):
        raise ValueError(f"trip point {trip} V is not a number")
    time = np.asarray(time, dtype=float)
    inp  = np.asarray(inp, dtype=float)
    inn  = np.asarray(inn, dtype=float)
    out  = np.asarray(out, dtype=float)
    if not (time.shape == inp.shape == inn.shape == out.shape):
        raise ValueError("columns differ in length")
    if len(time) < 2:
        raise ValueError("fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")

    inputs  = waves.crossings(time, inp - inn, trip)
    outputs = waves.crossings(time, out, vdd / 2)
    if not inputs:
        raise ValueError(f"differential input never crosses the trip point "
                         f"({trip * 1e3:.4g} mV)")
    early = [crossing for crossing in outputs
             if crossing.position < inputs[0].position]
    if early:
        raise ValueError(f"output crosses {vdd / 2:g} V at "
                         f"{early[0].position * 1e6:.6g} us, before the first "
                         f"input edge")

    # pairing
    edges = []
    for index, start in enumerate(inputs):
        end = (inputs[index + 1].position if index + 1 < len(inputs)
               else math.inf)
        name = EDGE_NAMES[start.direction]
        found = [crossing for crossing in outputs
                 if start.position <= crossing.position < end]
        if not found:
            raise ValueError(f"no output edge after the {name} input edge at "
                             f"{start.position * 1e6:.6g} us")
        if len(found) > 1:
            raise ValueError(f"output crosses {vdd / 2:g} V {len(found)} "
                             f"times after the {name} input edge at "
                             f"{start.position * 1e6:.6g} us")
        if found[0].direction != start.direction:
            raise ValueError(f"output {EDGE_NAMES[found[0].direction]} after "
                             f"the {name} input edge at "
                             f"{start.position * 1e6:.6g} us (swapped edge "
                             f"or inverted output)")
        edges.append(Edge(start.direction, start.position,
                          found[0].position))
    return edges


def file_delays(path, vdd, trip, inp="v(inp)", inn="v(inn)", out="v(out)"):
    table = waves.read(path, ("time", inp, inn, out))
    try:
        return edge_delays(table["time"], table[inp], table[inn], table[out],
                           vdd, trip)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def rise_and_fall(edges):
    """The delays of a bench that steps once up, then once down."""
    order = [edge.direction for edge in edges]
    if order != [1, -1]:
        found = ", ".join(edge.name for edge in edges)
        raise ValueError(f"expected one rising then one falling input edge, "
                         f"found {found}")
    return edges[0].delay, edges[1].delay


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def _attach_numbers(argv, options):
    # argparse takes a negative value in exponent form (-3.7e-04, as ngspice
    # prints it) for an option of its own, so such values are attached here.
    joined = []
    tokens = iter(argv)
    for token in tokens:
        if token in options:
            value = next(tokens, None)
            if value is None:
                joined.append(token)
                break
            joined.append(f"{token}={value}")
        else:
            joined.append(token)
    return joined


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fumtrim.delay",
        description="Rising and falling delay from one transient.")
    parser.add_argument("--vdd", type=float, required=True,
                        help="supply in V, the output level is half of it")
    parser.add_argument("--trip", type=float, required=True,
                        help="trip point in V, differential")
    parser.add_argument("--inp", default="v(inp)", help="default v(inp)")
    parser.add_argument("--inn", default="v(inn)", help="default v(inn)")
    parser.add_argument("--out", default="v(out)", help="default v(out)")
    parser.add_argument("file", help="wrdata file of the transient")
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser.parse_args(_attach_numbers(argv, ("--vdd", "--trip")))

    try:
        edges = file_delays(options.file, options.vdd, options.trip,
                            options.inp, options.inn, options.out)
    except ValueError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    try:
        rise, fall = rise_and_fall(edges)
    except ValueError as error:
        print(f"delay: {options.file}: {error}", file=sys.stderr)
        return 1

    print(f"tpd_us = {rise * 1e6:.4f}")
    print(f"tpd_us = {fall * 1e6:.4f}")
    print(f"tpd_rise_us = {rise * 1e6:.4f}")
    print(f"tpd_fall_us = {fall * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
