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
LOGIC    := build/logic/test_access.vvp

.PHONY: all sim check test netlists params logic layout layout_plots signoff zerotc tools clean

all: sim

# ------------------------------------------------------------------------------
# Main job at typical: supply ramp, both mux states, VREF against temperature,
# and the curves of the datasheet
# ------------------------------------------------------------------------------

sim: tools layout_plots
	signoff sim $(MAIN) top --corner tt
	signoff sim $(MAIN) tc --samples 0
	signoff sim $(MAIN) psrr --corner tt
	signoff sim $(MAIN) noise --corner tt
	signoff sim $(MAIN) model --corner tt
	rm -rf build/sim && mkdir -p build/sim
	cp $(SIM).top/spec/top/tt/top_waves.txt build/sim/
	for corner in tt ss_cold ff_hot; do \
	    mkdir -p build/sim/tc_$$corner; \
	    cp $(SIM).tc/spec/tc/$$corner/tc_*.log build/sim/tc_$$corner/ || exit 1; \
	done
	cp $(SIM).psrr/spec/psrr/tt_cload_100p/psrr_curve.txt build/sim/
	cp $(SIM).noise/spec/noise/tt/noise_curve.txt build/sim/
	cp $(SIM).model/spec/model/tt/model_transfer.txt build/sim/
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

check: test layout logic signoff

# the committed ladder must be what its generator types out
test:
	tclsh scripts/trim_ladder.tcl | cmp - spice/trim_ladder.spice
	tclsh tests/all.tcl

netlists:
	tclsh scripts/trim_ladder.tcl > spice/trim_ladder.spice

# the model's typical parameters, which the logic bench and trim tests read
params: layout
	signoff sim $(MAIN) model --corner tt
	cp $(SIM).model/spec/model/tt/bandgap_model.params tests/cases/bandgap_tt.params

signoff: logic
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Test-access register for d_cosim, with the wrapper first for its timescale
# ------------------------------------------------------------------------------

logic: $(LOGIC)

$(LOGIC): tb/test_access_cosim.sv rtl/test_access.sv
	mkdir -p build/logic
	iverilog -g2012 -s test_access_cosim -o $@ tb/test_access_cosim.sv rtl/test_access.sv

# ------------------------------------------------------------------------------
# Core layout, one Magic script a cell, written to build/layout/CELL.gds
# ------------------------------------------------------------------------------

layout: $(CELLS:%=build/layout/%.gds)

# pictures of the drawn cells, from the built GDS
layout_plots: layout
	$(PYTHON) scripts/layout_plots.py build/layout $(PLOTS)

# Magic exits 0 after a Tcl error in the script, so the log is read too and
# an old GDS is removed first.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/$*.tcl < /dev/null > $*.log 2>&1 || \
	    { tail -20 $*.log; exit 1; }
	@! grep -q '^Error parsing' build/layout/$*.log || \
	    { tail -20 build/layout/$*.log; exit 1; }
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
