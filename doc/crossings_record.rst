Crossings record
================

Written by fumtrim/record.py from the values that each command below left.

Block benches, ss_cold_high_supply
----------------------------------

Made by::

   signoff sim signoff/comparator.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ss_cold --at vdd=1.98

It printed::

   iq ss_cold vdd=1.98: i_high=-3.9522e-06, b_high=1.0003e-06, o_high=1.98, i_low=-4.2289e-06, b_low=1.0003e-06, o_low=-3.5658e-08, iq_ua=4.9525..5.2292, out_high_v=1.98, out_low_v=-3.5658e-08
   delay ss_cold vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0968..1.4851, tpd_rise_us=1.0968, tpd_fall_us=1.4851
   servo ss_cold vdd=1.98: dc_gain_db=46.784, unity_hz=1.1405e+05, phase_at_unity=-106.86, loop_gain_db=46.784, unity_khz=114.05, phase_margin_deg=73.137
   offset_map ss_cold temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3189.8..7594.9, mirror_margin_mv=68.891..84.512, trip_above_x_mv=-30.42..-12.659
   offset_map ss_cold temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=6285.1..11005, mirror_margin_mv=107.28..227.99, trip_above_x_mv=-39.799..-22.295
   dac_wake ss_cold vdd=1.98: high=0.48904..0.48925, low=0.48729..0.4873, at_end=0.4873..0.48731, dl_error_mv=1.1324
   powerup ss_cold vdd=1.98: end_us=7.1786e-06, high=0.48887, low=0.4877, powerup_dl_error_mv=0.757, fast_start_end_us=7.1786
   row quiescent_current, met on the schematic: 5.229164 uA (at most 6) at ss_cold vdd=1.98; 2 values from 4.9525 to 5.2292
   row delay, met on the schematic: 1.4851 us (at most 3) at ss_cold vdd=1.98; 2 values from 1.0968 to 1.4851
   row servo_stability, met on the schematic: 73.1367 deg (at least 45) at ss_cold vdd=1.98
   row delay_stretch, met on the schematic: 1.4851 us (at most 1.5) at ss_cold vdd=1.98; 2 values from 1.0968 to 1.4851
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ss_cold temp=-40 vdd=1.98; 2 values from -0.0039062 to -0.0039062
   row fold_gain, met on the schematic: 3189.75 (at least 1000) at ss_cold temp=-40 vdd=1.98; 10 values from 3189.8 to 11005
   row mirror_margin_mv, met on the schematic: 68.8907 mV (at least 50) at ss_cold temp=-40 vdd=1.98; 10 values from 68.891 to 227.99

Every row that it judged is met.

DAC line after a 0.2 us PD pulse, ss_cold_high_supply
-----------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ss_cold --at vdd=1.98

It printed::

   dac_wake ss_cold pulse=2e-07 vdd=1.98: high=0.4889..0.4891, low=0.48728..0.48728, at_end=0.48728..0.48729, dl_error_mv=0.9837

Every row that it judged is met.

Input stage across common mode, ss_cold_high_supply
---------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml common_mode --schematic --corner ss_cold --at vdd=1.98

It printed::

   common_mode ss_cold vdd=1.98: min_tail_share=0.97547, split_at_trim=0.36257, cm_5050_v=0.92569, gm_max=8.3548e-06, gm_min=4.7007e-06, gm_at_trim=5.5807e-06, min_tail_headroom_v=0.066191, tail_at_trim=4.2566e-07, gm_spread_pct=27.989, gm_at_trim_us=5.5807, tail_at_trim_ua=0.42566

Every row that it judged is met.

Block benches, ff_cold
----------------------

Made by::

   signoff sim signoff/comparator.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ff_hot --at temp=-40 --at vdd=1.62,1.98

