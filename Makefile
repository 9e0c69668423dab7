# ---------------------------------------------------------------------------
# Makefile  Build, typical benches and tests of the trimmed comparator
# ---------------------------------------------------------------------------

PYTHON    ?= python3
SIGNOFF   ?= signoff
# extra flags of signoff run, for instance SIGNOFF_FLAGS="-j 2" for a two-core timing
SIGNOFF_FLAGS ?=
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES   := iq pd_current delay overdrive noise offset offset_map dac_range wakeup wakeup_trimmed dac_wake servo trim function powerup
LOGIC_RUN ?= build/logic/bench
LOGIC_CASES := tests/cases/logic_cases.txt
MAP_RUN   ?= build/offset_map
MAP_JOBS  ?= 2
FLOW_RUN  ?= build/flow
export TMPDIR ?= /tmp

.PHONY: all requirements cosim tables gds plot sizing typical offset-map flow test pytest logic-bench logic-reset signoff long-record \
        crossings datasheet-tables plots wakeup-wave overdrive-delay trim-offsets source-impedance clean

all: requirements cosim tables gds typical

# ---------------------------------------------------------------------------
# Python packages
# ---------------------------------------------------------------------------
# gdstk, scipy, matplotlib and pytest are not on the machine image. pip
# returns at once when they are already installed.

requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ---------------------------------------------------------------------------
# Trim state machine for d_cosim
# ---------------------------------------------------------------------------
# vlnggen names its output after a .v source only, so the .sv build lands in
# a file called .so. Its exit status is 0 even when Verilator fails, so the
# rename is what turns a failed build into a failed target.

cosim: build/cosim/trim_sar_cosim.so

build/cosim/trim_sar_cosim.so: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && { ngspice vlnggen -- -j 2 --top-module trim_sar_cosim ../../rtl/trim_sar.sv ../../rtl/trim_sar_cosim.sv > vlnggen.log 2>&1 && mv .so trim_sar_cosim.so || { cat vlnggen.log; exit 1; }; }

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

gds: build/gds/cmp_core.gds

build/gds/cmp_core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

# committed core picture
plot: build/gds/cmp_core.gds
	$${PYTHON_EXE:-python3} layout/plot.py $< doc/core_layout.png

# ---------------------------------------------------------------------------
# gm/ID tables
# ---------------------------------------------------------------------------

TABLES := $(foreach corner,tt ss_cold ss_hot ff_hot,$(foreach device,nfet_01v8 pfet_01v8,build/gmid/$(corner)_$(device).npz))

tables: $(TABLES)

$(TABLES) &: fumtrim/gmid.py signoff/comparator.limits.toml
	$(PYTHON) -m fumtrim.gmid

sizing: tables
	$(PYTHON) -m fumtrim.sizing

# ---------------------------------------------------------------------------
# Typical benches, one corner, no mismatch
# ---------------------------------------------------------------------------
# signoff sim exits non-zero on any missed row, open ones too. Every bench is
# run and printed here, and the judgement is left to make test.

# common_mode probes devices by their schematic names, which the extracted
# core renumbers, so it runs on the schematic.
typical: cosim gds
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/comparator.toml $$bench --corner tt --samples 0 || echo "$$bench: see the rows above"; \
	done
	$(SIGNOFF) sim signoff/comparator.toml common_mode --corner tt --schematic || echo "common_mode: see the figures above"

# ---------------------------------------------------------------------------
# Offset map over supply and temperature
# ---------------------------------------------------------------------------
# A missed row makes signoff sim exit non-zero, and the record is written
# met or not. A run that failed leaves no figures, and the record step fails.

MAP_SIM := $(SIGNOFF) sim signoff/comparator.toml offset_map --corner tt,ss_cold,ss_hot,ff_hot \
           --at vdd=1.62,1.8,1.98 --at temp=-40,27,85 --samples 0

offset-map:
	-$(MAP_SIM) -j $(MAP_JOBS) --out $(MAP_RUN)
	$(PYTHON) -m fumtrim.offset_map $(MAP_RUN)/spec/offset_map --expect 36 \
	  --csv doc/offset_map.csv --rst doc/offset_map.rst --command "$(MAP_SIM)"

# ---------------------------------------------------------------------------
# Trim state machine through the stock OpenROAD flow
# ---------------------------------------------------------------------------

flow:
	flow/run.sh $(FLOW_RUN)

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test: requirements cosim gds pytest logic-bench signoff

pytest: cosim tables
	$(PYTHON) -m pytest -q tests

# The case file is written again and compared with the committed one, so
# that the bench never runs on the answers of an older model.
logic-bench: logic-reset
	mkdir -p $(LOGIC_RUN)
	$(PYTHON) -m fumtrim.logic_cases $(LOGIC_RUN)/logic_cases.txt > /dev/null
	cmp $(LOGIC_CASES) $(LOGIC_RUN)/logic_cases.txt
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_RUN)/trim_sar_model_tb.vvp tb/trim_sar_model_tb.sv rtl/trim_sar.sv
	vvp -N $(LOGIC_RUN)/trim_sar_model_tb.vvp +cases=$(LOGIC_CASES)

logic-reset:
	mkdir -p $(LOGIC_RUN)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_RUN)/trim_sar_reset_tb.vvp tb/trim_sar_reset_tb.sv rtl/trim_sar.sv
	vvp -N $(LOGIC_RUN)/trim_sar_reset_tb.vvp

signoff: gds
	for config in $(CONFIGS); do $(SIGNOFF) run $(SIGNOFF_FLAGS) $$config || exit 1; done

# ---------------------------------------------------------------------------
# Long mismatch record, outside CI
# ---------------------------------------------------------------------------
# signoff sim exits non-zero on a missed sample. The record lists the miss,
# and a run that left no values fails in the record writer.

