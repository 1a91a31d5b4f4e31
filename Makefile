# Modulator build, simulation and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := integrator1 integrator2 comparator bias phase_generator
DECKS := modulator startup int1_step phase_generator comparator bias overload
NETLISTS := $(CELLS:%=build/netlist/%.spice)
STRESS := $(DECKS:%=build/stress/%.ctl)
LAYOUT := build/layout/integrator1.gds
CONFIG := signoff/modulator.toml
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_hot,ff_cold,ff_hot_low,ff_wcs,ss_bcs
OVERLOAD_CORNERS := tt,ss_cold
JOBS ?= 2
MODEL_OUT := build/signoff/modulator/spec/model
DROP ?= 1024
PIP := python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore

.PHONY: all layout sim check test plots clean crossings overload decimator flow soa drift

all: $(NETLISTS) $(STRESS) $(LAYOUT)

layout: $(LAYOUT)

# Netlist each schematic
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Draw integrator one. Magic exits 0 even when its script stops on an error,
# so the GDS, which the script writes last, must be there afterwards.
$(LAYOUT): layout/integrator1.tcl xschem/integrator1.sch
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > $(@D)/integrator1.log 2>&1
	@test -s $@ || { tail -5 $(@D)/integrator1.log; echo "magic wrote no $@; see $(@D)/integrator1.log"; exit 1; }

# List the stress probes of every MOS device that a deck reaches
build/stress/%.ctl: benches/%.sp netlist/modulator.spice $(NETLISTS) scripts/stress.tcl
	@mkdir -p $(@D)
	tclsh scripts/stress.tcl $< netlist/modulator.spice $(NETLISTS) > $@.tmp
	mv $@.tmp $@

sim: all
	signoff sim $(CONFIG) modulator --corner tt

# Run every configuration and the tests even when one fails, and fail at the end if any did.
# The leaf configurations run on one core beside the modulator's, whose long runs leave cores idle at their end.
LEAF_CONFIGS := signoff/integrator1.toml

check: all
	@status=0; \
	$(MAKE) test || status=1; \
	mkdir -p build/check; pids=""; \
	for config in $(LEAF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j 1 --out build/signoff/$$name > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(LEAF_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Install the modules that the tests import, then run the Tcl and the Python tests even when one fails
test:
	@for module in numpy pytest; do \
	    python3 -c "import $$module" 2>/dev/null || { echo "installing $$module with pip"; $(PIP) $$module; }; \
	done
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	python3 -m pytest -v tests || status=1; \
	exit $$status

# Draw the datasheet's plots from the model bench's bit streams and sweeps
plots:
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "installing matplotlib"; $(PIP) matplotlib; }
	python3 scripts/plots.py --drop $(DROP) --run "$$(git describe --always --dirty)" --out doc \
	    --mode0-bits $(MODEL_OUT)/tt_mode_0/bits_m6.txt --mode1-bits $(MODEL_OUT)/tt_mode_1/bits_m6.txt \
	    --mode0-sweep $(MODEL_OUT)/tt_mode_0/sweep.txt --mode1-sweep $(MODEL_OUT)/tt_mode_1/sweep.txt \
	    --step build/signoff/modulator/spec/int1_step/tt_mode_1_temp_27/int1_step.txt

# Run the decimator's bench in Icarus and Verilator, with its work in build/decimator_tb
decimator:
	tclsh benches/decimator_tb.tcl

# Take the decimator from RTL to a routed block (about 2 minutes), with its work in build/decimator_flow
flow:
	tclsh flow/decimator.tcl

# Run each block's shortest bench at the crossings, and the comparator and bias also at tt.
# Every bench runs even when one before it fails; the target fails at the end if any did.
crossings: all
	@mkdir -p build/crossings
	@status=0; \
	for run in comparator:tt,$(CROSSING_CORNERS) bias:tt,$(CROSSING_CORNERS) int1_step:$(CROSSING_CORNERS) \
	        int1_loop:$(CROSSING_CORNERS) int2_loop:$(CROSSING_CORNERS) phase_generator:tt,$(CROSSING_CORNERS); do \
	    bench=$${run%%:*}; corners=$${run#*:}; \
	    echo "== $$bench at $$corners, log in build/crossings/$$bench.log"; \
	    signoff sim $(CROSSINGS) $$bench --corner $$corners -j $(JOBS) --out build/crossings/$$bench > build/crossings/$$bench.log 2>&1 || status=1; \
	    grep -E '^(row |SIGNOFF )' build/crossings/$$bench.log || true; \
	done; \
	exit $$status

# Run the whole modulator at +0.9 and -0.9 FS in both modes, at tt and at the corner with the least swing:
# 128 bits of overload from reset, then 0 V until the bit pattern is normal again (8 runs)
overload: all
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) overload --corner $(OVERLOAD_CORNERS) --at mode=0,1 --at level=0.9,-0.9 -j $(JOBS) --out build/crossings/overload 2>&1 | tee build/crossings/overload.log

# Run the modulator deck at ff_hot in both modes with the kit cards' safe-operating-area warnings on,
# cut to 90 cycles, and count them by kind, card and block (not in CI)
soa: all
	@mkdir -p build/soa
	signoff sim $(CROSSINGS) soa --corner ff_hot --at mode=0,1 -j 2 --out build/soa/runs 2>&1 | tee build/soa/soa.log

# Offset drift of integrator one: int1_offset at tt in both modes, 12 mismatch samples at -40, 27 and 85 C
# (72 runs), then 6 samples with CHOP held low at 27 C, mode 0 (about an hour on 8 cores); not in CI
drift: all
	@mkdir -p build/drift
	signoff sim $(CONFIG) int1_offset --corner tt --samples 12 --at temp=-40,27,85 --at mode=0,1 -j 8 --out build/drift/chopped > build/drift/chopped.log 2>&1 || { tail -5 build/drift/chopped.log; exit 1; }
	@# without the chopper the offset may leave the row's window, so the status is printed and all six offsets are required
	signoff sim $(CONFIG) int1_offset --corner tt --samples 6 --at mode=0 --at chop=0 -j 6 --out build/drift/unchopped > build/drift/unchopped.log 2>&1; echo "signoff sim exited with $$?"
	@echo "== chopper on, build/drift/chopped" > build/drift/drift.txt
	tclsh scripts/drift.tcl build/drift/chopped/spec/values.csv >> build/drift/drift.txt
	@echo "== chopper held off (CHOP low), build/drift/unchopped" >> build/drift/drift.txt
	tclsh scripts/drift.tcl -offset 6 build/drift/unchopped/spec/values.csv >> build/drift/drift.txt
	@cat build/drift/drift.txt

clean:
	rm -rf build