It printed::

   iq ff_hot temp=-40.0 vdd=1.62: i_high=-3.9277e-06, b_high=9.9839e-07, o_high=1.62, i_low=-4.2328e-06, b_low=9.9839e-07, o_low=-6.0025e-08, iq_ua=4.9261..5.2312, out_high_v=1.62, out_low_v=-6.0025e-08
   iq ff_hot temp=-40.0 vdd=1.98: i_high=-4.0854e-06, b_high=1.0005e-06, o_high=1.98, i_low=-4.3652e-06, b_low=1.0005e-06, o_low=8.7465e-08, iq_ua=5.0859..5.3658, out_high_v=1.98, out_low_v=8.7465e-08
   delay ff_hot temp=-40.0 vdd=1.62: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9108..1.2751, tpd_rise_us=0.9108, tpd_fall_us=1.2751
   delay ff_hot temp=-40.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=0.9697..1.4901, tpd_rise_us=0.9697, tpd_fall_us=1.4901
   servo ff_hot temp=-40.0 vdd=1.62: dc_gain_db=46.731, unity_hz=1.3428e+05, phase_at_unity=-111.71, loop_gain_db=46.731, unity_khz=134.28, phase_margin_deg=68.292
   servo ff_hot temp=-40.0 vdd=1.98: dc_gain_db=46.795, unity_hz=1.1425e+05, phase_at_unity=-107.78, loop_gain_db=46.795, unity_khz=114.25, phase_margin_deg=72.224
   offset_map ff_hot temp=-40.0 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2649.1..8094.2, mirror_margin_mv=69.606..97.036, trip_above_x_mv=-10.99..30.802
   offset_map ff_hot temp=-40.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=2971..10468, mirror_margin_mv=69.63..101.23, trip_above_x_mv=-40.372..-11.418
   dac_wake ff_hot temp=-40.0 vdd=1.62: high=0.4515..0.45154, low=0.45143..0.45146, at_end=0.45146..0.45148, dl_error_mv=0.4983
   dac_wake ff_hot temp=-40.0 vdd=1.98: high=0.45396..0.45404, low=0.45229..0.45229, at_end=0.4523..0.4523, dl_error_mv=1.0794
   powerup ff_hot temp=-40.0 vdd=1.62: end_us=5.7334e-06, high=0.4506, low=0.45039, powerup_dl_error_mv=1.5394, fast_start_end_us=5.7334
   powerup ff_hot temp=-40.0 vdd=1.98: end_us=6.5815e-06, high=0.4527, low=0.45267, powerup_dl_error_mv=0.2909, fast_start_end_us=6.5815
   row quiescent_current, met on the schematic: 5.365765 uA (at most 6) at ff_hot temp=-40.0 vdd=1.98; 4 values from 4.9261 to 5.3658
   row delay, met on the schematic: 1.4901 us (at most 3) at ff_hot temp=-40.0 vdd=1.98; 4 values from 0.9108 to 1.4901
   row servo_stability, met on the schematic: 68.292 deg (at least 45) at ff_hot temp=-40.0 vdd=1.62; 2 values from 68.292 to 72.224
   row delay_stretch, met on the schematic: 1.4901 us (at most 1.5) at ff_hot temp=-40.0 vdd=1.98; 4 values from 0.9108 to 1.4901
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ff_hot temp=-40.0 vdd=1.62; 3 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2649.1 (at least 1000) at ff_hot temp=-40.0 vdd=1.62; 10 values from 2649.1 to 10468
   row mirror_margin_mv, met on the schematic: 69.6064 mV (at least 50) at ff_hot temp=-40.0 vdd=1.62; 10 values from 69.606 to 101.23

Every row that it judged is met.

DAC line after a 0.2 us PD pulse, ff_cold
-----------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ff_hot --at temp=-40 --at vdd=1.62,1.98

It printed::

   dac_wake ff_hot pulse=2e-07 temp=-40.0 vdd=1.62: high=0.45141..0.45145, low=0.45134..0.45137, at_end=0.45138..0.4514, dl_error_mv=0.5866
   dac_wake ff_hot pulse=2e-07 temp=-40.0 vdd=1.98: high=0.45386..0.45392, low=0.45226..0.45226, at_end=0.45227..0.45227, dl_error_mv=0.9652

Every row that it judged is met.

Input stage across common mode, ff_cold
---------------------------------------

Made by::

   signoff sim signoff/comparator.toml common_mode --schematic --corner ff_hot --at temp=-40 --at vdd=1.62,1.98

It printed::

   common_mode ff_hot temp=-40.0 vdd=1.62: min_tail_share=0.92639, split_at_trim=0.99993, cm_5050_v=0.58946, gm_max=7.9428e-06, gm_min=4.7307e-06, gm_at_trim=6.8936e-06, min_tail_headroom_v=0.06712, tail_at_trim=4.1593e-07, gm_spread_pct=25.345, gm_at_trim_us=6.8936, tail_at_trim_ua=0.41593
   common_mode ff_hot temp=-40.0 vdd=1.98: min_tail_share=0.98711, split_at_trim=0.27181, cm_5050_v=0.94469, gm_max=8.7579e-06, gm_min=4.8664e-06, gm_at_trim=5.5738e-06, min_tail_headroom_v=0.067184, tail_at_trim=4.4264e-07, gm_spread_pct=28.562, gm_at_trim_us=5.5738, tail_at_trim_ua=0.44264

Every row that it judged is met.

Block benches, ff_hot_low_supply
--------------------------------

Made by::

   signoff sim signoff/comparator.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ff_hot --at vdd=1.62

