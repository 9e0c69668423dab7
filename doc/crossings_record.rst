Crossings record
================

Written by fumtrim/record.py from the values that each command below left.

Block benches, ss_cold_high_supply
----------------------------------

Made by::

   signoff sim signoff/comparator.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ss_cold --at vdd=1.98

It printed::

   iq ss_cold vdd=1.98: i_high=-3.9528e-06, b_high=1.0003e-06, o_high=1.98, i_low=-4.2295e-06, b_low=1.0003e-06, o_low=-4.8678e-08, iq_ua=4.953..5.2297, out_high_v=1.98, out_low_v=-4.8678e-08
   delay ss_cold vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0931..1.3651, tpd_rise_us=1.0931, tpd_fall_us=1.3651
   servo ss_cold vdd=1.98: dc_gain_db=46.781, unity_hz=1.1981e+05, phase_at_unity=-112.47, loop_gain_db=46.781, unity_khz=119.81, phase_margin_deg=67.529
   offset_map ss_cold temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3186..7592.7, mirror_margin_mv=68.854..84.457, trip_above_x_mv=-30.324..-12.585
   offset_map ss_cold temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=6285..11006, mirror_margin_mv=107.26..227.98, trip_above_x_mv=-39.774..-22.275
   dac_wake ss_cold vdd=1.98: high=0.4898..0.49011, low=0.48856..0.4886, at_end=0.48886..0.48887, dl_error_mv=0.8761
   powerup ss_cold vdd=1.98: end_us=6.2036e-06, high=0.48849, low=0.48793, powerup_dl_error_mv=1.3054, fast_start_end_us=6.2036
   row quiescent_current, met on the schematic: 5.229748 uA (at most 6) at ss_cold vdd=1.98; 2 values from 4.953 to 5.2297
   row delay, met on the schematic: 1.3651 us (at most 3) at ss_cold vdd=1.98; 2 values from 1.0931 to 1.3651
   row servo_stability, met on the schematic: 67.5288 deg (at least 45) at ss_cold vdd=1.98
   row delay_stretch, met on the schematic: 1.3651 us (at most 1.5) at ss_cold vdd=1.98; 2 values from 1.0931 to 1.3651
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ss_cold temp=-40 vdd=1.98; 2 values from -0.0039062 to -0.0039062
   row fold_gain, met on the schematic: 3186.03 (at least 1000) at ss_cold temp=-40 vdd=1.98; 10 values from 3186 to 11006
   row mirror_margin_mv, met on the schematic: 68.8541 mV (at least 50) at ss_cold temp=-40 vdd=1.98; 10 values from 68.854 to 227.98

Every row that it judged is met.

DAC line after a 0.2 us PD pulse, ss_cold_high_supply
-----------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ss_cold --at vdd=1.98

