* ---------------------------------------------------------------------------
* cmp_dacstart.spice  Timers and phase signals of the DAC line fast start
* ---------------------------------------------------------------------------
* Each timer node is held at VSS in power-down and charged from VBT, so a
* power-up with PD held low starts from the same state as a PD edge.

.subckt cmp_dacstart VDD VSS VBT PD PA FS RUN HOLD

* ---------------------------------------------------------------------------
* Timers
* ---------------------------------------------------------------------------

* phase A
XMTAR TA   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ reset in power-down
XMTAI TA   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ about 12 nA, tracks the tail current
XMTAC VSS  TA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ phase A length

* output hold, until the input stage's tail has settled
XMTCR TC   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMTCI TC   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTCC VSS  TC   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3    L=4    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ hold length, past the tail mirror's settling after VBT

* whole fast start
XMTBR TB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMTBI TB   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=1    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMTBC VSS  TB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4    L=7     nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ fast start length

* ---------------------------------------------------------------------------
* Phase signals
* ---------------------------------------------------------------------------

* timer edges
XPTAD TAD  TA   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long L limits the crowbar of the slow edge
XNTAD TAD  TA   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPTAE TAE  TAD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ off with PD high, L 0.35 for its leakage
XNTAE TAE  TAD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPTCD TCD  TC   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNTCD TCD  TC   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPTCE TCE  TCD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNTCE TCE  TCD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPTBD TBD  TB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNTBD TBD  TB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPTBE TBE  TBD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNTBE TBE  TBD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* PA = NOR(PD, TAE)
XPPA1 PAN  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ as XPTAE
XPPA2 PA   TAE  PAN  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNPA1 PA   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNPA2 PA   TAE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* HOLD = NOR(PD, TCE)
XPHO1 HON  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPHO2 HOLD TCE  HON  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNHO1 HOLD PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNHO2 HOLD TCE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* FS = NOR(PD, TBE)
XPFS1 FSN  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPFS2 FS   TBE  FSN  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNFS1 FS   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNFS2 FS   TBE  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* RUN = NOR(PD, FS)
XPRU1 RUNN PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XPRU2 RUN  FS   RUNN VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNRU1 RUN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XNRU2 RUN  FS   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_dacstart