It printed::

   iq ff_hot vdd=1.62: i_high=-4.1745e-06, b_high=9.9991e-07, o_high=1.62, i_low=-4.4604e-06, b_low=9.9991e-07, o_low=5.7407e-05, iq_ua=5.1744..5.4604, out_high_v=1.62, out_low_v=5.7407e-05
   delay ff_hot vdd=1.62: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.2987..2.2852, tpd_rise_us=1.2987, tpd_fall_us=2.2852
   servo ff_hot vdd=1.62: dc_gain_db=45.606, unity_hz=98583, phase_at_unity=-106.14, loop_gain_db=45.606, unity_khz=98.583, phase_margin_deg=73.86
   offset_map ff_hot temp=-40 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2649.1..8094.2, mirror_margin_mv=69.606..97.036, trip_above_x_mv=-10.99..30.802
   offset_map ff_hot temp=85 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=3893.4..8376.2, mirror_margin_mv=80.68..197.84, trip_above_x_mv=-31.534..-14.511
   dac_wake ff_hot vdd=1.62: high=0.31726..0.31731, low=0.31589..0.31593, at_end=0.31593..0.31596, dl_error_mv=0.8841
   powerup ff_hot vdd=1.62: end_us=5.7136e-06, high=0.31637, low=0.31635, powerup_dl_error_mv=0.4263, fast_start_end_us=5.7136
   row quiescent_current, met on the schematic: 5.460359 uA (at most 6) at ff_hot vdd=1.62; 2 values from 5.1744 to 5.4604
   row delay, met on the schematic: 2.2852 us (at most 3) at ff_hot vdd=1.62; 2 values from 1.2987 to 2.2852
   row servo_stability, met on the schematic: 73.8597 deg (at least 45) at ff_hot vdd=1.62
   row delay_stretch, missed on the schematic: 2.2852 us (at most 1.5) at ff_hot vdd=1.62; 2 values from 1.2987 to 2.2852, 1 outside
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ff_hot temp=-40 vdd=1.62; 3 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2649.1 (at least 1000) at ff_hot temp=-40 vdd=1.62; 10 values from 2649.1 to 8376.2
   row mirror_margin_mv, met on the schematic: 69.6064 mV (at least 50) at ff_hot temp=-40 vdd=1.62; 10 values from 69.606 to 197.84

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.2852 us (at most 1.5) at ff_hot vdd=1.62; 2 values from 1.2987 to 2.2852, 1 outside``

DAC line after a 0.2 us PD pulse, ff_hot_low_supply
---------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ff_hot --at vdd=1.62

It printed::

   dac_wake ff_hot pulse=2e-07 vdd=1.62: high=0.31706..0.31711, low=0.31572..0.31575, at_end=0.31577..0.31581, dl_error_mv=1.0622

Every row that it judged is met.

Input stage across common mode, ff_hot_low_supply
-------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml common_mode --schematic --corner ff_hot --at vdd=1.62

It printed::

   common_mode ff_hot vdd=1.62: min_tail_share=1.0008, split_at_trim=0.78932, cm_5050_v=0.8381, gm_max=5.9124e-06, gm_min=4.7092e-06, gm_at_trim=5.3549e-06, min_tail_headroom_v=0.078189, tail_at_trim=4.5705e-07, gm_spread_pct=11.328, gm_at_trim_us=5.3549, tail_at_trim_ua=0.45705

Every row that it judged is met.

Block benches, sf_fs
--------------------

Made by::

   signoff sim signoff/records/crossings.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner sf,fs --at vdd=1.62,1.98 --at temp=-40,85

