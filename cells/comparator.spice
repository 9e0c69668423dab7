* ---------------------------------------------------------------------------
* comparator.spice  Trimmed rail-to-rail comparator, top level
* ---------------------------------------------------------------------------
* The capacitors are estimated wire loads of the inter-block nets, taken
* out once the blocks are drawn.

.include cells/cmp_bias.spice
.include cells/cmp_core.spice
.include cells/cmp_dacstart.spice
.include cells/cmp_dacservo.spice
.include cells/cmp_fold.spice
.include cells/cmp_out.spice

.subckt comparator VDD VSS INP INN IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH OUT

XBIAS  VDD VSS IBIAS PD PDB NB VBP VBT VCP VCN VREF cmp_bias
XCORE  VDD VSS INP INN VBT VCN NB VREF PD RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH FA FB GA GB DL DR cmp_core
XSTART VDD VSS VBT PD PA FS RUN HOLD cmp_dacstart
XSERVO VDD VSS NB PD PA FS DL DR cmp_dacservo
XFOLD  VDD VSS VBP VCP VCN PD PDB FA FB GA GB X OUTS cmp_fold
XOUT   VDD VSS NB PD PDB HOLD X OUTS OUT cmp_out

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
CWDL   DL   VSS 10f
CWDR   DR   VSS 5f
CWPA   PA   VSS 5f
CWFS   FS   VSS 5f
CWRUN  RUN  VSS 5f
CWHOLD HOLD VSS 5f

.ends comparator
