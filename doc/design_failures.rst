Design failures met on the first cut
====================================

Each note gives what failed, its cause and the fix. Figures come from the
runs named in each note, all made with ``signoff sim signoff/comparator.toml
BENCH --corner tt`` on the schematic unless the note says otherwise.

1 Trim step twice its target
----------------------------

The first DAC gave a step of 1.46 mV against 0.75 mV (DC sweeps of the
trip point at codes 16 and 17, tt). The PMOS tail at L = 0.5 um delivered
only 0.38 uA at its 0.15 V of headroom near the hand-over, so gm_total was
lower than planned, while the DAC reference, at full VDS, was not. A narrow
reference PMOS also did not scale its current with W. The tail and its
diode were moved to L = 1 um, which holds the tail current within 1 % down
to 0.15 V, and the reference diode was made of 10 unit cells in place of 8.
The step is now 0.795 mV at tt with the 50/50 point at 0.894 V.

2 Wake-up of 7.8 us at tt
-------------------------

The wakeup bench first gave 7.8 us at tt against 5 us, with OUTS slewing at
0.3 V/us long after every bias line had settled. The n-well of the PMOS pair
and the current switch was tied to the tail node TP, so about 900 um2 of
gate-to-body capacitance hung on TP and the 0.5 uA tail needed 5 us to pull
it up from its parked level. The well was tied to VDD. The VBP and VBT line
diodes were also raised to 1 uA and 0.5 uA and the cascode bias diodes to
0.2 uA, which raised the quiescent current by about 1 uA. The bench now
gives 3.08 us at tt and the wakeup row 2.99 us at ss_cold (clean
specification run of ``signoff run --only faults``).

3 Trim DAC gate line not recovered after power-down
---------------------------------------------------

The DAC gate line DL is parked at VSS in power-down and was charged again
only by the reference's own 19 nA, so it needed about 23 us to reach 90 %
at tt. Decisions 5 mV from the static trip point at codes 0 and 31 were
wrong for that long (project row wakeup_trimmed, 999 us). Any diode at the
unit cell's density and L = 8 um has a small-signal time constant near
5.9 us, and DL with its 53 unit gates near 26 us, so the line needs an active
fast start. Three fast starts were tried, each in a scratch deck of the
whole comparator at tt, ss_cold, ss_hot and ff_hot that wakes it with every
TRIM bit low and compares DL with its operating point.

- First try: a source follower drives DL, and its gate X is the drain of
  five replica units fed at the reference's density by 4 nA. It went into a
  relaxation oscillation: DL swung between 0.03 and 0.55 V, and ended
  140 mV low at tt and 290 mV low at ss_cold. X swings rail to rail at
  nanoamperes, so it rises slowly and falls fast, and the 1 uA follower sink
  could not pull DL down as fast as X fell.
- Second try: a first phase ties X to a stack of a follower replica on a
  short unit replica, which lands DL 60 to 90 mV high, then the servo runs.
  It still oscillated: X was parked at VDD, so the follower slammed DL to
  0.67 V at once, and the replica units, still on X, pulled the stack to
  VSS. The narrow replica feed (W = 0.8 um) also gave twice the current of
  half the reference feed (W = 1.6 um), so the replica ran at twice the
  density.
