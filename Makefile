# ---------------------------------------------------------------------------
# Makefile  Build, typical benches and tests of the trimmed comparator
# ---------------------------------------------------------------------------

PYTHON    ?= python3
SIGNOFF   ?= signoff
# extra flags of signoff run, for instance SIGNOFF_FLAGS="-j 2" for a two-core timing
SIGNOFF_FLAGS ?=
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES   := iq delay offset wakeup trim function common_mode offset_map
LOGIC_RUN ?= build/logic/bench
MAP_RUN   ?= build/offset_map
MAP_JOBS  ?= 2
export TMPDIR ?= /tmp

.PHONY: all cosim tables sizing typical offset-map test pytest logic-bench logic-reset signoff clean

all: cosim tables typical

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

typical: cosim
	for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/comparator.toml $$bench --corner tt --samples 0 || echo "$$bench: see the rows above"; \
	done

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
# Tests
# ---------------------------------------------------------------------------

test: cosim pytest logic-bench signoff

pytest: cosim tables
	$(PYTHON) -m pytest -q tests

logic-bench: logic-reset
	mkdir -p $(LOGIC_RUN)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_RUN)/trim_sar_tb.vvp tb/trim_sar_tb.sv rtl/trim_sar.sv
	vvp -N $(LOGIC_RUN)/trim_sar_tb.vvp +sweep +start=alternate

logic-reset:
	mkdir -p $(LOGIC_RUN)
	iverilog -g2012 -Wall -Wno-timescale -o $(LOGIC_RUN)/trim_sar_reset_tb.vvp tb/trim_sar_reset_tb.sv rtl/trim_sar.sv
	vvp -N $(LOGIC_RUN)/trim_sar_reset_tb.vvp

signoff:
	for config in $(CONFIGS); do $(SIGNOFF) run $(SIGNOFF_FLAGS) $$config || exit 1; done

clean:
	rm -rf build
