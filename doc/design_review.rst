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
     - Icarus bench (tests/test_trim_sar.py) with +0.30, +3.1 and -5 mV and
       a sweep over 10 mV either side; planted fault
       decision_one_trial_late, caught by function_typical.
     - covered
   * - DR-4
     - Keeping a bit while the residual has not changed sign drives every
       positive offset to code 31.
     - fatal
     - Fixed-polarity keep rule, set by the DAC's A side.
     - Icarus bench with offsets of both signs; trim bench.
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
     - Icarus sweep (residual within half a step); offset_trimmed row.
     - covered
   * - DR-7
     - A model error near a code boundary flips the code.
     - serious
     - Model compared at the code that the transistors chose.
     - model bench
     - open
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
     - Whole CI run timed on a fresh clone: 548 s on 8 cores, and 1709 s
       with -j 2 on two cores (taskset -c 0,1).
     - covered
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
     - function_typical with decision_one_trial_late planted fails.
     - covered
   * - DR-15
     - Pair length and the quiescent current's reference branch.
     - minor
     - Pair L chosen from |VGS| at every corner; iq counts only the IP's VDD
       and IBIAS pins.
     - common_mode bench; iq bench.
     - covered
   * - DR-16
     - The DAC step spreads across process, and narrow NMOS units match
       poorly.
     - serious
     - Unit current set from simulated gm_total, reference built of the unit
       cell, units 2 um by 8 um.
     - DAC block bench of step and DNL at tt, ss and ff.
     - open
   * - DR-17
     - The noise target named no band.
     - minor
     - Noise over the summing output's own noise bandwidth.
     - model's .noise run.
     - open
   * - DR-18
     - The step's drift with temperature is not proportional to absolute
       temperature.
     - minor
     - Drift taken from block simulations.
     - model bench; offset_trimmed_corners row.
     - open for the model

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
     - Icarus bench with a pulse, a held and an alternating start.
     - covered