It printed::

   iq sf temp=-40.0 vdd=1.62: i_high=-3.8773e-06, b_high=9.9819e-07, o_high=1.62, i_low=-4.1774e-06, b_low=9.9819e-07, o_low=-5.1273e-08, iq_ua=4.8755..5.1756, out_high_v=1.62, out_low_v=-5.1273e-08
   iq sf temp=-40.0 vdd=1.98: i_high=-4.0123e-06, b_high=1.0003e-06, o_high=1.98, i_low=-4.308e-06, b_low=1.0003e-06, o_low=-5.7941e-08, iq_ua=5.0127..5.3083, out_high_v=1.98, out_low_v=-5.7941e-08
   iq sf temp=85.0 vdd=1.62: i_high=-4.106e-06, b_high=9.9967e-07, o_high=1.62, i_low=-4.3587e-06, b_low=9.9967e-07, o_low=2.2814e-06, iq_ua=5.1057..5.3584, out_high_v=1.62, out_low_v=2.2814e-06
   iq sf temp=85.0 vdd=1.98: i_high=-4.2281e-06, b_high=1.0016e-06, o_high=1.98, i_low=-4.4706e-06, b_low=1.0016e-06, o_low=3.8697e-06, iq_ua=5.2298..5.4722, out_high_v=1.98, out_low_v=3.8697e-06
   iq fs temp=-40.0 vdd=1.62: i_high=-3.8587e-06, b_high=9.9823e-07, o_high=1.62, i_low=-4.1503e-06, b_low=9.9823e-07, o_low=-3.7607e-08, iq_ua=4.857..5.1485, out_high_v=1.62, out_low_v=-3.7607e-08
   iq fs temp=-40.0 vdd=1.98: i_high=-4.0221e-06, b_high=1.0005e-06, o_high=1.98, i_low=-4.2815e-06, b_low=1.0005e-06, o_low=4.2268e-08, iq_ua=5.0225..5.282, out_high_v=1.98, out_low_v=4.2268e-08
   iq fs temp=85.0 vdd=1.62: i_high=-4.1191e-06, b_high=9.9981e-07, o_high=1.62, i_low=-4.3907e-06, b_low=9.9981e-07, o_low=4.9257e-05, iq_ua=5.1189..5.3905, out_high_v=1.62, out_low_v=4.9257e-05
   iq fs temp=85.0 vdd=1.98: i_high=-4.2481e-06, b_high=1.0019e-06, o_high=1.98, i_low=-4.5164e-06, b_low=1.0019e-06, o_low=6.8022e-05, iq_ua=5.25..5.5183, out_high_v=1.98, out_low_v=6.8022e-05
   delay sf temp=-40.0 vdd=1.62: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9393..1.3116, tpd_rise_us=0.9393, tpd_fall_us=1.3116
   delay sf temp=-40.0 vdd=1.98: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9713..1.4758, tpd_rise_us=0.9713, tpd_fall_us=1.4758
   delay sf temp=85.0 vdd=1.62: coarse_trip=0.0005, trip_v=9.9993e-06, tpd_us=1.398..2.4853, tpd_rise_us=1.398, tpd_fall_us=2.4853
   delay sf temp=85.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0605..2.7252, tpd_rise_us=1.0605, tpd_fall_us=2.7252
   delay fs temp=-40.0 vdd=1.62: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0196..1.2452, tpd_rise_us=1.0196, tpd_fall_us=1.2452
   delay fs temp=-40.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0923..1.4664, tpd_rise_us=1.0923, tpd_fall_us=1.4664
   delay fs temp=85.0 vdd=1.62: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.4008..2.3951, tpd_rise_us=1.4008, tpd_fall_us=2.3951
   delay fs temp=85.0 vdd=1.98: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.1458..2.5552, tpd_rise_us=1.1458, tpd_fall_us=2.5552
   servo sf temp=-40.0 vdd=1.62: dc_gain_db=46.682, unity_hz=1.5498e+05, phase_at_unity=-115.85, loop_gain_db=46.682, unity_khz=154.98, phase_margin_deg=64.149
   servo sf temp=-40.0 vdd=1.98: dc_gain_db=46.759, unity_hz=1.277e+05, phase_at_unity=-108.14, loop_gain_db=46.759, unity_khz=127.7, phase_margin_deg=71.86
   servo sf temp=85.0 vdd=1.62: dc_gain_db=45.491, unity_hz=1.0885e+05, phase_at_unity=-106.41, loop_gain_db=45.491, unity_khz=108.85, phase_margin_deg=73.588
   servo sf temp=85.0 vdd=1.98: dc_gain_db=45.571, unity_hz=1.0391e+05, phase_at_unity=-105.69, loop_gain_db=45.571, unity_khz=103.91, phase_margin_deg=74.312
   servo fs temp=-40.0 vdd=1.62: dc_gain_db=46.762, unity_hz=1.2238e+05, phase_at_unity=-111.11, loop_gain_db=46.762, unity_khz=122.38, phase_margin_deg=68.886
   servo fs temp=-40.0 vdd=1.98: dc_gain_db=46.811, unity_hz=1.0659e+05, phase_at_unity=-107.53, loop_gain_db=46.811, unity_khz=106.59, phase_margin_deg=72.472
   servo fs temp=85.0 vdd=1.62: dc_gain_db=45.928, unity_hz=93836, phase_at_unity=-105.87, loop_gain_db=45.928, unity_khz=93.836, phase_margin_deg=74.127
   servo fs temp=85.0 vdd=1.98: dc_gain_db=46.013, unity_hz=90774, phase_at_unity=-105, loop_gain_db=46.013, unity_khz=90.774, phase_margin_deg=75.002
   offset_map sf temp=-40.0 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=2606.1..7861.7, mirror_margin_mv=65.296..97.654, trip_above_x_mv=8.0858..26.657
   offset_map sf temp=-40.0 vdd=1.98: sys_offset_mv=0.0039062, fold_gain=2947.3..10043, mirror_margin_mv=65.453..102.8, trip_above_x_mv=11.203..38.759
   offset_map sf temp=85.0 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=4272.7..8600, mirror_margin_mv=81.292..203.14, trip_above_x_mv=13.786..27.268
   offset_map sf temp=85.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=4462.6..10810, mirror_margin_mv=81.164..208.02, trip_above_x_mv=-40.037..-16.137
   offset_map fs temp=-40.0 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=2760.8..6742.9, mirror_margin_mv=62.843..77.485, trip_above_x_mv=-26.51..-11.001
   offset_map fs temp=-40.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3291.5..8736.8, mirror_margin_mv=65.968..81.664, trip_above_x_mv=-33.49..-12.565
   offset_map fs temp=85.0 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=5022.6..8070.3, mirror_margin_mv=103.97..192.29, trip_above_x_mv=-28.909..-17.825
   offset_map fs temp=85.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=5680.1..10858, mirror_margin_mv=104.28..197.02, trip_above_x_mv=-36.849..-18.834
   dac_wake sf temp=-40.0 vdd=1.62: high=0.44297..0.44298, low=0.4421..0.44211, at_end=0.44215..0.44216, dl_error_mv=0.8188
   dac_wake sf temp=-40.0 vdd=1.98: high=0.44472..0.44499, low=0.44305..0.44307, at_end=0.44305..0.44307, dl_error_mv=1.0387
   dac_wake sf temp=85.0 vdd=1.62: high=0.30919..0.30928, low=0.30786..0.30788, at_end=0.30792..0.30794, dl_error_mv=1.1944
   dac_wake sf temp=85.0 vdd=1.98: high=0.31001..0.31008, low=0.30866..0.30866, at_end=0.30868..0.30868, dl_error_mv=1.4269
   dac_wake fs temp=-40.0 vdd=1.62: high=0.49582..0.49585, low=0.49577..0.49579, at_end=0.49578..0.49579, dl_error_mv=0.3612
   dac_wake fs temp=-40.0 vdd=1.98: high=0.49838..0.49843, low=0.49667..0.49668, at_end=0.49668..0.49668, dl_error_mv=1.2694
   dac_wake fs temp=85.0 vdd=1.62: high=0.36136..0.36143, low=0.36001..0.36006, at_end=0.36004..0.36009, dl_error_mv=0.8565
   dac_wake fs temp=85.0 vdd=1.98: high=0.36189..0.36202, low=0.3605..0.36052, at_end=0.36054..0.36056, dl_error_mv=1.4141
   powerup sf temp=-40.0 vdd=1.62: end_us=6.1638e-06, high=0.44163, low=0.44142, powerup_dl_error_mv=1.5066, fast_start_end_us=6.1638
   powerup sf temp=-40.0 vdd=1.98: end_us=7.3304e-06, high=0.44439, low=0.44326, powerup_dl_error_mv=0.6916, fast_start_end_us=7.3304
   powerup sf temp=85.0 vdd=1.62: end_us=6.0737e-06, high=0.30808, low=0.30797, powerup_dl_error_mv=1.0861, fast_start_end_us=6.0737
   powerup sf temp=85.0 vdd=1.98: end_us=7.041e-06, high=0.31023, low=0.30888, powerup_dl_error_mv=1.2104, fast_start_end_us=7.041
   powerup fs temp=-40.0 vdd=1.62: end_us=5.8035e-06, high=0.49455, low=0.49432, powerup_dl_error_mv=1.8118, fast_start_end_us=5.8035
   powerup fs temp=-40.0 vdd=1.98: end_us=6.4644e-06, high=0.49648, low=0.49642, powerup_dl_error_mv=0.7417, fast_start_end_us=6.4644
   powerup fs temp=85.0 vdd=1.62: end_us=5.794e-06, high=0.36065, low=0.36063, powerup_dl_error_mv=0.2363, fast_start_end_us=5.794
   powerup fs temp=85.0 vdd=1.98: end_us=6.4353e-06, high=0.36132, low=0.3613, powerup_dl_error_mv=0.6197, fast_start_end_us=6.4353
   row quiescent_current, met on the schematic: 5.518305 uA (at most 6) at fs temp=85.0 vdd=1.98; 16 values from 4.857 to 5.5183
   row delay, met on the schematic: 2.7252 us (at most 3) at sf temp=85.0 vdd=1.98; 16 values from 0.9393 to 2.7252
   row servo_stability, met on the schematic: 64.1494 deg (at least 45) at sf temp=-40.0 vdd=1.62; 8 values from 64.149 to 75.002
   row delay_stretch, missed on the schematic: 2.7252 us (at most 1.5) at sf temp=85.0 vdd=1.98; 16 values from 0.9393 to 2.7252, 4 outside
   row sys_offset_mv, met on the schematic: 0.00390625 mV (at least -0.5, at most 0.5) at sf temp=-40.0 vdd=1.62; 8 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2606.06 (at least 1000) at sf temp=-40.0 vdd=1.62; 40 values from 2606.1 to 10858
   row mirror_margin_mv, met on the schematic: 62.8426 mV (at least 50) at fs temp=-40.0 vdd=1.62; 40 values from 62.843 to 208.02

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.7252 us (at most 1.5) at sf temp=85.0 vdd=1.98; 16 values from 0.9393 to 2.7252, 4 outside``

