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

LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CORE_GDS      := build/layout/lrc_integrator.gds
CORE_SPICE    := build/extracted/lrc_integrator.spice
CORE_MERGED   := build/extracted/lrc_integrator_merged.spice
CORE_CELLS    := $(addprefix cells/,lrc_integrator.sp lrc_opamp.sp lrc_cmfb.sp lrc_bank.sp)

.PHONY: all logic-views typ corners mc boundary crossed wells test pytest signoff pending core model logic flow datasheet clean

all: logic-views $(CORE_MERGED)

# ----------------------------------------------------------------------------
# Search logic, kit-cell view
# ----------------------------------------------------------------------------

build/lrc_search.json: rtl/lrc_search.sv rtl/lrc_search.tcl
	@mkdir -p build
	TMPDIR=/tmp LRC_LIBERTY=$(LIBERTY) yosys -q -l build/lrc_search.yosys.log -c rtl/lrc_search.tcl

build/lrc_search.sp: build/lrc_search.json scripts/json_to_spice.py
	$(PYTHON) scripts/json_to_spice.py $< $(CELL_SPICE) --top lrc_search --output $@

# ----------------------------------------------------------------------------
# Search logic, RTL view for d_cosim
# ----------------------------------------------------------------------------
# vlnggen exits 0 whatever Verilator or the link did, and names its library
# after the first .v file it is given, which here is none (so ".so"). Every
# step is therefore checked here, and the old library is removed first so
# that a failed build never leaves a stale one behind.

COSIM_SOURCES := rtl/lrc_search.sv rtl/lrc_search_cosim.sv

