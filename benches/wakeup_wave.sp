* wakeup_wave.sp  Wake-up waveform of one trimmed-code case
* ---------------------------------------------------------------------------
* wakeup_wave.sp  Wake-up waveform of one trimmed-code case
* ---------------------------------------------------------------------------
* The circuit, sources and start-up state are those of wakeup_trimmed.sp.
* The case is the slowest of that bench at ss_cold without mismatch.
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9 trip=0 overdrive=0 bits=0 wrong=0 asleep=0

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input held at the overdrive
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  {trip+overdrive}
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* PD falls 10 ns into the run, and stays low in the operating points
VPD     pd    0  pwl(0 {vdd*asleep} 10n {vdd*asleep} 20n 0)
VT4     t4    0  {vdd*bits}
VT3     t3    0  {vdd*bits}
VT2     t2    0  {vdd*bits}
VT1     t1    0  {vdd*bits}
VT0     t0    0  {vdd*bits}
VSE     se    0  0

XDUT vdd 0 inp inn ibias pd t4 t3 t2 t1 t0 se out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

* inner nodes start at the rail that gives the wrong decision
.ic v(xdut.outs)={vdd*wrong} v(xdut.xout.y)={vdd*(1-wrong)}

.control
option numdgt=9
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) v(out) v(xdut.dl)

* case plotted
set bits = 0
set overdrive = 5m

* trip point at this code by bisection of operating points
alterparam bits = $bits
alterparam trip = 0
alterparam overdrive = 0
alterparam asleep = 0
reset
op
let half = v(vdd) / 2
set half = "$&half"
set low = -40m
set high = 40m
alter vid = $low
op
let side = v(out) gt $half
set low_side = "$&side"
alter vid = $high
op
let side = v(out) gt $half
set high_side = "$&side"
set twake = 0
if ($low_side ne 0) or ($high_side ne 1)
  echo "ERROR: code bits $bits do not cross within -40 mV to +40 mV"
  set twake = 999
end

* 16 halvings leave 1.2 uV
set count = 0
while $count lt 16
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
let trip_v = ($low + $high) / 2
set trip = "$&trip_v"
echo "code_bits $bits trip $trip"

* wake-up from the wrong rail
alterparam trip = $trip
alterparam overdrive = $overdrive
let wrong = $overdrive lt 0
set wrong = "$&wrong"
alterparam wrong = $wrong
alterparam asleep = 1
reset
tran 5n 10u
if $wrong = 0
  meas tran entry when v(out)=$half rise=last
  meas tran final find v(out) at=10u
  let settled = final gt $half
else
  meas tran entry when v(out)=$half fall=last
  meas tran final find v(out) at=10u
  let settled = final lt $half
end
let taken = (entry - 20n) * 1e6 * settled + 999 * (1 - settled)
let twake_us = max($twake, taken)
print twake_us

linearize v(vdd) v(pd) v(xdut.dl) v(out)
wrdata wakeup_wave.dat v(vdd) v(pd) v(xdut.dl) v(out)
.endc
.end
