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
all: rtl layout
	$(SIGNOFF) sim signoff/readout.toml column --corner tt --samples 0
	$(SIGNOFF) sim signoff/readout.toml power --corner tt

rtl: build/sequencer.vvp build/sequencer_rows4.vvp

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/sequencer_rows4.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -Psequencer.ROWS=4 -o $@ $<

# ------------------------------------------------------------------------------
# Drawn buffer
# ------------------------------------------------------------------------------

PYTHON_EXE ?= $(PYTHON)

layout: build/gds/rrbuf.gds

build/gds/rrbuf.gds: layout/rrbuf.py cells/rrbuf.spice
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
# locked corners with --at, both supplies moved together (SUPPLY) or apart
# (ANALOG and LOGIC). The passives crossings use the project's own corners,
# which carry their supplies.
CROSSINGS       := build/crossings
CROSSING_CONFIG ?= signoff/readout.toml
CROSSING_RUN     = $(CROSSINGS)/$(CORNER)$(if $(SUPPLY),_$(SUPPLY))$(if $(LOGIC),_$(ANALOG)_logic_$(LOGIC))
CROSSING_AT      = $(if $(SUPPLY),--at vdd=$(SUPPLY))$(if $(ANALOG),--at vdd=$(ANALOG))
CROSSING_LOGIC   = $(if $(SUPPLY),--at vdd_logic=$(SUPPLY))$(if $(LOGIC),--at vdd_logic=$(LOGIC))
JOBS            ?= 2

crossings: rtl layout
	rm -rf $(CROSSINGS)
	$(MAKE) crossing CORNER=ff_hot SUPPLY=1.08
	$(MAKE) crossing CORNER=ss_cold SUPPLY=1.32
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ss_bcs_1v08
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ss_bcs_1v32
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ff_wcs_1v08
	$(MAKE) crossing CROSSING_CONFIG=corners/crossings.toml CORNER=ff_wcs_1v32
	$(MAKE) crossing CORNER=ff_hot ANALOG=1.32 LOGIC=1.08
	$(MAKE) crossing CORNER=ff_hot ANALOG=1.08 LOGIC=1.32
	$(MAKE) crossing CORNER=ss_cold ANALOG=1.32 LOGIC=1.08
	$(MAKE) crossing CORNER=ss_cold ANALOG=1.08 LOGIC=1.32
	$(PYTHON) doc/crossings.py $(CROSSINGS) doc/crossings.rst

crossing:
	$(SIGNOFF) sim $(CROSSING_CONFIG) loop --corner $(CORNER) --samples 0 $(CROSSING_AT) --out $(CROSSING_RUN)_loop
	$(SIGNOFF) sim $(CROSSING_CONFIG) seqcheck --corner $(CORNER) $(CROSSING_AT) $(CROSSING_LOGIC) --out $(CROSSING_RUN)_logic
	$(SIGNOFF) sim -j $(JOBS) $(CROSSING_CONFIG) pixel switch settle column --corner $(CORNER) --samples 0 $(CROSSING_AT) $(CROSSING_LOGIC) --out $(CROSSING_RUN)

# Loop bench with mismatch at ff_hot, outside CI. The samples use signoff's
# fixed seeds, so a rerun draws the same devices.
loop-mismatch: rtl
	$(SIGNOFF) sim -j $(JOBS) corners/crossings.toml loop --corner ff_hot --samples 12 --out build/loop_mismatch
	$(PYTHON) doc/loop_mismatch.py build/loop_mismatch doc/loop_mismatch.rst

# Loop bench with the level shifter's n-well junctions added, outside CI
LOOP_WELL := build/loop_well

.PHONY: loop-well

loop-well: rtl layout
	rm -rf $(LOOP_WELL)
	$(SIGNOFF) sim signoff/readout.toml loop --corner tt --out $(LOOP_WELL)/tt
	$(SIGNOFF) sim signoff/readout.toml loop --corner ff_hot --out $(LOOP_WELL)/ff_hot
	$(PYTHON_EXE) benches/loop_well.py $(LOOP_WELL)/tt $(LOOP_WELL)/ff_hot --gds build/gds/rrbuf.gds --rst doc/loop_well.rst

# ------------------------------------------------------------------------------
# Column model
# ------------------------------------------------------------------------------

# The model bench at tt on the extracted buffer writes the parameters that
# the sequencer bench reads, and the model's CDS transfer over the swing.
MODEL_RUN := build/model_tt
MODEL_CMD := signoff sim signoff/readout.toml model --corner tt

.PHONY: model-run model-params model-transfer model-fault

model-run: rtl layout
	rm -rf $(MODEL_RUN)
	$(SIGNOFF) sim signoff/readout.toml model --corner tt --out $(MODEL_RUN)

model-params: model-run
	{ echo "# generated by 'make model-params' from the run '$(MODEL_CMD)'"; \
	  grep -v '^#' $(MODEL_RUN)/spec/model/tt/model_params.txt; } > model/params_tt.txt

model-transfer: model-run
	$(PYTHON) doc/model_transfer.py $(MODEL_RUN)/spec/model/tt/model_params.txt --run "$(MODEL_CMD)" \
	    --rst doc/model_transfer.rst --png doc/plots/cds_transfer.png

# The planted column-source fault in a copy of the project, through the model
# bench at tt, outside CI: the model's column slew must move with it.
MODEL_FAULT := build/model_fault

model-fault:
	rm -rf $(MODEL_FAULT) && mkdir -p $(MODEL_FAULT)
	git ls-files -z | xargs -0 cp --parents -t $(MODEL_FAULT)
	cd $(MODEL_FAULT) && patch -s -p1 < tests/faults/colsource_one_finger.patch
	cd $(MODEL_FAULT) && $(MAKE) --no-print-directory rtl layout
	cd $(MODEL_FAULT) && $(SIGNOFF) sim signoff/readout.toml model --corner tt --out build/model_tt | tee ../model_fault.log

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# The curves and tables come from a whole 'signoff run signoff/readout.toml'
# (the buffer extracted) in DATASHEET_RUN and from the same benches run on the
# schematic in SCHEMATIC_RUN, which 'make schematic-run' makes outside CI.
DATASHEET_RUN  ?= build/signoff/readout
SCHEMATIC_RUN  ?= build/schematic
SCHEMATIC_BENCHES := power loop settle offset cds column noise pixel seqcheck model fpn frame
PLOTS := plot_loop_corners plot_loop_gain plot_settle plot_cds_gain plot_offset plot_noise plot_average_power

.PHONY: schematic-run datasheet

schematic-run: rtl
	rm -rf $(SCHEMATIC_RUN)
	$(SIGNOFF) sim -j 8 signoff/readout.toml $(SCHEMATIC_BENCHES) --schematic --out $(SCHEMATIC_RUN)

datasheet: layout
	$(foreach plot,$(PLOTS),$(PYTHON) doc/plots/$(plot).py --run $(DATASHEET_RUN) &&) true
	$(PYTHON) doc/model_transfer.py $(DATASHEET_RUN)/spec/model/tt/model_params.txt \
	    --run "signoff run signoff/readout.toml" --rst doc/model_transfer.rst --png doc/plots/cds_transfer.png
	$(PYTHON) doc/characteristics.py --extracted $(DATASHEET_RUN) --extracted-run "signoff run signoff/readout.toml" \
	    --schematic $(SCHEMATIC_RUN) --schematic-run "signoff sim signoff/readout.toml $(SCHEMATIC_BENCHES) --schematic" \
	    --rst doc/characteristics.rst --model-rst doc/model_parameters.rst
	$(PYTHON_EXE) doc/plots/plot_layout.py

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
