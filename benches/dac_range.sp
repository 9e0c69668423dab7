* dac_range.sp  Trim DAC correction at both code ends
* ---------------------------------------------------------------------------
* dac_range.sp  Trim DAC correction at both code ends
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 1 kOhm
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* controls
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
op
let half = v(vdd) / 2
set half = "$&half"
let level = v(vdd)
set level = "$&level"
set failed = 0

* trip point of each code by upward bisection of operating points
foreach code 0 15 16 17 31
  * Each op starts a new plot and drops the vectors made in the last one,
  * so every value that outlives an op is kept in a variable.
  let bits = $code
  let b4 = $level * floor(bits / 16)
  let b3 = $level * (floor(bits / 8) - 2 * floor(bits / 16))
  let b2 = $level * (floor(bits / 4) - 2 * floor(bits / 8))
  let b1 = $level * (floor(bits / 2) - 2 * floor(bits / 4))
  let b0 = $level * (bits - 2 * floor(bits / 2))
  alter vt4 = b4
  alter vt3 = b3
  alter vt2 = b2
  alter vt1 = b1
  alter vt0 = b0

  * both ends of the window must lie on their own side of the trip
  set low = -30m
  set high = 30m
  alter vid = $low
  op
  let side = v(out) gt $half
  set low_side = "$&side"
  alter vid = $high
  op
  let side = v(out) gt $half
  set high_side = "$&side"
  if ($low_side ne 0) or ($high_side ne 1)
    echo "ERROR: code $code does not cross within -30 mV to +30 mV"
    set failed = 1
  end

  * 15 halvings leave 1.8 uV
  set count = 0
  while $count lt 15
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter vid = $middle
    op
    let side = v(out) gt $half
    if side
      set high = "$middle"
    else
      set low = "$middle"
    end
    let count = $count + 1
    set count = "$&count"
  end
  let trip = ($low + $high) / 2
  set trip_$code = "$&trip"
  echo "code $code trip $&trip"
end

* Code 0 sinks 32 units more from FB than from FA, and code 31 sinks 30
* more from FA, so a step being a code's change of the trip point, code 0
* lies 16 steps and code 31 15 steps from code 16.
if $failed eq 0
  let step = ($trip_17 - $trip_15) / 2
  let low_steps = ($trip_0 - $trip_16) / step
  let high_steps = ($trip_31 - $trip_16) / step
  let low_error = abs(low_steps + 16)
  let high_error = abs(high_steps - 15)
  let dac_range_pct = (low_error + high_error + abs(low_error - high_error)) / 2 / 16 * 100
  let step_mv = -step * 1e3
  print step_mv low_steps high_steps dac_range_pct
end
.endc
.end
