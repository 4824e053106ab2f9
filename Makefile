# Pielo build and runs
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pielo_gm pielo_cmfb pielo_sub pielo_bias
NETLISTS := $(CELLS:%=build/%.spice)
BARE := $(CELLS:%=build/bare/%.spice)

.PHONY: all deps netlist test pytest signoff split-plot crossings crossing-runs clean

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

# Crossed corners, outside CI: one folder a run, at most 6 at once, then one table
CROSSED := signoff/crossings/pielo_crossed.toml
CROSSED_CORNERS := ff_hot_lowv ff_cold_lowv ss_hot_highv ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot
CROSSED_BENCHES := lp_corner residue thd noise wakeup supply pd_current cmfb_loop bias_start headroom
CROSSED_RUNS := $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossings/$(corner)/$(bench).out))

crossings: deps netlist
	rm -rf build/crossings build/crossings.md
	$(MAKE) -j 6 -k crossing-runs
	$(PYTHON) -m pielo.crossings --config $(CROSSED) --results build/crossings \
		--corners "$(CROSSED_CORNERS)" --benches "$(CROSSED_BENCHES)" --out build/crossings.md

crossing-runs: $(CROSSED_RUNS)

# signoff sim exits 1 on a missed row as well as on a failed run, so its status is ignored
# here and pielo.crossings reads what each run gave from its folder
build/crossings/%.out:
	@mkdir -p $(@D)
	-signoff sim -j 1 --out build/crossings/$* $(CROSSED) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) > $@ 2>&1

clean:
	rm -rf build
