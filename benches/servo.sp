* servo.sp  Loop gain of the DAC line servo in its servo phase
* ---------------------------------------------------------------------------
* servo.sp  Loop gain of the DAC line servo in its servo phase
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vcm=0.9 vac=1 iac=0

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs through 1 kOhm, trim code 16
VCM     inn_s 0      {vcm}
VID     inp_s inn_s  0
RIP     inp_s inp    1k
RIN     inn_s inn    1k
VPD     pd    0  0
VT4     t4    0  {vdd}
VT3     t3    0  0
VT2     t2    0  0
VT1     t1    0  0
VT0     t0    0  0
VSE     se    0  0

* servo phase held by bench sources in place of cmp_dacstart
VPA     pa    0  0
VFS     fs    0  {vdd}
VRUN    run   0  0
VHOLD   hold  0  0

* blocks wired as in the top level
XBIAS  vdd 0 ibias pd pdb nb vbp vbt vcp vcn vref cmp_bias
XCORE  vdd 0 inp inn vbt vcn nb vref pd run t4 t3 t2 t1 t0 se fa fb ga gb dl dr_core cmp_core
XSERVO vdd 0 nb pd pa fs dl dr_servo cmp_dacservo
XFOLD  vdd 0 vbp vcp vcn pd pdb fa fb ga gb x outs cmp_fold
XOUT   vdd 0 nb pd pdb hold x outs out cmp_out
XL1    out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2    out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

* wire loads
CWFA   fa   0 10f
CWFB   fb   0 10f
CWGA   ga   0 10f
CWGB   gb   0 10f
CWOUTS outs 0 5f
CWX    x    0 5f
CWVBP  vbp  0 10f
CWVBT  vbt  0 10f
CWVCP  vcp  0 5f
CWVCN  vcn  0 5f
CWVREF vref 0 5f
CWNB   nb   0 5f
CWPD   pd   0 5f
CWPDB  pdb  0 5f
CWDL   dl   0 10f
CWDRC  dr_core  0 2.5f
CWDRS  dr_servo 0 2.5f

* Break at DR, where the loop leaves the core. The loop stays closed at DC,
* so both sides keep their own operating point and load, and the two
* injections below are combined into the loop gain.
VZ     dr_servo dr_core dc 0 ac {vac}
IZ     0        dr_core dc 0 ac {iac}

.control
option numdgt=9

* voltage injection
alterparam vac = 1
alterparam iac = 0
reset
ac dec 20 100 1g
let tv = -v(dr_core) / v(dr_servo)
set vplot = "$curplot"

* current injection
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 100 1g
let ti = -(1 + i(vz)) / i(vz)

let tv_here = {$vplot}.tv
let loop = (tv_here * ti - 1) / (tv_here + ti + 2)
let loop_db = vdb(loop)
let loop_phase = cph(loop) * 180 / pi

meas ac dc_gain_db find loop_db at=100
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_at_unity
let loop_gain_db = dc_gain_db
let unity_khz = unity_hz / 1e3
print loop_gain_db unity_khz phase_margin_deg
.endc
.end
