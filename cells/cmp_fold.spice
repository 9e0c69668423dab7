* ---------------------------------------------------------------------------
* cmp_fold.spice  Folded-cascode summing stage
* ---------------------------------------------------------------------------

.subckt cmp_fold VDD VSS VBP VCP VCN PD PDB FA FB GA GB X OUTS

* PMOS sources, 0.75 uA
XMPS1 FA   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=12   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ gm/ID 6.5 to 8.2, W*L 48 um2 for 0.85 mV sigma
XMPS2 FB   VBP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=4    L=12   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* PMOS cascodes
XMPC1 X    VCP  FA   VDD  sky130_fd_pr__pfet_01v8 W=8    L=0.5  nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58  $ short for a low VSG, small for the swing of FB at each decision
XMPC2 OUTS VCP  FB   VDD  sky130_fd_pr__pfet_01v8 W=8    L=0.5  nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58

* NMOS cascodes
XMNC1 X    VCN  GA   VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ weak inversion, 2 um2 of gate on the swing of GB
XMNC2 OUTS VCN  GB   VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.5  nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58

* NMOS mirror
XMNM1 GA   X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=20   nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ W*L 30 um2, gm/ID at most 10 at 0.5 uA and ss_cold
XMNM2 GB   X    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=20   nf=1 ad=0.435 as=0.435 pd=3.58  ps=3.58

* swing limiter
* OUTS is clamped to X as it nears a cascode's triode edge, so the far
* summing node holds after a large overdrive. The clamp current only
* rebalances the mirror. Near balance both clamps are off, and their leak
* at 85 C and 1.62 V bounds fold_gain.
XMNL  X    VCN  OUTS VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=16   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, so a low OUTS still turns the output stage's pair off and iq does not rise
XMPL  X    VCP  OUTS VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=16   nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, since VCP falls with VDD: at W/L 1 fold_gain fell to 637 at 85 C and 1.62 V

* power-down parking
XMPPA FA   PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMPPB FB   PDB  VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPX X    PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPA GA   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMNPB GB   PD   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends cmp_fold
