# Modulator build, simulation and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := integrator1 integrator2 comparator bias phase_generator
DECKS := modulator startup int1_step phase_generator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STRESS := $(DECKS:%=build/stress/%.ctl)
CONFIG := signoff/modulator.toml

.PHONY: all sim check test clean

all: $(NETLISTS) $(STRESS)

# Netlist each schematic with its wire loads
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# List the stress probes of every MOS device that a deck reaches
build/stress/%.ctl: benches/%.sp netlist/modulator.spice $(NETLISTS) scripts/stress.tcl
	@mkdir -p $(@D)
	tclsh scripts/stress.tcl $< netlist/modulator.spice $(NETLISTS) > $@.tmp
	mv $@.tmp $@

sim: all
	signoff sim $(CONFIG) modulator --corner tt

check: all
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending
	$(MAKE) test

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
