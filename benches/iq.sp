* iq.sp  Quiescent current in either output state
* iq.sp  Quiescent current in either output state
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

* inputs through 1 kOhm, 10 ns edges
VIP     inp_s 0  pwl(0 {vcm+0.05} 20u {vcm+0.05} 20.01u {vcm-0.05})
VIN     inn_s 0  {vcm}
RIP     inp_s inp 1k
RIN     inn_s inn 1k

* controls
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

.tran 20n 40u
.control
run
meas tran i_high avg i(VDD)  from=15u to=20u
meas tran b_high avg i(VMIB) from=15u to=20u
meas tran o_high avg v(out)  from=15u to=20u
meas tran i_low  avg i(VDD)  from=35u to=40u
meas tran b_low  avg i(VMIB) from=35u to=40u
meas tran o_low  avg v(out)  from=35u to=40u
let iq_ua = (b_high - i_high) * 1e6
print iq_ua
let iq_ua = (b_low - i_low) * 1e6
print iq_ua
let out_high_v = o_high
let out_low_v = o_low
print out_high_v out_low_v
.endc
.end
