RTL_SOURCES := rtl/gray_counter.sv
COSIM_TOP   := benches/gray_cosim.v
COUNTER_LIB := build/rtl/verilator/gray_cosim.so
CONFIG      := signoff/nenpix.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS     := tt ss_cold ff_hot sf_cold fs_hot
CROSSINGS   := ss_cold ss_cold_1v32 ff_hot_1v08 ff_cold_1v32 ff_hot_wcs ss_cold_bcs
PYTHON      ?= python3

.PHONY: build rtl layout antenna coupling layout-png lint counter sequencer flow records datasheet datasheet-table sim test pytest pending signoff units overrange input-charge release-step sense-corners crossings column-sweep transfer-sweep

build: rtl layout

# COUNTER FOR D_COSIM
# vlnggen takes its library name from the first .v file and works in the current folder.
rtl: $(COUNTER_LIB)

$(COUNTER_LIB): $(COSIM_TOP) $(RTL_SOURCES)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $(COSIM_TOP)) $(abspath $(RTL_SOURCES)) < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }

# DRAWN PIXEL AND TILE
# Magic writes every drawn cell into build/layout in one run; the sign-off extraction reads the GDS.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
LAYOUT_GDS := build/layout/pixel.gds build/layout/tile.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(LAYOUT_SOURCES)
	rm -f build/layout/*.gds && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@for gds in $(LAYOUT_GDS); do test -f $$gds || { cat build/layout/magic.log; exit 1; }; done

# ANTENNA RULES OF THE TILE
# signoff does not run the kit's antenna deck, so it runs here on one thread. A missing or
# unfinished report fails the target as a violation does.
ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc

antenna: layout
	rm -rf build/antenna && mkdir -p build/antenna
	klayout -b -r $(ANTENNA_DECK) -rd input=$(abspath build/layout/tile.gds) -rd topcell=tile -rd threads=1 \
	  -rd report=$(abspath build/antenna/tile.lyrdb) -rd log=$(abspath build/antenna/deck.log) > build/antenna/klayout.log 2>&1 \
	  || { cat build/antenna/klayout.log; exit 1; }
	$(PYTHON) layout/antenna.py build/antenna/tile.lyrdb --top tile

coupling: layout
	rm -rf build/coupling && mkdir -p build/coupling
	cd build/coupling && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/coupling.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	$(PYTHON) layout/coupling.py build/coupling/block.spice

# The tile's corner: its bottom-left 3 by 3 pixels, with the vdd strap and the column line ends
layout-png: layout
	$$PYTHON_EXE layout/plot.py build/layout/pixel.gds doc/pixel_layout.png
	$$PYTHON_EXE layout/plot.py build/layout/tile.gds doc/tile_corner.png -4 -3 121.5 121.5

# The tile control is linted over the counter. It stays out of RTL_SOURCES, because vlnggen takes
# the co-simulated counter as its only top module.
lint:
	verilator --lint-only -Wall $(RTL_SOURCES)
	verilator --lint-only -Wall $(RTL_SOURCES) rtl/tile_control.sv
	iverilog -g2012 -Wall -o /dev/null $(RTL_SOURCES) rtl/tile_control.sv

# COUNTER BENCH AND RESET TEST
counter:
	$(PYTHON) benches/counter.py

# TILE CONTROL BENCH AND RESET TEST
sequencer:
	$(PYTHON) benches/counter.py --design sequencer

# COUNTER THROUGH THE STOCK FLOW
# Synthesis to routing on one thread, with every output in build/flow.
flow:
	$(PYTHON) flow/run.py

# MODEL RECORDS AND DATASHEET PLOTS
# One run of the model bench at typical gives the parameters. The records (transfer curve at one
# code, gain spread over 1,000 model pixels) and the plots are made from it.
MODEL_RUN := build/signoff/datasheet_model/spec/model/tt
FPN_RUN   := build/signoff/datasheet_fpn/spec/values.csv

records: build
	signoff sim $(CONFIG) model --corner tt --out build/signoff/datasheet_model
	$(PYTHON) model/records.py $(MODEL_RUN)/model_parameters.json --out build/records

datasheet: records layout-png
	signoff sim $(CONFIG) fpn --corner tt --out build/signoff/datasheet_fpn
	$(PYTHON) doc/plots.py $(MODEL_RUN) build/records --values $(FPN_RUN)

# The rows' table is made from the last signoff run of both configurations (make signoff or CI).
RUN_NAME ?= last signoff run in build/signoff
datasheet-table:
	$(PYTHON) doc/datasheet_table.py --nenpix build/signoff/nenpix/spec/values.csv \
	  --pixel build/signoff/pixel/spec/values.csv --run "$(RUN_NAME)"

# WHOLE COLUMN AT TYPICAL
sim: build
	signoff sim $(CONFIG) column --corner tt

# EVERY TEST
test: pytest pending signoff

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Every configuration runs side by side. Each log goes to its own file and is printed whole when
# every run has ended, so the two never interleave. Logs of failed runs are printed last, so the
# last line is the verdict of a failed configuration whenever there is one.
signoff: build
	@mkdir -p build/logs
	@runs=""; \
	for config in $(CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$log"; \
	done; \
	passed=""; failed=""; \
	for run in $$runs; do \
	  if wait $${run%%:*}; then passed="$$passed $${run#*:}"; else failed="$$failed $${run#*:}"; fi; \
	done; \
	for log in $$passed $$failed; do echo "==== signoff run, log $$log"; cat $$log; done; \
	[ -z "$$failed" ]

# RECORDED RUNS OUTSIDE CI
units: build
	for corner in $(CORNERS); do \
	  for bench in unit_latch unit_memory unit_readout; do \
	    signoff sim benches/extra.toml $$bench --corner $$corner --out build/signoff/$${bench}_$$corner || exit 1; \
	  done; \
	done

overrange: build
	for corner in $(CORNERS); do \
	  signoff sim benches/extra.toml overrange --corner $$corner --out build/signoff/overrange_$$corner || exit 1; \
	done

input-charge: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/extra.toml input_charge --corner $$corner --out build/signoff/input_charge_$$corner || exit 1; \
	done

release-step: build
	for corner in $(CORNERS); do \
	  signoff sim benches/extra.toml release_step --corner $$corner --out build/signoff/release_step_$$corner || exit 1; \
	done

sense-corners: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/extra.toml sense_corners --corner $$corner --out build/signoff/sense_corners_$$corner || exit 1; \
	done

# COLUMN SWEEP
# One-frame column decks with currents and start states drawn from a fixed seed, each with the trip
# check, results in build/column_sweep/results.txt.
column-sweep: build
	$(PYTHON) benches/column_sweep.py --jobs $(or $(JOBS),4)

# The transfer decks with their currents moved by drawn factors, at the slow cold corners.
transfer-sweep: build
	$(PYTHON) benches/column_sweep.py --kind transfer --jobs $(or $(JOBS),4)

# CROSSINGS
# Each block's shortest bench once at every crossing. transfer runs its two decks side by side, so
# it goes one corner at a time, and the other benches two runs at a time. signoff sim exits non-zero
# on a missed row as well, so only a run that gave no value or did not finish fails the target.
CROSSING_BENCHES := ratio pair_headroom sense_corners input_charge tail unit_latch unit_memory unit_readout leakage

crossings: build
	@mkdir -p build/logs/crossings
	@{ for corner in $(CROSSINGS); do echo transfer $$corner; done | xargs -n 2 -P 1 sh -c "$$CROSSING_RUN"; \
	  first=$$?; \
	  for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done \
	  | xargs -n 2 -P 2 sh -c "$$CROSSING_RUN"; \
	  second=$$?; }; \
	for log in build/logs/crossings/*.log; do echo "==== $$log"; cat $$log; done; \
	[ $$first -eq 0 ] && [ $$second -eq 0 ]

export CROSSING_RUN = log=build/logs/crossings/$${0}_$$1.log; \
  signoff sim benches/extra.toml $$0 --corner $$1 --out build/signoff/crossings/$${0}_$$1 > $$log 2>&1; \
  if grep -q "not measured" $$log || ! grep -q "^Not a sign-off" $$log; then echo "run failed: $$0 at $$1"; exit 1; fi
