* offset.sp  Offset and hysteresis from up and down DC sweeps
* offset.sp  Offset and hysteresis from up and down DC sweeps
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

* differential input through 1 kOhm
VCM     inn_s 0      {vcm}
RIP     inp_s inp    1k
RIN     inn_s inn    1k

* input path
* The input follows a path of six segments, each a count of equal steps, so
* that one dc sweep of VPATH can run up and then down and keep its state.
VPATH   path  0  0
VSTART  start 0  0
VN1     n1    0  0
VN2     n2    0  0
VN3     n3    0  0
VN4     n4    0  0
VN5     n5    0  0
VN6     n6    0  0
VD1     d1    0  0
VD2     d2    0  0
VD3     d3    0  0
VD4     d4    0  0
VD5     d5    0  0
VD6     d6    0  0
BID     inp_s inn_s  V = v(start)
+ + v(d1) * min(max(v(path), 0), v(n1))
+ + v(d2) * min(max(v(path) - v(n1), 0), v(n2))
+ + v(d3) * min(max(v(path) - v(n1) - v(n2), 0), v(n3))
+ + v(d4) * min(max(v(path) - v(n1) - v(n2) - v(n3), 0), v(n4))
+ + v(d5) * min(max(v(path) - v(n1) - v(n2) - v(n3) - v(n4), 0), v(n5))
+ + v(d6) * min(max(v(path) - v(n1) - v(n2) - v(n3) - v(n4) - v(n5), 0), v(n6))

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

* ngspice's own dc sweep
* signoff's start-up file selects HSPICE compatibility, under which ngspice
* solves every dc point afresh from its junction guesses, so a sweep keeps
* no state between points. The netlist and its mismatch draws are read by
* now, so the deck leaves that mode here and each point starts from the one
* before. Sourcing a command file is what makes ngspice read the flags again.
unset ngbehavior
source benches/native_dc.cmd

* Each sweep starts cold at -15 mV, where Newton needs thousands of
* iterations, so up to four of its first points fall back to gmin stepping.
* Every sweep therefore holds its first five points at -15 mV, and the echo
* before it lets the post script count its fall-backs. A 1 mV step of the
* coarse sweep swings the output from rail to rail, and some samples fall
* back there, once at each crossing. The coarse crossings only place the
* fine windows, and a misplaced window holds no crossing and fails the run.

* coarse, 1 mV up to +15 mV and back to -15 mV
alter VSTART dc=-15m
alter VN1 dc=4
alter VN2 dc=30
alter VD2 dc=1m
alter VN3 dc=30
alter VD3 dc=-1m
echo "sweep coarse"
dc VPATH 0 64 1
let half = v(vdd)[0] / 2
set half = "$&half"
let input = v(inp_s) - v(inn_s)
meas dc coarse_up find input when v(out)=$half rise=1
meas dc coarse_down find input when v(out)=$half fall=1

* fine path
* The sweep climbs in steps of up to 1 mV to 0.6 mV below the upward coarse
* crossing, crosses in 20 uV steps, climbs to +15 mV, comes down to 0.6 mV
* above the downward crossing and crosses it in -20 uV steps. meas places a
* coarse crossing at the middle of its interval, so +-0.6 mV holds it.
* Each fine segment starts two steps early and those points are not
* written. At the point after a change of slope the input can stay one step
* behind, because the behavioural source is linearised at the point before
* and Newton then meets its tolerance on the 0.9 V node at once.
let up_lo = coarse_up - 0.6m - 40u
let down_hi = coarse_down + 0.6m + 1u + 40u
let below = up_lo + 15m
let above = 15m - up_lo - 1.24m
let descent = down_hi - 15m
let count_below = ceil(abs(below) / 1m) + (abs(below) lt 1u)
let count_above = ceil(abs(above) / 1m) + (abs(above) lt 1u)
let count_descent = ceil(abs(descent) / 1m) + (abs(descent) lt 1u)
let step_below = below / count_below
let step_above = above / count_above
let step_descent = descent / count_descent
let up_first = 6 + count_below
let up_last = up_first + 60
let down_first = up_last + count_above + count_descent + 2
let down_last = down_first + 60
set count_below = "$&count_below"
set count_above = "$&count_above"
set count_descent = "$&count_descent"
set step_below = "$&step_below"
set step_above = "$&step_above"
set step_descent = "$&step_descent"
set up_first = $&up_first
set up_last = $&up_last
set down_first = $&down_first
set down_last = $&down_last
alter VN2 dc=$count_below
alter VD2 dc=$step_below
alter VN3 dc=62
alter VD3 dc=20u
alter VN4 dc=$count_above
alter VD4 dc=$step_above
alter VN5 dc=$count_descent
alter VD5 dc=$step_descent
alter VN6 dc=62
alter VD6 dc=-20u
echo "sweep fine"
dc VPATH 0 $down_last 1
echo "sweep end"

* windows
* Only the 61 points of each crossing are written.
let input = v(inp_s) - v(inn_s)
let window_in = input[$up_first,$up_last]
let window_out = v(out)[$up_first,$up_last]
setscale window_in
wrdata offset_up.dat window_out
let window_in = input[$down_first,$down_last]
let window_out = v(out)[$down_first,$down_last]
setscale window_in
wrdata offset_down.dat window_out
.endc
.end
