fumtrim trimmed rail-to-rail comparator
=======================================

SKY130, nfet_01v8 and pfet_01v8 only. 1.62 V to 1.98 V, -40 C to 85 C.

1 Description
-------------

fumtrim is a continuous-time comparator hard macro for the analog
peripherals of a low-power microcontroller. Its inputs work from 0.1 V to
VDD - 0.1 V, it draws 5.3 uA including its 1 uA bias, and its offset is
trimmed once in production, at 0.9 V common mode, 1.8 V and 27 C, to within
1.5 mV by a 5-bit SAR state machine and an offset-binary current DAC.

One tail current feeds a PMOS input pair and is handed to an NMOS pair by a
current switch as the common mode rises. The switch's gate sits one PMOS
diode below VDD, so the 50/50 point tracks the PMOS pair and lies at the
trim common mode (0.894 V at tt). Trimming there nulls the mean of the two
pairs' offsets and the summing stage's offset together. Both pairs fold
into a folded-cascode summing stage whose output OUTS is compared with the
mirror's diode X by a small pair and driven rail to rail. The trim DAC
sinks binary-weighted unit currents from either summing node. Its unit
current is a fixed share of the tail, so the step in volts follows process
and supply.

Every figure below names its source: the extracted core with the other
blocks on schematic ("extracted core"), the schematic alone, the
error-and-noise model, or the RTL and routed logic. It also names the run
that made it. Figures said to be from CI come from ``.ci/run`` on a fresh
clone of commit f827d95, whose tables are written into section 5 by
``make datasheet-tables``.

2 Block diagram
---------------

The macro contains the blocks below. The core is drawn as one
common-centroid block; the other blocks are hand-written schematics.

::

            IBIAS  PD
              |    |
          +---v----v---+   NB VBP VBT VCP VCN VREF PDB
          |  cmp_bias  |------------------------------------+
          +------------+                                    |
   INP -+  +---------------------------+  FA FB   +---------v-+  OUTS X  +---------+
   INN -+->| cmp_core (drawn)          |--------->| cmp_fold  |--------->| cmp_out |--> OUT
           |  input pairs, tail, switch|  GA GB   +-----------+          +----^----+
 TRIM4..0->|  trim DAC and reference   |                                      | HOLD
 SEARCH -->+------^--------------^-----+    +--------------+  PA FS    +------+-------+
                  | DL DR        | RUN      | cmp_dacservo |<----------| cmp_dacstart |
                  +--------------+----------+--------------+           +--------------+

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Block
     - Function
   * - cmp_bias
     - Mirrors every current from IBIAS, cuts every branch in power-down.
   * - cmp_core
     - PMOS and NMOS input pairs with one switched tail, the trim DAC's 31
       bit units, fixed and search units, its 10 reference units and their
       feed and diode switch, the NMOS steering switches and bit inverters,
       and one output cascode a side with its keep-alive sink.
   * - cmp_fold
     - Folded-cascode summing stage with the NMOS mirror, output OUTS and
       two clamps from OUTS to X that limit its swing.
   * - cmp_out
     - First stage comparing OUTS with X, OUTS held at X during wake-up,
       output inverter driving OUT.
   * - cmp_dacstart
     - Timers of the DAC line's fast start after power-down (PA, FS, RUN,
       HOLD).
   * - cmp_dacservo
     - Replica stack and follower servo that bring the DAC gate line DL to
       its level after power-down.
   * - trim_sar
     - 5-bit SAR trim state machine (rtl/trim_sar.sv), in the
       microcontroller's logic.

3 Ports
-------

The top subcircuit ``comparator`` has the ports below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - input
     - 0.1 V to VDD - 0.1 V
   * - IBIAS
     - input
     - 1 uA bias current, sunk by the macro
   * - PD
     - input
     - power-down, active high. OUT is low and every branch is off. OUT
       is valid 5 us after PD falls.
   * - TRIM4 .. TRIM0
     - input
     - offset-binary trim code, 16 gives no correction
   * - SEARCH
     - input
     - high only during the trim search, adds half a step
   * - OUT
     - output
     - high when INP is above INN, drives two sky130_fd_sc_hd inv_1 loads

