Hand-written test deck for the noise integrator, run by tests/test_noise.py
* ---------------------------------------------------------------------------
* noise_rc.cir  kT/C noise of an RC behind a gain of 1000
* ---------------------------------------------------------------------------
* The 10 MOhm resistor's noise, filtered by 10 pF (pole at 1.59 kHz) and
* referred to the input, integrates to sqrt(kT/C) = 20.36 uV at 27 C.

vin in  0 dc 0 ac 1
r1  in  a 10meg
c1  a   0 10p
e1  out 0 a 0 1000

.control
set wr_singlescale
set wr_vecnames
option sparse
ac dec 20 0.1 100meg
let gain = mag(v(out))
set gain_plot = $curplot
noise v(out) vin dec 20 0.1 100meg 1
set summary = $curplot
setplot previous
let gain = {$gain_plot}.gain
wrdata noise_rc.dat onoise_spectrum gain
setplot $summary
print all > noise_rc_parts.txt
.endc
.end
