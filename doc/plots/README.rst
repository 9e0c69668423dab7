Datasheet plots
===============

Each plot is drawn by ``python3 -m fumtrim.plots`` from a table, and ``make
plots`` draws all but the wake-up plot again from the committed tables.
Each table is written by its own make target, which runs the simulation
below outside CI and puts that command in the table's first line. The
wake-up waveform is not committed: ``make wakeup-wave`` writes it into
build/plots and draws its plot from there. The circuit is the core extracted from
its layout with the other blocks on schematic.

The table below names the data and the run behind each plot.

================  =================  ====================  =====================================================================
Plot              Data               Target                Command
================  =================  ====================  =====================================================================
offset_map.png    ../offset_map.csv  make offset-map       ``signoff sim signoff/comparator.toml offset_map --corner
                                                           tt,ss_cold,ss_hot,ff_hot --at vdd=1.62,1.8,1.98 --at temp=-40,27,85
                                                           --samples 0``
wakeup_wave.png   build/plots/       make wakeup-wave      ``signoff sim signoff/records/plots.toml wakeup_wave --corner ss_cold
                                                           --samples 0``
overdrive.png     overdrive.csv      make overdrive-delay  ``signoff sim signoff/comparator.toml overdrive --corner
                                                           tt,ss_cold,ss_hot,ff_hot --samples 0``
trim_offsets.png  trim_offsets.csv   make trim-offsets     ``signoff sim signoff/comparator.toml trim --corner tt``
================  =================  ====================  =====================================================================

The offset map is taken at code 16 without mismatch, and its bisection
resolves 7.8 uV. The corners ss_cold and ss_hot share one process, so at
equal supply and temperature their lines coincide.

The wake-up waveform is the slowest case of the wakeup_trimmed bench at
ss_cold without mismatch (code 0, 5 mV above the trip point, inner nodes
started at the wrong rail). Its deck, ``benches/wakeup_wave.sp``, repeats
that bench's circuit and start-up for this one case and saves PD, DL and
OUT. It is run from ``signoff/records/plots.toml``, a configuration that
CI does not run.

The trimmed offsets are the magnitudes that the rows offset_trimmed
(0.9 V) and offset_trimmed_corners (largest of the three common modes)
judge, from 20 mismatch samples at tt. The table writer takes the
``spec/values.csv`` of any signoff sim run of the trim bench, so a longer
mismatch record can replace these data.
