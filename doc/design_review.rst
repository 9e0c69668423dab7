Design review of the comparator plan
====================================

1 Scope
-------

The plan was reviewed before design work began. The reviewers saw only the
specification and the plan, and worked concrete failing cases through it.
Every finding was fixed in the plan before the first circuit was drawn. A
second set of cases, found by reading the plan and the specification
without simulation, was taken up with the first-cut circuit.

2 Findings
----------

The table lists each finding with its fix and the test or run that covers
it. Status "covered" means that the named test or run exists and passes in
CI. "Open" means that the covering part is not built yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - A switch reference tied to VSS leaves neither pair conducting at
       ss_cold and 0.9 V, because pfet_01v8 needs 0.94 V of gate drive there.
     - fatal
     - Switch reference from VDD through a PMOS diode at the pair's L,
       PMOS pair and tail at W/L 100, reference parked at VSS in power-down.
     - common_mode bench at every corner (minimum tail share 0.911 at
       ss_cold, 0.995 at tt); delay and function rows at ss_cold.
     - covered
   * - DR-2
     - A 50/50 point allowed to sit 0.1 V from 0.9 V pushes the rail residual
       past 5 mV.
     - serious
     - 50/50 point at 0.9 V within 0.03 V at 1.8 V and 27 C; pairs sized for
       a split of 1.0.
     - common_mode bench split_at_trim and cm_5050_v (0.894 V at tt);
       offset_trimmed_corners row.
     - covered at tt; ss and ff at 1.8 V not yet run
   * - DR-3
     - With two cycles a bit, each bit is decided on the previous trial.
     - fatal
     - Three cycles a bit behind the two-flop synchroniser, 17 cycles a
       search.
     - Icarus bench around the model (logic_bench row), which checks every
       trial and the final code over 12 mV either side of zero and 1 uV
       either side of each code boundary; planted fault
       decision_one_trial_late, caught by this bench (83793 failures).
     - covered
   * - DR-4
     - Keeping a bit while the residual has not changed sign drives every
       positive offset to code 31.
     - fatal
     - Fixed-polarity keep rule, set by the DAC's A side.
     - Icarus bench around the model with offsets of both signs; trim
       bench.
     - covered
   * - DR-5
     - Cosim outputs fall to zero at each new analysis, so a held code would
       read 0 in the later sweeps. Bridge defaults do not fit the supply.
     - fatal
     - Code read from the transient, TRIM driven by bench sources in series
       with the bridge outputs, bridge levels from the supply.
     - trim bench checks every point of every sweep against the code and
       fails on a difference.
     - covered
   * - DR-6
     - A search that truncates leaves up to a whole step of residual.
     - serious
     - SEARCH adds half a step during the search.
     - model cases (residual within half a step, tests of the case
       writer); offset_trimmed row.
     - covered
   * - DR-7
     - A model error near a code boundary flips the code.
     - serious
     - Model parameters from the same ngspice session and netlist as the
       live search; model offset compared at the code that the
       transistors chose, the model's own code printed beside it.
     - model bench (model_agreement, 20 samples at tt); unit cases at
       +0.74 and +0.76 mV across a code boundary and with a negative
       difference in the model's tests.
     - covered
   * - DR-8
     - Floating nodes after a long power-down drive OUT wrong at wake-up.
     - serious
     - Power-down pulls Y to VDD, OUTS, X, GA and GB to VSS and FA and FB to
       VDD, with every driving device off.
     - wakeup bench with both signs, codes 0 and 31, OUTS and Y started at
       the wrong rail.
     - covered
   * - DR-9
     - Bias lines, and above all the DAC gate line, settle too slowly at
       ss_cold.
     - serious
     - Line currents raised to 1 uA (VBP) and 0.5 uA (VBT). The DAC line
       has a two-phase fast start: a replica stack lands it low, then a
       follower servo fed at the reference's density settles it and opens.
     - wakeup row (3.37 us at ss_cold); project row wakeup_trimmed at 5 mV
       (3.77 us at ss_cold, 4.25 us at tt).
     - covered
   * - DR-10
     - CI time on two cores exceeds its limit with 20 uV sweeps throughout.
     - serious
     - Coarse then fine sweeps (1 mV, then 20 uV over 1 mV).
     - Whole CI run timed on a fresh clone (the README, section 5):
       2456 s on six cores for commit f827d95.
     - covered for the two-hour limit; the 20-minute target on 8 cores
       is missed
   * - DR-11
     - Two stacked diodes do not fit 1.62 V at ss_cold.
     - minor
     - Single-diode references and low-voltage cascodes.
     - every row at ss_cold; block benches in the crossings run.
     - covered by rows; crossings open
   * - DR-12
     - gm_total varies across the input range.
     - minor
     - Budgeted; spread to be held within 15 %.
     - common_mode bench gm_spread_pct (19.7 % at tt).
     - open
   * - DR-13
     - A failed measure keeps its old value; a search may never finish; a
       sweep may never cross.
     - minor
     - Each measure is checked, each sweep writes its own file, the trim
       bench fails without done, the extractor fails without a crossing.
     - extractor tests for truncated, garbled and never-crossing sweeps;
       trim bench.
     - covered
   * - DR-14
     - A function bench counting from a measured trip point cannot see a bad
       trim.
     - serious
     - Decisions at 3 mV either side of zero after the live trim.
     - function_typical fails with first_stage_inputs_swapped planted,
       and with pmos_pair_swapped, which swaps the PMOS pair's gates in the
       core's layout script and schematic together. With the
       saturated fold the trip point at 0.9 V sits within 10 uV of zero
       without mismatch, so a search one trial late ends within one step of
       code 16 and passes the +-3 mV decisions. decision_one_trial_late is
       therefore aimed at the logic bench, which checks every trial.
     - covered
   * - DR-15
     - Pair length and the quiescent current's reference branch.
     - minor
     - Pair L chosen from the magnitude of VGS at every corner; iq counts only the IP's VDD
       and IBIAS pins.
     - common_mode bench; iq bench.
     - covered
   * - DR-16
     - The DAC step spreads across process, and narrow NMOS units match
       poorly.
     - serious
     - Unit current set from simulated gm_total, reference built of the unit
       cell, units 2 um by 8 um.
     - dac_step bench of the drawn core (step and MSB DNL), trim_step at
       tt and the project row trim_step_corners at ss_cold and ff_hot, 20
       samples each on the extracted core.
     - covered at tt; 3 of 40 samples at ss and ff outside, listed in
       signoff/pending
   * - DR-17
     - The noise target named no band.
     - minor
     - Noise over the summing output's own noise bandwidth, with the
       spectrum written out, the source resistors made noiseless so that
       only the kit's transistors make noise, and the sparse solver forced
       because KLU has no .noise.
     - noise bench (project row input_noise, 150 uV rms, every corner);
       the yield bench takes its noise from the same deck.
     - covered
   * - DR-18
     - The step's drift with temperature is not proportional to absolute
       temperature.
     - minor
     - Drift taken from block simulations.
     - model bench (step at -40 C and 85 C in the same session as the
       search); offset_trimmed_corners row.
     - covered

