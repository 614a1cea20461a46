# howlevelagc

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_cgm gain_ctrl vga_cell ac_couple out_stage peak_det integrator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists test budget signoff plots clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< >$@.log 2>&1 || (cat $@.log; exit 1)
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@"; exit 1)

test:
	$(PYTHON) -m pytest -q tests

# the headroom part reads the operating points of the headroom bench at ss_cold
HEADROOM_LOG := build/signoff/agc.sim.headroom/spec/headroom/ss_cold/run.log

budget: netlists
	signoff sim signoff/agc.toml headroom --corner ss_cold
	$(PYTHON) -m howlevelagc.budget --headroom $(HEADROOM_LOG)

signoff: netlists
	signoff run signoff/agc.toml

# doc/plots/*.png are written from the folders of the last whole sign-off run
plots:
	$(PYTHON) -m howlevelagc.plots --spec build/signoff/agc/spec --out doc/plots

clean:
	rm -rf build
