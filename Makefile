# ------------------------------------------------------------------------------
# Makefile   Simulation, sign-off and plots of the 1.2 V reference
# ------------------------------------------------------------------------------

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN     := signoff/bandgap.toml
SIM      := build/signoff/bandgap.sim
PLOTS    := doc/plots
CELLS    := bandgap_core core_amp startup trim_ladder
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)

.PHONY: all sim check test netlists layout layout_plots signoff zerotc tools clean

all: sim

# ------------------------------------------------------------------------------
# Main job at typical: supply ramp, both mux states, VREF against temperature
# ------------------------------------------------------------------------------

sim: tools layout
	signoff sim $(MAIN) top --corner tt
	rm -rf build/sim && mkdir -p build/sim
	cp $(SIM).top/spec/top/tt/top_waves.txt build/sim/
	signoff sim $(MAIN) tc --corner tt --samples 0
	cp $(SIM).tc/spec/tc/tt/tc_*.log build/sim/
	tclsh scripts/plots.tcl build/sim $(PLOTS)

# a new machine lacks gnuplot, which Debian serves as gnuplot-nox
tools:
	@command -v gnuplot >/dev/null || { \
	    export DEBIAN_FRONTEND=noninteractive; \
	    apt-get install -y -qq gnuplot-nox >/dev/null 2>&1 || \
	    { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }; }

# ------------------------------------------------------------------------------
# Test command: own tests, then every configuration, then the open items
# ------------------------------------------------------------------------------

check: test layout signoff

# the committed ladder must be what its generator types out
test:
	tclsh scripts/trim_ladder.tcl | cmp - spice/trim_ladder.spice
	tclsh tests/all.tcl

netlists:
	tclsh scripts/trim_ladder.tcl > spice/trim_ladder.spice

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Core layout, one Magic script a cell, written to build/layout/CELL.gds
# ------------------------------------------------------------------------------

layout: $(CELLS:%=build/layout/%.gds)

# pictures of the drawn cells, from the built GDS
layout_plots: layout
	$(PYTHON) scripts/layout_plots.py build/layout $(PLOTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || \
	    { tail -20 $*.log; exit 1; }
	test -s $@

# ------------------------------------------------------------------------------
# Zero-TC voltage at the three resistor corners
# ------------------------------------------------------------------------------

zerotc:
	@for corner in tt ss_cold ff_hot; do \
	    signoff sim $(MAIN) zero_tc --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
