# ----------------------------------------------------------------------------
# Makefile : build, benches and sign-off of limner-rc
# ----------------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/limner-rc.toml
CORES   ?= $(shell nproc)

KIT_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY   := $(KIT_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(KIT_LIB)/spice/sky130_fd_sc_hd.spice

CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot

.PHONY: all logic-spice typ corners mc test pytest signoff pending core model logic datasheet clean

all: logic-spice

# ----------------------------------------------------------------------------
# Search logic as kit cells
# ----------------------------------------------------------------------------

build/lrc_cal.json: rtl/lrc_cal.sv rtl/lrc_cal.tcl
	@mkdir -p build
	TMPDIR=/tmp LRC_LIBERTY=$(LIBERTY) yosys -q -l build/lrc_cal.yosys.log -c rtl/lrc_cal.tcl

build/lrc_cal.sp: build/lrc_cal.json scripts/json_to_spice.py
	$(PYTHON) scripts/json_to_spice.py $< $(CELL_SPICE) --top lrc_cal --output $@

logic-spice: build/lrc_cal.sp

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

typ: logic-spice
	$(SIGNOFF) sim $(CONFIG) cal im3 --corner tt -j $(CORES)

corners: logic-spice
	$(SIGNOFF) sim $(CONFIG) cal im3 --corner $(CORNERS) -j $(CORES)

mc: logic-spice
	$(SIGNOFF) sim $(CONFIG) cal --corner ss_cold --samples 40 -j $(CORES)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic-spice pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic-spice
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------

core model logic datasheet:
	@echo "make $@: this part is not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
