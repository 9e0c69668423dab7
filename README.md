# fumtrim: trimmed rail-to-rail comparator for SKY130

## 1 Design

fumtrim is a continuous-time rail-to-rail comparator hard macro for the
analog peripheral set of a low-power microcontroller. It is built from
nfet_01v8 and pfet_01v8 only, runs from 1.62 V to 1.98 V over -40 C to 85 C,
accepts inputs from 0.1 V to VDD - 0.1 V and draws under 6 uA. Its offset is
trimmed once in production by a 5-bit SAR state machine that sets an
offset-binary current DAC, at 0.9 V common mode, 1.8 V and 27 C.

One tail current feeds a PMOS input pair. A current switch, whose gate sits
one PMOS diode below VDD, hands that current to an NMOS pair as the common
mode rises, so the two pairs share one tail and the 50/50 point lies at the
trim common mode. Both pairs fold into a folded-cascode summing stage with
its current sources held in saturation, whose single-ended output OUTS is
compared with the mirror diode X by a small pair, then driven rail to rail.
The trim DAC sinks binary-weighted unit currents from either summing node,
steered by NMOS switches onto one NMOS cascode a side, so its bit lines hold
still while the summing nodes swing, and two weak clamps from OUTS to X
limit the summing output's swing after a large overdrive. After power-down its gate line DL is brought back by a fast start: a
replica stack lands it in phase A, then a follower servo drives the
reference units' own gate until their drain DR sinks the feed, and the
reference's diode switch closes. OUTS is held at X until the tail has
settled, so a small input is not decided from a rail.

```
            IBIAS  PD
              |    |
          +---v----v---+   NB VBP VBT VCP VCN VREF PDB
          |  cmp_bias  |------------------------------------+
          +------------+                                    |
 INP --+  +---------------------------+  FA FB   +----------v+  OUTS X  +---------+
 INN --+->| cmp_core (drawn)          |--------->| cmp_fold  |--------->| cmp_out |--> OUT
          |  cmp_input  (pairs, tail) |  GA GB   +-----------+          +----^----+
TRIM4..0->|  cmp_trimdac (DAC)        |                                      | HOLD
SEARCH -->+------^--------------^-----+    +--------------+  PA FS    +------+-------+
                 | DL DR        | RUN      | cmp_dacservo |<----------| cmp_dacstart |
                 +--------------+----------+--------------+           +--------------+
```

The cells are hand-written SPICE in `cells/`, one block a file, with the
reason for each size beside the device. `cells/cmp_trimdac.spice` is typed
out by `cells/cmp_trimdac.py`. The core (both pairs, the tail and switch,
the DAC units, the reference and its switches) is drawn by
`layout/core.py` with gdstk into `build/gds/cmp_core.gds`. It is common
centroid, with each bit's units symmetric about the array's centre and the
reference units at the centre. A picture of it is `doc/core_layout.png`,
made by `make plot`. The trim state machine is `rtl/trim_sar.sv`, run in
ngspice through d_cosim with Verilator. Its Icarus testbench
`tb/trim_sar_model_tb.sv` takes every comparator decision from the
error-and-noise model, through the case file `tests/cases/logic_cases.txt`
written by `python3 -m fumtrim.logic_cases tests/cases/logic_cases.txt`.
The file holds 3042 parts at three common modes, 27 C and both temperature
ends, with unequal bit weights and other search shifts, and the model's
parameters are typed into `fumtrim/logic_cases.py` with the runs that made
them.

The error-and-noise model is `fumtrim/model.py`. A part's trip point at any
code is its raw offset at code 16 less the sum of its bits' weights, with
the step's drift taken from block simulations, each pair's share of the
tail and gm away from 0.9 V, and a delay of t0 + q / Vod. Its bench
(`benches/model.py`) runs the live search and the block simulations of one
sample in one ngspice session, and compares the model's trimmed offset with
the transistors' at the code that the transistors chose. The yield bench
(`benches/yield.py`) draws 1000 parts from the sigmas of 20 block
simulations of its own fixed seeds and the noise from `.noise`.

The datasheet is `doc/datasheet.rst`, with the production trim procedure
in `doc/trim_procedure.rst`, the design review in `doc/design_review.rst`
and the design failures met on the way in `doc/design_failures.rst`.

