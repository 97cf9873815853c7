CELLS := tatsu_clkgen tatsu_boostrail tatsu_core tatsu_ota tatsu_cmfb tatsu_bias
XSCHEMRC := cells/xschemrc
CONFIG := signoff/tatsu.toml
CORNER ?= tt

NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists test check signoff sim sfdr driver-window crossed crossed-runs clean

all: netlists

netlists: $(NETLISTS)

# xschem writes the top subcircuit commented out, so it is uncommented here
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

test:
	tclsh tests/run.tcl

signoff: netlists
	signoff run $(CONFIG)

# one bench at one corner, for example: make sim BENCH=function CORNER=ss
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the sfdr record at one corner and its spectrum plot
sfdr: netlists
	signoff sim $(CONFIG) sfdr --corner $(CORNER)
	tclsh meas/spectrum_plot.tcl build/signoff/tatsu.sim.sfdr/spec/sfdr/$(CORNER)/held_samples.txt doc/sfdr_$(CORNER).png

# boosted gate levels at the five points of the gate-drive window
driver-window: netlists
	signoff sim $(CONFIG) bootdrv --corner ss --at vdd=1.1,1.4
	signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ss_rclow
	signoff sim $(CONFIG) bootdrv --corner ff --at vdd=1.1,1.4

# crossed corners, outside CI: each block's shortest bench at each crossing, then their table
CROSSED_CONFIG := signoff/crossed/tatsu_crossed.toml
CROSSED_POINTS := ss-1.4 ff-1.1 ss_rclow-1.1 ff_rchigh-1.4 ff_rchigh-1.1 ss_rclow-1.4
CROSSED_RUNS := $(foreach bench,bootdrv startup function stability held noise,$(CROSSED_POINTS:%=$(bench)-%)) \
	overstress-ss-1.4 overstress-ss_rclow-1.4 overstress-ff_rchigh-1.4

crossed: netlists
	rm -rf build/crossed
	$(MAKE) -j 2 crossed-runs
	tclsh meas/crossed_table.tcl doc/crossed_corners.md $(CROSSED_RUNS:%=build/crossed/%)

crossed-runs: $(CROSSED_RUNS:%=build/crossed/%/command)

# a run is named bench-corner-vdd, and two run at once on one core each.
# signoff sim exits 1 on a missed row, so its status goes to the log and the table reads the rows.
crossed_words = $(subst -, ,$*)
crossed_command = signoff sim $(CROSSED_CONFIG) $(word 1,$(crossed_words)) --corner $(word 2,$(crossed_words)) --at vdd=$(word 3,$(crossed_words)) --out build/crossed/$* -j 1

build/crossed/%/command:
	@mkdir -p build/crossed
	$(crossed_command) > build/crossed/$*.log 2>&1; echo "exit $$?" >> build/crossed/$*.log
	@mkdir -p build/crossed/$*
	mv build/crossed/$*.log build/crossed/$*/sim.log
	echo '$(crossed_command)' > $@

clean:
	rm -rf build

# what CI runs: build, sign-off of every configuration, the open items, the tests
check: netlists
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
	tclsh tests/run.tcl
