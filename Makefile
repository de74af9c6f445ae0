# Receiver slice: build, simulate, test and sign off.
#   make netlists   xschem leaves -> build/xschem/CELL.spice
#   make lane       the transistor lane at the typical corner
#   make test       the project's own tests
#   make signoff    signoff run on every configuration in signoff/
SHELL := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: netlists lane test signoff clean
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@ (see build/xschem/$*.log)"; exit 1; }

clean:
	rm -rf build
