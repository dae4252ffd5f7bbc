# samux4 build, main run and checks

CELLS := pad ota cmfb sha bias_bank outmux phase_gen

# The kit's xschemrc picks its libraries by this name, and without it xschem
# writes IS MISSING in place of every kit device.
export PDK := sky130A
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists python frame check test signoff datasheet clean

# main job: the whole circuit through its frames at typical
all: frame

build: netlists python layout extract

# Python packages of the measurement scripts and tests
python: build/python.stamp

build/python.stamp: requirements.txt
	@mkdir -p build
	@echo "python packages"
	@python3 -m pip install -q --root-user-action=ignore -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

frame: build
	signoff sim signoff/samux4.toml frame --corner tt

check: test signoff

test: python netlists extract
	python3 -m pytest -q tests

# Both configurations run whole, and the target fails if either does. The
# commit is kept for the datasheet, which names the run it comes from.
signoff: build
	@mkdir -p build/signoff
	echo "commit $$(git describe --always --dirty)" > build/signoff/commit.txt
	status=0; \
	signoff run signoff/samux4.toml || status=1; \
	signoff run signoff/sha.toml || status=1; \
	exit $$status

# Keep only the cell's own subcircuit, because signoff supplies every listed
# cell once. Top-level netlisting drops the symbol's parameters, so they are
# taken from its template and put back on the .subckt line.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	@echo "netlist $*"
	@rm -f $@
	@$(XSCHEM) -o build/xschem/$* $<
	@! grep -n 'IS MISSING' build/xschem/$*/$*.spice >&2 || { echo "xschem left devices out of $*, see above" >&2; exit 1; }
	@params=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' xschem/$*.sym); \
	awk -v params="$$params" '/^\.subckt/ {on = 1; $$0 = $$0 params} on {print} /^\.ends/ {exit}' \
	  build/xschem/$*/$*.spice > $@
	@grep -q '^\.ends' $@ || { echo "no subcircuit $* in the netlist" >&2; rm -f $@; exit 1; }

# Datasheet and its plots, from the last `make signoff` and its model runs
datasheet: python layout-png
	python3 -m samux4.datasheet $(if $(RUNS),--runs $(RUNS))

# sequencer build
SEQUENCER_VVP := build/seq/frame_driver.vvp build/seq/modes_driver.vvp

.PHONY: sequencer
sequencer: $(SEQUENCER_VVP)
build: sequencer

build/seq/%_driver.vvp: rtl/seq.sv bench/%_driver.sv bench/bench_clock.sv
	@mkdir -p $(@D)
	@echo "sequencer co-simulation, $* driver"
	@iverilog -g2012 -s $*_driver -o $@ bench/$*_driver.sv bench/bench_clock.sv rtl/seq.sv

# slice layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png extract
layout: build/layout/sha.gds

# Magic exits 0 after a Tcl error, so its output is removed first and must be
# there afterwards. Its console output goes to a log beside it.
build/layout/sha.gds: layout/sha.tcl layout/ota.tcl
	@mkdir -p $(@D)
	@echo "layout sha, log in build/layout/sha.log"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/sha.tcl < /dev/null > build/layout/sha.log 2>&1
	@test -s $@ || { tail -20 build/layout/sha.log >&2; echo "magic wrote no $@, see build/layout/sha.log" >&2; exit 1; }

# Own extraction of the slice, which both configurations simulate: Magic's flat
# netlist with its parallel fingers merged
extract: build/layout/sha_extracted.spice

build/layout/sha_extracted.spice: build/layout/sha.gds layout/extract.tcl samux4/merge_fingers.py
	@echo "extraction sha, log in build/layout/extract.log"
	@rm -f build/layout/sha_flat.spice $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@test -s build/layout/sha_flat.spice || { tail -20 build/layout/extract.log >&2; echo "magic wrote no netlist, see build/layout/extract.log" >&2; exit 1; }
	@python3 -m samux4.merge_fingers build/layout/sha_flat.spice $@

layout-png: build/layout/sha.gds
	$${PYTHON_EXE:-python3} layout/plot_layout.py $< doc/sha_layout.png \
	  "drawn layout at commit $$(git describe --always --dirty) (layout/sha.tcl in Magic)"

clean:
	rm -rf build

# Crossings and the accuracy run are sweeps outside CI, recorded in doc/crossings.rst.
# A run that fails keeps its log and its exit code, because failures are recorded too.
CROSSING_CORNERS := sf_cold,fs_cold,sf_hot_low,fs_hot_low,ff_hot_low,ss_cold_low_rc,ff_hot_high_rc,ff_cold_high,ss_hot_low_typical_rc,ss_hot_high
CROSSING_BENCHES := pad ota_op stability droop mux phases bank
CROSSING_LOGS := $(CROSSING_BENCHES:%=build/crossings/%.log) build/crossings/slice.log

.PHONY: crossings accuracy
crossings: $(CROSSING_LOGS)
	grep -h "^row \|exit code\|SIGNOFF" $^ > build/crossings/rows.txt || true
	cat build/crossings/rows.txt

build/crossings/slice.log: build
	@mkdir -p $(@D)
	signoff sim sweeps/crossings_slice.toml slice --corner $(CROSSING_CORNERS) -j 2 > $@ 2>&1 || echo "exit code $$?" >> $@

build/crossings/%.log: build
	@mkdir -p $(@D)
	signoff sim sweeps/crossings.toml $* --corner $(CROSSING_CORNERS) -j 2 > $@ 2>&1 || echo "exit code $$?" >> $@

accuracy: build
	signoff sim sweeps/accuracy.toml frame --corner ss_cold
