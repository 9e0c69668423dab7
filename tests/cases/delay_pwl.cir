Hand-written test deck for the delay extractor, run by tests/test_delay.py
* ---------------------------------------------------------------------------
* delay_pwl.cir  Overdrive steps and output edges of known delay
* ---------------------------------------------------------------------------
* The trip point is +0.4 mV. Each input edge takes 10 ns over 110 mV, so it
* crosses the trip point 9.0909 ns after it starts. The output ramps take
* 60 ns and are centred 0.8 us (rising) and 1.3 us (falling) after the
* input crossings.

vinn inn 0 dc 0.9
vinp inp 0 pwl(0 0.8004
+              2u 0.8004  2.01u 0.9104
+              4u 0.9104  4.01u 1.0004
+              6u 1.0004  6.01u 0.8904
+              10u 0.8904)
vout out 0 pwl(0 0
+              2.77909090909u 0    2.83909090909u 1.8
+              7.27909090909u 1.8  7.33909090909u 0
+              10u 0)
rinp  inp 0 1meg
rinn  inn 0 1meg
rout  out 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 10n 10u
wrdata delay_steps.txt v(inp) v(inn) v(out)
.endc
.end