## 2 Ports

The top subcircuit `comparator` in `cells/comparator.spice` has the ports
below, in this order.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| INP, INN | input | 0.1 V to VDD - 0.1 V |
| IBIAS | input | 1 uA reference current, sunk by the macro |
| PD | input | power-down, active high; OUT is held low and every branch is off. OUT is valid 5 us after PD falls |
| TRIM4 .. TRIM0 | input | offset-binary trim code, 16 gives zero correction |
| SEARCH | input | high during the trim search, adds half a step |
| OUT | output | high when INP is above INN |

The trim start passes a two-flop synchroniser, so it may come from a
tester's own clock, and the search begins at the third clock edge that sees
it high. PD must be held high while VDD ramps up. The DAC line's fast start
runs at a power-up with PD low only when the supply ramp ends within the
timers' length. Only a 2 us ramp is characterised (the powerup bench).

## 3 Results

The figures below come from the specification check of the CI run of
commit f827d95 on a fresh clone (`signoff run signoff/comparator.toml` and
`signoff run signoff/core.toml` in `.ci/run`; their tables are
`build/signoff/NAME/spec/table.md`). Both configurations ended in SIGNOFF
PASS. The final commit differs from it only in no_hysteresis, which CI now
holds at 5 samples a corner, and in documents. The datasheet,
`doc/datasheet.rst`, gives every row at each corner, with the other figures
of the IP and the runs that made them. In the comparator's rows the core is
simulated from its extracted layout and every other block from its
schematic with estimated wire loads, which signoff reports as "met on the
schematic". The trim step rows run on the extracted core alone.

