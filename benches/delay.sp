* delay.sp  Delay at 10 mV overdrive, both edges
* delay.sp  Delay at 10 mV overdrive, both edges
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9 trip=0

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steps of 100 mV beyond the trip point to 10 mV past it, 10 ns edges
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  pwl(0 {trip-0.1} 2u {trip-0.1} 2.01u {trip+0.01} 12u {trip+0.01}
+                        12.01u {trip+0.1} 20u {trip+0.1} 20.01u {trip-0.01} 30u {trip-0.01})
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* controls at code 16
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
set wr_singlescale
set wr_vecnames
option numdgt=9

* trip point, coarse then fine
* The sweeps run in ngspice's own dc mode, which starts each point from the
* one before, as in the offset bench, and HSPICE compatibility is restored
* before the netlist is read again for the steps.
unset ngbehavior
source benches/native_dc.cmd
dc VID -15m 15m 1m
let half = v(vdd)[0] / 2
set half = "$&half"
meas dc coarse_trip when v(out)=$half rise=1
* two more fine points each side: meas misplaces a crossing that falls in
* the first interval of a sweep (seen: 7.9 mV for a crossing at 13.01 mV)
let lo = coarse_trip - 0.5m - 40u
let hi = coarse_trip + 0.5m + 41u
set lo = "$&lo"
set hi = "$&hi"
dc VID $lo $hi 20u
let nfine = length(v(out))
let window_ok = (v(out)[0] lt $half) * (v(out)[1] lt $half) * (v(out)[nfine - 1] gt $half)
set window_ok = "$&window_ok"
meas dc trip_v when v(out)=$half rise=1
set trip = "$&trip_v"
* a fine window that does not hold the crossing leaves no trip point, and the
* delay extractor then fails for want of one
if $window_ok = 0
  echo "ERROR: fine window $lo to $hi does not hold the crossing"
  shell rm -f trip.txt
  quit
end
echo "$trip" > trip.txt
set ngbehavior=hsa
source benches/native_dc.cmd

* steps from the measured trip point
alterparam trip = $trip
reset
tran 5n 30u
wrdata delay.dat v(inp) v(inn) v(out)
.endc
.end
