#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cmp_trimdac.py  Types out the trim DAC netlist
# ---------------------------------------------------------------------------
"""Writes cells/cmp_trimdac.spice. Run from the project root: python3 cells/cmp_trimdac.py"""

from pathlib import Path

UNIT = "W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58"
SWITCH = "W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
INV_P = "W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26"
INV_N = "W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42"
REFERENCE_UNITS = 10
BITS = 5

HEADER = """\
* ---------------------------------------------------------------------------
* cmp_trimdac.spice  Offset-binary trim current DAC
* ---------------------------------------------------------------------------
* Typed out by cells/cmp_trimdac.py, which holds the sizes; edit there.
* A set bit sinks 2^k units from FA and a clear bit from FB. One fixed unit
* always sinks from FB, so code 16 gives zero. While SEARCH is high one more
* unit sinks from FB, which raises the trip point by half a step. A fast
* start brings the gate line DL to its level within 2 us of PD falling.

.subckt cmp_trimdac VDD VSS VBT NB PD FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH
"""

REPLICA_UNITS = 10
TA_CAP = (1, 2.6)
TB_CAP = (4, 2)
KF_W = 1
CX_W, CX_L = 8, 4
SINK_W = 10


def device(name, drain, gate, source, body, kind, width, length, note=""):
    """One transistor line with junction areas and perimeters for a 0.29 um diffusion."""
    area = round(width * 0.29, 3)
    perimeter = round(2 * (width + 0.29), 3)
    line = (f"{name:<5s} {drain:<4s} {gate:<4s} {source:<4s} {body:<4s} sky130_fd_pr__{kind}_01v8 "
            f"W={width:<4g} L={length:<4g} nf=1 ad={area:<5g} as={area:<5g} pd={perimeter:<5g} ps={perimeter:<5g}")
    return line + (f"  $ {note}" if note else "")


def inverter(out, inp, pw=0.42, pl=0.15, nw=0.42, nl=0.15, note=""):
    return [device(f"XP{out}", out, inp, "VDD", "VDD", "pfet", pw, pl, note),
            device(f"XN{out}", out, inp, "VSS", "VSS", "nfet", nw, nl)]


def nor(out, a, b, note=""):
    return [device(f"XP{out}1", f"{out}N", a, "VDD", "VDD", "pfet", 0.42, 0.15, note),
            device(f"XP{out}2", out, b, f"{out}N", "VDD", "pfet", 0.42, 0.15),
            device(f"XN{out}1", out, a, "VSS", "VSS", "nfet", 0.42, 0.15),
            device(f"XN{out}2", out, b, "VSS", "VSS", "nfet", 0.42, 0.15)]


def timer(node, cap_w, cap_l, time_note):
    return [device(f"XR{node}", node, "PDL", "VDD", "VDD", "pfet", 0.42, 0.15, "held at VDD in power-down"),
            device(f"XS{node}", node, "NB", "VSS", "VSS", "nfet", 0.42, 8, "about 40 nA from NB once NB is up"),
            device(f"XC{node}", "VSS", node, "VSS", "VSS", "nfet", cap_w, cap_l, time_note)]


