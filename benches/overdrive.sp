* overdrive.sp  Delay against overdrive, both edges
* ---------------------------------------------------------------------------
* overdrive.sp  Delay against overdrive, both edges
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8

* step schedule
* Each overdrive gets a rising step from 100 mV below the trip point and a
* falling step from 100 mV above it, each held for its own window. The
* windows follow the delay, which grows as 1/overdrive.
.param edge=10n settle=2u
.param w2=12u w5=6u w10=4u w20=3u w50=2u
.param r2={2u}             f2={r2+w2+settle}
.param r5={f2+w2+settle}   f5={r5+w5+settle}
.param r10={f5+w5+settle}  f10={r10+w10+settle}
.param r20={f10+w10+settle} f20={r20+w20+settle}
.param r50={f20+w20+settle} f50={r50+w50+settle}

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential input through 1 kOhm, 10 ns edges
* VID holds the DC level found by the bisection, and VSTEP adds the steps.
* VSTEP starts at 0 and never crosses 0.1 V except on an overdrive step, so
* only those steps pass the trip point once VID sits 100 mV below it.
VCM     inn_s 0      0.9
VID     mid   inn_s  0
VSTEP   inp_s mid    pwl(0 0
+   {r2}  0    {r2+edge}  0.102  {r2+w2}  0.102  {r2+w2+edge}  0.2
+   {f2}  0.2  {f2+edge}  0.098  {f2+w2}  0.098  {f2+w2+edge}  0
+   {r5}  0    {r5+edge}  0.105  {r5+w5}  0.105  {r5+w5+edge}  0.2
+   {f5}  0.2  {f5+edge}  0.095  {f5+w5}  0.095  {f5+w5+edge}  0
+   {r10} 0    {r10+edge} 0.110  {r10+w10} 0.110 {r10+w10+edge} 0.2
+   {f10} 0.2  {f10+edge} 0.090  {f10+w10} 0.090 {f10+w10+edge} 0
+   {r20} 0    {r20+edge} 0.120  {r20+w20} 0.120 {r20+w20+edge} 0.2
+   {f20} 0.2  {f20+edge} 0.080  {f20+w20} 0.080 {f20+w20+edge} 0
+   {r50} 0    {r50+edge} 0.150  {r50+w50} 0.150 {r50+w50+edge} 0.2
+   {f50} 0.2  {f50+edge} 0.050  {f50+w50} 0.050 {f50+w50+edge} 0)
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

op
let half = v(vdd) / 2
set half = "$&half"

* bracket of +-16 mV
* Only sources are altered, never parameters: alterparam with reset would
* put the circuit back at the deck's own temperature.
set lo = -16m
set hi = 16m
alter VID dc=$lo
op
let low_ok = v(out) lt $half
set low_ok = "$&low_ok"
alter VID dc=$hi
op
let high_ok = v(out) gt $half
set high_ok = "$&high_ok"
if $low_ok = 0
  echo "ERROR: OUT is not low at $lo"
  quit 1
end
if $high_ok = 0
  echo "ERROR: OUT is not high at $hi"
  quit 1
end

* upward bisection, 12 points
repeat 12
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter VID dc=$mid
  op
  let rising = v(out) gt $half
  set rising = "$&rising"
  if $rising = 1
    set hi = $mid
  else
    set lo = $mid
  end
end
let trip = ($lo + $hi) / 2
set trip = "$&trip"
echo "$trip" > trip.txt
let overdrive_trip_mv = $trip * 1000
print overdrive_trip_mv

* steps around the trip point
let start = $trip - 0.1
set start = "$&start"
alter VID dc=$start
tran 10n 76u
wrdata overdrive.dat v(inp) v(inn) v(out)
.endc
.end
