# Vettle build and sign-off

PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
RTL := rtl/vettle_count.sv rtl/vettle_ctrl.sv rtl/vettle_logic.sv
CONFIG := signoff/vettle.toml
CONFIGS := signoff/vettle_core.toml signoff/vettle.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS := build/gds/vettle_core.gds
SHELL := /bin/bash

.PHONY: all rtl synth gds layout-png sweep sweep-coarse sweep-fine crossings ring-bins ring-codes-windows ring-codes-trims runts-all test unit signoff pending clean

all: rtl synth gds

# Icarus image for d_cosim
rtl: build/rtl/vettle_logic

build/rtl/vettle_logic: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $(RTL)

# Synthesised logic as kit cells for the power bench
synth: build/power/vettle_logic.sp

build/power/vettle_logic.v: $(RTL) scripts/synth_logic.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/power/synth.log -c scripts/synth_logic.tcl -- $@ > /dev/null

build/power/vettle_logic.sp: build/power/vettle_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(KIT_CELLS) $@

# Drawn core from its klayout.db script
gds: $(GDS)

$(GDS): layout/vettle_core.py
	mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/vettle_core.py $@

# Picture of the drawn core for the README
layout-png: $(GDS) layout/vettle_core_png.py
	GDS=$(GDS) PNG=doc/vettle_core.png klayout -zz -r layout/vettle_core_png.py

# Conversion sweep at typical
sweep: all
	set -o pipefail; signoff sim $(CONFIG) transfer --corner typ | tee build/sweep.log

# Every code in 0.4 fF coarse and 0.2 fF fine steps at typical, recorded in doc/
sweep-coarse sweep-fine: sweep-%: all
	$(PYTHON) scripts/code_sweep.py $*

# Shortest bench of each block at the crossings of the corners, recorded in doc/crossings.rst
crossings: all
	$(PYTHON) scripts/crossings.py

# Code bins of the ring over a swept window, one corner after another
RING_CORNERS ?= typ slow fast
ring-bins:
	mkdir -p build/ring_bins
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "ring_bins"\ndeck = "benches/ring_bins.sp"\nminutes = 120\n'; } > build/ring_bins.toml
	set -o pipefail; for corner in $(RING_CORNERS); do \
	  signoff sim build/ring_bins.toml ring_bins --corner $$corner -j 1 --out build/ring_bins/$$corner | tee build/ring_bins/$$corner.log || exit 1; \
	done

# Runts bench at every corner, one after another, recorded in doc/runts.rst
# Each corner's CPU time is kept beside its log as wall, user and system seconds.
RUNTS_CORNERS ?= typ slow fast ss_bcs_lowv_hot
runts-all: all
	mkdir -p build/runts
	@status=0; for corner in $(RUNTS_CORNERS); do \
	  echo "runts: $$corner"; \
	  rm -rf build/runts/$$corner; \
	  { TIMEFORMAT='%R %U %S'; time signoff sim $(CONFIG) runts --corner $$corner -j 1 --out build/runts/$$corner \
	    > build/runts/$$corner.log 2>&1 || status=1; } 2> build/runts/$$corner.cpu; \
	  tail -n 3 build/runts/$$corner.log; \
	done; \
	$(PYTHON) scripts/runts_record.py build/runts $(RUNTS_CORNERS) || status=1; \
	exit $$status

# Window drivers of the ring codes bench, committed with their generator
ring-codes-windows:
	$(PYTHON) scripts/ring_codes_windows.py

# Ring codes bench at trims 4'b0000 and 4'b1111, one run after another, recorded in doc/ring_codes_trims.rst
TRIM_CORNERS ?= typ slow fast ss_bcs_lowv_hot
TRIM_JOBS ?= 1
ring-codes-trims: all
	$(PYTHON) scripts/ring_codes_trims.py --corners $(TRIM_CORNERS) --jobs $(TRIM_JOBS)

# Tests and sign-off
test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Sign off each configuration whole
# Both configurations run at once, each into its own log, because the channel's
# power bench alone takes most of the run. Only PASS and OPEN (every miss listed as
# pending) let the build go on.
signoff: all pending
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "Signing off $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff.$$name.log | sed -u "s/^/[$$name] /" & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  tail -n 1 $$log; \
	  tail -n 1 $$log | grep -q "^SIGNOFF \(PASS\|OPEN\)" || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$' | sed 's/^/  /'

clean:
	rm -rf build
