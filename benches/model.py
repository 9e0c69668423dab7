#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  Model parameters and trimmed offset against transistors
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import blocks
from fumtrim import model

SEARCH_SUPPLY = 1.8
SEARCH_TEMP = 27
READ_AT = 3.85e-3
DRIFT_TEMPS = (-40, 85)

DECK = """\
* model.sp  Live trim search, then the model's block simulations
.include {header}
.include {netlist}
.include {root}/cells/comparator.spice
.param supply={search_supply}

{fixture}
{search_logic}
* The cosim outputs fall to 0 at every later analysis, so these sources
* hold each code of the block simulations once the search is over.
VT4     trim4  trim4_a   0
VT3     trim3  trim3_a   0
VT2     trim2  trim2_a   0
VT1     trim1  trim1_a   0
VT0     trim0  trim0_a   0
VSE     search search_a  0

{dut}
.control
option numdgt=9

{search_read}
let code = 16 * (p4 gt half) + 8 * (p3 gt half) + 4 * (p2 gt half) + 2 * (p1 gt half) + (p0 gt half)
echo "search done $&done_bit code $&code"
set code = "$&code"

* block simulations at the corner's supply
alter VDD dc={vdd}
alter VBENCH dc={vdd}
set level = {vdd}
set half = {half}
{trips}
.endc
.end
"""

TEMPERATURE = """
* step at {temp} C
option temp={temp}
"""

SEARCH_LINE = re.compile(r"^search done (\S+) code (\S+)\s*$")

# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------


def plan():
    """Every trip point that the model needs as (name, code, search), and the deck text."""
    near = dict(reach=3e-3, halvings=9)
    points, text = [], []

    def add(name, code, search=0, **window):
        points.append((name, code, search))
        text.append(blocks.trip(name, 0.9, "$code" if code == "held" else code, search, **window))

    # code 0 lies 16 steps away, where the step's spread moves it by about 2 mV
    add("mid16", 16, reach=20e-3, halvings=12)
    add("mid0", 0, centre="$trip_mid16", reach=5e-3, halvings=10)
    for code in (17, 18, 20, 24):
        add(f"mid{code}", code, centre="$trip_mid16", **near)
    add("midsearch", 16, search=1, centre="$trip_mid16", **near)
    add("midheld", "held", centre="$trip_mid16", **near)
    for temp in DRIFT_TEMPS:
        label = "cold" if temp < SEARCH_TEMP else "hot"
        text.append(TEMPERATURE.format(temp=temp))
        for code in (15, 17):
            add(f"{label}{code}", code, centre="$trip_mid16", **near)
    return points, "".join(text)


def read_log(text, points, vdd):
    """Search result and trip points; a missing, doubled or garbled line fails."""
    searched = [SEARCH_LINE.match(line) for line in text.splitlines()]
    searched = [match for match in searched if match]
    if len(searched) != 1:
        raise ValueError(f"expected one search line, found {len(searched)}")
    done, code = (float(value) for value in searched[0].groups())
    if done != 1:
        raise ValueError("the trim search never raised done")
    if code != int(code) or not 0 <= code <= model.CODE_MAX:
        raise ValueError(f"search code {code} is not a code")
    return int(code), blocks.read_trips(text, points, vdd, int(code))


# ---------------------------------------------------------------------------
# Model from the trip points
# ---------------------------------------------------------------------------


def dac_from(trips):
    weights = [trips[f"mid{16 + 2**index}"] for index in range(4)]
    weights = tuple(trips["mid16"] - trip for trip in weights) + (trips["mid0"] - trips["mid16"],)
    return model.Dac(weights, trips["midsearch"] - trips["mid16"])


def step_at(trips, label):
    return (trips[f"{label}15"] - trips[f"{label}17"]) / 2


def report(code, trips):
    dac = dac_from(trips)
    part = model.Part(trips["mid16"], dac)
    own = model.search(part)
    error = model.trim_error(part, code, trips["midheld"])
    step = dac.step

    print(f"code = {code}")
    print(f"model_code = {own}")
    print(f"trim_error_mv = {error * 1e3:.4f}")
    print(f"vos_held_mv = {trips['midheld'] * 1e3:.4f}")
    print(f"model_held_mv = {part.trip(code) * 1e3:.4f}")
    print(f"model_own_mv = {part.trip(own) * 1e3:.4f}")
    print(f"raw_mv = {part.raw * 1e3:.4f}")
    print(f"step_mv = {step * 1e3:.4f}")
    for index, weight in enumerate(dac.weights_lsb()):
        print(f"weight{index}_lsb = {weight:.4f}")
    print(f"search_shift_lsb = {dac.search_shift / step:.4f}")

    # step drift, trim condition otherwise
    for label in ("cold", "hot"):
        print(f"step_{label}_rel = {step_at(trips, label) / step:.4f}")


def main():
    root = Path.cwd()
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if float(os.environ["SIGNOFF_TEMP"]) != SEARCH_TEMP:
        sys.exit(f"the model bench runs at {SEARCH_TEMP} C, the trim condition's temperature")

    points, trips_text = plan()
    search_read = blocks.search_read(search_temp=SEARCH_TEMP, stop=READ_AT + 50e-6, search_supply=SEARCH_SUPPLY,
                                     read_at=READ_AT)
    deck = DECK.format(search_read=search_read, search_logic=blocks.search_logic(root),
                       fixture=blocks.fixture("{supply}"), dut=blocks.DUT,
                       header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       search_supply=SEARCH_SUPPLY, vdd=vdd, half=vdd / 2, trips=trips_text)
    try:
        output = blocks.run(deck, run, "model")
    except RuntimeError as error:
        sys.exit(str(error))
    try:
        code, trips = read_log(output, points, vdd)
    except ValueError as error:
        sys.exit(f"{run / 'model.log'}: {error}")
    report(code, trips)


if __name__ == "__main__":
    main()
