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

* reference, 10 units and their feed
XMPR  DR   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=17.8 L=3    nf=1 ad=5.162 as=5.162 pd=36.18 ps=36.18  $ W*L 53 um2 for 1.6 % current sigma, W/L set for a 0.75 mV step
XMR0  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit cell, 16 um2 for 2 % current sigma
XMR1  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR2  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR3  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR4  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR5  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR6  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR7  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR8  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMR9  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMRS  DR   RUN  DL   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ diode switch, open while the servo runs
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

* fixed unit
XMUF  FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* search half step
XMUS  BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSSB BS   SB   FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSSD BS   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ dump to VDD while idle
XMISP SB   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMISN SB   SEARCH VSS VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_trimdac
