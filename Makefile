# howlevelagc

PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_cgm gain_ctrl vga_input vga_cell ac_couple out_stage peak_det integrator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKAGES := build/requirements.stamp
export PYTHONPATH := $(CURDIR)/python

.PHONY: all netlists layout test budget signoff plots datasheet clean

all: netlists

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs need the undo buffer in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< >$@.log 2>&1 || (cat $@.log; exit 1)
	@grep -q '^\.subckt $*' $@ || (echo "no .subckt $* in $@"; exit 1)

# every run starts from an empty folder, since Magic would add to cells left from the last one
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Magic's flat extraction of the core with its fingers merged, which the loop benches simulate
EXTRACTED := build/layout/vga_core.pex.spice

layout: build/layout/vga_core.gds $(EXTRACTED)

build/layout/vga_core.gds: layout/vga_core.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && LAYOUT_DIR=$(CURDIR)/$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >magic.log 2>&1 \
	  || (cat magic.log; exit 1)
	@test -n "$(LAYOUT_CELLS)" || test -s $@ || (cat $(@D)/magic.log; echo "no $@"; exit 1)


$(EXTRACTED): build/layout/vga_core.gds layout/extract.tcl layout/merge_fingers.py spice/vga_core.spice
	cd $(@D) && LAYOUT_DIR=$(CURDIR)/$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl >extract.log 2>&1 \
	  || (cat extract.log; exit 1)
	$(PYTHON) layout/merge_fingers.py $(@D)/vga_core_flat.spice spice/vga_core.spice vga_core $@

$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --root-user-action=ignore -r requirements.txt
	@touch $@

test: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# the budget reads the last whole run, whose commit make signoff recorded, and its headroom part
# the operating points of the headroom bench at ss_cold in that run
HEADROOM_LOG := build/signoff/agc/spec/headroom/ss_cold/run.log

budget: $(PACKAGES)
	$(PYTHON) -m howlevelagc.budget --run build/signoff --headroom $(HEADROOM_LOG)

# every configuration runs even when one fails, and any failure fails the target. They run side by side,
# each with its own log, so that the others fill the cores while agc's longest benches finish; the logs
# are printed whole, one after another, once all have ended
signoff: netlists layout $(PACKAGES)
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/signoff
	@{ git rev-parse HEAD && if [ -z "$$(git status --porcelain)" ]; then echo clean; else echo modified; fi; } \
	  >build/signoff/commit.txt
	@status=0; pids=""; for config in $(CONFIGS); do \
	  signoff run $$config >build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; exit $$status

# doc/plots/*.png are written from the folders of the last whole sign-off run
plots: $(PACKAGES) layout
	$(PYTHON) -m howlevelagc.plots --spec build/signoff/agc/spec --out doc/plots
	$(PYTHON_EXE) layout/plot.py build/layout/vga_core.gds doc/plots/layout.png

# doc/datasheet.md is written from the same run, whose commit make signoff recorded
datasheet: plots
	$(PYTHON) -m howlevelagc.datasheet --run build/signoff --out doc/datasheet.md --plots doc/plots

clean:
	rm -rf build