DAC line after a 0.2 us PD pulse, sf_fs
---------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml dac_wake --samples 0 --at pulse=2e-7 --corner sf,fs --at vdd=1.62,1.98 --at temp=-40,85

It printed::

   dac_wake sf pulse=2e-07 temp=-40.0 vdd=1.62: high=0.44298..0.44298, low=0.44211..0.44211, at_end=0.44215..0.44216, dl_error_mv=0.8152
   dac_wake sf pulse=2e-07 temp=-40.0 vdd=1.98: high=0.44459..0.44488, low=0.44306..0.44306, at_end=0.44306..0.44306, dl_error_mv=0.9253
   dac_wake sf pulse=2e-07 temp=85.0 vdd=1.62: high=0.30906..0.30909, low=0.30775..0.30777, at_end=0.30782..0.30784, dl_error_mv=1.3066
   dac_wake sf pulse=2e-07 temp=85.0 vdd=1.98: high=0.30997..0.30998, low=0.30863..0.30863, at_end=0.30864..0.30865, dl_error_mv=1.4602
   dac_wake fs pulse=2e-07 temp=-40.0 vdd=1.62: high=0.4957..0.49574, low=0.49565..0.49569, at_end=0.49567..0.4957, dl_error_mv=0.4748
   dac_wake fs pulse=2e-07 temp=-40.0 vdd=1.98: high=0.49825..0.4983, low=0.49664..0.49664, at_end=0.49665..0.49665, dl_error_mv=1.1436
   dac_wake fs pulse=2e-07 temp=85.0 vdd=1.62: high=0.36113..0.3612, low=0.35979..0.35985, at_end=0.35984..0.3599, dl_error_mv=1.0739
   dac_wake fs pulse=2e-07 temp=85.0 vdd=1.98: high=0.36179..0.36189, low=0.36044..0.36046, at_end=0.36048..0.3605, dl_error_mv=1.479

