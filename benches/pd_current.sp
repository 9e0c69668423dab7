* pd_current.sp  Supply current with PD high
* pd_current.sp  Supply current with PD high
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ib_m  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VMIB    ib_m  ibias 0

* inputs through 1 kOhm, INP 50 mV above INN
VIP     inp_s 0  {vcm+0.05}
VIN     inn_s 0  {vcm}
RIP     inp_s inp 1k
RIN     inn_s inn 1k

* PD held high, trim code 0 then 31 with 10 ns edges
VPD     pd    0  {vdd}
VT4     t4    0  pwl(0 0 30u 0 30.01u {vdd})
VT3     t3    0  pwl(0 0 30u 0 30.01u {vdd})
VT2     t2    0  pwl(0 0 30u 0 30.01u {vdd})
VT1     t1    0  pwl(0 0 30u 0 30.01u {vdd})
VT0     t0    0  pwl(0 0 30u 0 30.01u {vdd})
VSE     se    0  0

XDUT vdd 0 inp inn ibias pd t4 t3 t2 t1 t0 se out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

.tran 50n 60u
.control
option numdgt=9
save i(VDD) i(VMIB) v(out)
run

* last 10 us of each code, each printed and judged
meas tran i_low  avg i(VDD)  from=20u to=30u
meas tran b_low  avg i(VMIB) from=20u to=30u
meas tran i_high avg i(VDD)  from=50u to=60u
meas tran b_high avg i(VMIB) from=50u to=60u
meas tran o_max  max v(out)  from=1u  to=60u
let pd_current_na = (b_low - i_low) * 1e9
print pd_current_na
let pd_current_na = (b_high - i_high) * 1e9
print pd_current_na
let out_max_v = o_max
print out_max_v
.endc
.end
