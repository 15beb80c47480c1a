# ==============================================================================
# Makefile  build, block benches and tests of huia-doubler
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
KIT      := $(PDK_ROOT)/ihp-sg13g2
ROOT     := $(abspath .)
RUN      ?= build/blocks
IVERILOG ?= iverilog

.PHONY: all rtl layout rules block test unit signoff loadstep crossings startup-crossings clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for d_cosim (Icarus VPI image)
# ------------------------------------------------------------------------------
rtl: build/rtl/huia_sequencer.vvp

build/rtl/huia_sequencer.vvp: rtl/huia_sequencer.sv rtl/huia_sequencer_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s huia_sequencer_cosim -o $@ $^

# ------------------------------------------------------------------------------
# Drawn core and the merged netlist that its benches run on
# ------------------------------------------------------------------------------
LAY := build/lay

layout: $(LAY)/huia_core_merged.spice

$(LAY)/huia_core.gds: layout/build.sh layout/huia_core.tcl layout/resistor_marks.py
	layout/build.sh $(LAY) huia_core

# An empty core_netlist makes signoff write Magic's netlist, not the merged one.
build/extracted/huia_core.spice: $(LAY)/huia_core.gds $(wildcard spice/*.spice)
	signoff extract signoff/huia_core.toml huia_core -D core_netlist=

$(LAY)/huia_core_merged.spice: build/extracted/huia_core.spice layout/merge.py
	python3 layout/merge.py $< $@

# Own checks of LU.b and the wide-metal spacing rules
PYTHON_EXE ?= python3

rules: $(LAY)/huia_core.gds
	$(PYTHON_EXE) layout/rules.py $< --cell huia_core

# ------------------------------------------------------------------------------
# One block bench by hand:  make block B=benches/blocks/vco.sp RUN=build/w1
# ------------------------------------------------------------------------------
$(RUN)/.spiceinit:
	mkdir -p $(RUN)
	sed -e 's|\$$PDK_ROOT/\$$PDK|$(KIT)|g' -e 's|\$$PDK_ROOT|$(PDK_ROOT)|g' $(KIT)/libs.tech/ngspice/.spiceinit > $@
	echo 'set num_threads=1' >> $@
	echo "setcs sourcepath = ( \$$sourcepath $(ROOT) )" >> $@

block: $(RUN)/.spiceinit
	cd $(RUN) && ngspice -b $(ROOT)/$(B) 2>&1 | tee $(notdir $(basename $(B))).log

# ------------------------------------------------------------------------------
# Main job: typical load step and its plot
# ------------------------------------------------------------------------------
STEP_RUN := build/signoff/mpvd.sim.loadstep/spec/loadstep/typical

loadstep: rtl layout
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install --quiet matplotlib
	signoff sim signoff/mpvd.toml loadstep --corner typical --samples 0
	python3 benches/lib/plot_step.py $(STEP_RUN)/step.txt doc/loadstep_typical.png

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
CROSSINGS ?= typical ss_cold ff_hot_low ss_passives_fast ff_passives_slow
CROSS_BENCHES ?= bias biasstart divider amp vco supervisor core

crossings:
	mkdir -p build/crossings
	for bench in $(CROSS_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench.$$corner.txt 2>&1 || true; \
	    tail -n 2 build/crossings/$$bench.$$corner.txt | head -n 1; \
	  done; \
	done

# Whole-loop start-up at the crossings of process, supply and temperature that
# the sign-off corners leave out, on the extracted core; about 25 minutes of
# one core each, four at a time
START_CROSSINGS ?= tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_low_hot \
                   ss_high_cold ss_high_hot ff_low_cold ff_high_cold ff_hot_low
START_JOBS ?= 4

startup-crossings: rtl layout
	mkdir -p build/crossings
	printf '%s\n' $(START_CROSSINGS) | xargs -P $(START_JOBS) -I{} sh -c \
	  'signoff sim benches/crossings.toml startup --corner {} --samples 0 --out build/crossings/startup.{} \
	     > build/crossings/startup.{}.txt 2>&1; tail -n 2 build/crossings/startup.{}.txt | head -n 1'

# ------------------------------------------------------------------------------
# Tests: unit tests, then the whole sign-off
# ------------------------------------------------------------------------------
test: rtl unit rules signoff

unit:
	python3 -c "import pytest" 2>/dev/null || python3 -m pip install --quiet pytest
	python3 -m pytest -q tests

signoff: rtl layout
	signoff lock
	signoff run signoff/huia_core.toml 2>&1 | tee build/signoff_core.log
	signoff run signoff/mpvd.toml 2>&1 | tee build/signoff.log
	@echo "---- signoff/pending ----"; cat signoff/pending
	@tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
