* dac_wake.sp  DAC gate line after power-down, codes 0 and 31
* ---------------------------------------------------------------------------
* dac_wake.sp  DAC gate line after power-down, codes 0 and 31
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9 bits=0 asleep=0 pulse=0
.param short={pulse > 0} width={short ? pulse : 0.5u}

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 1 kOhm, at balance
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* PD falls at 1.02 us. A pulse parameter of 0 keeps it high from the start,
* as after a long power-down; a positive one wakes the part from an awake
* operating point with a PD pulse of that width.
VPD     pd    0  pwl(0 {vdd*asleep*(1-short)} {1.01u-width} {vdd*asleep*(1-short)}
+                    {1.01u-width+10n} {vdd*asleep} 1.01u {vdd*asleep} 1.02u 0)
VT4     t4    0  {vdd*bits}
VT3     t3    0  {vdd*bits}
VT2     t2    0  {vdd*bits}
VT1     t1    0  {vdd*bits}
VT0     t0    0  {vdd*bits}
VSE     se    0  0

XDUT vdd 0 inp inn ibias pd t4 t3 t2 t1 t0 se out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

.control
option numdgt=9
set worst = 0

foreach bits 0 1
  * final level of DL, from the operating point awake
  alterparam bits = $bits
  alterparam asleep = 0
  reset
  op
  let final = v(xdut.dl)
  set final = "$&final"

  * wake-up, error taken from 5 us after PD falls
  alterparam asleep = 1
  reset
  tran 10n 9u
  meas tran high max v(xdut.dl) from=6.02u to=9u
  meas tran low  min v(xdut.dl) from=6.02u to=9u
  meas tran at_end find v(xdut.dl) at=9u
  let error = max(abs(high - $final), abs(low - $final)) * 1e3
  let drift = (at_end - $final) * 1e3
  echo "case bits $bits final $final error_mv $&error end_mv $&drift"
  let larger = max($worst, error)
  set worst = "$&larger"
end

let dl_error_mv = $worst
print dl_error_mv
.endc
.end
