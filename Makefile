RTL_SOURCES := rtl/gray_counter.sv
COSIM_TOP   := benches/gray_cosim.v
COUNTER_LIB := build/rtl/verilator/gray_cosim.so
CONFIG      := signoff/nenpix.toml
CORNERS     := tt ss_cold ff_hot sf_cold fs_hot
PYTHON      ?= python3

.PHONY: build rtl layout coupling layout-png lint sim test pytest pending signoff units overrange input-charge sense-corners

build: rtl layout

# COUNTER FOR D_COSIM
# vlnggen takes its library name from the first .v file and works in the current folder.
rtl: $(COUNTER_LIB)

$(COUNTER_LIB): $(COSIM_TOP) $(RTL_SOURCES)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(abspath $(COSIM_TOP)) $(abspath $(RTL_SOURCES)) < /dev/null > vlnggen.log 2>&1
	@test -f $@ || { cat $(@D)/vlnggen.log; exit 1; }

# DRAWN PIXEL
# Magic writes every drawn cell into build/layout; the sign-off extraction reads the GDS.
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := $(wildcard layout/*.tcl)

layout: build/layout/pixel.gds

build/layout/pixel.gds: $(LAYOUT_SOURCES)
	rm -f build/layout/*.gds && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -f $@ || { cat build/layout/magic.log; exit 1; }

coupling: layout
	signoff extract signoff/pixel.toml pixel
	$(PYTHON) layout/coupling.py build/extracted/pixel.spice

layout-png: layout
	$$PYTHON_EXE layout/plot.py build/layout/pixel.gds doc/pixel_layout.png

lint:
	verilator --lint-only -Wall $(RTL_SOURCES)
	iverilog -g2012 -Wall -o /dev/null $(RTL_SOURCES)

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

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# RECORDED RUNS OUTSIDE CI
units: build
	for corner in $(CORNERS); do \
	  for bench in unit_latch unit_memory unit_readout; do \
	    signoff sim benches/extra.toml $$bench --corner $$corner || exit 1; \
	  done; \
	done

overrange: build
	for corner in $(CORNERS); do signoff sim benches/extra.toml overrange --corner $$corner || exit 1; done

input-charge: build
	for corner in tt ss_cold ff_hot; do signoff sim benches/extra.toml input_charge --corner $$corner || exit 1; done

sense-corners: build
	for corner in tt ss_cold ff_hot; do signoff sim benches/extra.toml sense_corners --corner $$corner || exit 1; done