It printed::

   dac_wake ss_cold pulse=2e-07 vdd=1.98: high=0.48965..0.48994, low=0.48849..0.48856, at_end=0.48882..0.48885, dl_error_mv=0.7398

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

   iq ff_hot temp=-40.0 vdd=1.62: i_high=-3.9282e-06, b_high=9.9839e-07, o_high=1.62, i_low=-4.2334e-06, b_low=9.9839e-07, o_low=-5.7795e-08, iq_ua=4.9266..5.2318, out_high_v=1.62, out_low_v=-5.7795e-08
   iq ff_hot temp=-40.0 vdd=1.98: i_high=-4.0859e-06, b_high=1.0005e-06, o_high=1.98, i_low=-4.3658e-06, b_low=1.0005e-06, o_low=8.9398e-08, iq_ua=5.0864..5.3663, out_high_v=1.98, out_low_v=8.9398e-08
   delay ff_hot temp=-40.0 vdd=1.62: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9029..1.1552, tpd_rise_us=0.9029, tpd_fall_us=1.1552
   delay ff_hot temp=-40.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=0.9673..1.3651, tpd_rise_us=0.9673, tpd_fall_us=1.3651
   servo ff_hot temp=-40.0 vdd=1.62: dc_gain_db=46.749, unity_hz=1.4133e+05, phase_at_unity=-116.72, loop_gain_db=46.749, unity_khz=141.33, phase_margin_deg=63.282
   servo ff_hot temp=-40.0 vdd=1.98: dc_gain_db=46.798, unity_hz=1.1983e+05, phase_at_unity=-111.94, loop_gain_db=46.798, unity_khz=119.83, phase_margin_deg=68.064
   offset_map ff_hot temp=-40.0 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2646.2..8090.8, mirror_margin_mv=69.531..96.999, trip_above_x_mv=-10.927..30.89
   offset_map ff_hot temp=-40.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=2967.4..10463, mirror_margin_mv=69.55..101.19, trip_above_x_mv=-40.294..-11.376
   dac_wake ff_hot temp=-40.0 vdd=1.62: high=0.45277..0.4529, low=0.45258..0.45282, at_end=0.45277..0.4529, dl_error_mv=0.4389
   dac_wake ff_hot temp=-40.0 vdd=1.98: high=0.45459..0.4547, low=0.45359..0.45365, at_end=0.45384..0.45386, dl_error_mv=0.6534
   powerup ff_hot temp=-40.0 vdd=1.62: end_us=5.1234e-06, high=0.45202, low=0.45127, powerup_dl_error_mv=1.749, fast_start_end_us=5.1234
   powerup ff_hot temp=-40.0 vdd=1.98: end_us=5.694e-06, high=0.45339, low=0.45287, powerup_dl_error_mv=1.1742, fast_start_end_us=5.694
   row quiescent_current, met on the schematic: 5.366335 uA (at most 6) at ff_hot temp=-40.0 vdd=1.98; 4 values from 4.9266 to 5.3663
   row delay, met on the schematic: 1.3651 us (at most 3) at ff_hot temp=-40.0 vdd=1.98; 4 values from 0.9029 to 1.3651
   row servo_stability, met on the schematic: 63.2818 deg (at least 45) at ff_hot temp=-40.0 vdd=1.62; 2 values from 63.282 to 68.064
   row delay_stretch, met on the schematic: 1.3651 us (at most 1.5) at ff_hot temp=-40.0 vdd=1.98; 4 values from 0.9029 to 1.3651
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ff_hot temp=-40.0 vdd=1.62; 3 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2646.24 (at least 1000) at ff_hot temp=-40.0 vdd=1.62; 10 values from 2646.2 to 10463
   row mirror_margin_mv, met on the schematic: 69.5306 mV (at least 50) at ff_hot temp=-40.0 vdd=1.62; 10 values from 69.531 to 101.19

Every row that it judged is met.

DAC line after a 0.2 us PD pulse, ff_cold
-----------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ff_hot --at temp=-40 --at vdd=1.62,1.98

It printed::

   dac_wake ff_hot pulse=2e-07 temp=-40.0 vdd=1.62: high=0.45263..0.45277, low=0.45235..0.4526, at_end=0.45263..0.45277, dl_error_mv=0.671
   dac_wake ff_hot pulse=2e-07 temp=-40.0 vdd=1.98: high=0.45449..0.45459, low=0.45352..0.45357, at_end=0.4538..0.45382, dl_error_mv=0.5405

Every row that it judged is met.

Input stage across common mode, ff_cold
---------------------------------------

Made by::

   signoff sim signoff/comparator.toml common_mode --schematic --corner ff_hot --at temp=-40 --at vdd=1.62,1.98

It printed::

   common_mode ff_hot temp=-40.0 vdd=1.62: min_tail_share=0.92639, split_at_trim=0.99993, cm_5050_v=0.58946, gm_max=7.9428e-06, gm_min=4.7307e-06, gm_at_trim=6.9022e-06, min_tail_headroom_v=0.066888, tail_at_trim=4.1473e-07, gm_spread_pct=25.345, gm_at_trim_us=6.9022, tail_at_trim_ua=0.41473
   common_mode ff_hot temp=-40.0 vdd=1.98: min_tail_share=0.98711, split_at_trim=0.27181, cm_5050_v=0.94469, gm_max=8.7579e-06, gm_min=4.8664e-06, gm_at_trim=5.5738e-06, min_tail_headroom_v=0.067184, tail_at_trim=4.4264e-07, gm_spread_pct=28.563, gm_at_trim_us=5.5738, tail_at_trim_ua=0.44264

