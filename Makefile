# Build and check rules of the pixel project.

SHELL    := /bin/bash
.SHELLFLAGS := -o pipefail -c

IVERILOG ?= iverilog
VVP      ?= vvp
BUILD    := build
RTLB     := $(BUILD)/rtl

.PHONY: all rtl layout layout-picture decks sim long crossings test unit sequencer-bench sequencer-reset signoff clean

PYTHON   ?= python3
VENV     := $(BUILD)/venv
SIGNOFF  ?= signoff

all: rtl layout

# ---- Layout ------------------------------------------------------------------

KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Draw the core from the kit's PCells. The PCell library only registers inside
# KLayout itself, so the script runs under klayout -zz.
layout: $(BUILD)/gds/core.gds

$(BUILD)/gds/core.gds: layout/core.py layout/comparator.py layout/offset_pump.py layout/draw.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/core.py

# Write the datasheet's picture of the core from its GDS.
layout-picture: $(BUILD)/gds/core.gds
	$(LAYOUT_PYTHON) layout/picture.py $< doc/core_layout.png

# ---- Benches -----------------------------------------------------------------

# Rewrite the generated decks from their writer.
decks:
	$(PYTHON) benches/write_decks.py

# Whole-pixel stream at the typical corner.
sim: rtl layout
	$(SIGNOFF) sim signoff/pixel.toml stream --corner typ

# Stream variants outside CI, logs in build/long: the first bit a hit, and the
# hold started at 0 V and at vdd, at the typical and the two far corners.
long: rtl layout
	@mkdir -p $(BUILD)/long
	$(PYTHON) benches/write_decks.py --first-bit 1 --out benches/stream_first_hit.sp
	$(PYTHON) benches/write_decks.py --first-bit 0 --hold 0 --out benches/stream_hold_low.sp
	$(PYTHON) benches/write_decks.py --first-bit 0 --hold '{vdd}' --out benches/stream_hold_high.sp
	for corner in typ slow_cold fast_hot; do \
	  for bench in stream_first_hit stream_hold_low stream_hold_high; do \
	    $(SIGNOFF) sim benches/long.toml $$bench --corner $$corner | tee $(BUILD)/long/$$bench.$$corner.log || exit 1; \
	  done; \
	done

# Each block's shortest bench once at the crossings of the supply, temperature
# and passive ranges, outside CI; logs in build/crossings. Each corner runs
# under its own configuration name, so make -j4 crossings keeps them apart.
# Every bench runs even when an earlier one misses a row, and the target fails
# if any run missed or broke.
CROSSINGS := slow_cold_high fast_hot_low fast_wcs slow_bcs

crossings: $(addprefix crossing-,$(CROSSINGS))

crossing-%: rtl layout
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in delay comparator_noise threshold timeout; do \
	  at=$$( [ $$bench = threshold ] && echo "--at cdet=4e-14" ); \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $* $$at -D crossing=$* \
	    > $(BUILD)/crossings/$$bench.$*.log 2>&1 || status=1; \
	  grep '^row' $(BUILD)/crossings/$$bench.$*.log || echo "$$bench at $*: no row judged, see $(BUILD)/crossings/$$bench.$*.log"; \
	done; \
	exit $$status

# ---- Tests -------------------------------------------------------------------

$(VENV)/bin/pytest:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest numpy

unit: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q tests

# Run both configurations, and fail after both if either fails.
signoff: rtl layout
	@status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run signoff/pixel.toml || status=1; \
	exit $$status

test: rtl layout unit sequencer-bench sequencer-reset signoff
	@echo "pending items:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)

# ---- Wake-up sequencer (Icarus, loaded by ngspice d_cosim) ----------------

rtl: $(RTLB)/wake_sequencer.vvp

$(RTLB)/wake_sequencer.vvp: rtl/wake_sequencer.sv
	@mkdir -p $(RTLB)
	$(IVERILOG) -g2012 -s wake_sequencer -o $@ $<

$(RTLB)/tb_wake_sequencer.vvp: rtl/tb_wake_sequencer.sv rtl/wake_sequencer.sv
	@mkdir -p $(RTLB)
	$(IVERILOG) -g2012 -s tb_wake_sequencer -o $@ $^

$(RTLB)/tb_wake_reset.vvp: rtl/tb_wake_reset.sv rtl/wake_sequencer.sv
	@mkdir -p $(RTLB)
	$(IVERILOG) -g2012 -s tb_wake_reset -o $@ $^

# Each prints its figure line last; the vvp log is kept beside the vvp.
# Fails when the simulation does not run or does not print its figure.
sequencer-bench: $(RTLB)/tb_wake_sequencer.vvp
	$(VVP) -n $< | tee $(RTLB)/tb_wake_sequencer.log
	@grep -q '^failures = [0-9]' $(RTLB)/tb_wake_sequencer.log
	@grep '^failures = ' $(RTLB)/tb_wake_sequencer.log | tail -n 1

sequencer-reset: $(RTLB)/tb_wake_reset.vvp
	$(VVP) -n $< | tee $(RTLB)/tb_wake_reset.log
	@grep -q '^unknown_outputs = [0-9]' $(RTLB)/tb_wake_reset.log
	@grep '^unknown_outputs = ' $(RTLB)/tb_wake_reset.log | tail -n 1
