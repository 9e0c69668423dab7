* ---------------------------------------------------------------------------
* cmp_bias.spice  Bias lines and power-down of the comparator
* ---------------------------------------------------------------------------
* Every line is mirrored from the 1 uA on IBIAS. NMOS mirror devices share
* the unit W = 1 um, L = 8 um, which carries 0.1 uA against the 10-unit diode.
* In power-down each line is parked at the rail that turns its devices off,
* and the switch reference is parked at VSS.

.subckt cmp_bias VDD VSS IBIAS PD PDB NB VBP VBT VCP VCN VREF

* power-down inverter
XMPI  PDB  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ logic level only, L 0.25 for its leakage with PD high
XMNI  PDB  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5  L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58

* IBIAS diode
XMNSW IBIAS PDB NB   VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ series cut, 20 mV drop at 1 uA
XMNB0 NB   NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=10   L=8    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 10 units, settles NB in 0.3 us
XMNP0 NB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park NB at VSS

* PMOS source line VBP, 1 uA
XMNB1 VBP  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=10   L=8    nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 10 units, 1 uA so the line settles in 1 us
XMPB1 VBP  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=5.33 L=12   nf=1 ad=1.546 as=1.546 pd=11.24 ps=11.24  $ same density as the 4/12 sources at 0.75 uA
XMPP1 VBP  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park VBP at VDD

* tail line VBT, 0.5 uA
XMNB2 VBT  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=5    L=8    nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58  $ 5 units, 0.5 uA
XMPB2 VBT  VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=100  L=1    nf=1 ad=29    as=29    pd=200.6 ps=200.6  $ copy of the tail
XMPP2 VBT  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park VBT at VDD


* PMOS cascode gate VCP, 0.2 uA
XMNB3 VCP  NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=8    nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ two units, 0.2 uA
XMPB3 VCP  VCP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ densest diode, VCP as low as XMNB3 allows at ss_cold
XMPP3 VCP  PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park VCP at VDD

* NMOS cascode gate VCN, 0.2 uA
XMPB4 VCN  VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1.07 L=12   nf=1 ad=0.31  as=0.31  pd=2.72  ps=2.72   $ 0.2 of the VBP diode, 0.2 uA
XMNB4A VCN VCN  VCNMID VSS sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ one diode of L = 40 um in two parts, GA at least 70 mV beyond the mirror's vdsat
XMNB4B VCNMID VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5  L=20   nf=1 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ 0.5 um wide: the ss model returns NaN for 0.42 um by 20 um at low VDS
XMNP4 VCN  PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park VCN at VSS

* switch reference VREF, 0.3 uA
XMPS5 VRS  PD   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.25 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ series cut, L 0.25 for its leakage with PD high
XMPB5 VREF VREF VRS  VRS  sky130_fd_pr__pfet_01v8 W=30   L=1.5  nf=1 ad=8.7   as=8.7   pd=60.58 ps=60.58  $ pair L, density for 50/50 at 0.895 V (common_mode bench, tt)
XMNB5 VREF NB   VSS  VSS  sky130_fd_pr__nfet_01v8 W=3    L=8    nf=1 ad=0.87  as=0.87  pd=6.58  ps=6.58   $ three units, 0.3 uA: the line carries the switch's 4 pF of gate
XMNP5 VREF PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ park VREF at VSS

.ends cmp_bias