Every row that it judged is met.

Block benches, ff_hot_low_supply
--------------------------------

Made by::

   signoff sim signoff/comparator.toml iq delay offset_map dac_wake servo powerup --samples 0 --corner ff_hot --at vdd=1.62

It printed::

   iq ff_hot vdd=1.62: i_high=-4.1753e-06, b_high=9.9991e-07, o_high=1.62, i_low=-4.4612e-06, b_low=9.9991e-07, o_low=5.7393e-05, iq_ua=5.1752..5.4611, out_high_v=1.62, out_low_v=5.7393e-05
   delay ff_hot vdd=1.62: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.293..2.0451, tpd_rise_us=1.293, tpd_fall_us=2.0451
   servo ff_hot vdd=1.62: dc_gain_db=45.731, unity_hz=1.0463e+05, phase_at_unity=-109.99, loop_gain_db=45.731, unity_khz=104.63, phase_margin_deg=70.007
   offset_map ff_hot temp=-40 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2646.2..8090.8, mirror_margin_mv=69.531..96.999, trip_above_x_mv=-10.927..30.89
   offset_map ff_hot temp=85 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=3894.7..8377.1, mirror_margin_mv=80.704..197.85, trip_above_x_mv=-31.557..-14.524
   dac_wake ff_hot vdd=1.62: high=0.31836..0.31854, low=0.31832..0.31848, at_end=0.31836..0.31848, dl_error_mv=0.1311
   powerup ff_hot vdd=1.62: end_us=4.943e-06, high=0.319, low=0.31876, powerup_dl_error_mv=0.5418, fast_start_end_us=4.943
   row quiescent_current, met on the schematic: 5.46112 uA (at most 6) at ff_hot vdd=1.62; 2 values from 5.1752 to 5.4611
   row delay, met on the schematic: 2.0451 us (at most 3) at ff_hot vdd=1.62; 2 values from 1.293 to 2.0451
   row servo_stability, met on the schematic: 70.0072 deg (at least 45) at ff_hot vdd=1.62
   row delay_stretch, missed on the schematic: 2.0451 us (at most 1.5) at ff_hot vdd=1.62; 2 values from 1.293 to 2.0451, 1 outside
   row sys_offset_mv, met on the schematic: -0.00390625 mV (at least -0.5, at most 0.5) at ff_hot temp=-40 vdd=1.62; 3 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2646.24 (at least 1000) at ff_hot temp=-40 vdd=1.62; 10 values from 2646.2 to 8377.1
   row mirror_margin_mv, met on the schematic: 69.5306 mV (at least 50) at ff_hot temp=-40 vdd=1.62; 10 values from 69.531 to 197.85

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.0451 us (at most 1.5) at ff_hot vdd=1.62; 2 values from 1.293 to 2.0451, 1 outside``

DAC line after a 0.2 us PD pulse, ff_hot_low_supply
---------------------------------------------------

Made by::

   signoff sim signoff/comparator.toml dac_wake --samples 0 --at pulse=2e-7 --corner ff_hot --at vdd=1.62

