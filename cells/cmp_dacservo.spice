* ---------------------------------------------------------------------------
* cmp_dacservo.spice  Phase-A stack and follower servo of the DAC line
* ---------------------------------------------------------------------------
* The follower is an OTA in unity gain from DR to DL. The reference units
* turn DL back into a current at DR, so the servo ends with DR one OTA offset
* from DL and the diode switch closes on almost no charge.

.subckt cmp_dacservo VDD VSS NB PD PA FS DL DR

* local FS inverse
XPFSB FSB  FS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNFSB FSB  FS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Phase A stack
* ---------------------------------------------------------------------------

* The sinks keep their gates on NB and are switched at the source. An NMOS
* switch in the gate line passes NB's 0.65 V only in weak inversion at
* ss_cold and 1.62 V, and one sample's phase A then ran at a fifth of its
* current and left DL 200 mV low.
XMKS  KM   NB   KS   VSS  sky130_fd_pr__nfet_01v8 W=4    L=8    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ four NB units, 0.4 uA
XMKG  KS   PA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ source switch, a few mV at 0.4 uA
XMKD  KM   KM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMKO  KR   KM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.4 uA into the short replica
XMKU  KR   KR   VSS  VSS  sky130_fd_pr__nfet_01v8 W=120  L=0.5  nf=1 ad=34.8  as=34.8  pd=240.58 ps=240.58  $ short unit replica, settles in 0.2 us
XMKX  DR   PA   KR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ ties DR to the replica in phase A

* ---------------------------------------------------------------------------
* Follower servo
* ---------------------------------------------------------------------------

* tail bias
XMOS  OM   NB   OS   VSS  sky130_fd_pr__nfet_01v8 W=5    L=2    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ about 0.9 uA, short so NB sees little gate
XMOG  OS   FS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ source switch
XMOD  OM   OM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=1    nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
XMODP OM   FS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ tail held off outside the fast start
XMOT  OT   OM   VDD  VDD  sky130_fd_pr__pfet_01v8 W=64   L=1    nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ 14.4 uA tail, holds the follower pole on DL far above the loop unity gain

* OTA
XMOA  OD   DR   OT   VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.5  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ wide, so the tail keeps its VSD at ss_cold and 1.62 V; 8 um2 of gate against DL's 2300
XMOB  OO   DL   OT   VDD  sky130_fd_pr__pfet_01v8 W=16   L=0.5  nf=1 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMOL  OD   OD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMOM  OO   OD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=1    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMOLP OD   FSB  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ mirror held off outside the fast start
XMOO  OO   FS   DL   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ output switch

* DR load
XMOC  VDD  DC   VDD  VDD  sky130_fd_pr__pfet_01v8 W=10   L=8    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 0.65 pF keeps the loop unity gain below the units' own fT
XMOCS DC   FS   DR   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ cap leaves DR before the diode switch closes
XMDP  DR   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park DR at VSS

.ends cmp_dacservo