def fast_start():
    """Fast start of DL in two phases, timed from PD falling."""
    out = ["* fast start of DL",
           "* Phase A: X is tied to XP, the top of a stack of a follower replica on a",
           "* short unit replica, so the follower MFF drives DL near its level. The stack",
           "* replica runs at MFF's density over 2.5, which takes back most of the",
           "* short replica's excess. Phase B: X is let go, and the follower servos DL",
           "* until the replica units, fed at the reference's own density, sink their",
           "* feed. The sink MFS biases the follower. At the end the follower's drain,",
           "* the sink and the feed open, and X is pulled slowly to VDD, so the replica",
           "* units never leave saturation and put no charge on DL. They then draw their",
           "* 19 nA from VDD: cutting their sources instead moved DL by 6 to 9 mV.",
           "* The reference diode then holds DL where the servo left it. In power-down X",
           "* is at VSS, so the follower starts off."]
    out += inverter("PDL", "PD", note="local PD inverter")
    out += timer("TA", TA_CAP[0], TA_CAP[1], "phase A, 1.4 us at tt: DL has landed by then")
    out += timer("TB", TB_CAP[0], TB_CAP[1], "whole fast start, 2.9 us at tt: the servo settles by 2.5 us")
    out += inverter("TAD", "TA", pl=1, nl=1, note="long L limits the crowbar of the slow edge")
    out += inverter("TAE", "TAD", note="two more stages sharpen the edge")
    out += inverter("TAF", "TAE")
    out += inverter("TBD", "TB", pl=1, nl=1)
    out += inverter("TBE", "TBD", note="a sharp end keeps the sink and follower cuts together")
    out += inverter("TBF", "TBE")
    out += nor("PA", "PD", "TAF", note="PA = NOR(PD, TAF), phase A")
    out += nor("FS", "PD", "TBF", note="FS = NOR(PD, TBF), whole fast start")
    out += inverter("PAB", "PA")
    out += inverter("FSB", "FS")
    out += nor("RUN", "PD", "FS", note="RUN = NOR(PD, FS), after the fast start")
    out += inverter("RUNB", "RUN")
    out.append("* phase A stack")
    out.append(device("XMKG", "GK", "PA", "NB", "VSS", "nfet", 0.42, 0.15, "stack sink gate to NB in phase A"))
    out.append(device("XMKGP", "GK", "PAB", "VSS", "VSS", "nfet", 0.42, 0.15, "and to VSS outside it"))
    out.append(device("XMKS", "KM", "GK", "VSS", "VSS", "nfet", 4, 8, "four NB units, 0.4 uA"))
    out.append(device("XMKD", "KM", "KM", "VDD", "VDD", "pfet", 4, 1, "mirror diode"))
    out.append(device("XMKO", "XP", "KM", "VDD", "VDD", "pfet", 4, 1, "0.4 uA into the stack"))
    out.append(device("XMKF", "XP", "XP", "KR", "VSS", "nfet", KF_W, 0.5, "follower replica, MFF's density over 2.5"))
    out.append(device("XMKU", "KR", "KR", "VSS", "VSS", "nfet", 62.4, 0.5, "unit density at L=0.5, settles in 0.2 us"))
    out.append(device("XMKXN", "X", "PA", "XP", "VSS", "nfet", 0.42, 0.15, "ties X to the stack in phase A"))
    out.append(device("XMKXP", "X", "PAB", "XP", "VDD", "pfet", 0.42, 0.15, "PMOS half, since XP sits near 1 V"))
    out.append("* phase B servo")
    for index in range(REPLICA_UNITS):
        note = "replica units, same cell as the reference" if index == 0 else ""
        out.append(f"XMFU{index} X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {UNIT}" + (f"   $ {note}" if note else ""))
    out.append(device("XMFR", "XF", "VBT", "VDD", "VDD", "pfet", 1.6, 1, "copy of MPR for as many units: the same density"))
    out.append(device("XMFRS", "X", "FSB", "XF", "VDD", "pfet", 0.42, 0.15, "feed cut outside the fast start"))
    out.append(device("XMFC", "VSS", "X", "VSS", "VSS", "nfet", CX_W, CX_L, "0.29 pF on X: the loop's unity gain sits below the DL pole"))
    out.append(device("XMFXN", "X", "PD", "VSS", "VSS", "nfet", 0.42, 0.15, "X at VSS in power-down"))
    out.append(device("XMFXP", "X", "RUNB", "VDD", "VDD", "pfet", 0.42, 4, "slow pull to VDD after the fast start: the replica units stay saturated"))
    out.append(device("XMFD", "DF", "FSB", "VDD", "VDD", "pfet", 0.42, 0.5, "follower drain, open outside the fast start"))
    out.append(device("XMFF", "DF", "X", "DL", "VSS", "nfet", 4, 0.5, "follower, short so that DL's pole lies above the loop's unity gain"))
    out.append(device("XMFG", "GS", "FS", "NB", "VSS", "nfet", 0.42, 0.15, "sink gate to NB during the fast start"))
    out.append(device("XMFGP", "GS", "FSB", "VSS", "VSS", "nfet", 0.42, 0.15, "and to VSS outside it"))
    out.append(device("XMFS", "DL", "GS", "VSS", "VSS", "nfet", SINK_W, 2, "2.4 uA of follower bias: DL falls at 0.35 V/us, faster than X"))
    out.append("")
    return out


def lines():
    out = [HEADER]

    out.append("* reference, 10 units in a diode")
    out.append("XMPR  DL   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6  L=1    nf=1 ad=0.464 as=0.464 pd=3.78  ps=3.78   "
               "$ 1.6/100 of the VBT diode, set for a 0.75 mV step at the trim condition")
    for index in range(REFERENCE_UNITS):
        note = "   $ unit cell, 16 um2 for 2 % current sigma" if index == 0 else ""
        out.append(f"XMR{index:<2d} DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {UNIT}{note}")
    out.append("XMRP  DL   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park DL at VSS")
    out.append("")

    for bit in reversed(range(BITS)):
        out.append(f"* bit {bit}, {2 ** bit} units")
        for index in range(2 ** bit):
            out.append(f"XMU{bit}_{index:<2d} B{bit}   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {UNIT}")
        out.append(f"XMSA{bit} B{bit}   T{bit}B  FA   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}   $ PMOS, since FA sits near VDD")
        out.append(f"XMSB{bit} B{bit}   TRIM{bit} FB   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}")
        out.append(f"XMIP{bit} T{bit}B  TRIM{bit} VDD  VDD  sky130_fd_pr__pfet_01v8 {INV_P}")
        out.append(f"XMIN{bit} T{bit}B  TRIM{bit} VSS  VSS  sky130_fd_pr__nfet_01v8 {INV_N}")
        out.append("")

    out.extend(fast_start())

    out.append("* fixed unit")
    out.append(f"XMUF  FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {UNIT}")
    out.append("")
    out.append("* search half step")
    out.append(f"XMUS  BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 {UNIT}")
    out.append(f"XMSSB BS   SB   FB   VDD  sky130_fd_pr__pfet_01v8 {SWITCH}")
    out.append(f"XMSSD BS   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 {SWITCH}   $ dump to VDD while idle")
    out.append(f"XMISP SB   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 {INV_P}")
    out.append(f"XMISN SB   SEARCH VSS VSS  sky130_fd_pr__nfet_01v8 {INV_N}")
    out.append("")
    out.append(".ends cmp_trimdac")
    return out


if __name__ == "__main__":
    Path(__file__).with_name("cmp_trimdac.spice").write_text("\n".join(lines()) + "\n")
