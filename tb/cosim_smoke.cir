Trim search through d_cosim with a behavioural comparator
* ---------------------------------------------------------------------------
* cosim_smoke.cir  Trim search smoke test in ngspice
* ---------------------------------------------------------------------------

* $ROOT stands for the project's root and is replaced before the run.

* ---------------------------------------------------------------------------
* Settings and supply
* ---------------------------------------------------------------------------

.param vdd     = 1.8
.param vos_raw = 3.1m
.param lsb     = 0.75m

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Clock, reset and start
* ---------------------------------------------------------------------------

* rst_n starts low and the logic sees no falling edge at time 0, so reset
* is held over the first rising clock edge at 0.1 ms.
Vclk   clk   0 PULSE(0 {vdd} 100u 10n 10n 99.99u 200u)
Vrst   rst_n 0 PWL(0 0 250u 0 250.01u {vdd})
Vstart start 0 PWL(0 0 260u 0 260.01u {vdd})

* ---------------------------------------------------------------------------
* Comparator stand-in
* ---------------------------------------------------------------------------

* The trip point falls by one step for each code above 16 and rises by
* half a step while search is high. OUT is high when INP is above it.
Vinp inp 0 0.9
Vinn inn 0 0.9
Btrip trip 0 V = {vos_raw}
+ - ((16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd} - 16) * {lsb}
+ + v(search) / {vdd} * {lsb} / 2
Bout out 0 V = {vdd} / 2 * (1 + tanh((v(inp) - v(inn) - v(trip)) / 10u))

* ---------------------------------------------------------------------------
* Trim state machine
* ---------------------------------------------------------------------------

Alogic_in [clk rst_n start out] [clk_d rst_n_d start_d cmp_d] logic_in
Asar [clk_d rst_n_d start_d cmp_d]
+ [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d] trim_sar
Alogic_out [search_d done_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [search done trim4 trim3 trim2 trim1 trim0] logic_out

.model logic_in  adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model trim_sar  d_cosim simulation="$ROOT/build/cosim/trim_sar_cosim.so"
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=10n t_fall=10n

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* The search ends 3.7 ms in (start seen at 0.3 ms, two edges of
* synchroniser, 15 cycles of trials).
.control
tran 1u 4m 0 2u
meas tran supply_level find v(vdd)   at=3.9m
meas tran done_level   find v(done)  at=3.9m
meas tran trim4_level  find v(trim4) at=3.9m
meas tran trim3_level  find v(trim3) at=3.9m
meas tran trim2_level  find v(trim2) at=3.9m
meas tran trim1_level  find v(trim1) at=3.9m
meas tran trim0_level  find v(trim0) at=3.9m
let half = supply_level / 2
let code = 16*(trim4_level gt half) + 8*(trim3_level gt half) + 4*(trim2_level gt half) + 2*(trim1_level gt half) + (trim0_level gt half)
let finished = done_level gt half
echo "code = $&code"
echo "done = $&finished"
.endc

.end