The trim state machine has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 5 kHz trim clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - a rising edge starts a search. It passes a two-flop synchroniser.
   * - cmp
     - input
     - the comparator's OUT. It passes a two-flop synchroniser.
   * - search
     - output
     - to SEARCH, high during the search
   * - done
     - output
     - high once the code is found, until the next start
   * - code[4:0]
     - output
     - to TRIM4 .. TRIM0

4 Operating conditions
----------------------

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Parameter
     - Min
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 85 C
   * - Input voltage, INP and INN
     - 0.1 V
     - VDD - 0.1 V
   * - Bias current IBIAS
     - 1 uA
     - 1 uA
   * - Load on OUT
     - --
     - two inv_1
   * - Source impedance of each input during the trim search
     - --
     - 10 MOhm

The benches drive INP and INN through 1 kOhm with 10 ns edges and feed
IBIAS from a PMOS mirror. The input capacitance at the trim condition is
0.60 to 0.88 pF at 100 kHz over tt, ss and ff (``make
source-impedance``), and the search ends on the same code through 10 MOhm
as through 1 kOhm in 20 samples at tt. PD must be held high while VDD ramps up. The DAC
line's fast start runs at a power-up with PD low only when the supply ramp
ends within its timers (tested with a 2 us ramp, see section 7).

The process corners are named as below. Each is simulated with the kit's
models of that process, and the rows with mismatch use 20 fixed-seed
samples.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 30

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

5 Electrical characteristics
----------------------------

The tables below hold every row of the sign-off at each corner, as the
least and greatest value over the row's conditions and samples. The
comparator's rows simulate the core extracted from its layout with the
other blocks on schematic. The core's own rows simulate the extracted core
alone.

.. include:: datasheet_figures.rst

Typical values at tt, 1.8 V and 27 C, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 16 48

   * - Parameter
     - Typical
     - Source and run
   * - Quiescent current, OUT high / low, with IBIAS
     - 5.21 / 5.33 uA
     - extracted core, CI row quiescent_current
   * - Delay at 10 mV overdrive, rising / falling
     - 0.65 / 0.66 us
     - extracted core, CI row delay
   * - Offset before trim at 0.9 V, sigma of 20 samples
     - 1.47 mV
     - extracted core, model bench in CI (raw offset at code 16)
   * - Offset after trim at the trim condition, worst of 20 samples
     - 0.37 mV
     - extracted core, CI row offset_trimmed
   * - Input noise over the summing output's noise bandwidth
     - 24.6 uV rms
     - extracted core, CI row input_noise (estimate from .noise)

A longer mismatch run, outside CI, on commit 5fe7177, before the DAC's
outputs were cascoded, is given below (Long
mismatch record, ``make long-record``). No sample misses a limit where its
row applies. The offset after trim at 0.9 V is held to 1.5 mV at the trim
condition only, and at ss_cold and ff_hot the part is trimmed at that
corner's own supply and temperature, so those two figures are listed
without a limit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset before trim at 0.9 V, 200 samples, sigma / worst
     - 1.48 / 3.65 mV
     - 1.43 / 3.95 mV
     - 1.88 / 5.27 mV
   * - Offset after trim at 0.9 V, 100 samples, worst
     - 0.38 mV (trim condition)
     - 1.45 mV (1.62 V, -40 C)
     - 1.99 mV (1.98 V, 85 C)
   * - Offset after trim at all three common modes, 100 samples, worst
     - 1.81 mV
     - 2.21 mV
     - 1.99 mV

The offset at code 16 without mismatch over the input range, at each
corner, supply and temperature, is plotted below (``make offset-map`` on
commit f827d95).

.. figure:: plots/offset_map.png
   :width: 80 %

   Offset at code 16 against common mode, without mismatch.

6 Trim
------

