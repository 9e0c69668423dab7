#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_source.py  Live trim search through a chosen source impedance
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

BENCH_SOURCE = "1k"


def main():
    resistance = float(os.environ["SIGNOFF_RSOURCE"])

    # the trim bench's own deck, with each input resistor replaced
    for pin, node in (("RIP", "inp"), ("RIN", "inn")):
        line = f"{pin}     {node}_s {node}    {BENCH_SOURCE}"
        if line not in trim.DECK:
            sys.exit(f"the trim deck no longer holds {line!r}")
        trim.DECK = trim.DECK.replace(line, f"{pin}     {node}_s {node}    {resistance:g}")

    print(f"rsource_ohm = {resistance:g}")
    trim.main()


if __name__ == "__main__":
    main()
