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

The DAC gate line is parked at VSS in power-down and is charged again by
its own 2 nA unit currents, so it needs about 23 us to reach 90 % at tt.
Decisions 5 mV from the static trip point at codes 0 and 31 are wrong for
that long. No fix is built yet. A fast start that precharges the line to a
replica level is listed in signoff/pending, and the project row
wakeup_trimmed fails until it exists.

4 Bench failures
----------------

Three mistakes in the ngspice control language voided bench runs before
any figure was taken.

- A vector made with ``let`` belongs to the plot of its analysis and is gone
  after the next analysis, so sweep limits came out empty. Each result is
  now copied into a ``set`` variable at once.
- In a control ``let``, ``>`` and ``<`` redirect output and input, which
  wrote a file named ``10m`` and left the comparison empty. The benches use
  ``gt`` and ``lt``.
- A fine sweep whose stop value fell on its last point lost that point to
  rounding, and the offset extractor rightly refused the short sweep. Each
  sweep now ends 1 uV (5 % of a step) beyond its span.