It printed::

   dac_wake ff_hot pulse=2e-07 vdd=1.62: high=0.3181..0.3182, low=0.31789..0.31807, at_end=0.3181..0.3182, dl_error_mv=0.5636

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

   iq sf temp=-40.0 vdd=1.62: i_high=-3.8779e-06, b_high=9.9819e-07, o_high=1.62, i_low=-4.178e-06, b_low=9.9819e-07, o_low=-5.0764e-08, iq_ua=4.8761..5.1762, out_high_v=1.62, out_low_v=-5.0764e-08
   iq sf temp=-40.0 vdd=1.98: i_high=-4.013e-06, b_high=1.0003e-06, o_high=1.98, i_low=-4.3087e-06, b_low=1.0003e-06, o_low=-6.3532e-08, iq_ua=5.0133..5.309, out_high_v=1.98, out_low_v=-6.3532e-08
   iq sf temp=85.0 vdd=1.62: i_high=-4.1069e-06, b_high=9.9967e-07, o_high=1.62, i_low=-4.3596e-06, b_low=9.9967e-07, o_low=2.232e-06, iq_ua=5.1066..5.3592, out_high_v=1.62, out_low_v=2.232e-06
   iq sf temp=85.0 vdd=1.98: i_high=-4.229e-06, b_high=1.0016e-06, o_high=1.98, i_low=-4.4715e-06, b_low=1.0016e-06, o_low=3.8759e-06, iq_ua=5.2306..5.4731, out_high_v=1.98, out_low_v=3.8759e-06
   iq fs temp=-40.0 vdd=1.62: i_high=-3.8592e-06, b_high=9.9823e-07, o_high=1.62, i_low=-4.1508e-06, b_low=9.9823e-07, o_low=-3.4906e-08, iq_ua=4.8574..5.149, out_high_v=1.62, out_low_v=-3.4906e-08
   iq fs temp=-40.0 vdd=1.98: i_high=-4.0225e-06, b_high=1.0005e-06, o_high=1.98, i_low=-4.282e-06, b_low=1.0005e-06, o_low=4.4177e-08, iq_ua=5.023..5.2825, out_high_v=1.98, out_low_v=4.4177e-08
   iq fs temp=85.0 vdd=1.62: i_high=-4.1197e-06, b_high=9.9981e-07, o_high=1.62, i_low=-4.3914e-06, b_low=9.9981e-07, o_low=4.923e-05, iq_ua=5.1196..5.3912, out_high_v=1.62, out_low_v=4.923e-05
   iq fs temp=85.0 vdd=1.98: i_high=-4.2488e-06, b_high=1.0019e-06, o_high=1.98, i_low=-4.5171e-06, b_low=1.0019e-06, o_low=6.8033e-05, iq_ua=5.2506..5.519, out_high_v=1.98, out_low_v=6.8033e-05
   delay sf temp=-40.0 vdd=1.62: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9307..1.1952, tpd_rise_us=0.9307, tpd_fall_us=1.1952
   delay sf temp=-40.0 vdd=1.98: coarse_trip=0.0005, trip_v=1e-05, tpd_us=0.9683..1.3551, tpd_rise_us=0.9683, tpd_fall_us=1.3551
   delay sf temp=85.0 vdd=1.62: coarse_trip=0.0005, trip_v=9.9993e-06, tpd_us=1.3896..2.2202, tpd_rise_us=1.3896, tpd_fall_us=2.2202
   delay sf temp=85.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.056..2.4452, tpd_rise_us=1.056, tpd_fall_us=2.4452
   delay fs temp=-40.0 vdd=1.62: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0101..1.1302, tpd_rise_us=1.0101, tpd_fall_us=1.1302
   delay fs temp=-40.0 vdd=1.98: coarse_trip=-0.0005, trip_v=-1e-05, tpd_us=1.0882..1.3404, tpd_rise_us=1.0882, tpd_fall_us=1.3404
   delay fs temp=85.0 vdd=1.62: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.3941..2.1302, tpd_rise_us=1.3941, tpd_fall_us=2.1302
   delay fs temp=85.0 vdd=1.98: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.1402..2.2852, tpd_rise_us=1.1402, tpd_fall_us=2.2852
   servo sf temp=-40.0 vdd=1.62: dc_gain_db=46.701, unity_hz=1.6433e+05, phase_at_unity=-121.66, loop_gain_db=46.701, unity_khz=164.33, phase_margin_deg=58.343
   servo sf temp=-40.0 vdd=1.98: dc_gain_db=46.759, unity_hz=1.328e+05, phase_at_unity=-112.73, loop_gain_db=46.759, unity_khz=132.8, phase_margin_deg=67.273
   servo sf temp=85.0 vdd=1.62: dc_gain_db=45.636, unity_hz=1.1515e+05, phase_at_unity=-110.42, loop_gain_db=45.636, unity_khz=115.15, phase_margin_deg=69.578
   servo sf temp=85.0 vdd=1.98: dc_gain_db=45.722, unity_hz=1.1015e+05, phase_at_unity=-109.53, loop_gain_db=45.722, unity_khz=110.15, phase_margin_deg=70.473
   servo fs temp=-40.0 vdd=1.62: dc_gain_db=46.779, unity_hz=1.3158e+05, phase_at_unity=-117.55, loop_gain_db=46.779, unity_khz=131.58, phase_margin_deg=62.454
   servo fs temp=-40.0 vdd=1.98: dc_gain_db=46.812, unity_hz=1.1125e+05, phase_at_unity=-111.42, loop_gain_db=46.812, unity_khz=111.25, phase_margin_deg=68.584
   servo fs temp=85.0 vdd=1.62: dc_gain_db=46.005, unity_hz=98714, phase_at_unity=-109.38, loop_gain_db=46.005, unity_khz=98.714, phase_margin_deg=70.621
   servo fs temp=85.0 vdd=1.98: dc_gain_db=46.093, unity_hz=95479, phase_at_unity=-108.19, loop_gain_db=46.093, unity_khz=95.479, phase_margin_deg=71.807
   offset_map sf temp=-40.0 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=2603.6..7858.7, mirror_margin_mv=65.228..97.621, trip_above_x_mv=8.1611..26.814
   offset_map sf temp=-40.0 vdd=1.98: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2941.9..10040, mirror_margin_mv=65.297..102.77, trip_above_x_mv=-11.768..38.824
   offset_map sf temp=85.0 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=4275..8601.5, mirror_margin_mv=81.34..203.21, trip_above_x_mv=13.733..27.151
   offset_map sf temp=85.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=4465.3..10810, mirror_margin_mv=81.213..208.09, trip_above_x_mv=-40.091..-16.17
   offset_map fs temp=-40.0 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=2757.5..6738.7, mirror_margin_mv=62.806..77.432, trip_above_x_mv=-26.396..-10.925
   offset_map fs temp=-40.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3287.2..8731.7, mirror_margin_mv=65.931..81.607, trip_above_x_mv=-33.402..-12.505
   offset_map fs temp=85.0 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=5021.9..8070.7, mirror_margin_mv=103.94..192.28, trip_above_x_mv=-28.866..-17.79
   offset_map fs temp=85.0 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=5679..10858, mirror_margin_mv=104.25..197, trip_above_x_mv=-36.812..-18.807
   dac_wake sf temp=-40.0 vdd=1.62: high=0.44339..0.44355, low=0.44279..0.44308, at_end=0.44339..0.44355, dl_error_mv=1.2671
   dac_wake sf temp=-40.0 vdd=1.98: high=0.44545..0.44581, low=0.44432..0.44433, at_end=0.44465..0.44466, dl_error_mv=0.7654
   dac_wake sf temp=85.0 vdd=1.62: high=0.31031..0.31043, low=0.30994..0.31014, at_end=0.31031..0.31043, dl_error_mv=0.8437
   dac_wake sf temp=85.0 vdd=1.98: high=0.31158..0.31177, low=0.31049..0.31052, at_end=0.31101..0.31102, dl_error_mv=1.3244
   dac_wake fs temp=-40.0 vdd=1.62: high=0.49742..0.4977, low=0.49733..0.49749, at_end=0.49733..0.49749, dl_error_mv=0.4988
   dac_wake fs temp=-40.0 vdd=1.98: high=0.49911..0.49921, low=0.49819..0.49829, at_end=0.49827..0.49831, dl_error_mv=0.9682
   dac_wake fs temp=85.0 vdd=1.62: high=0.36307..0.36338, low=0.36284..0.36303, at_end=0.36284..0.36303, dl_error_mv=0.8629
   dac_wake fs temp=85.0 vdd=1.98: high=0.36373..0.36387, low=0.36253..0.36271, at_end=0.36295..0.36304, dl_error_mv=1.0487
   powerup sf temp=-40.0 vdd=1.62: end_us=5.4931e-06, high=0.44306, low=0.44221, powerup_dl_error_mv=1.845, fast_start_end_us=5.4931
   powerup sf temp=-40.0 vdd=1.98: end_us=6.2985e-06, high=0.44468, low=0.44432, powerup_dl_error_mv=0.7689, fast_start_end_us=6.2985
   powerup sf temp=85.0 vdd=1.62: end_us=5.2335e-06, high=0.31058, low=0.31045, powerup_dl_error_mv=0.3343, fast_start_end_us=5.2335
   powerup sf temp=85.0 vdd=1.98: end_us=5.9112e-06, high=0.31138, low=0.31109, powerup_dl_error_mv=0.7298, fast_start_end_us=5.9112
   powerup fs temp=-40.0 vdd=1.62: end_us=5.219e-06, high=0.49612, low=0.49536, powerup_dl_error_mv=1.8463, fast_start_end_us=5.219
   powerup fs temp=-40.0 vdd=1.98: end_us=5.6272e-06, high=0.49752, low=0.497, powerup_dl_error_mv=1.2411, fast_start_end_us=5.6272
   powerup fs temp=85.0 vdd=1.62: end_us=5.0337e-06, high=0.36351, low=0.36311, powerup_dl_error_mv=0.9912, fast_start_end_us=5.0337
   powerup fs temp=85.0 vdd=1.98: end_us=5.4645e-06, high=0.36376, low=0.36364, powerup_dl_error_mv=0.1782, fast_start_end_us=5.4645
   row quiescent_current, met on the schematic: 5.519013 uA (at most 6) at fs temp=85.0 vdd=1.98; 16 values from 4.8574 to 5.519
   row delay, met on the schematic: 2.4452 us (at most 3) at sf temp=85.0 vdd=1.98; 16 values from 0.9307 to 2.4452
   row servo_stability, met on the schematic: 58.3428 deg (at least 45) at sf temp=-40.0 vdd=1.62; 8 values from 58.343 to 71.807
   row delay_stretch, missed on the schematic: 2.4452 us (at most 1.5) at sf temp=85.0 vdd=1.98; 16 values from 0.9307 to 2.4452, 4 outside
   row sys_offset_mv, met on the schematic: 0.00390625 mV (at least -0.5, at most 0.5) at sf temp=-40.0 vdd=1.62; 9 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2603.6 (at least 1000) at sf temp=-40.0 vdd=1.62; 40 values from 2603.6 to 10858
   row mirror_margin_mv, met on the schematic: 62.8065 mV (at least 50) at fs temp=-40.0 vdd=1.62; 40 values from 62.806 to 208.09

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.4452 us (at most 1.5) at sf temp=85.0 vdd=1.98; 16 values from 0.9307 to 2.4452, 4 outside``