3 Cases from the second reading
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 22 8

   * - Case
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - A DAC gate line that fails to recover from power-down goes unseen,
       because 20 mV of overdrive exceeds the DAC's whole range.
     - The wakeup bench also decides 5 mV either side of the static trip
       point at codes 0 and 31 and prints twake_fine_us.
     - project row wakeup_trimmed at tt and ss_cold, met once the DAC line
       fast start was built (4.25 us and 3.77 us).
     - fixed
   * - 2
     - A negative trimmed offset or model error passes a row that has only a
       maximum.
     - vos_trim_mv and vos_trim_all_mv are printed as magnitudes. The model
       figure is to be one too.
     - trim bench through fumtrim.worst (tests with a negative worst value).
     - covered for trim, open for the model
   * - 3
     - A start held high restarts the search and loses the code while it is
       read.
     - A search starts only on a clocked rising edge of start, and done and
       the code hold while start stays high.
     - Icarus bench around the model, with start pulsed, held and pulsed
       again during the search.
     - covered

4 Findings on the first cut
---------------------------

The first cut was reviewed after it met every row that it could run on the
schematic, and a second reviewer ran variants of it at the four corners.
Status "covered" means that the named row runs in CI and is met.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-19
     - The fold's NMOS mirror and PMOS sources sit below vdsat, so the
       stage's gain is 327 and the systematic offset moves by up to 2 mV
       with supply and temperature.
     - serious
     - Mirror at 1.5/20 (gm/ID at most 10), its VDS bought through a 40 um
       long NMOS cascode diode, shorter cascodes, first stage comparing
       OUTS with X.
     - offset_map rows sys_offset_mv, fold_gain and mirror_margin_mv at
       every corner, 1.62 and 1.98 V, -40 and 85 C (offset within 7.8 uV,
       gain at least 2639, margin at least 64.9 mV); ``make offset-map``.
     - covered
   * - DR-20
     - Margins rest on 20 samples.
     - serious
     - A long mismatch record outside CI.
     - ``make long-record``: offset over 200 samples and trim over 100 at
       tt, ss_cold and ff_hot, written to the long mismatch record.
     - covered on commit 5fe7177 (offset before trim worst 5.27 mV,
       after trim 2.21 mV); not run again since the DAC's outputs were
       cascoded
   * - DR-21
     - A start that changes near a clock edge can start some flops and not
       others.
     - minor
     - start passes two synchroniser flops before the edge detector.
     - Icarus bench with start moved from 99.999 us before to 99.999 us
       after a clock edge, and a mutant without the synchroniser
       (tests/test_trim_sar.py).
     - covered
   * - DR-22
     - A mirror in moderate inversion raises the untrimmed offset.
     - serious
     - Mirror kept at gm/ID of 10 or less, VDS from the cascode bias.
     - mirror_margin_mv row; offset_untrimmed row and the long record.
     - covered
   * - DR-23
     - A first stage at the mirror's density slows the falling edge.
     - serious
     - A 2/0.5 pair with 1 um2 on OUTS, trip within 42 mV of X.
     - delay and delay_stretch rows (0.80 us worst, falling edge at
       ss_hot, CI run of f827d95), after the DAC's outputs were cascoded
       (DR-29).
     - covered
   * - DR-24
     - The fast start settles DL to a replica's level, off the reference's
       own by 5 mV sigma, and the servo's stability was never shown.
     - serious
     - cmp_dacstart and cmp_dacservo split out; the servo drives DL from
       the reference units' own drain DR with the diode switch open.
     - servo_stability row (63.0 to 75.3 degrees); project row
       dac_line_settled, 20 samples at tt and ss_cold (at most 1.84 mV);
       wakeup_trimmed with 20 samples (at most 4.58 us), all from the CI
       run of 5fe7177 on the extracted core.
     - covered
   * - DR-25
     - The planned offset map costs 36 CPU-minutes a run and has no row.
     - serious
     - Upward bisection of 12 operating points, rows spread by signoff's
       supply and temperature.
     - offset_map rows in CI; full map by ``make offset-map``.
     - covered
   * - DR-26
     - The trim step spreads by 11 % sigma over samples at tt.
     - serious
     - Feed at W*L 51 um2, tail mirror at W/L 20/2, and each bit unit two
       W/L 2/16 cells in parallel, drawn in two finger rows of the array
       (design failures, notes 16, 17, 19 and 20).
     - trim_step (tt) and trim_step_corners (ss_cold, ff_hot) on the
       extracted core: spread 3.1 % sigma against the 4 % target, 0.705 to
       0.818 mV over 60 samples (``signoff sim signoff/core.toml
       dac_step``).
     - covered
   * - DR-27
     - A power-up with PD held low never runs the fast start.
     - minor
     - Timers held at VSS by PD and charged from VBT, so a power-up starts
       them too. A supply ramp slower than the timers still leaves DL off,
       so PD must be high while VDD ramps.
     - powerup bench (2 us ramp: 1.47 mV at tt, 2.25 mV at ss_cold on
       commit f827d95, ``signoff sim signoff/comparator.toml powerup
       --corner tt,ss_cold --samples 0``); the crossings record.
     - covered for a 2 us ramp; PD high required for slower ramps
   * - DR-28
     - The step's drift with temperature at ss is -18.5 % at -40 C.
     - minor
     - The model takes the drift from block simulations at each corner.
     - model bench at tt in CI; the same bench at ss_cold and ff_hot at
       1.8 V and 27 C, run outside CI (see section 5, M-2).
     - covered

