* ---------------------------------------------------------------------------
* cmp_trimdac.spice  Offset-binary trim current DAC
* ---------------------------------------------------------------------------
* Typed out by cells/cmp_trimdac.py, which holds the sizes; edit there.
* A set bit sinks 2^k units from FA and a clear bit from FB. One fixed unit
* always sinks from FB, so code 16 gives zero. While SEARCH is high one more
* unit sinks from FB, which raises the trip point by half a step. A fast
* start brings the gate line DL to its level within 2 us of PD falling.

.subckt cmp_trimdac VDD VSS VBT NB PD FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH

* reference, 10 units in a diode
XMPR  DL   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6  L=1    nf=1 ad=0.464 as=0.464 pd=3.78  ps=3.78   $ 1.6/100 of the VBT diode, set for a 0.75 mV step at the trim condition
XMR0  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit cell, 16 um2 for 2 % current sigma
XMR1  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR2  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR3  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR4  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR5  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR6  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR7  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR8  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR9  DL   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRP  DL   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park DL at VSS

* bit 4, 16 units
XMU4_0  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_1  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_2  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_3  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_4  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_5  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_6  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_7  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_8  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_9  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_10 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_11 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_12 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_13 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_14 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_15 B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA4 B4   T4B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB4 B4   TRIM4 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP4 T4B  TRIM4 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN4 T4B  TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 3, 8 units
XMU3_0  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_1  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_2  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_3  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_4  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_5  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_6  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_7  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA3 B3   T3B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB3 B3   TRIM3 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP3 T3B  TRIM3 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN3 T3B  TRIM3 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 2, 4 units
XMU2_0  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_1  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_2  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_3  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA2 B2   T2B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB2 B2   TRIM2 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP2 T2B  TRIM2 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN2 T2B  TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 1, 2 units
XMU1_0  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_1  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA1 B1   T1B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB1 B1   TRIM1 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP1 T1B  TRIM1 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN1 T1B  TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 0, 1 units
XMU0_0  B0   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA0 B0   T0B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB0 B0   TRIM0 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP0 T0B  TRIM0 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN0 T0B  TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* fast start of DL
* Phase A: X is tied to XP, the top of a stack of a follower replica on a
* short unit replica, so the follower MFF drives DL near its level. The stack
* replica runs at MFF's density over 2.5, which takes back most of the
* short replica's excess. Phase B: X is let go, and the follower servos DL
* until the replica units, fed at the reference's own density, sink their
* feed. The sink MFS biases the follower. At the end the follower's drain,
* the sink and the feed open, and X is pulled slowly to VDD, so the replica
* units never leave saturation and put no charge on DL. They then draw their
* 19 nA from VDD: cutting their sources instead moved DL by 6 to 9 mV.
* The reference diode then holds DL where the servo left it. In power-down X
* is at VSS, so the follower starts off.
XPPDL PDL  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ local PD inverter
XNPDL PDL  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XRTA  TA   PDL  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ held at VDD in power-down
XSTA  TA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ about 40 nA from NB once NB is up
XCTA  VSS  TA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=2.6  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ phase A, 1.4 us at tt: DL has landed by then
XRTB  TB   PDL  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ held at VDD in power-down
XSTB  TB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ about 40 nA from NB once NB is up
XCTB  VSS  TB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4    L=2    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ whole fast start, 2.9 us at tt: the servo settles by 2.5 us
XPTAD TAD  TA   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long L limits the crowbar of the slow edge
XNTAD TAD  TA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPTAE TAE  TAD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ two more stages sharpen the edge
XNTAE TAE  TAD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPTAF TAF  TAE  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNTAF TAF  TAE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPTBD TBD  TB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNTBD TBD  TB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPTBE TBE  TBD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ a sharp end keeps the sink and follower cuts together
XNTBE TBE  TBD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPTBF TBF  TBE  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNTBF TBF  TBE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPPA1 PAN  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PA = NOR(PD, TAF), phase A
XPPA2 PA   TAF  PAN  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNPA1 PA   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNPA2 PA   TAF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPFS1 FSN  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ FS = NOR(PD, TBF), whole fast start
XPFS2 FS   TBF  FSN  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNFS1 FS   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNFS2 FS   TBF  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPPAB PAB  PA   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNPAB PAB  PA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPFSB FSB  FS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNFSB FSB  FS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPRUN1 RUNN PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ RUN = NOR(PD, FS), after the fast start
XPRUN2 RUN  FS   RUNN VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNRUN1 RUN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNRUN2 RUN  FS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XPRUNB RUNB RUN  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
XNRUNB RUNB RUN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42 
* phase A stack
XMKG  GK   PA   NB   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ stack sink gate to NB in phase A
XMKGP GK   PAB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ and to VSS outside it
XMKS  KM   GK   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4    L=8    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ four NB units, 0.4 uA
XMKD  KM   KM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ mirror diode
XMKO  XP   KM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.4 uA into the stack
XMKF  XP   XP   KR   VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ follower replica, MFF's density over 2.5
XMKU  KR   KR   VSS  VSS  sky130_fd_pr__nfet_01v8 W=62.4 L=0.5  nf=1 ad=18.096 as=18.096 pd=125.38 ps=125.38  $ unit density at L=0.5, settles in 0.2 us
XMKXN X    PA   XP   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ ties X to the stack in phase A
XMKXP X    PAB  XP   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS half, since XP sits near 1 V
* phase B servo
XMFU0 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ replica units, same cell as the reference
XMFU1 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU2 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU3 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU4 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU5 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU6 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU7 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU8 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFU9 X    DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMFR  XF   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.6  L=1    nf=1 ad=0.464 as=0.464 pd=3.78  ps=3.78   $ copy of MPR for as many units: the same density
XMFRS X    FSB  XF   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ feed cut outside the fast start
XMFC  VSS  X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=8    L=4    nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ 0.29 pF on X: the loop's unity gain sits below the DL pole
XMFXN X    PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ X at VSS in power-down
XMFXP X    RUNB VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=4    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ slow pull to VDD after the fast start: the replica units stay saturated
XMFD  DF   FSB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ follower drain, open outside the fast start
XMFF  DF   X    DL   VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ follower, short so that DL's pole lies above the loop's unity gain
XMFG  GS   FS   NB   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ sink gate to NB during the fast start
XMFGP GS   FSB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ and to VSS outside it
XMFS  DL   GS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=10   L=2    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 2.4 uA of follower bias: DL falls at 0.35 V/us, faster than X

* fixed unit
XMUF  FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* search half step
XMUS  BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSSB BS   SB   FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSSD BS   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ dump to VDD while idle
XMISP SB   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMISN SB   SEARCH VSS VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_trimdac
