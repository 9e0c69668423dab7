#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py  Live trim search, then offset at three common modes
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import blocks
from fumtrim import offset, worst, waves

SEARCH_SUPPLY = 1.8
SEARCH_TEMP = 27
READ_AT = 3.85e-3
FINE_STEP = 20e-6
FINE_SPAN = 1.2e-3

DECK = """\
* trim.sp  Live trim search and held-code offset sweeps
.include {header}
.include {netlist}
.include {root}/cells/comparator.spice
.param supply={search_supply} vcm=0.9 b4=0 b3=0 b2=0 b1=0 b0=0

* supplies
VDD     vdd   0  {{supply}}
VBENCH  vdd_b 0  {{supply}}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs shorted through 1 kOhm during the search
VCM     inn_s 0      {{vcm}}
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k
VPD     pd    0      0

{search_logic}
* The cosim outputs fall to 0 at every later analysis, so the held code is
* added by these sources once the search is over.
VT4     trim4  trim4_a   {{supply*b4}}
VT3     trim3  trim3_a   {{supply*b3}}
VT2     trim2  trim2_a   {{supply*b2}}
VT1     trim1  trim1_a   {{supply*b1}}
VT0     trim0  trim0_a   {{supply*b0}}
VSE     search search_a  0

XDUT vdd 0 inp inn ibias pd trim4 trim3 trim2 trim1 trim0 search out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9

{search_read}
let b4 = p4 gt half
let b3 = p3 gt half
let b2 = p2 gt half
let b1 = p1 gt half
let b0 = p0 gt half
let code = 16 * b4 + 8 * b3 + 4 * b2 + 2 * b1 + b0
print done_bit code
set b4 = "$&b4"
set b3 = "$&b3"
set b2 = "$&b2"
set b1 = "$&b1"
set b0 = "$&b0"

* held code at the corner's supply and temperature
option temp={temp}
alterparam supply = {vdd}
alterparam b4 = $b4
alterparam b3 = $b3
alterparam b2 = $b2
alterparam b1 = $b1
alterparam b0 = $b0
{sweeps}
.endc
.end
"""

# meas places a coarse crossing at the middle of its 1 mV interval, while
# the output's step can lie at either end. Each fine window therefore
# reaches 0.1 mV past the interval on both sides (seen: -0.5 mV from the
# coarse sweep, -1.0 mV from the fine one, at ss_cold and 0.1 V).
SWEEP = """
* common mode {label}
alterparam vcm = {vcm}
reset
dc VID -15m 15m 1m
meas dc up_{label} when v(out)={half} rise=1
let lo = up_{label} - 0.6m
let hi = up_{label} + 0.6m + 1u
set up_lo = "$&lo"
set up_hi = "$&hi"
dc VID 15m -15m -1m
meas dc down_{label} when v(out)={half} fall=1
let lo = down_{label} - 0.6m - 1u
let hi = down_{label} + 0.6m + 1u
set down_lo = "$&lo"
set down_hi = "$&hi"
dc VID $up_lo $up_hi 20u
wrdata trim_{label}_up.dat v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(search)
dc VID $down_hi $down_lo -20u
wrdata trim_{label}_down.dat v(out) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(search)
"""


def common_modes(vdd):
    return {"cm01": 0.1, "cm09": 0.9, "cmhi": round(vdd - 0.1, 6)}


def held_pins_agree(path, code, vdd):
    """True when every point of a sweep drives TRIM at the code and SEARCH low."""
    names = [f"v(trim{bit})" for bit in range(5)] + ["v(search)"]
    columns = waves.read(path, names)
    for bit in range(5):
        level = columns[f"v(trim{bit})"]
        wanted = vdd * ((code >> bit) & 1)
        if (abs(level - wanted) > 0.05 * vdd).any():
            return False
    return bool((abs(columns["v(search)"]) < 0.05 * vdd).all())


def main():
    root = Path.cwd()
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    modes = common_modes(vdd)

    sweeps = "".join(SWEEP.format(label=label, vcm=vcm, half=vdd / 2) for label, vcm in modes.items())
    search_read = blocks.search_read(search_temp=SEARCH_TEMP, stop=READ_AT + 50e-6, search_supply=SEARCH_SUPPLY,
                                     read_at=READ_AT)
    deck = DECK.format(search_read=search_read, search_logic=blocks.search_logic(root),
                       header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       search_supply=SEARCH_SUPPLY, temp=temp, vdd=vdd, sweeps=sweeps)
    try:
        output = blocks.run(deck, run, "trim")
    except RuntimeError as error:
        sys.exit(str(error))

    found = dict(line.split(" = ") for line in output.splitlines() if line.startswith(("done_bit = ", "code = ")))
    if float(found.get("done_bit", 0)) != 1:
        sys.exit("the trim search never raised done")
    code = int(float(found["code"]))
    print(f"code = {code}")

    # offsets at the held code
    offsets = {}
    for label in modes:
        up, down = run / f"trim_{label}_up.dat", run / f"trim_{label}_down.dat"
        for path in (up, down):
            if not held_pins_agree(path, code, vdd):
                sys.exit(f"{path.name}: TRIM or SEARCH pins differ from code {code}")
        crossings = [offset.sweep_crossing(path, vdd, direction, FINE_STEP, FINE_SPAN)
                     for path, direction in ((up, "up"), (down, "down"))]
        vos, hyst = offset.offset_pair(*crossings)
        offsets[label] = vos
        print(f"vos_{label}_mv = {vos * 1e3:.4f}")
        print(f"hyst_{label}_mv = {hyst * 1e3:.4f}")

    print(f"vos_trim_mv = {abs(offsets['cm09']) * 1e3:.4f}")
    largest, _ = worst.largest_magnitude(list(offsets.values()))
    print(f"vos_trim_all_mv = {abs(largest) * 1e3:.4f}")


if __name__ == "__main__":
    main()