Every row that it judged is met.

Input stage across common mode, sf_fs
-------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml common_mode --schematic --corner sf,fs --at vdd=1.62,1.98 --at temp=-40,85

It printed::

   common_mode sf temp=-40.0 vdd=1.62: min_tail_share=0.91988, split_at_trim=0.99999, cm_5050_v=0.53843, gm_max=7.9446e-06, gm_min=4.6968e-06, gm_at_trim=6.9035e-06, min_tail_headroom_v=0.067741, tail_at_trim=4.1409e-07, gm_spread_pct=25.692, gm_at_trim_us=6.9035, tail_at_trim_ua=0.41409
   common_mode sf temp=-40.0 vdd=1.98: min_tail_share=0.98369, split_at_trim=0.5367, cm_5050_v=0.89327, gm_max=8.7556e-06, gm_min=4.8391e-06, gm_at_trim=6.2239e-06, min_tail_headroom_v=0.06771, tail_at_trim=4.3519e-07, gm_spread_pct=28.809, gm_at_trim_us=6.2239, tail_at_trim_ua=0.43519
   common_mode sf temp=85.0 vdd=1.62: min_tail_share=1.0008, split_at_trim=0.92367, cm_5050_v=0.78652, gm_max=5.9197e-06, gm_min=4.6872e-06, gm_at_trim=5.355e-06, min_tail_headroom_v=0.078653, tail_at_trim=4.5245e-07, gm_spread_pct=11.62, gm_at_trim_us=5.355, tail_at_trim_ua=0.45245
   common_mode sf temp=85.0 vdd=1.98: min_tail_share=1.0008, split_at_trim=0.0036371, cm_5050_v=1.1436, gm_max=6.3723e-06, gm_min=4.771e-06, gm_at_trim=4.7729e-06, min_tail_headroom_v=0.078778, tail_at_trim=4.8767e-07, gm_spread_pct=14.37, gm_at_trim_us=4.7729, tail_at_trim_ua=0.48767
   common_mode fs temp=-40.0 vdd=1.62: min_tail_share=0.91704, split_at_trim=0.99976, cm_5050_v=0.62184, gm_max=7.573e-06, gm_min=4.5946e-06, gm_at_trim=6.5561e-06, min_tail_headroom_v=0.065619, tail_at_trim=4.0308e-07, gm_spread_pct=24.478, gm_at_trim_us=6.5561, tail_at_trim_ua=0.40308
   common_mode fs temp=-40.0 vdd=1.98: min_tail_share=0.97908, split_at_trim=0.15113, cm_5050_v=0.97691, gm_max=8.3576e-06, gm_min=4.7281e-06, gm_at_trim=5.0814e-06, min_tail_headroom_v=0.065686, tail_at_trim=4.3245e-07, gm_spread_pct=27.736, gm_at_trim_us=5.0814, tail_at_trim_ua=0.43245
   common_mode fs temp=85.0 vdd=1.62: min_tail_share=1.0007, split_at_trim=0.65134, cm_5050_v=0.87039, gm_max=5.6839e-06, gm_min=4.6053e-06, gm_at_trim=5.1318e-06, min_tail_headroom_v=0.076614, tail_at_trim=4.4899e-07, gm_spread_pct=10.483, gm_at_trim_us=5.1318, tail_at_trim_ua=0.44899
   common_mode fs temp=85.0 vdd=1.98: min_tail_share=1.0007, split_at_trim=0.00070272, cm_5050_v=1.2274, gm_max=6.1236e-06, gm_min=4.6885e-06, gm_at_trim=4.7092e-06, min_tail_headroom_v=0.07678, tail_at_trim=4.8016e-07, gm_spread_pct=13.273, gm_at_trim_us=4.7092, tail_at_trim_ua=0.48016