Bit k of the code steers 2^k units from summing node B to node A, and one
fixed unit always sinks from B, so the correction is (2 code - 32) unit
currents and code 16 gives none. The units sink through NMOS switches and
one NMOS cascode a side, whose gate is the fold's cascode bias VCN, so the
bit lines sit at 0.34 V to 0.53 V and hold still while the summing nodes
swing during a decision. A keep-alive sink of about 50 nA on each cascode
keeps its source defined at codes 0 and 31. A higher code lowers the trip point. While
SEARCH is high, one more unit raises the trip point by half a step, so the
search ends on the code nearest zero residual. The range at the trim
condition is about -12 mV to +11.25 mV.

The state machine tries 16 first. Each trial code is applied at a clock
edge, and the synchronised answer is read two edges later, so each bit
takes three cycles of the 5 kHz clock and a search 17 cycles (3.4 ms). A
bit is kept when OUT is low, that is, when the correction is still short of
the offset. The tester's sequence is given in the Production trim procedure.

The trim step is taken from the trip points at codes 15 and 17, so it
includes the DAC's matching at its MSB transition. Its figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source and run
   * - Step without mismatch, tt / ss / ff
     - 0.747 / 0.767 / 0.729 mV
     - extracted core, CI row trim_step_process
   * - Step over 20 samples, tt
     - 0.688 to 0.783 mV
     - extracted core, ``signoff sim signoff/core.toml dac_step``, CI row
       trim_step
   * - Step over 20 samples, ss_cold / ff_hot
     - 0.707 to 0.804 mV / 0.671 to 0.764 mV
     - same bench, CI row trim_step_corners
   * - Mean step over all 31 units, sigma
     - 2.7 %
     - model bench, 20 samples at tt (``signoff sim
       signoff/comparator.toml model --corner tt``)
   * - Bit 0 weight, sigma
     - 1.0 % of a step
     - same run
   * - Step at -40 C / 85 C relative to 27 C, tt
     - 0.686 / 1.308
     - model bench at tt, mean of its 20 samples in CI
   * - Same, ss / ff at 1.8 V
     - 0.730 / 1.277, 0.703 / 1.279
     - ``signoff sim signoff/comparator.toml model --corner
       ss_cold,ff_hot --samples 0 --at temp=27 --at vdd=1.8`` on commit
       5fe7177, before the DAC's outputs were cascoded

The step at the MSB transition spreads by 2.9 % sigma at each of the three
corners over their 20 samples, because it compares 16 units with 14. Every
one of the 60 lies within 0.65 to 0.85 mV.

The trimmed offsets of 20 samples at tt, at 0.9 V and the largest of the
three common modes, are plotted below (``make trim-offsets``).

.. figure:: plots/trim_offsets.png
   :width: 80 %

   Offset after trim, 20 samples at tt.

The step drifts with temperature by about -28 % at -40 C and +28 % at 85 C,
because the unit current follows IBIAS while the pairs' gm falls with
temperature. A part trimmed 5 codes from 16 therefore moves by about
1.05 mV at either temperature end. The trimmed offset at every corner and
common mode stays within 1.61 mV over the 20 samples of CI row
offset_trimmed_corners. The long mismatch record of section 5 reaches
2.21 mV.

7 Power-down and wake-up
------------------------

With PD high every branch is off, OUTS is pulled to VSS and the first
stage's output to VDD, so OUT is low and no node of the signal path
floats. The DAC's cascode sources, its bit lines and the search unit's
drain are left undriven in power-down and are recharged within the
wake-up figures below. Every PMOS that
is off with VDD across it while PD is high has a channel of 0.25 um or
longer, because at 0.15 um such a device leaked up to 52 nA at ff_hot.
When PD falls, the bias lines charge, the DAC line's fast start brings DL
to its level (phase A from a replica stack, then a follower servo on the
reference units), and OUTS is held at X by a transmission gate until the
tail has settled (HOLD). OUT is valid only once the wake-up time has
passed after PD falls. Before then it can toggle whatever the input, so it
must be ignored for 5 us after PD falls.

