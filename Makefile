# samux4 build, main run and checks

CELLS := pad ota cmfb sha bias_bank outmux phase_gen
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check test signoff clean

all: netlists

netlists: $(NETLISTS)

# Keep only the cell's own subcircuit: signoff supplies every listed cell once.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/$* $<
	awk '/^\.subckt/{on=1} on{print} /^\.ends/{exit}' build/xschem/$*/$*.spice > $@

clean:
	rm -rf build
