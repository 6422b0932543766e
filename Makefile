# ticking-ring: netlists, the main job and the tests

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all sim test skewed clean

all: $(NETLISTS)

# xschem writes the top .subckt as a comment, so it is restored here
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@

sim: all
	signoff sim signoff/dco.toml main --corner tt

test: all
	tclsh tests/all.tcl
	signoff run signoff/dco.toml

skewed: all
	tclsh benches/skewed.tcl

clean:
	rm -rf build
