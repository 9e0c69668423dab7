* offset_map.sp  Systematic offset, fold gain and fold headroom
* ---------------------------------------------------------------------------
* offset_map.sp  Systematic offset, fold gain and fold headroom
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

* differential input through 1 kOhm
VCM     inn_s 0      0.9
VID     inp_s inn_s  0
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
option numdgt=9

* common-mode points
* Only sources are altered, never parameters: alterparam with reset would
* put the circuit back at the deck's own temperature.
op
let half = v(vdd) / 2
let top = v(vdd) - 0.1
set half = "$&half"
set top = "$&top"

foreach cm 0.1 0.3 0.9 1.3 $top
  alter VCM dc=$cm

* bracket of +-16 mV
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
    echo "ERROR: OUT is not low at $lo, common mode $cm"
    quit 1
  end
  if $high_ok = 0
    echo "ERROR: OUT is not high at $hi, common mode $cm"
    quit 1
  end

* upward bisection, 12 points
* OUT stays low at the lower bound and high at the upper one, so the trip
* point is held to 32 mV / 4096, under 8 uV.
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

* headroom and gain at the trip point
  alter VID dc=$trip
  op
  let source_a = v(vdd) - v(xdut.fa) - abs(@m.xdut.xfold.xmps1.msky130_fd_pr__pfet_01v8[vdsat])
  let source_b = v(vdd) - v(xdut.fb) - abs(@m.xdut.xfold.xmps2.msky130_fd_pr__pfet_01v8[vdsat])
  let mirror_a = v(xdut.ga) - abs(@m.xdut.xfold.xmnm1.msky130_fd_pr__nfet_01v8[vdsat])
  let mirror_b = v(xdut.gb) - abs(@m.xdut.xfold.xmnm2.msky130_fd_pr__nfet_01v8[vdsat])
  let source = (source_a + source_b - abs(source_a - source_b)) / 2
  let mirror = (mirror_a + mirror_b - abs(mirror_a - mirror_b)) / 2
  let margin = (source + mirror - abs(source - mirror)) / 2
  set margin = "$&margin"
  let above = v(xdut.outs) - v(xdut.x)
  set above = "$&above"
  tf v(xdut.outs) VID
  let gain = transfer_function
  set gain = "$&gain"

  let sys_offset_mv = $trip * 1000
  let fold_gain = $gain
  let mirror_margin_mv = $margin * 1000
  let trip_above_x_mv = $above * 1000
  echo "common mode $cm V"
  print sys_offset_mv fold_gain mirror_margin_mv trip_above_x_mv
end
.endc
.end