- Third try, built: X is parked at VSS, the stack replica runs at 1/2.5 of
  the follower's density, which lands DL 10 to 30 mV low at every corner
  (the safe side, where the servo's rate is bounded by the feed), ten
  replica units are fed by a copy of the reference's feed PMOS, X carries
  about 0.3 pF, and the sink is 2.4 uA, so the loop's unity-gain frequency
  sits below the DL pole. DL is then within 4 mV of its operating point
  from 2 us at all four corners. Pulling X to VSS at the end put 83 fC on
  DL through the replica units leaving saturation (-12 mV), and cutting the
  replica sources moved DL by +6 to +9 mV over 2 us. X is now pulled slowly
  to VDD at the end, so the replica units stay saturated, and DL is within
  2.5 mV of its operating point after the release at every corner. The
  replica units then draw their 19 nA from VDD.

With the fast start the wakeup bench gives twake_fine_us of 4.25 us at tt,
3.77 us at ss_cold, 4.01 us at ss_hot and 3.03 us at ff_hot, and twake_us
of 3.18, 3.37, 3.25 and 2.59 us (``signoff sim signoff/comparator.toml
wakeup --corner C``). The quiescent current rose from 4.94 to 4.96 uA at tt
(iq bench).

4 Bench failures
----------------

Four mistakes in the ngspice control language voided bench runs or their
figures.

- A vector made with ``let`` belongs to the plot of its analysis and is gone
  after the next analysis, so sweep limits came out empty. Each result is
  now copied into a ``set`` variable at once.
- In a control ``let``, ``>`` and ``<`` redirect output and input, which
  wrote a file named ``10m`` and left the comparison empty. The benches use
  ``gt`` and ``lt``.
- A fine sweep whose stop value fell on its last point lost that point to
  rounding, and the offset extractor rightly refused the short sweep. Each
  sweep now ends 1 uV (5 % of a step) beyond its span.
- ``meas ... when`` misplaces a crossing that falls in the first interval
  of a sweep: a fine sweep from 13.00 mV whose output rose between its first
  and second points gave 7.90 mV, outside the sweep. The wakeup bench had
  taken that as the trip point at code 0. The wakeup and delay benches now
  start their fine sweeps two points earlier and end them two points later,
  and fail when the first two points are not below half of VDD or the last
  is not above it. The offset and trim benches hand their fine sweeps to the
  offset extractor, which interpolates every interval itself.

5 Servo phase margin of 25 degrees
----------------------------------

The first follower servo of the split fast start, an OTA in unity gain from
DR to DL with 0.2 pF on DR, crossed unity gain near 410 kHz with about 40
degrees more phase lag than its two poles explain, and DL rang after phase A
(servo bench, tt). The reference units (W = 2 um, L = 8 um) at 2 nA have an
fT near 125 kHz, so they add delay above that frequency. DR was given
0.65 pF, which keeps the unity gain at 108 to 178 kHz and gives 54 to 70
degrees at the four corners (``signoff sim signoff/comparator.toml servo
--corner C``, schematic).

6 DL kicked by 2 mV when the servo ended
----------------------------------------

Closing the reference's diode switch with the compensation capacitor still
on DR dumped that capacitor's charge into DL, because DR sits one OTA offset
(about 4 mV) from DL. The fall of the OTA's tail also coupled into DL through
the pair's gates. The kick was -2.1 to -2.6 mV at every corner and decayed
only with the diode's 5 us time constant. The capacitor is now switched off
DR before the diode switch closes, and the OTA pair and output switch were
made smaller. DL's error 5 us after PD falls dropped to 0.4 to 1.6 mV
without mismatch (dac_wake bench, four corners).

7 Servo not settled at ss_cold with mismatch
--------------------------------------------

Sample 5 at ss_cold was still 6.6 mV off its final level 5 us after PD fell,
because phase A lands DL only to within the OTA's offset and the short
replica's mismatch. The servo phase at ss_cold was lengthened from 1.6 us to
about 2.5 us (timer capacitor L from 4 um to 5.4 um). The worst of 20
samples is now 3.93 mV on the schematic and 3.16 mV on the extracted core
(dac_wake bench, ss_cold).

8 Drawn core: devices too far from a tap
----------------------------------------

In the first drawn core, Magic's full DRC reported the latch-up rules LU.2
and LU.3 on the middle of the 12.5 um pair rows and on the inner DAC rows.
Guard rings round each group left those diffusions more than 15 um from any
tap. A tap strip now runs across each ring between the two pair rows and
between neighbouring DAC unit rows, butting the ring at both ends. The core
is clean in Magic's full rules and in the KLayout deck (``signoff run
signoff/core.toml``).

9 Summing stage out of saturation
---------------------------------

The fold's NMOS mirror (W/L 2/15) sat at a VDS of 0.11 to 0.14 V against a
vdsat near 0.2 V, and the PMOS sources had 0.16 to 0.2 V. The stage's gain
was 327, and the systematic offset at code 16 moved by up to 2 mV with
supply and temperature. The NMOS cascode gate is now a 40 um long diode of
two series parts and the VCP diode is 0.42/20, with shorter cascodes. The
mirror went to 1.5/20 to hold gm/ID at 10 or less (2/15 reached 10.5 at tt
and 12.1 at ss_cold once saturated). Every fold source now has at least
65 mV beyond vdsat, the gain is at least 2568 over the offset map, and the
offset at code 16 is within the map's 7.8 uV resolution (``make
offset-map``, schematic).

