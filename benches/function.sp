* function.sp  Live trim, then decisions at three common modes
* function.sp  Live trim, then decisions at three common modes
* ---------------------------------------------------------------------------
.include ../cells/comparator.spice
.param vdd=1.8 vhi={vdd-0.1}

* supplies
VDD     vdd   0  {vdd}
VBENCH  vdd_b 0  {vdd}

* reference mirror
IREF    pref  0  1u
XMB1    pref  pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2    ibias pref  vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Inputs are shorted during the search, then step through +-3 mV from zero
* at 0.9 V, 0.1 V and VDD - 0.1 V, 40 us a phase, then two power-down cycles.
VCM     inn_s 0      pwl(0 0.9 3.84m 0.9 3.84001m 0.1 3.92m 0.1 3.92001m {vhi} 4.00m {vhi} 4.00001m 0.9)
VID     inp_s inn_s  pwl(0 0 3.8m 0 3.80001m 3m 3.82m 3m 3.82001m -3m
+                        3.84m -3m 3.84001m 3m 3.88m 3m 3.88001m -3m
+                        3.92m -3m 3.92001m 3m 3.96m 3m 3.96001m -3m
+                        4.00m -3m 4.00001m 3m 4.07m 3m 4.07001m -3m)
RIP     inp_s inp    1k
RIN     inn_s inn    1k
VPD     pd    0      pwl(0 0 4.04m 0 4.04001m {vdd} 4.06m {vdd} 4.06001m 0
+                        4.08m 0 4.08001m {vdd} 4.10m {vdd} 4.10001m 0)

* 5 kHz clock, reset across the first edge, start at 260 us
VCLK    clk   0  pulse(0 {vdd} 100u 10n 10n 100u 200u)
VRST    rst_n 0  pwl(0 0 250u 0 250.01u {vdd})
VSTART  start 0  pwl(0 0 260u 0 260.01u {vdd})

* trim state machine, bit order in rtl/trim_sar_cosim.sv
Alogic_in  [clk rst_n start out] [clk_d rst_n_d start_d cmp_d] logic_in
Asar       [clk_d rst_n_d start_d cmp_d]
+          [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_sar
Alogic_out [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+          [search done trim4 trim3 trim2 trim1 trim0] logic_out
.model logic_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model trim_sar  d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10n t_fall=10n

XDUT vdd 0 inp inn ibias pd trim4 trim3 trim2 trim1 trim0 search out comparator
XL1  out 0 0 vdd_b vdd_b load1 sky130_fd_sc_hd__inv_1
XL2  out 0 0 vdd_b vdd_b load2 sky130_fd_sc_hd__inv_1

.control
option numdgt=9
tran 1u 4.11m
let half = v(vdd)[0] / 2
set half = "$&half"

* search finished
meas tran done_v find v(done) at=3.79m
let errors = done_v lt $half

* decisions, each read 15 us after its step
meas tran d1 find v(out) at=3.815m
meas tran d2 find v(out) at=3.835m
meas tran d3 find v(out) at=3.855m
meas tran d4 find v(out) at=3.895m
meas tran d5 find v(out) at=3.935m
meas tran d6 find v(out) at=3.975m
let errors = errors + (d1 lt $half) + (d2 gt $half) + (d3 lt $half)
let errors = errors + (d4 gt $half) + (d5 lt $half) + (d6 gt $half)

* power-down holds OUT low, and each wake gives the right answer 5 us on
meas tran p1 find v(out) at=4.055m
meas tran w1 find v(out) at=4.065m
meas tran p2 find v(out) at=4.095m
meas tran w2 find v(out) at=4.105m
let errors = errors + (p1 gt $half) + (w1 lt $half) + (p2 gt $half) + (w2 gt $half)
print errors
.endc
.end
