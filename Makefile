# ==============================================================================
# Makefile   column readout build, simulation and tests
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ss_hot ff_hot

.PHONY: all rtl layout tables offset-budget offset-seeds plots crossings crossing loop-mismatch test pytest signoff clean

# ------------------------------------------------------------------------------
# Whole column at typical
# ------------------------------------------------------------------------------

# The column bench also feeds a mismatch row, so its samples are left out here.
all: rtl
	$(SIGNOFF) sim signoff/readout.toml column --corner tt --samples 0
	$(SIGNOFF) sim signoff/readout.toml power --corner tt

rtl: build/sequencer.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Drawn buffer
# ------------------------------------------------------------------------------

PYTHON_EXE ?= $(PYTHON)

layout: build/gds/rrbuf.gds

build/gds/rrbuf.gds: layout/rrbuf.py
	mkdir -p build/gds
	$(PYTHON_EXE) layout/rrbuf.py $@

.PHONY: layout-plot

layout-plot: build/gds/rrbuf.gds
	$(PYTHON_EXE) doc/plots/plot_layout.py

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

tables:
	$(PYTHON) sizing/gmid.py $(addprefix --corner ,$(CORNERS))

# Offset budget by device, and the offset bench at three more seeds than CI's
OFFSET_SEEDS := 2 3 4

offset-budget:
	$(PYTHON) sizing/offset_budget.py --corner $(CORNERS) --seeds build/offset_seeds --rst doc/offset.rst

offset-seeds:
	$(foreach seed,$(OFFSET_SEEDS),$(SIGNOFF) sim signoff/readout.toml offset --corner tt --seed $(seed) --out build/offset_seeds/seed_$(seed) | tail -n 2;)

plots: rtl
	$(SIGNOFF) sim signoff/readout.toml loop --corner tt --schematic
	$(PYTHON) doc/plots/plot_gm_ugb.py

# Shortest benches at the crossings, outside CI. The supply crossings use the
# locked corners with --at. The passives crossings use the project's own
# corners, which carry their supplies.
CROSSINGS       := build/crossings
CROSSING_CONFIG ?= signoff/readout.toml
CROSSING_RUN     = $(CROSSINGS)/$(CORNER)$(if $(SUPPLY),_$(SUPPLY))
CROSSING_AT      = $(if $(SUPPLY),--at vdd=$(SUPPLY))
CROSSING_LOGIC   = $(if $(SUPPLY),--at vdd_logic=$(SUPPLY))
JOBS            ?= 2

crossings: rtl
	rm -rf $(CROSSINGS)
	$(MAKE) crossing CORNER=ff_hot SUPPLY=1.08
	$(MAKE) crossing CORNER=ss_cold SUPPLY=1.32
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ss_bcs_1v08
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ss_bcs_1v32
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ff_wcs_1v08
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ff_wcs_1v32
	$(PYTHON) doc/crossings.py $(CROSSINGS) doc/crossings.rst

crossing:
	$(SIGNOFF) sim $(CROSSING_CONFIG) loop --corner $(CORNER) --samples 0 $(CROSSING_AT) --out $(CROSSING_RUN)_loop
	$(SIGNOFF) sim $(CROSSING_CONFIG) seqcheck --corner $(CORNER) $(CROSSING_LOGIC) --out $(CROSSING_RUN)_logic
	$(SIGNOFF) sim -j $(JOBS) $(CROSSING_CONFIG) pixel switch settle column --corner $(CORNER) --samples 0 $(CROSSING_AT) $(CROSSING_LOGIC) --out $(CROSSING_RUN)

# Loop bench with mismatch at ff_hot, outside CI. The samples use signoff's
# fixed seeds, so a rerun draws the same devices.
loop-mismatch: rtl
	$(SIGNOFF) sim -j $(JOBS) corners/crossings.toml loop --corner ff_hot --samples 12 --out build/loop_mismatch
	$(PYTHON) doc/loop_mismatch.py build/loop_mismatch doc/loop_mismatch.rst

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

clean:
	rm -rf build