10 First stage trip away from X
-------------------------------

The starved inverter tripped 286 mV below to 461 mV above the mirror diode
X, moving with VDD. A plain NMOS with a 0.1 uA load, at the 1.5 um2 allowed
on OUTS, tripped 90 to 274 mV below X, because X sits at the mirror's far
higher current density. The first stage is now a small pair that compares
OUTS with X, and trips within 42 mV of X over the offset map.

11 Delay of 1.48 us at tt
-------------------------

Once the fold was saturated, FB and GB swung about 0.3 V at each decision
against 0.1 V before, and wide cascodes and a 4 um2 gain-stage gate slowed
the edge further (1.48 us at tt, delay bench). The cascodes were cut to
8/0.5 and 4/0.5 and the pair's PMOS load to 0.42/0.5. The delay is now
0.97 us at tt and 1.21 us at ss_hot on the schematic.

12 NaN from a narrow long NMOS at ss
------------------------------------

A 0.42 um by 20 um nfet_01v8 at low VDS makes the ss model return NaN, so
the first two-part cascode diode failed its operating point at 1.98 V and
-40 C. Both parts are now 0.5 um wide.

13 Slow decisions after a power-down cycle
------------------------------------------

With the saturated fold and the split DAC fast start together, the function
bench's decision at -3 mV, 5 us after the second power-down cycle, was
wrong at tt (OUT fell 5.64 us after PD). The folding nodes FA and FB are
parked at VDD and wake ahead of the NMOS mirror, so OUTS rose to 1.67 V in
the first microsecond. From there only the differential current of 3 mV
(about 18 nA) slewed it back, at about 0.1 V/us. Three changes were tried,
each with the wakeup_trimmed bench (5 mV, codes 0 and 31) on the extracted
core.

- OUTS held at X by a small transmission gate during phase A of the DAC
  fast start. The function bench passed, but wakeup_trimmed rose to 5.16 us
  at tt without mismatch, because phase A ends at 2.2 us while the tail
  node TP is still rising. Its common-mode step then pulled OUTS to VSS.
- The switch reference VREF raised from 0.1 to 0.3 uA, because it settles
  on the current switch's 4 pF of gate and its overshoot set the tail's
  split for over 2 us. wakeup_trimmed became 4.55 to 5.05 us over 20
  samples at tt, 2 outside.
- Built: a third timer in cmp_dacstart gives HOLD, which keeps OUTS at X
  until about 3.3 us at tt, after the tail has lifted TP. wakeup_trimmed
  is now 3.43 to 4.87 us over 20 samples at tt and at ss_cold, and the
  wakeup row 3.59 us at ss_cold.

A VBT boost in phase A was also tried and dropped. It sped the timers,
which are charged from VBT, so the servo phase ended early and codes 0 and
31 never settled.

14 Phase A starved at ss_cold
-----------------------------

In one mismatch sample at ss_cold the DAC line ended 221 mV low (dac_wake
bench, sample 12). The sinks of the phase-A stack and of the servo's OTA
had their gates switched to NB through NMOS pass gates. At 1.62 V and -40 C
such a gate passes NB's 0.65 V only in weak inversion, so the stack ran at
about a fifth of its 0.4 uA and DL rose at 30 mV/us. The sinks now keep
their gates on NB and are switched at their sources. Every one of 20
samples at tt and at ss_cold is then within 2.14 mV of its final level
5 us after PD falls.

15 Delay on the extracted core
------------------------------

On the extracted core the falling delay at 10 mV became 1.78 us at tt and
2.35 us at ss_hot, against 0.92 us at tt on the schematic (delay bench with
and without --schematic). The drawn core puts 56 to 78 fF of wiring on each
of FA, FB, GA and GB against the 10 fF estimated, and the saturated fold
swings these nodes by about 0.3 V at each decision. The delay row (3 us)
holds, and the stretch row (1.5 us) is missed on the falling edge at tt
(1.78 us), ss_hot (2.35 us) and ff_hot (2.20 us).

16 Trim step spread from the unit cells
---------------------------------------

