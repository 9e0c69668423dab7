* powerup.sp  DAC gate line after a supply ramp with PD held low
* ---------------------------------------------------------------------------
* powerup.sp  DAC gate line after a supply ramp with PD held low
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9 ramp=2u live=0

* supplies ramp together from zero
VDD     vdd   0  pwl(0 {vdd*live} 10n {vdd*live} {ramp} {vdd})
VBENCH  vdd_b 0  pwl(0 {vdd*live} 10n {vdd*live} {ramp} {vdd})

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 1 kOhm, at balance
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* PD low throughout, code 0
VPD     pd    0  0
VT4     t4    0  0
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

* final level of DL with the supply up
alterparam live = 1
reset
op
let final = v(xdut.dl)
set final = "$&final"

* ramp from zero, error taken from 5 us after the supply is up
alterparam live = 0
reset
tran 10n 10u uic
meas tran end_us when v(xdut.fs)=0.9 fall=1
meas tran high max v(xdut.dl) from=7u to=10u
meas tran low  min v(xdut.dl) from=7u to=10u
let powerup_dl_error_mv = max(abs(high - $final), abs(low - $final)) * 1e3
let fast_start_end_us = end_us * 1e6
print powerup_dl_error_mv fast_start_end_us
.endc
.end
