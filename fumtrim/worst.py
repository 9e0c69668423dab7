# ---------------------------------------------------------------------------
# worst.py  Worst case of several figures
# ---------------------------------------------------------------------------

import math
import numbers
import re
import sys


def largest_magnitude(values):
    """The value furthest from zero, sign kept, and its index.

    Of two values of equal magnitude the first is returned.
    """
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"value {index} ({value!r}) is not a number")
        if not math.isfinite(value):
            raise ValueError(f"value {index} is not finite ({value})")

    worst = 0
    for index, value in enumerate(values):
        if abs(value) > abs(values[worst]):
            worst = index
    return float(values[worst]), worst


def worst_line(name, values):
    """The figure line that prints the magnitude of the worst value."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ValueError(f"figure name {name!r} is not a plain identifier")
    value, _ = largest_magnitude(values)
    return f"{name} = {abs(value):.6g}"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

USAGE = "usage: python3 -m fumtrim.worst NAME VALUE [VALUE ...]"


def main(argv=None):
    # Plain argument handling, because argparse would take a value such as
    # -1.7e-03 for an option.
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] in (["-h"], ["--help"]):
        print(USAGE)
        print("Prints NAME = the magnitude of the value furthest from zero.")
        return 0
    if not argv:
        print(USAGE, file=sys.stderr)
        return 1

    name, tokens = argv[0], argv[1:]
    try:
        values = []
        for token in tokens:
            try:
                values.append(float(token))
            except ValueError:
                raise ValueError(f"{token!r} is not a number") from None
        print(worst_line(name, values))
    except ValueError as error:
        print(f"worst: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