The step across codes 15 to 17 spread by 6.6 % sigma over 20 samples at tt
on the schematic, with 0.616 mV in one sample. Runs that switched off one
group's mismatch at a time (the kit model's mult set to 1e9 on that group,
same 20 draws, ``signoff sim signoff/core.toml dac_step --corner tt
--schematic``) gave 2.08 % without the unit cells' mismatch, 5.97 %
without the NMOS tail mirror's, and no change beyond the noise of 20
samples for the feed, the PMOS tail, the pairs and the switch. A step
taken across the MSB transition adds up the errors of 30 units of about
2.3 % each. The tail mirror went from W/L 10/1 to 20/2. The feed was later
set to W = 17.8 um to centre the step once the fold was saturated, because
the step at tt without mismatch fell from 0.752 to 0.705 mV with the new
fold. On the extracted core the spread was then 6.9 % (20 samples at each
of tt, ss_cold and ff_hot). trim_step held at tt (0.656 to 0.839 mV), and 3
of the 40 samples at ss_cold and ff_hot fell outside 0.65 to 0.85 mV. Note
19 gives the larger units that this version uses.

17 Larger DAC units slow the DAC line
-------------------------------------

Three attempts to cut the unit cells' share were recorded, each on the
extracted core with the servo, dac_wake and dac_step benches.

- Units of W/L 4/16 (four times the area): 3.79 % step sigma on the
  schematic at tt, but the servo's phase margin at ss_cold fell to -23
  degrees (1.5 times the area gave 31 degrees, 2.25 times 13 degrees).
  Larger reference cells alone gave -32 degrees and larger bit units alone
  37 degrees, so the reference cells' own speed limits the loop.
- Each unit of four unit cells, two in parallel on two in parallel: 3.55 %
  on the schematic and 4.74 % extracted, 47 degrees of margin at ss_cold,
  but each bit's middle node rose to 0.15 V while DL ramped and took about
  1.5 us to settle. That pulled DL about 10 mV off after the hand-over, and
  dac_line_settled at ss_cold was 4.6 to 28.5 mV against 4 mV.
- The same with four times the OTA's current: 55 degrees, and
  dac_line_settled still 2.5 to 9.8 mV.

The units were returned to single cells. Reaching 4 % needs a DAC line
that can drive about four times the unit gate area, which is a change to
cmp_dacservo and cmp_dacstart.

18 Noise bench voided by its plot names
---------------------------------------

The first run of the noise bench at tt stopped with "no such plot named
noise1" and wrote no spectrum. ngspice numbers its plots across every
analysis of a session, and after the 17 operating points of the bisection
the spectra were no longer in noise1. The bench now notes the summary plot
in ``$curplot`` after ``.noise`` and reaches the spectra with ``setplot
previous``. The gain was first taken as the output spectrum over the input
spectrum, which is 0/0 where no device makes noise, so a silent circuit
stopped ngspice with an error instead of reading zero (seen on the kT/C test
deck with its resistor made noiseless). The gain now comes from an ``.ac``
of its own at the same operating point.

19 Larger bit units: model bins and the DAC line
------------------------------------------------

This attempt came after the three of note 17 and is the design of this
version. Single bit units of W/L 4/16 with W/L 2/8 reference units cut the
step's spread from 6.41 % to 3.51 % (20 samples at tt, ``signoff sim
signoff/core.toml dac_step --corner tt --schematic``). They also raised the
step by 16.6 % at tt and 21.0 % at ss_cold, and the servo kept only 35.4
degrees at ss_cold. A W = 4 um cell falls in another model bin than the
2 um reference cells, so the current ratio moves with process. Each unit
was then made of two W/L 2/16 cells in parallel, which shifts the step by a
flat 4 %, with the feed at W = 17.1 um. With the servo tail four times wider
the phase margin was 46.9 degrees, but DL was still 6.0 mV off 5 us after
PD fell at ss_cold, because the larger DL load holds an error left at the
hand-over. A longer servo phase alone (timer L = 7 um) gave 4.47 mV and a
trimmed wake-up of 5.23 us. With the tail eight times wider (14.4 uA during
the fast start only) and the timer at L = 7 um, the schematic gave a step
sigma of 3.46 %, every one of 60 samples within 0.65 to 0.85 mV, 49.7
degrees, 2.87 mV and 4.81 us at ss_cold.

