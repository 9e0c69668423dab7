* ---------------------------------------------------------------------------
* cmp_out.spice  Starved first inverter and output inverter
* ---------------------------------------------------------------------------
* OUTS swings to within 0.3 V of each rail, so the first inverter is starved
* to 0.1 uA on both sides. In power-down Y is pulled to VDD and OUTS to VSS,
* which leaves OUT low while every starving device is off.

.subckt cmp_out VDD VSS VBP NB PD PDB OUTS OUT

* first inverter, starved
XMPS  NP   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.53 L=12   nf=1 ad=0.154 as=0.154 pd=1.64  ps=1.64   $ 0.1 of the VBP diode, 0.1 uA
XMPI  Y    OUTS NP   VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNI  Y    OUTS NN   VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMNS  NN   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=8    nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ one NB unit, 0.1 uA

* output inverter
XMPO  OUT  Y    VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drives two inv_1 in 10 ns
XMNO  OUT  Y    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* power-down clamps
XMPPY Y    PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPO OUTS PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_out
