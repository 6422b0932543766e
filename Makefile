# ticking-ring: netlists, the main job and the tests

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory'

.PHONY: all sim test skewed trim_temperature clean layout plot

all: $(NETLISTS) layout

# xschem writes the top .subckt as a comment, so it is restored here
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem "$(HOME)/.xschem"
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $@

sim: all
	signoff sim signoff/dco.toml main --corner tt

# The drawn core's sign-off runs beside the DCO's, so that its three ring
# runs overlap the DCO's many; its report is printed after the DCO's.
test: all
	tclsh tests/all.tcl
	@mkdir -p build
	signoff run signoff/ring_core.toml > build/ring_core_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/dco.toml; dco=$$?; \
	wait $$core; status=$$?; \
	echo; echo "signoff run signoff/ring_core.toml"; cat build/ring_core_signoff.log; \
	test $$dco -eq 0 && test $$status -eq 0

skewed: all
	tclsh benches/skewed.tcl

# The record runs once, as a command bench of a private configuration. It
# sets its own corners, but sim runs a command at every corner unless told.
trim_temperature: all
	@mkdir -p build/trim_temperature
	sed '1a name = "trim_temperature"' signoff/dco.toml > build/trim_temperature/dco.toml
	echo >> build/trim_temperature/dco.toml
	cat benches/trim_temperature.toml >> build/trim_temperature/dco.toml
	signoff sim -j 1 --corner tt --out build/trim_temperature/signoff build/trim_temperature/dco.toml trim_temperature

clean:
	rm -rf build

# drawn ring core: GDS from the Magic script, and the schematic that LVS reads
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RING_LEAVES := ring_stage dcvs_restorer kick_switch kick_driver ring_decap

layout: build/layout/ring_core.gds build/layout/ring_core_lvs.spice

build/layout/ring_core.gds: layout/ring_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl > build/layout/ring_core.log 2>&1
	@test -s $@ || { echo "magic wrote no GDS for ring_core, see build/layout/ring_core.log"; exit 1; }

build/layout/ring_core_lvs.spice: $(patsubst %,build/xschem/%.spice,$(RING_LEAVES)) spice/ring_core.spice
	@mkdir -p build/layout
	cat $^ > $@

# picture of the drawn core for the documents (layout/plot.py)
plot: doc/ring_core.png

doc/ring_core.png: build/layout/ring_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900