.. list-table::
   :header-rows: 1
   :widths: 44 16 40

   * - Figure
     - Value
     - Source and run
   * - Supply current into VDD and IBIAS with PD high, trim code 0 or 31,
       tt / ss_cold / ss_hot / ff_hot
     - 0.41 / 0.32 / 1.32 / 1.72 nA
     - extracted core, CI row pd_current
   * - Wake-up to a valid decision at 20 mV, ss_cold
     - 3.78 us
     - extracted core, CI row wakeup
   * - Wake-up at 5 mV, codes 0 and 31, 20 samples at tt and ss_cold
     - 4.61 us worst
     - extracted core, CI row wakeup_trimmed
   * - DL within its own final level, 5 us after PD falls
     - 1.85 mV worst
     - extracted core, CI row dac_line_settled
   * - Phase margin of the DAC line servo
     - 61.7 degrees worst (ss_cold)
     - extracted core, CI row servo_stability
   * - DL after a 0.2 us PD pulse
     - 1.48 mV worst (fs, 85 C, 1.98 V)
     - crossings record, run on commit 5fe7177
   * - DL after a 2 us supply ramp with PD low, tt / ss_cold
     - 1.47 / 2.25 mV
     - extracted core, ``signoff sim signoff/comparator.toml powerup
       --corner tt,ss_cold --samples 0`` on commit f827d95

.. figure:: plots/wakeup_wave.png
   :width: 80 %

   PD, the DAC gate line DL and OUT after PD falls at ss_cold, code 0,
   5 mV above the trip point (``make wakeup-wave``).

8 Error-and-noise model
-----------------------

The model (fumtrim/model.py) gives the trip point of a part at any code as
its raw offset at code 16 less the sum of its bits' weights, each taken as
the trip point's shift from code 16 in a block simulation of that part.
Away from the trim condition the raw offset is each pair's offset weighted
by its share of the tail, plus the summing stage's term, and the weights
scale as gm at 0.9 V over gm at the common mode. The step's drift with
temperature is taken from block simulations at each corner. The delay is
t0 + q / Vod, fitted to the overdrive bench.

The model bench runs, for each sample and in one ngspice session, the live
search on the transistors and the block simulations that give the model
its parameters, and compares the model's trimmed offset with the
transistors' at the code that the transistors chose. The bench works at the
trim condition and takes the drift from -40 C and 85 C in the same
session. The common-mode terms are not compared with the transistors in
CI: their tail shares and gm come from the common_mode bench at tt and are
typed into the logic bench's case writer (fumtrim/logic_cases.py) with the
run that made them.

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Figure
     - Value
     - Source and run
   * - Model against transistors after trim
     - 0.142 mV worst (limit 0.4)
     - model bench, 20 samples at tt, CI row model_agreement
   * - Codes chosen by the transistors / by the model
     - 13 to 21 / 13 to 21
     - same run
   * - Trim yield to 1.5 mV
     - 100 % of 1000 draws
     - yield bench, CI row trim_yield
   * - Residual after trim, sigma / worst
     - 0.217 / 0.493 mV
     - same run
   * - Raw offset, mean / sigma
     - -0.21 / 1.56 mV
     - 20 block simulations of seeds 101 to 120 in the yield bench
   * - Mean step over the whole range, mean / sigma
     - 0.757 mV / 2.23 %
     - same
   * - Unit sigma, from bit 0's weight over the mean step
     - 1.38 %
     - same

The model's worst disagreement comes from the pairs' large-signal
compression. The MSB's weight is taken with the input about 12 mV from
balance, where the pairs give about 1 % less current for a given input.

Input noise is an estimate from .noise at the DC trip point, because
ngspice has no periodic noise analysis. It is integrated over the summing
output's own noise bandwidth, from 0.1 Hz, with only the kit's transistors
making noise. Most of it is 1/f noise, with 1838 nV/rtHz at 10 Hz against
173 nV/rtHz at 10 kHz at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 16 16

   * - Corner
     - Input noise (uV rms)
     - Noise bandwidth (Hz)
     - At 10 Hz (nV/rtHz)
     - At 10 kHz (nV/rtHz)
   * - tt
     - 24.59
     - 7561
     - 1838
     - 172.7
   * - ss_cold
     - 23.53
     - 12077
     - 1639
     - 143.9
   * - ss_hot
     - 25.32
     - 6263
     - 1916
     - 193.5
   * - ff_hot
     - 29.97
     - 8519
     - 2207
     - 203.5

