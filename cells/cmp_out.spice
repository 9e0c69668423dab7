* ---------------------------------------------------------------------------
* cmp_out.spice  Output stage referenced to the mirror diode
* ---------------------------------------------------------------------------
* The first stage compares OUTS with the mirror diode X. A small NMOS on
* OUTS alone trips 0.1 V to 0.27 V below X, because X sits at the mirror's
* far higher current density.
* While HOLD is high, early in each wake-up, OUTS is held at X. The folding
* nodes wake ahead of the mirror, and the tail's late rise on TP moves them
* in common mode, which would leave OUTS at a rail. From there a 3 mV
* overdrive needs over 5 us to slew it back.

.subckt cmp_out VDD VSS NB PD PDB HOLD X OUTS OUT

* first stage, pair against X
XMNT  TAIL  NB    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=8    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one NB unit, 0.1 uA
XMNA  DIODE OUTS  TAIL VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 1 um2 on OUTS
XMNB  DRIVE X     TAIL VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.5  nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMPA  DIODE DIODE VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ least gate on DRIVE, which slews at 0.1 uA
XMPB  DRIVE DIODE VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

* second stage, rail to rail
XMPY  Y     DRIVE VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26   $ twice XMPB for twice its current, trips at the pair's balance
XMNY  Y     NB    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=8    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one NB unit, 0.1 uA

* output inverter
XMPO  OUT   Y     VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives two inv_1 in 10 ns, off with PD high: L 0.15 leaks 52 nA at ff_hot, 0.25 leaks 3 pA
XMNO  OUT   Y     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* wake-up balance switch
XMPHB HOLDB HOLD  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ local HOLD inverse
XMNHB HOLDB HOLD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNBS OUTS  HOLD  X    VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ holds OUTS within 30 mV of X against the tail's hand-over at ss_cold
XMPBS OUTS  HOLDB X    VDD  sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ PMOS half, since X sits near VDD/2 at ss_cold

* power-down clamps
XMPPY Y     PDB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMPPD DIODE PDB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMPPR DRIVE PDB   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPT TAIL  PD    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPO OUTS  PD    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_out