The layout draws each slot of the unit array as two finger rows, with one
2/16 cell of a unit in each, and each 2/8 reference cell centred in its
slot beside a 2/16 dummy (layout/core.py). On the extracted core of this
version the step spreads by 3.1 % sigma and every one of 60 samples lies
within 0.65 to 0.85 mV: 0.722 to 0.798 mV at tt, 0.740 to 0.818 mV at
ss_cold and 0.705 to 0.780 mV at ff_hot (``signoff sim signoff/core.toml
dac_step``). The first drawing gave 3.5 % and the DAC line then failed at
ss_cold on the extracted core. Notes 20 and 21 give the two failures met
on the way, with their fixes.

20 Servo tail starved by its own input pair
-------------------------------------------

With the design of note 19 on the extracted core, dac_line_settled at
ss_cold reached 6.82 mV (2 of 20 samples over 4 mV) and wakeup_trimmed
5.72 us (9 of 20 over 5 us) (``signoff sim signoff/comparator.toml
dac_wake --corner ss_cold`` and the same for wakeup_trimmed). The servo's
phase margin was 57.1 degrees, so the loop was stable but slow. A
transient of sample 17 showed DL still 6.6 mV above its final level when
the diode switch closed at 5.13 us, and the diode-connected reference then
took a time constant of about 15 us to pull it in, since the gate load on
DL is four times that of the single-cell units. The servo's tail current
read 10.7 uA at the start of phase A and fell to about 2 uA as DL rose:
the OTA's W/L 4/0.5 PMOS pair needed so much gate-source voltage at
-40 C and 1.62 V that the tail left saturation, and DL slewed at only
0.33 V/us. A pair of W = 16 um keeps the tail in saturation. The same
sample then settles to within 0.13 mV of its final level before the
hand-over. On the extracted core: dac_line_settled at most 1.12 mV at
ss_cold, wakeup_trimmed 3.75 to 4.67 us at ss_cold, and the servo's phase
margin 65.8 to 77.6 degrees at the four corners (``signoff sim
signoff/comparator.toml servo``). A pair with its wells tied to the tail
node moved the settled level of the same sample 0.9 mV low and was not
kept.

21 Bit lines slow the falling edge
----------------------------------

The first drawing of the two-cell units gave each finger row its own drain
channel, so the bit 4 line ran eight times across the 190 um array at the
usual 0.5 um track pitch. The extraction put 371 fF on bit 4's line and
332 fF on bit 3's, of which 157 fF lay between the two. Through their
switches these lines load the summing nodes, which must swing back after a
large overdrive. The whole comparator run (``signoff run
signoff/comparator.toml``) then missed delay at ss_hot with 4.15 us on the
falling edge, and at tt with 3.03 us. With the bit lines' wiring
capacitance taken out of the extracted netlist the same tt deck gave
1.26 us, with a quarter of it 1.71 us. The two rows of each slot now face
away from each other and share one drain channel, and the drain tracks sit
at 1 um pitch. Bit 4's line fell to 147 fF and bit 3's to 125 fF, and the
falling edge to 1.99 us at tt and 2.66 us at ss_hot (``signoff sim
signoff/comparator.toml delay --corner tt,ss_cold,ss_hot,ff_hot``). A
1.5 um pitch gained only 25 ns at ss_hot for 14 % more area and was not
kept.

22 DC sweeps that forget their state
------------------------------------

Every point of the offset bench's DC sweeps fell back to dynamic gmin
stepping, 180 times in one run at tt without mismatch, in 70 s of CPU
(``signoff sim signoff/comparator.toml offset --corner tt --samples 0``).
The cause lies in the simulator's mode, not in one device. signoff's
start-up file sets ``ngbehavior=hsa``, and in HSPICE compatibility mode
ngspice 45 solves every dc point as a new operating point from its
junction guesses rather than from the point before. A sweep therefore
keeps no state, and the up and down sweeps cannot differ whatever the
circuit does. itl2 has no effect in that mode, because each point runs
under itl1 with at least 100 iterations. The fall-back itself only shows
that a cold start of this comparator takes more than 100 Newton
iterations: about 2000 at -15 mV, and none converged within 30000 at
+15 mV. The cold start is erratic rather than tied to one device. With
the other blocks ideal, a 1 GOhm load on DL, whose only DC path is the
reference's diode switch carrying no current, cut it from over 30000 to
74 iterations on the extracted core, but with the fold and output stage
in place it stayed near 2000.

