# ---------------------------------------------------------------------------
# logic_cases.py  Model decisions for the trim search testbench
# ---------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from fumtrim import model

COMMAND = "python3 -m fumtrim.logic_cases tests/cases/logic_cases.txt"

STEP        = 0.75e-3
SWEEP_LIMIT = 12e-3
SWEEP_STEP  = 0.25e-3
EDGE        = 1e-6
CODES       = model.CODE_MAX + 1
BINARY_LSB  = (1.0, 2.0, 4.0, 8.0, 16.0)

# ---------------------------------------------------------------------------
# Block simulation figures
# ---------------------------------------------------------------------------
# Input stage at tt, 1.8 V and 27 C on the schematic core, from
#   signoff sim signoff/comparator.toml common_mode --corner tt --schematic --samples 0
# The bench prints the share and gm_total at 0.9 V (split_at_trim,
# gm_at_trim) and gm_max, which falls at 1.7 V. The share at 0.1 V and
# 1.7 V and gm_total at 0.1 V were read from the same sweep by find.

#                vcm (V)  NMOS share  gm_total (uS)  read as
INPUT_STAGE = ((0.1,     0.0000,     4.6964),       # find at 0.1 V
               (0.9,     0.5298,     5.5733),       # split_at_trim, gm_at_trim
               (1.7,     1.0000,     6.9117))       # find at 1.7 V, gm_max

# Trim step of the extracted core at tt, 1.8 V and 0.9 V, from
#   signoff sim signoff/core.toml dac_step --corner tt --at temp=-40,27,85 --samples 0

#                temp (C)  step_mv
STEP_DRIFT  = ((-40,      0.53192),
               (27,       0.74524),
               (85,       0.96130))

COMMON_MODE = model.CommonMode(
    vcm=tuple(row[0] for row in INPUT_STAGE),
    share_n=tuple(row[1] for row in INPUT_STAGE),
    gm_relative=tuple(row[2] / INPUT_STAGE[1][2] for row in INPUT_STAGE))

DRIFT = model.Drift(
    temps=tuple(row[0] for row in STEP_DRIFT),
    step_relative=tuple(row[1] / STEP_DRIFT[1][1] for row in STEP_DRIFT))

# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------
# The unequal weights are chosen to exercise the search, not measured. The
# non-monotonic DAC is far past the DNL target, so its trials answer out of
# order.

COMMON_MODES = (0.9, 0.1, 1.7)
TEMPERATURES = (27, -40, 85)

#                  name             bit weights in steps, bit 0 first   search shift
UNEQUAL_DACS  = (("msb_short",      (1.00, 2.00, 4.00, 8.00, 15.75),    0.50),
                 ("msb_long",       (1.00, 2.00, 4.00, 8.00, 16.25),    0.50),
                 ("mixed",          (1.10, 1.90, 4.15, 7.80, 16.10),    0.50),
                 ("non_monotonic",  (1.00, 2.00, 4.00, 8.00, 14.50),    0.50),
                 ("shift_small",    BINARY_LSB,                         0.25),
                 ("shift_large",    BINARY_LSB,                         0.70),
                 ("shift_none",     BINARY_LSB,                         0.00))

# NMOS and PMOS pair offsets (mV) of parts carried across common mode
PAIR_OFFSETS = ((4.0, -3.0),
                (-6.5, 2.0),
                (9.0, 7.5),
                (-2.0, -9.5))


@dataclass(frozen=True)
class Condition:
    vcm: float
    temp: float
    dac_name: str = "binary"
    weights: tuple = BINARY_LSB
    shift: float = 0.5

    @property
    def name(self):
        return f"vcm={self.vcm:g},temp={self.temp:g},dac={self.dac_name}"

    def dac(self):
        nominal = model.Dac(tuple(STEP * weight for weight in self.weights), STEP * self.shift)
        return nominal.scaled(DRIFT.factor(self.temp))

    def part(self, pairs):
        return model.part_at(pairs, self.dac(), COMMON_MODE, self.vcm)


def binary_conditions():
    return [Condition(vcm, temp) for temp in TEMPERATURES for vcm in COMMON_MODES]


def conditions():
    unequal = [Condition(0.9, 27, name, weights, shift) for name, weights, shift in UNEQUAL_DACS]
    return binary_conditions() + unequal


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    condition: str
    raw: float
    code: int
    high: str
    low: str


def case_of(condition, part):
    high = "".join(str(part.decision(code, search=True)) for code in range(CODES))
    low = "".join(str(part.decision(code, search=False)) for code in range(CODES))
    return Case(condition, part.raw, model.search(part), high, low)


def equal_pairs(raw):
    return model.Pairs(raw, raw)


def boundaries(condition):
    """Raw offsets at which the model's own search changes its code."""
    dac = condition.part(equal_pairs(0.0)).dac
    found = []
    for trial in range(1, CODES):
        edge = dac.correction(trial) - dac.search_shift
        below = model.search(condition.part(equal_pairs(edge - EDGE)))
        above = model.search(condition.part(equal_pairs(edge + EDGE)))
        if below != above:
            found.append(edge)
    return sorted(set(found))


def raw_points(condition):
    count = round(SWEEP_LIMIT / SWEEP_STEP)
    points = {index * SWEEP_STEP for index in range(-count, count + 1)}
    for edge in boundaries(condition):
        points.update((edge - EDGE, edge, edge + EDGE))
    return sorted(points)


def cases():
    found = []
    for condition in conditions():
        found += [case_of(condition.name, condition.part(equal_pairs(raw))) for raw in raw_points(condition)]
    for condition in binary_conditions():
        for offset_n, offset_p in PAIR_OFFSETS:
            pairs = model.Pairs(offset_n * 1e-3, offset_p * 1e-3)
            name = f"{condition.name},pairs={offset_n:+g}/{offset_p:+g}"
            found.append(case_of(name, condition.part(pairs)))

    codes = {case.code for case in found}
    if not {0, model.CODE_MAX} <= codes:
        raise ValueError(f"the cases never reach code 0 and code {model.CODE_MAX}")
    return found


# ---------------------------------------------------------------------------
# Case file
# ---------------------------------------------------------------------------

def text(found=None):
    found = cases() if found is None else found
    lines = [f"# Generated by {COMMAND}. Do not edit.",
             "# Trim search cases from the error-and-noise model. Columns: index, condition,",
             "# raw offset (uV), the model's code, OUT with the inputs shorted at codes 0 to 31",
             "# (code 0 first) with SEARCH high, and the same with SEARCH low.",
             f"cases {len(found)}"]
    for index, case in enumerate(found):
        lines.append(f"{index} {case.condition} {case.raw * 1e6:+.3f} {case.code} {case.high} {case.low}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m fumtrim.logic_cases",
        description="Case file of the trim search testbench, from the model.")
    parser.add_argument("output", help="case file to write")
    options = parser.parse_args(argv)

    try:
        found = cases()
    except ValueError as error:
        print(f"logic_cases: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as stream:
        stream.write(text(found))
    print(f"{len(found)} cases written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