Every row that it judged is met.

Block benches, passives
-----------------------

Made by::

   signoff sim signoff/records/crossings.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ss_cold_low_rc,ff_hot_high_rc

It printed::

   iq ss_cold_low_rc: i_high=-3.8098e-06, b_high=9.9804e-07, o_high=1.62, i_low=-4.0967e-06, b_low=9.9804e-07, o_low=-4.561e-08, iq_ua=4.8079..5.0947, out_high_v=1.62, out_low_v=-4.561e-08
   iq ff_hot_high_rc: i_high=-4.3179e-06, b_high=1.0019e-06, o_high=1.98, i_low=-4.6129e-06, b_low=1.0019e-06, o_low=9.7666e-05, iq_ua=5.3198..5.6148, out_high_v=1.98, out_low_v=9.7666e-05
   delay ss_cold_low_rc: coarse_trip=0.0005, trip_v=1e-05, tpd_us=1.0507..1.2952, tpd_rise_us=1.0507, tpd_fall_us=1.2952
   delay ff_hot_high_rc: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.0135..2.4696, tpd_rise_us=1.0135, tpd_fall_us=2.4696
   servo ss_cold_low_rc: dc_gain_db=46.726, unity_hz=1.4784e+05, phase_at_unity=-116.95, loop_gain_db=46.726, unity_khz=147.84, phase_margin_deg=63.047
   servo ff_hot_high_rc: dc_gain_db=45.698, unity_hz=96309, phase_at_unity=-105.23, loop_gain_db=45.698, unity_khz=96.309, phase_margin_deg=74.771
   offset_map ss_cold_low_rc temp=-40 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=2757.2..6561.4, mirror_margin_mv=65.044..79.539, trip_above_x_mv=9.5092..23.807
   offset_map ss_cold_low_rc temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3189.8..7594.9, mirror_margin_mv=68.891..84.512, trip_above_x_mv=-30.42..-12.659
   offset_map ss_cold_low_rc temp=85 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=5170..8372.5, mirror_margin_mv=107.03..221.91, trip_above_x_mv=18.528..30.016
   offset_map ss_cold_low_rc temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=6285.1..11005, mirror_margin_mv=107.28..227.99, trip_above_x_mv=-39.799..-22.295
   offset_map ff_hot_high_rc temp=-40 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2649.1..8094.2, mirror_margin_mv=69.606..97.036, trip_above_x_mv=-10.99..30.802
   offset_map ff_hot_high_rc temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=2971..10468, mirror_margin_mv=69.63..101.23, trip_above_x_mv=-40.372..-11.418
   offset_map ff_hot_high_rc temp=85 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=3893.4..8376.2, mirror_margin_mv=80.68..197.84, trip_above_x_mv=-31.534..-14.511
   offset_map ff_hot_high_rc temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=4192.6..11012, mirror_margin_mv=80.612..202.24, trip_above_x_mv=-38.49..-14.222
   dac_wake ss_cold_low_rc: high=0.48713..0.48714, low=0.48623..0.48624, at_end=0.48627..0.48629, dl_error_mv=0.8479
   dac_wake ff_hot_high_rc: high=0.31786..0.31794, low=0.31641..0.31644, at_end=0.31644..0.31647, dl_error_mv=1.4127
   powerup ss_cold_low_rc: end_us=6.2638e-06, high=0.48546, low=0.48522, powerup_dl_error_mv=1.8559, fast_start_end_us=6.2638
   powerup ff_hot_high_rc: end_us=6.4914e-06, high=0.317, low=0.31695, powerup_dl_error_mv=0.8724, fast_start_end_us=6.4914
   row quiescent_current, met on the schematic: 5.61481 uA (at most 6) at ff_hot_high_rc; 4 values from 4.8079 to 5.6148
   row delay, met on the schematic: 2.4696 us (at most 3) at ff_hot_high_rc; 4 values from 1.0135 to 2.4696
   row servo_stability, met on the schematic: 63.0465 deg (at least 45) at ss_cold_low_rc; 2 values from 63.047 to 74.771
   row delay_stretch, missed on the schematic: 2.4696 us (at most 1.5) at ff_hot_high_rc; 4 values from 1.0135 to 2.4696, 1 outside
   row sys_offset_mv, met on the schematic: 0.00390625 mV (at least -0.5, at most 0.5) at ss_cold_low_rc temp=-40 vdd=1.62; 9 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2649.1 (at least 1000) at ff_hot_high_rc temp=-40 vdd=1.62; 40 values from 2649.1 to 11012
   row mirror_margin_mv, met on the schematic: 65.0437 mV (at least 50) at ss_cold_low_rc temp=-40 vdd=1.62; 40 values from 65.044 to 227.99

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.4696 us (at most 1.5) at ff_hot_high_rc; 4 values from 1.0135 to 2.4696, 1 outside``

