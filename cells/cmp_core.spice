* ---------------------------------------------------------------------------
* cmp_core.spice  Common-centroid core: input pairs and trim DAC
* ---------------------------------------------------------------------------
.include cells/cmp_input.spice
.include cells/cmp_trimdac.spice

.subckt cmp_core VDD VSS INP INN VBT VCN NB VREF PD RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH FA FB GA GB DL DR
XIN  VDD VSS INP INN VBT VREF FA FB GA GB cmp_input
XDAC VDD VSS VBT VCN NB PD RUN FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH DL DR cmp_trimdac
.ends cmp_core