build/lrc_search_cosim.so: $(COSIM_SOURCES)
	@rm -rf build/cosim $@
	@mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module lrc_search_cosim -Wall \
	  $(addprefix ../../,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	@if grep -q '^%Error' build/cosim/vlnggen.log || [ ! -f build/cosim/.so ]; then \
	  cat build/cosim/vlnggen.log; echo "error: vlnggen built no library"; exit 1; fi
	@nm -D build/cosim/.so | grep -qw Cosim_setup \
	  || { echo "error: build/cosim/.so lacks its entry point Cosim_setup"; exit 1; }
	mv build/cosim/.so $@

logic-views: build/lrc_search.sp build/lrc_search_cosim.so

# ----------------------------------------------------------------------------
# Drawn integrator core
# ----------------------------------------------------------------------------

$(CORE_GDS): layout/lrc_integrator.py cells/lrc_bank.sp
	$(LAYOUT_PYTHON) layout/lrc_integrator.py --output $@

# Magic writes one device a finger and one a MIM unit. The filter's benches
# simulate the extraction with those merged, which saves about 40 % of their
# CPU time. signoff extract writes nothing unless LVS matches.
$(CORE_SPICE): $(CORE_GDS) $(CORE_CELLS)
	$(SIGNOFF) extract signoff/lrc_integrator.toml lrc_integrator

$(CORE_MERGED): $(CORE_SPICE) scripts/merge_extracted.py
	$(PYTHON) scripts/merge_extracted.py $< --output $@

core: $(CORE_GDS)
	$(SIGNOFF) run signoff/lrc_integrator.toml -j $(CORES)

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

typ: logic-views $(CORE_MERGED)
	$(SIGNOFF) sim $(CONFIG) cal im3 --corner tt --samples 0 -j $(CORES)

corners: logic-views $(CORE_MERGED)
	$(SIGNOFF) sim $(CONFIG) cal im3 --corner $(CORNERS) --samples 0 -j $(CORES)

mc: logic-views $(CORE_MERGED)
	$(SIGNOFF) sim $(CONFIG) cal --corner ss_cold --samples 40 -j $(CORES)

# Block benches at crossed corners, recorded in doc/design_notes.rst
crossed: logic-views $(CORE_MERGED)
	$(SIGNOFF) sim benches/crossed.toml cal powerup bank comparator replica vi_loop dm_loop cm_loop \
	  --samples 0 -j $(CORES) --out build/crossed

# Calibration with the bank switch wells in place, recorded in
# doc/design_notes.rst
wells: logic-views $(CORE_MERGED)
	$(SIGNOFF) sim benches/wells.toml cal_wells --samples 0 -j $(CORES) --out build/wells

# ----------------------------------------------------------------------------
# Mismatch at the slow code 1/2 boundary
# ----------------------------------------------------------------------------
# The temperature is row f3db_ss_mid's own. signoff sim judges every cal row
# at ss_hot here, where code_near_15 cannot hold, so its exit status says
# nothing of the boundary. Each run's figures are printed for the record.

BOUNDARY_TEMP  = $(shell $(PYTHON) -c 'import tomllib; rows = tomllib.load(open("$(CONFIG)", "rb"))["spec"]; print(*[row["at"]["temp"][0] for row in rows if row["name"] == "f3db_ss_mid"])')
BOUNDARY_OUT   = build/boundary

boundary: logic-views $(CORE_MERGED)
	@test -n "$(BOUNDARY_TEMP)" || { echo "error: row f3db_ss_mid has no temperature"; exit 1; }
	-$(SIGNOFF) sim $(CONFIG) cal --corner ss_hot --at temp=$(BOUNDARY_TEMP) --samples 8 \
	  -j $(CORES) --out $(BOUNDARY_OUT) > $(BOUNDARY_OUT).log 2>&1
	@cat $(BOUNDARY_OUT).log
	@for run in $(BOUNDARY_OUT)/spec/cal/*/; do \
	  printf '%-40s' "$$(basename $$run)"; \
	  awk '$$2 == "=" && $$1 ~ /^(code|f3db_mhz|ripple_db|pass)$$/ { printf " %s=%.5g", $$1, $$3 }' $$run/run.log; \
	  awk '$$1 == "op_fallbacks" { printf " op_fallbacks=%s", $$3 }' $$run/post.log; echo; \
	done

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: logic-views pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic-views $(CORE_MERGED)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' || echo "none"

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
# The model bench at the five corners, then at the slow and fast process
# corners from -40 to 85 C. A temperature run that misses a row is still
# recorded, so signoff's status is not taken there, and temperature.py fails
# on a run that printed no figures.

MODEL_OUT   := build/model
MODEL_OSDI  := $(MODEL_OUT)/lrc_filter.osdi
MODEL_TEMPS := -40,-25,-10,5,20,35,50,65,85
MODEL_TT    := $(MODEL_OUT)/corners/spec/model/tt/command.log

$(MODEL_OSDI): model/lrc_filter.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The response at every code and the two-tone sweep run the model with the
# op-amp and spreads of the tt run.
model: logic-views $(CORE_MERGED) $(MODEL_OSDI)
	@rm -rf $(MODEL_OUT)/corners $(MODEL_OUT)/temperature
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j $(CORES) --out $(MODEL_OUT)/corners
	-$(SIGNOFF) sim $(CONFIG) model --corner ss_hot,ff_hot --at temp=$(MODEL_TEMPS) --samples 0 \
	  -j $(CORES) --out $(MODEL_OUT)/temperature > $(MODEL_OUT)/temperature.log 2>&1
	$(PYTHON) model/temperature.py $(MODEL_OUT)/temperature/spec/model --output $(MODEL_OUT)
	$(PYTHON) model/sweeps.py response --bench-log $(MODEL_TT) --osdi $(MODEL_OSDI) --out $(MODEL_OUT)
	$(PYTHON) model/sweeps.py im3 --bench-log $(MODEL_TT) --osdi $(MODEL_OSDI) --out $(MODEL_OUT)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic:
	$(SIGNOFF) sim $(CONFIG) logic_tb logic_reset flow --out build/logic

flow:
	$(PYTHON) scripts/flow.py

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# The tables and plots come from the sign-off runs of every configuration and
# from make model. A sign-off run already in build/signoff is taken as it is.

DATASHEET_RUN ?= signoff run of $(shell git rev-parse --short HEAD 2>/dev/null || echo "this checkout")

datasheet: model
	@if [ ! -f build/signoff/limner-rc/spec/values.csv ] || [ ! -f build/signoff/limner-rc-crossed/spec/values.csv ] \
	  || [ ! -f build/signoff/lrc_integrator/spec/values.csv ]; then $(MAKE) signoff || true; fi
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) scripts/datasheet.py --runs build/signoff --model $(MODEL_OUT) --run-name "the $(DATASHEET_RUN)"

clean:
	rm -rf build
