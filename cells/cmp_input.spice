* ---------------------------------------------------------------------------
* cmp_input.spice  Complementary input pairs with one switched tail
* ---------------------------------------------------------------------------
* One tail current feeds the PMOS pair. As the common mode rises, the current
* switch hands it over through the NMOS tail mirror to the NMOS pair. The
* n-well of the PMOS pair and the switch is tied to VDD, not to TP, because
* their gate-to-body capacitance on TP took 5 us to charge at wake-up.

.subckt cmp_input VDD VSS INP INN VBT VREF FA FB GA GB

* PMOS tail, 0.5 uA
XMPT  TP   VBT  VDD  VDD  sky130_fd_pr__pfet_01v8 W=100  L=1    nf=1 ad=29    as=29    pd=200.6 ps=200.6  $ W/L 100, holds 0.5 uA within 1 % down to 0.15 V near the hand-over

* PMOS pair
XMP1  GA   INP  TP   VDD  sky130_fd_pr__pfet_01v8 W=150  L=1.5  nf=1 ad=43.5  as=43.5  pd=300.6 ps=300.6  $ W/L 100 for low gate drive, W*L 225 um2 for 0.4 mV sigma
XMP2  GB   INN  TP   VDD  sky130_fd_pr__pfet_01v8 W=150  L=1.5  nf=1 ad=43.5  as=43.5  pd=300.6 ps=300.6

* current switch
XMSW  NTD  VREF TP   VDD  sky130_fd_pr__pfet_01v8 W=300  L=1.5  nf=1 ad=87    as=87    pd=600.6 ps=600.6  $ both pair halves' density, so 50/50 falls where TP = VREF + |VGS|

* NMOS tail mirror
XMNTD NTD  NTD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=20   L=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58  $ W*L 40 um2 halves its share of the trim step spread, W/L 10 keeps weak inversion at 0.1 V of headroom
XMNT  TN   NTD  VSS  VSS  sky130_fd_pr__nfet_01v8 W=20   L=2    nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58

* NMOS pair
XMN1  FA   INP  TN   VSS  sky130_fd_pr__nfet_01v8 W=80   L=0.8  nf=1 ad=23.2  as=23.2  pd=160.6 ps=160.6  $ W/L 100, W*L 64 um2 for 0.4 mV sigma
XMN2  FB   INN  TN   VSS  sky130_fd_pr__nfet_01v8 W=80   L=0.8  nf=1 ad=23.2  as=23.2  pd=160.6 ps=160.6

.ends cmp_input
