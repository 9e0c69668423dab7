* ---------------------------------------------------------------------------
* comparator.spice  Trimmed rail-to-rail comparator, top level
* ---------------------------------------------------------------------------
* The capacitors are estimated wire loads of the inter-block nets, taken
* out once the blocks are drawn.

.include cells/cmp_bias.spice
.include cells/cmp_core.spice
.include cells/cmp_fold.spice
.include cells/cmp_out.spice

.subckt comparator VDD VSS INP INN IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH OUT

XBIAS VDD VSS IBIAS PD PDB NB VBP VBT VCP VCN VREF cmp_bias
XCORE VDD VSS INP INN VBT NB VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH FA FB GA GB cmp_core
XFOLD VDD VSS VBP VCP VCN PD PDB FA FB GA GB X OUTS cmp_fold
XOUT  VDD VSS NB PD PDB X OUTS OUT cmp_out

* wire loads
CWFA   FA   VSS 10f
CWFB   FB   VSS 10f
CWGA   GA   VSS 10f
CWGB   GB   VSS 10f
CWX    X    VSS 5f
CWOUTS OUTS VSS 5f
CWVBP  VBP  VSS 10f
CWVBT  VBT  VSS 10f
CWVCP  VCP  VSS 5f
CWVCN  VCN  VSS 5f
CWVREF VREF VSS 5f
CWNB   NB   VSS 5f
CWPD   PD   VSS 5f
CWPDB  PDB  VSS 5f

.ends comparator