DAC line after a 0.2 us PD pulse, sf_fs
---------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml dac_wake --samples 0 --at pulse=2e-7 --corner sf,fs --at vdd=1.62,1.98 --at temp=-40,85

It printed::

   dac_wake sf pulse=2e-07 temp=-40.0 vdd=1.62: high=0.44334..0.44351, low=0.44271..0.44301, at_end=0.44334..0.44351, dl_error_mv=1.3492
   dac_wake sf pulse=2e-07 temp=-40.0 vdd=1.98: high=0.44532..0.44567, low=0.44428..0.4443, at_end=0.44463..0.44463, dl_error_mv=0.8039
   dac_wake sf pulse=2e-07 temp=85.0 vdd=1.62: high=0.31015..0.31027, low=0.30967..0.30987, at_end=0.31015..0.31027, dl_error_mv=1.1161
   dac_wake sf pulse=2e-07 temp=85.0 vdd=1.98: high=0.31151..0.31163, low=0.31041..0.31043, at_end=0.31095..0.31096, dl_error_mv=1.4043
   dac_wake fs pulse=2e-07 temp=-40.0 vdd=1.62: high=0.4972..0.49743, low=0.4972..0.49733, at_end=0.4972..0.49733, dl_error_mv=0.2233
   dac_wake fs pulse=2e-07 temp=-40.0 vdd=1.98: high=0.49899..0.49909, low=0.49811..0.49821, at_end=0.49821..0.49826, dl_error_mv=0.8506
   dac_wake fs pulse=2e-07 temp=85.0 vdd=1.62: high=0.36272..0.36297, low=0.36263..0.36278, at_end=0.36263..0.36278, dl_error_mv=0.4473
   dac_wake fs pulse=2e-07 temp=85.0 vdd=1.98: high=0.36361..0.36375, low=0.36248..0.36264, at_end=0.36293..0.36301, dl_error_mv=1.0926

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

   iq ss_cold_low_rc: i_high=-3.8104e-06, b_high=9.9804e-07, o_high=1.62, i_low=-4.0973e-06, b_low=9.9804e-07, o_low=-4.4701e-08, iq_ua=4.8084..5.0953, out_high_v=1.62, out_low_v=-4.4701e-08
   iq ff_hot_high_rc: i_high=-4.3186e-06, b_high=1.0019e-06, o_high=1.98, i_low=-4.6137e-06, b_low=1.0019e-06, o_low=9.7656e-05, iq_ua=5.3205..5.6156, out_high_v=1.98, out_low_v=9.7656e-05
   delay ss_cold_low_rc: coarse_trip=0.0005, trip_v=1e-05, tpd_us=1.0411..1.1763, tpd_rise_us=1.0411, tpd_fall_us=1.1763
   delay ff_hot_high_rc: coarse_trip=-0.00050002, trip_v=-1.002e-05, tpd_us=1.0093..2.2152, tpd_rise_us=1.0093, tpd_fall_us=2.2152
   servo ss_cold_low_rc: dc_gain_db=46.739, unity_hz=1.5667e+05, phase_at_unity=-122.61, loop_gain_db=46.739, unity_khz=156.67, phase_margin_deg=57.395
   servo ff_hot_high_rc: dc_gain_db=45.828, unity_hz=1.0169e+05, phase_at_unity=-108.58, loop_gain_db=45.828, unity_khz=101.69, phase_margin_deg=71.42
   offset_map ss_cold_low_rc temp=-40 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=2754.1..6557.5, mirror_margin_mv=65.008..79.487, trip_above_x_mv=9.6024..23.955
   offset_map ss_cold_low_rc temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=3186..7592.7, mirror_margin_mv=68.854..84.457, trip_above_x_mv=-30.324..-12.585
   offset_map ss_cold_low_rc temp=85 vdd=1.62: sys_offset_mv=0.0039062, fold_gain=5170.3..8372.9, mirror_margin_mv=107.02..221.91, trip_above_x_mv=18.56..30.072
   offset_map ss_cold_low_rc temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=6285..11006, mirror_margin_mv=107.26..227.98, trip_above_x_mv=-39.774..-22.275
   offset_map ff_hot_high_rc temp=-40 vdd=1.62: sys_offset_mv=-0.0039062..0.0039062, fold_gain=2646.2..8090.8, mirror_margin_mv=69.531..96.999, trip_above_x_mv=-10.927..30.89
   offset_map ff_hot_high_rc temp=-40 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=2967.4..10463, mirror_margin_mv=69.55..101.19, trip_above_x_mv=-40.294..-11.376
   offset_map ff_hot_high_rc temp=85 vdd=1.62: sys_offset_mv=-0.0039062, fold_gain=3894.7..8377.1, mirror_margin_mv=80.704..197.85, trip_above_x_mv=-31.557..-14.524
   offset_map ff_hot_high_rc temp=85 vdd=1.98: sys_offset_mv=-0.0039062, fold_gain=4194..11014, mirror_margin_mv=80.637..202.26, trip_above_x_mv=-38.504..-14.232
   dac_wake ss_cold_low_rc: high=0.48754..0.48774, low=0.48701..0.48734, at_end=0.48754..0.48774, dl_error_mv=1.1819
   dac_wake ff_hot_high_rc: high=0.31939..0.31951, low=0.3183..0.31839, at_end=0.3188..0.31883, dl_error_mv=1.1933
   powerup ss_cold_low_rc: end_us=5.604e-06, high=0.48702, low=0.48611, powerup_dl_error_mv=2.0857, fast_start_end_us=5.604
   powerup ff_hot_high_rc: end_us=5.4712e-06, high=0.31935, low=0.31931, powerup_dl_error_mv=0.1816, fast_start_end_us=5.4712
   row quiescent_current, met on the schematic: 5.615587 uA (at most 6) at ff_hot_high_rc; 4 values from 4.8084 to 5.6156
   row delay, met on the schematic: 2.2152 us (at most 3) at ff_hot_high_rc; 4 values from 1.0093 to 2.2152
   row servo_stability, met on the schematic: 57.3945 deg (at least 45) at ss_cold_low_rc; 2 values from 57.395 to 71.42
   row delay_stretch, missed on the schematic: 2.2152 us (at most 1.5) at ff_hot_high_rc; 4 values from 1.0093 to 2.2152, 1 outside
   row sys_offset_mv, met on the schematic: 0.00390625 mV (at least -0.5, at most 0.5) at ss_cold_low_rc temp=-40 vdd=1.62; 9 values from -0.0039062 to 0.0039062
   row fold_gain, met on the schematic: 2646.24 (at least 1000) at ff_hot_high_rc temp=-40 vdd=1.62; 40 values from 2646.2 to 11014
   row mirror_margin_mv, met on the schematic: 65.0081 mV (at least 50) at ss_cold_low_rc temp=-40 vdd=1.62; 40 values from 65.008 to 227.98

