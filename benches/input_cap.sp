* input_cap.sp  Input capacitance at the trim condition
* ---------------------------------------------------------------------------
* input_cap.sp  Input capacitance at the trim condition
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INP driven directly, INN held, code 16 and SEARCH low
VINP    inp   0  {vdd/2} ac 1
VINN    inn   0  {vdd/2}
VPD     pd    0  0
VT4     t4    0  {vdd}
VT3     t3    0  0
VT2     t2    0  0
VT1     t1    0  0
VT0     t0    0  0
VSE     se    0  0

XDUT vdd 0 inp inn ibias pd t4 t3 t2 t1 t0 se out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

.control
option numdgt=9
save i(vinp)
ac dec 1 1e5 1e6

* the source's current flows out of INP, so its sign is turned
let cin = -imag(i(vinp)) / (2 * pi * frequency)
let cin_100k_pf = cin[0] * 1e12
let cin_1meg_pf = cin[1] * 1e12
print cin_100k_pf cin_1meg_pf
.endc
.end