The deck now leaves HSPICE compatibility once the netlist and its
mismatch draws are read (``unset ngbehavior`` and a sourced command file,
which makes ngspice read its flags again), so each point starts from the
one before. The input follows a path, a behavioural source driven by a
swept index, so that one sweep can run up and then down. Each of the two
sweeps holds its first five points at -15 mV, where its cold start falls
back at up to four of them. The coarse sweep then runs to +15 mV and back.
The fine sweep climbs to each window, crosses it in 20 uV steps, climbs to
+15 mV and comes down through the other window, so both windows are
reached from outside any hysteresis band. The post script fails the run
when a sweep falls back at more than five points, or when the log is
missing or cut short. The log does not say at which point a fall-back
happened, so a sweep whose cold start converged could still hide up to
five later fall-backs.

The same tt run now takes 10.0 s of CPU (5.5 s of it in ngspice) with 8
fall-backs, and gives the same vos_mv (-0.0095 mV) and hyst_mv
(-0.0010 mV). Over 20 mismatch samples at each of the four corners
(``signoff sim signoff/comparator.toml offset --corner
tt,ss_cold,ss_hot,ff_hot --samples 20``, 160 runs in 776 s of CPU) no
sweep fell back at more than five points, the untrimmed offsets were the
same -5.27 to +2.41 mV as before, and no_hysteresis read -0.0010 or
-0.0005 mV in 76 runs and 0.019 mV, one fine step, in 4. The old sweeps
could not show that step. With the planted positive feedback of about
50 nA, the old sweeps read hyst_mv -0.001 mV at tt in 174 s, and the new
ones read 7.28 to 10.14 mV over two samples at each corner. Not every
fall-back is in a lead-in. At tt sample 15 the coarse sweep also fell back
at both of its crossings, which probes of shorter sweeps showed, and
which itl2 = 1000 avoids at the cost of 18.7 s for the tt run. The delay
bench's trip search now runs in the same mode, with HSPICE compatibility
restored before its steps. At tt its fall-backs went from 86 to 7 and its
CPU from 55 s to 20 s, and its delays at the four corners are unchanged.

The first whole CI run with this bench (on the circuit with the DAC's
cascodes) failed 7 of 80 offset runs on the gate itself, at tt sample 15
and at five samples of ff_hot at 1.98 V and 27 C. Their coarse sweeps fell
back 6 times: three times in the lead-in and once or twice at its
crossings, found by cutting the sweep short at 4, 20, 34 and 50 points in
copies of the run. itl2 = 1000 did not change those counts. A 1 mV step
swings the output from rail to rail there. The coarse sweep only places
the fine windows, and a window placed from a point that lost its state
holds no crossing, so the run fails. The post script therefore allows the
coarse sweep one more fall-back at each of its two crossings and holds the
fine sweep to its lead-in. Those 80 runs then all give values, with
hyst_mv -0.0010 mV in 76 and 0.0190 mV in 4.

Three attempts came first. Four separate sweeps in ngspice's own mode,
each with five lead-in points, took 11.2 s and gave the same figures, but
each fine sweep started cold near its crossing, and with the planted
positive feedback the downward window started inside the band, settled on
the low branch and never crossed. A larger itl2 let the cold starts
converge on the low side but not at +15 mV, and the run took 70 s. Loads
of 1 GOhm on the servo's idle nodes (OT, OO, KS, OS and DC) shortened one
cold start but did not make the continued points converge faster.

23 Trim step after the bit lines moved down
-------------------------------------------

With the DAC's outputs brought to FA and FB through cascodes, the bit
lines sit on the cascodes' sources near 0.45 V in place of about 1.42 V.
The units then drew 8 % less than before against the same reference, and
the step at tt fell to 0.688 mV on the schematic, below the 0.69 mV of
trim_step_process (``signoff sim signoff/core.toml dac_step --corner tt
--samples 0 --schematic``). The feed was widened to W = 18.4 um. A later
core run drew one sample of trim_step_corners at 0.646 mV (ff_hot), so
the reference unit was lengthened to L = 8.25 um, which runs the bit
units 3 % above it and centres the step without more feed current. Every
change of the core's geometry also changes the order in which Magic
writes the extracted devices, and with it every sample's mismatch draw.
Parks that held CA, CB and the search unit's drain at VSS in power-down
moved one trim_step_corners sample to 0.861 mV at ss_cold and were taken
out again, so those nodes are left undriven while PD is high.

