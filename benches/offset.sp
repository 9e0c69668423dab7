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

* Every sweep still starts cold, and Newton needs thousands of iterations
* there, so its first few points fall back to gmin stepping. Each sweep
* therefore starts with five lead-in points beyond its measured range, and
* the echo before it lets the post script count its fall-backs.

* coarse, 1 mV over +-15 mV
* Vectors live in their own plot, so each result is kept in a variable.
echo "sweep coarse_up"
dc VID -20m 15m 1m
let half = v(vdd)[0] / 2
set half = "$&half"
meas dc coarse_up when v(out)=$half rise=1
let lo = coarse_up - 0.7m
let hi = coarse_up + 0.6m + 1u
set up_lo = "$&lo"
set up_hi = "$&hi"
echo "sweep coarse_down"
dc VID 20m -15m -1m
meas dc coarse_down when v(out)=$half fall=1
let lo = coarse_down - 0.6m - 1u
let hi = coarse_down + 0.7m + 1u
set down_lo = "$&lo"
set down_hi = "$&hi"

* fine, 20 uV over +-0.6 mV around each crossing, since meas places a
* coarse crossing at the middle of its interval
* Only the 61 points after the lead-in are written.
echo "sweep fine_up"
dc VID $up_lo $up_hi 20u
let input = v(inp_s) - v(inn_s)
let window_in = input[5,65]
let window_out = v(out)[5,65]
setscale window_in
wrdata offset_up.dat window_out
echo "sweep fine_down"
dc VID $down_hi $down_lo -20u
let input = v(inp_s) - v(inn_s)
let window_in = input[5,65]
let window_out = v(out)[5,65]
setscale window_in
wrdata offset_down.dat window_out
echo "sweep end"
.endc
.end
