#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmp_trimdac.py  Types out the trim DAC netlist
# ---------------------------------------------------------------------------
"""Writes cells/cmp_trimdac.spice. Run from the project root: python3 cells/cmp_trimdac.py"""

from pathlib import Path

UNIT_W, UNIT_L = 2, 8.25
BIT_UNIT_W, BIT_UNIT_L = 2, 16
BIT_UNIT_CELLS = 2
SWITCH = "W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
SMALL = "W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
INV_P = "W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26"   # L 0.25 for its leakage while its input is high
INV_N = "W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
REFERENCE_UNITS = 10
BITS = 5

FEED_W, FEED_L = 18.4, 3
CASCODE_W, CASCODE_L = 1, 0.5
KEEP_W, KEEP_L = 0.5, 16

HEADER = """\
* ---------------------------------------------------------------------------
* cmp_trimdac.spice  Offset-binary trim current DAC
* ---------------------------------------------------------------------------
* Typed out by cells/cmp_trimdac.py, which holds the sizes; edit there.
* A set bit sinks 2^k units from FA and a clear bit from FB. One fixed unit
* always sinks from FB, so code 16 gives zero. While SEARCH is high one more
* unit sinks from FB, which raises the trip point by half a step.
* Every unit reaches FA or FB through one NMOS cascode a side, so the bit
* lines hold still while the summing nodes swing. A keep-alive sink on each
* side, mirrored from NB, keeps the cascode's source CA or CB from floating
* at code 0 and 31 and holds it near its level while DL wakes up.
* The reference units' drain DR joins the gate line DL only while RUN is
* high. During the fast start cmp_dacservo senses DR and drives DL itself.

.subckt cmp_trimdac VDD VSS VBT VCN NB PD RUN FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH DL DR
"""


def sizes(width, length):
    """Instance parameters with junction areas and perimeters for a 0.29 um diffusion."""
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29), 3)
    return f"W={width:<4g} L={length:<4g} nf=1 ad={area:<5g} as={area:<5g} pd={perimeter:<5g} ps={perimeter:<5g}"


def device(name, drain, gate, source, body, kind, width, length, note=""):
    """One transistor line."""
    line = (f"{name:<5s} {drain:<4s} {gate:<4s} {source:<4s} {body:<4s} sky130_fd_pr__{kind}_01v8 "
            f"{sizes(width, length)}")
    return f"{line}  $ {note}" if note else line.rstrip()


def lines():
    out = [HEADER]
    unit = sizes(UNIT_W, UNIT_L)
    bit_unit = sizes(BIT_UNIT_W, BIT_UNIT_L)

    out.append(f"* reference, {REFERENCE_UNITS} units and their feed")
    out.append(device("XMPR", "DR", "VBT", "VDD", "VDD", "pfet", FEED_W, FEED_L,
                      "W*L 55 um2 for 1.5 % current sigma, W/L set for a 0.75 mV step at the bit lines' level"))
    for index in range(REFERENCE_UNITS):
        note = "  $ unit cell, small so the servo loop keeps its phase margin; L 8.25 centres the step" if index == 0 else ""
        out.append(f"XMR{index:<2d} DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {unit}{note}".rstrip())
    out.append(f"XMRS  DR   RUN  DL   VSS  sky130_fd_pr__nfet_01v8 {SMALL}   $ diode switch, open while the servo runs")
    out.append(f"XMRP  DL   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 {SMALL}   $ park DL at VSS")
    out.append("")

    for bit in reversed(range(BITS)):
        out.append(f"* bit {bit}, {2 ** bit} units")
        for index in range(2 ** bit):
            for cell in range(BIT_UNIT_CELLS):
                note = "  $ two cells a unit, each in the reference's model bin" if (bit, index, cell) == (4, 0, 0) else ""
                name = f"XMU{bit}_{index}{'ab'[cell]}"
                out.append(f"{name:<8s} B{bit}   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {bit_unit}{note}".rstrip())
        out.append(f"XMSA{bit} CA   TRIM{bit} B{bit}   VSS  sky130_fd_pr__nfet_01v8 {SWITCH}")
        out.append(f"XMSB{bit} CB   T{bit}B  B{bit}   VSS  sky130_fd_pr__nfet_01v8 {SWITCH}")
        out.append(f"XMIP{bit} T{bit}B  TRIM{bit} VDD  VDD  sky130_fd_pr__pfet_01v8 {INV_P}")
        out.append(f"XMIN{bit} T{bit}B  TRIM{bit} VSS  VSS  sky130_fd_pr__nfet_01v8 {INV_N}")
        out.append("")

    out.append("* fixed unit")
    for cell in range(BIT_UNIT_CELLS):
        out.append(f"XMUF{'ab'[cell]} CB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {bit_unit}".rstrip())
    out.append("")
    out.append("* keep-alive sinks")
    for side in "AB":
        for cell in range(BIT_UNIT_CELLS):
            note = ("on NB, so CA and CB settle before DL; units on DL left CB 0.4 V high at wake-up"
                    if (side, cell) == ("A", 0) else "")
            out.append(device(f"XMK{side}{'ab'[cell]}", f"C{side}", "NB", "VSS", "VSS", "nfet", KEEP_W, KEEP_L, note))
    out.append("")
    out.append("* search half step")
    for cell in range(BIT_UNIT_CELLS):
        out.append(f"XMUS{'ab'[cell]} BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {bit_unit}".rstrip())
    out.append(f"XMSSB CB   SEARCH BS  VSS  sky130_fd_pr__nfet_01v8 {SWITCH}   $ no dump: idle, the unit holds BS at VSS and draws nothing")
    out.append("")
    out.append("* output cascodes")
    out.append(device("XMCA", "FA", "VCN", "CA", "VSS", "nfet", CASCODE_W, CASCODE_L,
                      "CA and CB sit 0.3 V to 0.6 V, near DR, at every corner and code"))
    out.append(device("XMCB", "FB", "VCN", "CB", "VSS", "nfet", CASCODE_W, CASCODE_L))
    out.append("")
    out.append(".ends cmp_trimdac")
    return out


if __name__ == "__main__":
    Path(__file__).with_name("cmp_trimdac.spice").write_text("\n".join(lines()) + "\n")