The noise figures come from the noise bench at each corner in the CI run
of commit f827d95, which gives the CI row input_noise. Alone it runs as
``signoff sim signoff/comparator.toml noise --corner C``.

The delay against overdrive at tt, 0.9 V, without mismatch, is listed
below (``make overdrive-delay``, which runs ``signoff sim
signoff/comparator.toml overdrive --corner tt,ss_cold,ss_hot,ff_hot
--samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12

   * - Overdrive (mV)
     - 2
     - 5
     - 10
     - 20
     - 50
   * - Rising (us)
     - 1.64
     - 0.95
     - 0.65
     - 0.50
     - 0.38
   * - Falling (us)
     - 1.85
     - 1.01
     - 0.66
     - 0.46
     - 0.33

The fit gives t0 = 0.347 us and q = 2.77 mV us on the rising edge, and
t0 = 0.278 us and q = 3.39 mV us on the falling edge, within 6.9 % of
every point at tt. The delay at every corner is plotted below with its
fit, which is within 9.5 % of every point at every corner (same run, on
commit f827d95).

.. figure:: plots/overdrive.png
   :width: 80 %

   Delay against overdrive at 0.9 V, both edges, each corner.

9 Layout and area
-----------------

The core is drawn by layout/core.py with gdstk. The pairs are laid ABBA
over BAAB with dummies at each row end, in their own guard rings. The DAC
array places each bit's units symmetrically about its centre, with bit 0
inside the ten reference units at the centre and a ring of dummies around
it. Every port is labelled on metal in the top cell. The core passes Magic
and KLayout DRC with no error and matches its schematic in netgen (CI,
signoff/core.toml).

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Figure
     - Value
     - Source
   * - Core area (bounding box)
     - 52764 um2
     - drawn layout, CI
   * - Wiring capacitance of the core
     - 2223 fF
     - extraction, CI

.. figure:: core_layout.png
   :width: 80 %

   The drawn core (``make plot``).

The trim state machine goes through the kit's stock OpenROAD flow on
sky130hd (``make flow``). It has 19 flip-flops and 130 cells after the
flow, routes with no violation, and has 159997.4 ns of setup slack and
0.154 ns of hold slack at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95)
Liberty with a 5 % derate (CI rows logic_route, logic_setup_slack and
logic_hold_slack).

10 Known limits
---------------

The figures below miss a target, or are met only under a condition.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Figure
     - Status
   * - Fold cascodes after a 100 mV overdrive
     - GB at 0.245 V and FB at 1.48 V, ss_hot (delay bench at ss_hot
       without mismatch on commit f827d95, nodes written out)
     - the swing limiter's clamps are kept weak, because wider clamps cut
       the summing stage's gain at 85 C, so one cascode still leaves
       saturation after a large overdrive. The delay rows are met.
   * - OUT during wake-up
     - toggles before its valid time, whatever the input (design review
       DR-33)
     - ignore OUT for 5 us after PD falls
   * - Undriven nodes
     - DAC cascode sources, bit lines and search unit drain in
       power-down; the servo's idle nodes while it is off
     - no row. Each is recharged or left unused within the wake-up and
       DC figures of this datasheet.
   * - gm_total across the input range
     - 20.1 % spread at tt, against 15 %
     - not a row. The trimmed offset at every common mode is met.
   * - Power-up with PD low
     - only a 2 us ramp is characterised
     - PD must be high while VDD ramps. The powerup bench ends 10 us after
       the ramp starts, so with a 10 us ramp it finds no end of the fast
       start and measures nothing.
   * - Step drift with temperature
     - -28 % at -40 C, +28 % at 85 C
     - inside offset_trimmed_corners (1.61 mV of 5 mV)
