* ---------------------------------------------------------------------------
* cmp_core.spice  Common-centroid core: input pairs and trim DAC
* ---------------------------------------------------------------------------
.include cells/cmp_input.spice
.include cells/cmp_trimdac.spice

.subckt cmp_core VDD VSS INP INN VBT NB VREF PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH FA FB GA GB
XIN  VDD VSS INP INN VBT VREF FA FB GA GB cmp_input
XDAC VDD VSS VBT NB PD FA FB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH cmp_trimdac
.ends cmp_core
