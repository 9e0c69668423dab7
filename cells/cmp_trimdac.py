#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmp_trimdac.py  Types out the trim DAC netlist
# ---------------------------------------------------------------------------
"""Writes cells/cmp_trimdac.spice. Run from the project root: python3 cells/cmp_trimdac.py"""

from pathlib import Path

UNIT_W, UNIT_L = 2, 8
BIT_UNIT_W, BIT_UNIT_L = 2, 16
BIT_UNIT_CELLS = 2
SWITCH = "W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
SMALL = "W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
INV_P = "W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26"   # L 0.25 for its leakage while its input is high
INV_N = "W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
REFERENCE_UNITS = 10
BITS = 5

FEED_W, FEED_L = 17.1, 3

HEADER = """\
* ---------------------------------------------------------------------------
* cmp_trimdac.spice  Offset-binary trim current DAC
* ---------------------------------------------------------------------------
* Typed out by cells/cmp_trimdac.py, which holds the sizes; edit there.
* A set bit sinks 2^k units from FA and a clear bit from FB. One fixed unit
* always sinks from FB, so code 16 gives zero. While SEARCH is high one more
* unit sinks from FB, which raises the trip point by half a step.
* The reference units' drain DR joins the gate line DL only while RUN is
* high. During the fast start cmp_dacservo senses DR and drives DL itself.

.subckt cmp_trimdac VDD VSS VBT PD RUN FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH DL DR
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
    return line + (f"  $ {note}" if note else "")


def lines():
    out = [HEADER]
    unit = sizes(UNIT_W, UNIT_L)
    bit_unit = sizes(BIT_UNIT_W, BIT_UNIT_L)

    out.append(f"* reference, {REFERENCE_UNITS} units and their feed")
    out.append(device("XMPR", "DR", "VBT", "VDD", "VDD", "pfet", FEED_W, FEED_L,
                      "W*L 51 um2 for 1.6 % current sigma, W/L set for a 0.75 mV step"))
    for index in range(REFERENCE_UNITS):
        note = "  $ unit cell, small so the servo loop keeps its phase margin" if index == 0 else ""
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
        out.append(f"XMSA{bit} B{bit}   T{bit}B  FA   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}   $ PMOS, since FA sits near VDD")
        out.append(f"XMSB{bit} B{bit}   TRIM{bit} FB   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}")
        out.append(f"XMIP{bit} T{bit}B  TRIM{bit} VDD  VDD  sky130_fd_pr__pfet_01v8 {INV_P}")
        out.append(f"XMIN{bit} T{bit}B  TRIM{bit} VSS  VSS  sky130_fd_pr__nfet_01v8 {INV_N}")
        out.append("")

    out.append("* fixed unit")
    for cell in range(BIT_UNIT_CELLS):
        out.append(f"XMUF{'ab'[cell]} FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {bit_unit}".rstrip())
    out.append("")
    out.append("* search half step")
    for cell in range(BIT_UNIT_CELLS):
        out.append(f"XMUS{'ab'[cell]} BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {bit_unit}".rstrip())
    out.append(f"XMSSB BS   SB   FB   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}")
    out.append(f"XMSSD BS   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 {SWITCH}   $ dump to VDD while idle")
    out.append(f"XMISP SB   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 {INV_P}")
    out.append(f"XMISN SB   SEARCH VSS VSS  sky130_fd_pr__nfet_01v8 {INV_N}")
    out.append("")
    out.append(".ends cmp_trimdac")
    return out


if __name__ == "__main__":
    Path(__file__).with_name("cmp_trimdac.spice").write_text("\n".join(lines()) + "\n")
