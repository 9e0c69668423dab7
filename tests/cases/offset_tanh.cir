Hand-written test deck for the offset extractor, run by tests/test_offset.py
* ---------------------------------------------------------------------------
* offset_tanh.cir  Behavioural transfer swept upward and downward
* ---------------------------------------------------------------------------
* The transfer is a steep tanh about +0.37 mV. The threshold is shifted by
* +30 uV for the upward sweep and -30 uV for the downward one, so the
* extractor must find 0.37 mV of offset and 0.06 mV of hysteresis.

vin    in  0    dc 0
vshift in  x    dc 0
bout   out 0    v = 0.9 * (1 + tanh((v(x) - 0.37m) / 8u))
rload  out 0    1meg

.control
set wr_singlescale
set wr_vecnames

* upward, threshold 0.40 mV
alter vshift dc = 30u
dc vin -0.1013m 0.8987m 20u
wrdata offset_up.txt v(out)

* downward, threshold 0.34 mV
alter vshift dc = -30u
dc vin 0.8413m -0.1587m -20u
wrdata offset_down.txt v(out)
.endc
.end
