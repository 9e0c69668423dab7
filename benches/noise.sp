* noise.sp  Input-referred noise at the trip point
* ---------------------------------------------------------------------------
* noise.sp  Input-referred noise at the trip point
* ---------------------------------------------------------------------------
* The figures are an estimate from .noise at the DC trip point. ngspice has
* no periodic noise analysis, and its devices are silent in transient.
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
* The source resistors are made noiseless, so every noise source left in the
* deck is a transistor of the kit.
VCM     inn_s 0      0.9
VID     inp_s inn_s  dc 0 ac 1
RIP     inp_s inp    1k noisy=0
RIN     inn_s inn    1k noisy=0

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

* Sparse 1.3 is forced, since ngspice 45 refuses .noise under KLU (option
* klu). Sparse is its default, but a global option could select KLU.
option sparse

echo "Input noise is an estimate from .noise at the DC trip point (ngspice has no periodic noise analysis)"

op
let half = v(vdd) / 2
set half = "$&half"
let outs_low = 0.3
let outs_high = v(vdd) - 0.3
set outs_low = "$&outs_low"
set outs_high = "$&outs_high"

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

* summing output in its high-gain region
alter VID dc=$trip
op
let outs = v(xdut.outs)
set outs = "$&outs"
let outs_ok = (outs gt $outs_low) * (outs lt $outs_high)
set outs_ok = "$&outs_ok"
if $outs_ok = 0
  echo "ERROR: OUTS sits at $outs V at the trip point, outside $outs_low to $outs_high V"
  quit 1
end
let noise_trip_mv = $trip * 1000
let noise_outs_v = outs
print noise_trip_mv noise_outs_v

* gain, then noise, from 0.1 Hz to 100 MHz
* The gain comes from its own .ac, so a spectrum with no noise source reads
* zero in place of 0/0. ngspice numbers its plots across analyses, so the
* spectra are reached from the summary plot that .noise leaves current.
ac dec 20 0.1 100Meg
let gain = mag(v(xdut.outs))
set gain_plot = $curplot
noise v(xdut.outs) VID dec 20 0.1 100Meg 1
set summary = $curplot
setplot previous
let gain = {$gain_plot}.gain
wrdata noise.dat onoise_spectrum gain
setplot $summary
let noise_out_uv_rms = onoise_total * 1e6
print noise_out_uv_rms
print all > noise_parts.txt
.endc
.end
