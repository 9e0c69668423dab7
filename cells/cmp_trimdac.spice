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
XMPR  DR   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=17.1 L=3    nf=1 ad=4.959 as=4.959 pd=34.78 ps=34.78  $ W*L 51 um2 for 1.6 % current sigma, W/L set for a 0.75 mV step
XMR0  DR   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit cell, small so the servo loop keeps its phase margin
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
XMSA4 B4   T4B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB4 B4   TRIM4 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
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
XMSA3 B3   T3B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB3 B3   TRIM3 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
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
XMSA2 B2   T2B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB2 B2   TRIM2 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP2 T2B  TRIM2 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN2 T2B  TRIM2 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 1, 2 units
XMU1_0a  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_0b  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_1a  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU1_1b  B1   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA1 B1   T1B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB1 B1   TRIM1 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP1 T1B  TRIM1 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN1 T1B  TRIM1 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit 0, 1 units
XMU0_0a  B0   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMU0_0b  B0   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSA0 B0   T0B  FA   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ PMOS, since FA sits near VDD
XMSB0 B0   TRIM0 FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMIP0 T0B  TRIM0 VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMIN0 T0B  TRIM0 VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* fixed unit
XMUFa FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMUFb FB   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* search half step
XMUSa BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMUSb BS   DL   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=16   nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMSSB BS   SB   FB   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMSSD BS   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ dump to VDD while idle
XMISP SB   SEARCH VDD VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26
XMISN SB   SEARCH VSS VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_trimdac