24 Clamps that cut the summing stage's gain
-------------------------------------------

The swing limiter is a pair of clamps between OUTS and the mirror diode X,
an NMOS with its gate on VCN and a PMOS with its gate on VCP. Clamps of
W/L 40 and 80 held OUTS between 0.59 V and 1.03 V after the 100 mV
overdrive, but near balance their weak-inversion conductance exceeded the
stage's own output conductance, and fold_gain fell to 37 at 85 C and
1.62 V (offset_map bench on the extracted core). A W/L 1 low-side clamp held OUTS at 0.38 V in
the low output state, where the output stage's pair then drew 6 to 11 nA
and the quiescent current rose to 5.347 uA against 5.3345 uA before the
limiter. VCP falls with VDD, so a W/L 1 high-side clamp conducted at
balance and fold_gain fell to 637 at tt, 85 C, 1.62 V and 0.1 V common
mode. Both clamps are now W/L 0.42/16. They keep fold_gain above 2977 and
the quiescent current at 5.334 uA, but they no longer keep the fold's
cascodes out of triode. At ss_hot, after the 100 mV overdrive, GB still
falls to 0.245 V and FB rises to 1.48 V, against 0.12 V and 1.54 V before.
The delay row is carried by the DAC's cascodes, which keep the bit lines
off the summing nodes (section 6 of the design review).

25 Keep-alive units that held DL back at wake-up
------------------------------------------------

The first keep-alive current of each cascode was one more DAC unit on DL.
In power-down DL is parked at VSS, so these units were off while CA and CB
charged to about 0.77 V, and at wake-up they drained them for about 4 us.
DL settled 3.4 mV low, and on the extracted core at ss_cold dac_line_settled read 4.33 mV
against 4 mV and wakeup_trimmed 5.66 us against 5 us (``signoff sim
signoff/comparator.toml dac_wake --corner ss_cold --samples 0``, and the
same for wakeup_trimmed). The keep-alive sinks are now two W/L 0.5/16
cells a side on NB, about 50 nA a side, which gave 1.10 mV and 3.88 us.

26 Keep-alive sinks shorted to VSS in the layout
------------------------------------------------

The keep-alive sinks first sat in one finger row of two array slots, with
a VSS dummy in each slot's other row. The two rows of a slot share one
drain channel, so the dummy's drain strap met the sink's, and LVS found CA
and CB shorted to VSS. Both finger rows of those slots now hold a sink
cell.

27 Supply current in power-down
-------------------------------

On the extracted core the new pd_current bench read 144 nA at code 0 and 328 nA at code 31 at
ff_hot, against 20 nA (``signoff sim signoff/comparator.toml pd_current
--corner ff_hot --samples 0``). Every PMOS of L = 0.15 um that sits off
with VDD across it leaked, and the leakage rises steeply with width: at
ff_hot 3.7 nA at W = 0.42 um, 37 nA at 0.84 um and 52 nA at 1 um. The
worst were the output inverter's and the PD inverter's PMOS (52 nA each),
the bit inverters (37 nA each at code 31), the fast start's timer edges
and gates (22 nA in all) and the VREF branch's series cut (15.6 nA). At
L = 0.25 um a W of 0.84 to 1 um leaks 3 to 4 pA, and at L = 0.35 um a W
of 0.42 um about 1 pA. Those lengths were given to every such device. The
worst corner now reads 1.98 nA, OUT's edges are no slower, and the
wake-up at ss_cold is 17 ns longer.

28 A planted fault that missed the simulated view
-------------------------------------------------

The fault pmos_pair_swapped edited only the schematic of cmp_input, while
the rows simulate the core extracted from its layout, so the fault never
reached the simulated circuit and was not caught. The patch now swaps the
PMOS pair's gates in layout/core.py and in the schematic together, the
core is drawn again before the run, LVS matches, and function_typical
reads 2 errors on the faulted copy (both decisions at 0.1 V common mode
inverted).