These lines report a row that is not met, or an error:

- ``row delay_stretch, missed on the schematic: 2.2152 us (at most 1.5) at ff_hot_high_rc; 4 values from 1.0093 to 2.2152, 1 outside``

DAC line after a 0.2 us PD pulse, passives
------------------------------------------

Made by::

   signoff sim signoff/records/crossings.toml dac_wake --samples 0 --at pulse=2e-7 --corner ss_cold_low_rc,ff_hot_high_rc

It printed::

   dac_wake ss_cold_low_rc pulse=2e-07: high=0.48745..0.48763, low=0.48685..0.48717, at_end=0.48745..0.48763, dl_error_mv=1.3439
   dac_wake ff_hot_high_rc pulse=2e-07: high=0.31924..0.31935, low=0.31819..0.31827, at_end=0.31873..0.31876, dl_error_mv=1.3088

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

   dac_step sf temp=27 vdd=1.8 mismatch: step_mv=0.67109..0.85693(sigma 0.0525), dnl_msb_lsb=-0.12141..0.12299(sigma 0.0573)
   dac_step fs temp=27 vdd=1.8 mismatch: step_mv=0.65004..0.83496(sigma 0.0516), dnl_msb_lsb=-0.12395..0.12431(sigma 0.0577)
   row trim_step, missed: 0.856926 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 4; 40 values from 0.65004 to 0.85693, 2 outside
   row trim_step_corners, missed: 0.856926 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 4; 40 values from 0.65004 to 0.85693, 2 outside

These lines report a row that is not met, or an error:

- ``row trim_step, missed: 0.856926 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 4; 40 values from 0.65004 to 0.85693, 2 outside``
- ``row trim_step_corners, missed: 0.856926 mV (at least 0.65, at most 0.85) at sf temp=27 vdd=1.8 sample 4; 40 values from 0.65004 to 0.85693, 2 outside``