| Row | Limit | Result | Corners and samples | Source |
|---|---|---|---|---|
| quiescent_current | 6 uA | 5.33 uA (output low), 5.21 uA (output high) | tt, both output states | extracted core |
| delay | 3 us | 0.80 us (falling edge, ss_hot) | every corner, both edges | extracted core |
| offset_untrimmed | 10 mV either sign | -3.03 to +4.35 mV | 20 samples at tt, ss_cold, ff_hot, 27 C | extracted core |
| offset_trimmed | 1.5 mV | 0.37 mV | 20 samples at tt | extracted core |
| offset_trimmed_corners | 5 mV | 1.61 mV | 20 samples at every corner, 3 common modes | extracted core |
| wakeup | 5 us | 3.78 us | ss_cold | extracted core |
| model_agreement | 0.4 mV | 0.142 mV | 20 samples at tt | model against extracted core |
| function_typical, function_corners | 0 errors | 0 | tt, every corner | extracted core |
| servo_stability | at least 45 degrees | 61.7 degrees (ss_cold) | every corner | extracted core |
| logic_bench | 0 failures | 0 | Icarus, 3042 model cases | RTL and model |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL |
| logic_route | 0 violations | 0 | stock OpenROAD flow, sky130hd | routed logic |
| logic_setup_slack, logic_hold_slack | at least 0 ns | 1.6e5 ns, 0.154 ns | slow and fast Liberty, 5 % derate | routed logic |
| delay_stretch (stretch) | 1.5 us | 0.80 us | every corner, both edges | extracted core |
| trim_yield (stretch) | at least 99 % | 100 % | 1000 draws at tt | model |
| core_area (reported) | none | 52764 um2 | bounding box | layout |
| trim_step | 0.65 to 0.85 mV | 0.688 to 0.783 mV | 20 samples at tt | extracted core alone |
| trim_step_corners (project row) | 0.65 to 0.85 mV | 0.671 to 0.804 mV | 20 samples at ss_cold and ff_hot | extracted core alone |
| trim_step_process (project row) | 0.69 to 0.81 mV | 0.729 to 0.767 mV | tt, ss_cold, ff_hot at 1.8 V and 27 C, no mismatch | extracted core alone |
| wakeup_trimmed (project row) | 5 us | 4.61 us | 20 samples at tt and ss_cold, codes 0 and 31 at 5 mV | extracted core |
| dac_line_settled (project row) | 4 mV | 1.85 mV | 20 samples at tt and ss_cold | extracted core |
| sys_offset_mv (project row) | 0.5 mV either sign | within 0.004 mV (the bisection's resolution) | every corner at 1.62 and 1.98 V, -40 and 85 C, five common modes | extracted core |
| fold_gain (project row) | at least 1000 | 2982 | as sys_offset_mv | extracted core |
| mirror_margin_mv (project row) | at least 50 mV | 66.8 mV | as sys_offset_mv | extracted core |
| no_hysteresis (project row) | 0.02 mV either sign | -0.001 to 0.019 mV | 20 samples at every corner in this run, 5 in the final commit's CI | extracted core |
| dac_range (project row) | 5 % of 16 steps | 1.59 % (tt) | every corner | extracted core |
| pd_current (project row) | 20 nA | 1.72 nA (ff_hot), 0.41 nA at tt | every corner, codes 0 and 31 | extracted core |
| input_noise (project row) | 150 uV rms | 30.0 uV (ff_hot), 24.6 uV at tt | every corner, estimate from .noise | extracted core |

The delay at 10 mV is 0.65 us at tt on both edges and 0.80 us at worst
(falling edge, ss_hot), against 1.99 us and 2.66 us before the DAC's
outputs were cascoded. The no_hysteresis figure moves in steps of the fine
sweep's 20 uV, and 0.019 mV is one step.

The common_mode bench has no row, and probes devices by their schematic
names, so it runs on the schematic core
(`signoff sim signoff/comparator.toml common_mode --corner tt --schematic`).
At tt its 50/50 point is 0.894 V, the NMOS share at 0.9 V 0.53, at least
99 % of the tail reaches a pair, and gm_total spreads by 20.1 % across the
input range, against the plan's 15 % (run on commit f827d95).

Rows and parts not met or not built are listed, with their reasons, in
`signoff/pending`, which CI prints. None of them is a row of the
configurations: the gm spread across the input range, the fold's cascodes
that still leave saturation after a large overdrive, the nodes left
undriven in power-down or while the servo is off, and the CI time.

## 4 Sign-off

The project needs `signoff` (version 1.6c), the sign-off command installed
on the machine image. It runs every bench at the locked corners and mismatch
samples and holds each figure to the locked limits, of which the project
keeps unchanged copies. `signoff/comparator.toml` (kind models) judges the
whole comparator, with the core simulated from its extracted layout and the
other blocks on schematic. `signoff/core.toml` (kind analog) judges the
drawn core alone: Magic and KLayout DRC, Magic extraction with netgen LVS,
and the trim step on the extracted netlist. Only a run whose last line
reads SIGNOFF PASS is signed off. While rows stand in `signoff/pending`,
the run ends in SIGNOFF OPEN.

## 5 Set-up and use

Two commands do all the set-up on a fresh machine with the PDK and tools of
the machine image.

| Command | What it does |
|---|---|
| `make` | builds the d_cosim library and the gm/ID tables, and runs every bench at tt without mismatch, printing its figures and rows; it judges nothing |
| `make test` | runs pytest, the Icarus benches of the state machine and `signoff run` on each configuration |

`make` and `make test` first install the Python packages of
`requirements.txt` (gdstk among them, for the layout), which takes seconds
once they are there. `.ci/run` also installs the system packages and calls
`make test`. `make gds` draws the
core and `make plot` renews its picture. `make flow` takes the state
machine through the stock OpenROAD flow on sky130hd into `build/flow`, in
about a minute, and prints the routing violations and the worst setup and
hold slack that the `flow` bench gives signoff. `make sizing` prints every device with its gm/ID, |VGS|,
vdsat and mismatch at tt and ss_cold, read from the tables. The
sizing code uses numpy. scipy is installed too, because the gm/ID table
tests find the expected density of a synthetic table with its root finder.

Three longer runs are kept out of CI and write records into `doc/`, met or
not, each with the commands that made it.

| Command | Record |
|---|---|
| `make offset-map` | `doc/offset_map.rst` and `doc/offset_map.csv`: offset at code 16, the summing stage's gain and its sources' margin over 0.1 V to VDD - 0.1 V, 1.62 to 1.98 V and -40 to 85 C at the four corners, on the extracted core. Run on commit f827d95 with two jobs, beside a CI run. Every point is within the bisection's 7.8 uV, the least gain is 2982 and the least margin 66.8 mV |
| `make long-record` | `doc/long_record.rst`: offset before trim over 200 samples and after trim over 100, at tt, ss_cold and ff_hot. Run on commit 5fe7177, its two `signoff sim` commands in one clone, partly side by side (6380 s with eight jobs and 3232 s with three), and the record was written from their values. Offset before trim: sigma 1.43 to 1.88 mV, worst 5.27 mV (ff_hot). After trim at the trim condition: worst 0.38 mV; across corners and common modes: worst 2.21 mV. No sample misses a limit where its row applies |
| `make crossings` | `doc/crossings_record.rst`: the shortest bench of each block at the crossings of the ranges (slow and cold at 1.98 V, fast and cold, fast and hot at 1.62 V, sf and fs, the passives' opposite corners), a 0.2 us PD pulse, and the trim step at sf and fs. Run on commit 5fe7177 (1218 s on three cores). Every row is met but the stretch delay, which reaches 2.73 us at sf, 85 C and 1.98 V, where delay itself is met with 0.27 us to spare. The trim step at sf and fs lies within 0.721 to 0.813 mV over 40 samples |

The long record and the crossings record were made on commit 5fe7177, before
the DAC's outputs were cascoded, and have not been run again on this
version.

The production trim procedure is `doc/trim_procedure.rst`. The
datasheet's plots are in `doc/plots/`, where `doc/plots/README.rst` names
the run behind each one. `make plots` draws every PNG but the wake-up
again from the committed tables with matplotlib, and `make
overdrive-delay` and `make trim-offsets` renew the tables by simulation,
outside CI. `make wakeup-wave` simulates the wake-up waveform into
`build/plots`, since waveforms are never committed, and draws its plot.
`make datasheet-tables`, run after `make test`, writes
`doc/datasheet_figures.rst`, the datasheet's table of every row at each
corner, from that run's values. `make source-impedance` runs the trim search through 1 kOhm,
10 MOhm and 100 MOhm on each input and measures the input capacitance,
for the procedure's limit on the tester's source impedance (about 15
minutes on two cores).

CI was timed on this machine, which has 8 cores, with fresh clones and an
empty HOME, as below. The target is 20 minutes on 8 cores, and CI's own
limit is two hours.

| Run | Commit | Cores | Time | Result |
|---|---|---|---|---|
| `bash .ci/run` | bbad145 | 8, nothing beside it | 1360 s | failed: 7 offset runs stopped on the fall-back gate, since mended (design failure 22); no_hysteresis then ran at tt alone |
| `SIGNOFF_FLAGS="-j 6" taskset -c 2-7 bash .ci/run` | f827d95 | 6, beside a two-core run that was later stopped | 2456 s | rc 0, both configurations SIGNOFF PASS; the faults took 633 s of it, because positive_feedback reran no_hysteresis over 20 samples at four corners |
| `SIGNOFF_FLAGS="-j 6" taskset -c 2-7 bash .ci/run` | 38fbd09 | 6, beside the two-core run below and the offset map, overdrive and trim-offset runs | 2579 s | rc 0, both configurations SIGNOFF PASS, 379 tests passed |
| `SIGNOFF_FLAGS="-j 2" taskset -c 0,1 bash .ci/run` | 38fbd09 | 2 | not finished | started at 13:54 UTC and stopped after about 3000 s, still in the comparator's rows (wakeup_trimmed had begun), to leave the machine to the eight-core run below; the two-hour limit is not shown to hold on two cores |
| `bash .ci/run` | 9ca187e | 8, nothing beside it | 1567 s | rc 0, both configurations SIGNOFF PASS (the comparator's rows 1159 s, its faults 87 s) |

The 20-minute target on 8 cores is therefore missed, by about 370 s. One offset run at tt without
mismatch now takes 10.0 s of CPU against 70 s before its sweeps kept their
state (`signoff sim signoff/comparator.toml offset --corner tt --samples 0`,
design failure 22), and the delay bench's run 20 s against 55 s. The
largest costs are now wakeup_trimmed (about 46 s of CPU a run, 40 runs)
and the offset map's bisections (about 45 s a run, 16 runs).
