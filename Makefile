# Pielo build and runs
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pielo_gm pielo_cmfb pielo_sub pielo_bias
NETLISTS := $(CELLS:%=build/%.spice)
BARE := $(CELLS:%=build/bare/%.spice)

.PHONY: all deps netlist test pytest signoff split-plot clean

all: netlist

netlist: $(NETLISTS) $(BARE)

# xschem needs its user folder, and an undo store in memory when several run at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }

# Bare copies for LVS: the estimated wire capacitors carry spice_ignore on ::bare
build/bare/%.spice: xschem/%.sch
	@mkdir -p build/bare $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set ::bare true' \
		-o build/bare -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $* line"; rm -f $@; exit 1; }
	@! grep -qiE '^[clrvie]' $@ || { echo "$@: ideal element left in the bare netlist"; rm -f $@; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run signoff/pielo.toml

test: pytest signoff

split-plot: deps netlist
	signoff sim signoff/pielo.toml split --corner tt
	$(PYTHON) -m pielo.plot build/signoff/pielo.sim.split/spec/split/tt/split.txt doc/split_tt.png

clean:
	rm -rf build
