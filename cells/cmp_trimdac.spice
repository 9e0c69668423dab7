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

* reference, 10 units and their feed
XMPR  DR   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=18.4 L=3    nf=1 ad=5.336 as=5.336 pd=37.38 ps=37.38  $ W*L 55 um2 for 1.5 % current sigma, W/L set for a 0.75 mV step at the bit lines' level
XMR0  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit cell, small so the servo loop keeps its phase margin; L 8.25 centres the step
XMR1  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR2  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR3  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR4  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR5  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR6  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR7  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR8  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR9  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8.25 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRS  DR   RUN  DL   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ diode switch, open while the servo runs
XMRP  DL   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park DL at VSS

* bit 4, 16 units
XMU4_0a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ two cells a unit, each in the reference's model bin
XMU4_0b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_1a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_1b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_2a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_2b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_3a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_3b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_4a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_4b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_5a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_5b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_6a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_6b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_7a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_7b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_8a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_8b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_9a  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_9b  B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_10a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_10b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_11a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_11b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_12a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_12b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_13a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_13b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_14a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_14b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_15a B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU4_15b B4   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA4 CA   TRIM4 B4   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSB4 CB   T4B  B4   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP4 T4B  TRIM4 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN4 T4B  TRIM4 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 3, 8 units
XMU3_0a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_0b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_1a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_1b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_2a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_2b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_3a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_3b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_4a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_4b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_5a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_5b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_6a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_6b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_7a  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU3_7b  B3   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA3 CA   TRIM3 B3   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSB3 CB   T3B  B3   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP3 T3B  TRIM3 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN3 T3B  TRIM3 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 2, 4 units
XMU2_0a  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_0b  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_1a  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_1b  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_2a  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_2b  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_3a  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU2_3b  B2   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA2 CA   TRIM2 B2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSB2 CB   T2B  B2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP2 T2B  TRIM2 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN2 T2B  TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 1, 2 units
XMU1_0a  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_0b  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_1a  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_1b  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA1 CA   TRIM1 B1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSB1 CB   T1B  B1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP1 T1B  TRIM1 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN1 T1B  TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 0, 1 units
XMU0_0a  B0   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU0_0b  B0   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA0 CA   TRIM0 B0   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSB0 CB   T0B  B0   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP0 T0B  TRIM0 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN0 T0B  TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* fixed unit
XMUFa CB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMUFb CB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* keep-alive sinks
XMKAa CA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ on NB, so CA and CB settle before DL; units on DL left CB 0.4 V high at wake-up
XMKAb CA   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMKBa CB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58
XMKBb CB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=16   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* search half step
XMUSa BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMUSb BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSSB CB   SEARCH BS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ no dump: idle, the unit holds BS at VSS and draws nothing

* output cascodes
XMCA  FA   VCN  CA   VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ CA and CB sit 0.3 V to 0.6 V, near DR, at every corner and code
XMCB  FB   VCN  CB   VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends cmp_trimdac