5 Findings on the model and the logic
-------------------------------------

The model, its benches, the logic's bench and flow were built after the
core was drawn. The cases below were found while building them. Status
"covered" means that the named row runs in CI and is met.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M-1
     - The bit weights do not add exactly. In the CI run of 5fe7177 the
       worst sample sits 0.175 mV from the model's sum of its weights (an
       earlier version gave 0.155 mV at code 13), because the MSB's
       weight is taken with the input 12 mV from balance, where the pairs
       have compressed by about 1 %.
     - minor
     - None. The error is inside the 0.4 mV of the specification's model
       row, and a part's own code is never predicted by the model in
       production.
     - model_agreement (worst 0.175 mV over 20 samples at tt)
     - covered
   * - M-2
     - The trim step drifts by -28.2 % at -40 C and +28.0 % at 85 C at tt
       (-27.0 % and +27.7 % at ss, -29.7 % and +27.9 % at ff, 1.8 V; model
       bench without mismatch on commit 5fe7177),
       against the -10.5 % to +11.9 % of the first cut and the -18.5 % of
       DR-28. The unit current is a fixed share of the tail, set by IBIAS,
       which the benches hold constant over temperature, while the pairs'
       gm in weak inversion falls as temperature rises.
     - minor
     - None in this version. The model takes the drift from its bench.
       A part trimmed 5 codes from 16 moves by about 1.05 mV at either
       temperature end.
     - model bench; offset_trimmed_corners (every corner, three common
       modes)
     - covered
   * - M-3
     - One ngspice session keeps one mismatch draw, so a population's
       sigmas cannot come from the corner's own session.
     - minor
     - The yield bench runs 20 sessions of its own fixed seeds (101 to
       120) at the trim condition and takes the offset, step and unit
       sigmas from them.
     - yield bench (trim_yield, stretch row)
     - covered
   * - M-4
     - tpd = t0 + q / Vod fits the delay from 2 mV to 50 mV only to
       within 6.9 % at tt and 9.5 % at worst (overdrive bench on commit
       f827d95; 13.8 % at tt before the DAC's outputs were cascoded), so
       the delay does not follow 1 / Vod over the whole range.
     - minor
     - The model's delay is given with its fit error and is never a
       row's figure.
     - overdrive bench (fit error printed)
     - covered
   * - M-5
     - The flow times both Liberty corners with the one nominal RC
       extraction that it writes.
     - minor
     - None. The hold slack at the fast corner is 0.154 ns with a
       0.1 ns margin repaired into it, against paths of 200 us.
     - flow bench (logic_route, logic_setup_slack, logic_hold_slack)
     - covered
   * - M-6
     - A DAC reference drawn with 9 units in place of 10, in both the
       schematic and the layout, passes LVS and every function row but
       raises the step by 11 %, to 0.828 mV at tt.
     - serious
     - Project row trim_step_process holds the step of a part without
       mismatch within 8 % of 0.75 mV at every process corner, which the
       plan asks for so that 16 steps reach past 10 mV.
     - trim_step_process (core configuration); planted fault
       reference_nine_units, whose step the model bench prints as step_mv.
     - covered

6 Findings on the drawn core and the next stage
-----------------------------------------------

The design with its core drawn was reviewed once every binding row was met
on the extracted core, together with the plan's next stage: speed,
convergence, power-down current, the drawn fold and output stage, a
glitch-free wake-up, programmable hysteresis and a fast mode. Status
"covered" means that the named row runs in CI and is met. "Open" means
that the part belongs to later work and is not built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-29
     - After the 100 mV overdrive before each step the fold's cascode on
       one side is in triode, and its summing node moves with OUTS
       together with the DAC's bit lines (30 to 147 fF a line), so the
       falling edge took 2.66 us at ss_hot.
     - serious
     - The DAC's units sink through NMOS steering switches and one NMOS
       cascode a side, gate on VCN, so the bit lines hold still. Two weak
       clamps from OUTS to X limit the summing output's swing.
     - delay and delay_stretch rows at every corner on both edges
       (0.80 us worst, falling edge at ss_hot, CI run of f827d95); delay bench at ss_hot with FA, FB, GA, GB and OUTS
       saved (``signoff sim signoff/comparator.toml delay --corner ss_hot
       --samples 0`` with the nodes written out).
     - covered for delay. The clamps are kept weak for the stage's gain,
       so one cascode still leaves saturation after a large overdrive
       (design failure 24)
   * - DR-30
     - Every DC point fell back to gmin stepping, so the offset bench's
       sweeps kept no state and could not show hysteresis. The cause is
       signoff's HSPICE compatibility mode, in which ngspice solves each
       dc point afresh.
     - serious
     - The offset bench, and the delay bench's trip search, leave that
       mode once the netlist is read, run one coarse and one fine sweep
       along an up-and-down path with five lead-in points, and fail on a
       fall-back beyond them (design failure 22).
     - project row no_hysteresis (-0.001 to 0.019 mV over 80 runs, CI run of f827d95) at every corner over 20
       samples; planted fault positive_feedback, caught by it; offset
       bench CPU at tt 10.0 s against 70 s.
     - covered
   * - DR-31
     - Power-down current reached 132 nA at ff_hot from minimum-length
       logic that stays powered.
     - minor
     - Every PMOS that sits off with VDD across it has L of 0.25 um or
       more (0.35 um in the fast start's timers).
     - project row pd_current at every corner (1.72 nA worst at ff_hot, CI run of f827d95).
     - covered
   * - DR-32
     - pmos_pair_swapped edited the schematic only, which the rows no
       longer simulate.
     - serious
     - The patch swaps the gates in layout/core.py and in the schematic
       together.
     - [[fault]] pmos_pair_swapped, caught by function_typical.
     - covered
   * - DR-33
     - OUT toggles four times during the slowest wake-up.
     - minor
     - OUT held low until the wake-up decision is valid.
     - wakeup bench counting OUT's edges before its valid time.
     - open, later work
   * - DR-34
     - An NMOS cascode above PMOS steering switches starves the DAC at
       ss_cold (bit 4 passes 3.2 of 31.2 nA at code 31).
     - serious
     - NMOS steering switches driven to VDD under the cascodes, bit lines
       near 0.34 to 0.53 V, a keep-alive sink of about 50 nA on each
       cascode.
     - project row dac_range at every corner (1.59 % worst at tt, CI run of f827d95); trim_step,
       trim_step_corners and trim_step_process on the extracted core.
     - covered
   * - DR-35
     - A fast mode with the same trim code misses the trimmed offset.
     - serious
     - Switched copies with their own trim code.
     - fast-mode offset rows.
     - open, later work
   * - DR-36
     - FAST changing while powered leaves DL off its level.
     - serious
     - FAST changes only while PD is high; timers charged from NB.
     - wake-up and DL rows in the fast mode.
     - open, later work
   * - DR-37
     - Mode rows at every corner and sample would add hours to CI.
     - serious
     - Mode rows in CI at tt and one worst corner with at most 5 samples;
       full grids as make targets.
     - CI time on 8 and 2 cores in the README (the README, section 5).
     - covered for the CI time; mode rows open, later work
   * - DR-38
     - A hysteresis current sunk from a summing node starves the fold.
     - minor
     - Sourced by a PMOS into the opposite node.
     - mirror_margin_mv with hysteresis at its largest level.
     - open, later work
   * - DR-39
     - Function and wake-up decisions fall inside a hysteresis band.
     - minor
     - Those rows run at hysteresis level 0.
     - the rows as configured.
     - open, later work
