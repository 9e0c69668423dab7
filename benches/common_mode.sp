* common_mode.sp  Tail shares and gm across the input range
* common_mode.sp  Tail shares and gm across the input range
* ---------------------------------------------------------------------------
* Device probes name schematic instances, so run it with --schematic once
* the core is drawn.
.include ../cells/comparator.spice
.param vdd=1.8

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs shorted through 1 kOhm
VCM     cm    0  0.9
RIP     cm    inp 1k
RIN     cm    inn 1k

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
save v(xdut.xcore.xin.tp) v(vdd)
save @m.xdut.xcore.xin.xmpt.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xin.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xin.xmp2.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xcore.xin.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xin.xmn2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xcore.xin.xmp1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xcore.xin.xmn1.msky130_fd_pr__nfet_01v8[gm]
op
let top = v(vdd) - 0.1
set top = "$&top"
dc VCM 0.1 $top 20m

let tail = abs(@m.xdut.xcore.xin.xmpt.msky130_fd_pr__pfet_01v8[id])
let pmos = abs(@m.xdut.xcore.xin.xmp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xin.xmp2.msky130_fd_pr__pfet_01v8[id])
let nmos = abs(@m.xdut.xcore.xin.xmn1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xin.xmn2.msky130_fd_pr__nfet_01v8[id])
let share = (pmos + nmos) / tail
let nshare = nmos / (pmos + nmos)
let gm_total = @m.xdut.xcore.xin.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xcore.xin.xmn1.msky130_fd_pr__nfet_01v8[gm]
let headroom = v(vdd) - v(xdut.xcore.xin.tp)

meas dc min_tail_share min share
meas dc split_at_trim find nshare at=0.9
meas dc cm_5050_v when nshare=0.5
meas dc gm_max max gm_total
meas dc gm_min min gm_total
meas dc gm_at_trim find gm_total at=0.9
meas dc min_tail_headroom_v min headroom
meas dc tail_at_trim find tail at=0.9
let gm_spread_pct = 100 * (gm_max - gm_min) / (gm_max + gm_min)
let gm_at_trim_us = gm_at_trim * 1e6
let tail_at_trim_ua = tail_at_trim * 1e6
print gm_spread_pct gm_at_trim_us tail_at_trim_ua
.endc
.end