DAC line after a 0.2 us PD pulse, passives
------------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml dac_wake --samples 0 --at pulse=2e-7 --corner ss_cold_low_rc,ff_hot_high_rc

It printed::

   dac_wake ss_cold_low_rc pulse=2e-07: high=0.4871..0.48711, low=0.48621..0.48622, at_end=0.48626..0.48626, dl_error_mv=0.8686
   dac_wake ff_hot_high_rc pulse=2e-07: high=0.31774..0.31785, low=0.31639..0.3164, at_end=0.31643..0.31644, dl_error_mv=1.4244

Every row that it judged is met.

Input stage across common mode, passives
----------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml common_mode --schematic --corner ss_cold_low_rc,ff_hot_high_rc

It printed::

   common_mode ss_cold_low_rc: min_tail_share=0.91025, split_at_trim=0.99997, cm_5050_v=0.57103, gm_max=7.5742e-06, gm_min=4.557e-06, gm_at_trim=6.5652e-06, min_tail_headroom_v=0.0662, tail_at_trim=4.0122e-07, gm_spread_pct=24.872, gm_at_trim_us=6.5652, tail_at_trim_ua=0.40122
   common_mode ff_hot_high_rc: min_tail_share=1.0007, split_at_trim=0.0012015, cm_5050_v=1.1951, gm_max=6.3662e-06, gm_min=4.7932e-06, gm_at_trim=4.8061e-06, min_tail_headroom_v=0.078364, tail_at_trim=4.9082e-07, gm_spread_pct=14.096, gm_at_trim_us=4.8061, tail_at_trim_ua=0.49082

Every row that it judged is met.

Trim step at the trim condition, sf and fs, 20 samples
------------------------------------------------------

Made by::

   signoff sim signoff/records/core_crossings.toml dac_step --corner sf,fs

It printed::

   dac_step sf temp=27 vdd=1.8 mismatch: step_mv=0.73334..0.81299(sigma 0.0242), dnl_msb_lsb=-0.041262..0.045192(sigma 0.0237)
   dac_step fs temp=27 vdd=1.8 mismatch: step_mv=0.72052..0.79651(sigma 0.0227), dnl_msb_lsb=-0.039405..0.043995(sigma 0.0234)
   dac_step sf temp=27 vdd=1.8: step_mv=0.76263, dnl_msb_lsb=-0.0012005
   dac_step fs temp=27 vdd=1.8: step_mv=0.7489, dnl_msb_lsb=4.6735e-08
   row trim_step, met: 0.81299 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 6; 40 values from 0.72052 to 0.81299
   row trim_step_corners, met: 0.81299 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 6; 40 values from 0.72052 to 0.81299
   row trim_step_process, met: 0.762635 mV (at least 0.69, at most 0.81) at sf temp=27 vdd=1.8; 2 values from 0.7489 to 0.76263

Every row that it judged is met.