RECORD_JOBS ?= 8
RECORD_INTRO  := The core is simulated from its extracted layout and the other blocks from their schematics, which the netlist column names schematic as signoff does.
RECORDS     := build/records
OFFSET_RECORD := $(SIGNOFF) sim signoff/comparator.toml offset --corner tt,ss_cold,ff_hot --samples 200
TRIM_RECORD   := $(SIGNOFF) sim signoff/comparator.toml trim --corner tt,ss_cold,ff_hot --samples 100

long-record: cosim gds
	-$(OFFSET_RECORD) -j $(RECORD_JOBS) --out $(RECORDS)/offset
	-$(TRIM_RECORD) -j $(RECORD_JOBS) --out $(RECORDS)/trim
	$(PYTHON) -m fumtrim.record --limits signoff/comparator.limits.toml \
	  --heading "Long mismatch record" --intro "$(RECORD_INTRO)" \
	  --section "Offset before trim, 200 samples" "$(OFFSET_RECORD)" $(RECORDS)/offset/spec/values.csv \
	  --section "Offset after trim, 100 samples" "$(TRIM_RECORD)" $(RECORDS)/trim/spec/values.csv \
	  doc/long_record.rst

# ---------------------------------------------------------------------------
# Crossings record, outside CI
# ---------------------------------------------------------------------------

crossings: cosim gds
	signoff/records/crossings.sh $(RECORDS)/crossings doc/crossings_record.rst $(RECORD_JOBS)

# ---------------------------------------------------------------------------
# Datasheet figures from a whole sign-off run
# ---------------------------------------------------------------------------
# Run after make test. DATASHEET_RUN names the run in the generated table.

DATASHEET_RUN ?= make test in this checkout

datasheet-tables:
	$(PYTHON) -m fumtrim.datasheet --run "$(DATASHEET_RUN)" \
	  --config signoff/comparator.toml build/signoff/comparator/spec/values.csv \
	  --config signoff/core.toml build/signoff/core/spec/values.csv doc/datasheet_figures.rst

# ---------------------------------------------------------------------------
# Datasheet plots
# ---------------------------------------------------------------------------
# plots draws every PNG but the wake-up from the committed tables. Each
# table target runs its simulation outside CI and names the command in the
# table's first line. The wake-up waveform is never committed, so
# wakeup-wave simulates it into build/ and draws its PNG itself.

PLOT_RUNS     := build/plots
PLOT_JOBS     ?= 2
WAVE_SIM      := $(SIGNOFF) sim signoff/records/plots.toml wakeup_wave --corner ss_cold --samples 0
OVERDRIVE_SIM := $(SIGNOFF) sim signoff/comparator.toml overdrive --corner tt,ss_cold,ss_hot,ff_hot --samples 0
TRIM_SIM      := $(SIGNOFF) sim signoff/comparator.toml trim --corner tt

plots:
	$(PYTHON) -m fumtrim.plots offset-map doc/offset_map.csv doc/plots/offset_map.png
	$(PYTHON) -m fumtrim.plots overdrive doc/plots/overdrive.csv doc/plots/overdrive.png
	$(PYTHON) -m fumtrim.plots trim doc/plots/trim_offsets.csv doc/plots/trim_offsets.png

wakeup-wave: cosim gds
	rm -rf $(PLOT_RUNS)/wakeup_wave
	$(WAVE_SIM) --out $(PLOT_RUNS)/wakeup_wave
	$(PYTHON) -m fumtrim.plot_data wave $(PLOT_RUNS)/wakeup_wave/spec/wakeup_wave/ss_cold/wakeup_wave.dat \
	  --csv $(PLOT_RUNS)/wakeup_wave.csv --command "$(WAVE_SIM)"
	$(PYTHON) -m fumtrim.plots wakeup $(PLOT_RUNS)/wakeup_wave.csv doc/plots/wakeup_wave.png \
	  --title "Wake-up at ss_cold, code 0, 5 mV above the trip point"

# A missed row makes signoff sim exit non-zero, and its values are still
# plotted. A run that left no values fails in the table writer.
overdrive-delay: cosim gds
	rm -rf $(PLOT_RUNS)/overdrive
	-$(OVERDRIVE_SIM) -j $(PLOT_JOBS) --out $(PLOT_RUNS)/overdrive
	$(PYTHON) -m fumtrim.plot_data overdrive $(PLOT_RUNS)/overdrive \
	  --csv doc/plots/overdrive.csv --command "$(OVERDRIVE_SIM)"

trim-offsets: cosim gds
	rm -rf $(PLOT_RUNS)/trim
	-$(TRIM_SIM) -j $(PLOT_JOBS) --out $(PLOT_RUNS)/trim
	$(PYTHON) -m fumtrim.plot_data trim $(PLOT_RUNS)/trim/spec/values.csv \
	  --csv doc/plots/trim_offsets.csv --command "$(TRIM_SIM)"

# Trim through a high source impedance, with the input capacitance at each
# process at the trim condition. The trim procedure quotes both.
SOURCE_SIM := $(SIGNOFF) sim signoff/records/plots.toml trim_source --corner tt --samples 20 --at rsource=1e3,1e7,1e8
CAP_SIM    := $(SIGNOFF) sim signoff/records/plots.toml input_cap --corner tt,ss_cold,ff_hot --at vdd=1.8 --at temp=27 --samples 0

source-impedance: cosim gds
	$(CAP_SIM) --out $(PLOT_RUNS)/input_cap
	$(SOURCE_SIM) -j $(PLOT_JOBS) --out $(PLOT_RUNS)/trim_source

clean:
	rm -rf build
