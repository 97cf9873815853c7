CELLS := tatsu_clkgen tatsu_boostrail tatsu_core tatsu_ota tatsu_cmfb tatsu_bias
XSCHEMRC := cells/xschemrc
CONFIG := signoff/tatsu.toml
CORNER ?= tt

NETLISTS := $(CELLS:%=build/cells/%.spice)

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

BENCHES := function sfdr supply held overstress startup bootdrv bootdrv_long stability noise kick memory model model_sfdr \
	staircase selftest leakage logic flow
MODEL_DIR := build/model

.PHONY: all netlists layout layout-plot test check signoff sim sfdr driver-window crossed crossed-runs clean flow \
	$(BENCHES:%=bench-%) model-spectrum model-sweep model-results \
	gate-level-plot held-error-plot plot-runs ron-plot selftest-long selftest-long-runs memory-staircase

all: netlists layout

SELFTEST_DIR := build/selftest

netlists: $(NETLISTS) $(SELFTEST_DIR)/tatsu_selftest.spice

# xschem writes the top subcircuit commented out, so it is uncommented here
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.spice > $@

# the self-test logic from the stock flow's own synthesis step and configuration,
# as gate-level Verilog and as a subcircuit of the kit's transistor-level cells
$(SELFTEST_DIR)/tatsu_selftest.spice: rtl/tatsu_selftest.sv flow/config.mk flow/tatsu_selftest.sdc \
		flow/run.tcl flow/netlist.tcl flow/spice.tcl flow/write_cdl.tcl
	rm -rf $(SELFTEST_DIR)
	tclsh flow/netlist.tcl $(SELFTEST_DIR)

$(SELFTEST_DIR)/tatsu_selftest.v: $(SELFTEST_DIR)/tatsu_selftest.spice

# the flow bench outside signoff: the stock flow through routing, then its figures
flow:
	rm -rf build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow tclsh benches/flow.tcl

# magic goes on after a script error, so the GDS is written last and its absence is the failure
layout: build/layout/tatsu_core.gds

build/layout/tatsu_core.gds: layout/tatsu_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tatsu_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@" >&2; exit 1; }

layout-plot: build/layout/tatsu_core.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/core_layout.png

test:
	tclsh tests/run.tcl

signoff: netlists layout
	signoff run $(CONFIG)

# one bench at one corner, for example: make sim BENCH=function CORNER=ss
sim: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each bench at one corner in a folder of its own, with no mismatch seeds:
# make bench-held CORNER=ss
$(BENCHES:%=bench-%): bench-%: netlists layout
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0 --out build/bench/$*-$(CORNER) -j 1

# the model's characterisation file at a corner, from the model_sfdr bench.
# signoff sim exits 1 when a row is missed, so the file itself is the test.
$(MODEL_DIR)/tatsu_char_%.txt: $(NETLISTS) build/layout/tatsu_core.gds
	rm -rf $(MODEL_DIR)/char-$* $@
	-signoff sim $(CONFIG) model_sfdr --corner $* --out $(MODEL_DIR)/char-$* -j 1
	cp $(MODEL_DIR)/char-$*/spec/model_sfdr/$*/tatsu_char.txt $@

# a 4096-point spectrum on the model at one corner
model-spectrum: $(MODEL_DIR)/tatsu_char_$(CORNER).txt
	tclsh meas/model_study.tcl spectrum $(CORNER) $< $(MODEL_DIR)/results/spectrum-$(CORNER).txt \
		$(MODEL_DIR)/results/spectrum-$(CORNER).png; status=$$?; $(MAKE) model-results; exit $$status

# sfdr against input frequency and amplitude on the model at every corner
model-sweep: $(MODEL_DIR)/tatsu_char_tt.txt $(MODEL_DIR)/tatsu_char_ss.txt $(MODEL_DIR)/tatsu_char_ff.txt
	status=0; for corner in tt ss ff; do \
	  tclsh meas/model_study.tcl sweep $$corner $(MODEL_DIR)/tatsu_char_$$corner.txt \
	    $(MODEL_DIR)/results/sweep-$$corner.txt || status=1; done; \
	$(MAKE) model-results; exit $$status

model-results:
	tclsh meas/model_study.tcl report doc/model_results.md doc/model_sfdr_fin.png \
		$(sort $(wildcard $(MODEL_DIR)/results/*.txt))

# the sfdr record at one corner and its spectrum plot
sfdr: netlists layout
	signoff sim $(CONFIG) sfdr --corner $(CORNER)
	tclsh meas/spectrum_plot.tcl build/signoff/tatsu.sim.sfdr/spec/sfdr/$(CORNER)/held_samples.txt doc/sfdr_$(CORNER).png

# boosted gate levels at the five points of the gate-drive window
driver-window: netlists layout
	signoff sim $(CONFIG) bootdrv --corner ss --at vdd=1.1,1.4
	signoff sim signoff/crossed/tatsu_crossed.toml bootdrv --corner ss_rclow
	signoff sim $(CONFIG) bootdrv --corner ff --at vdd=1.1,1.4

# crossed corners, outside CI: each block's shortest bench at each crossing, then their table
CROSSED_CONFIG := signoff/crossed/tatsu_crossed.toml
CROSSED_POINTS := ss-1.4 ff-1.1 ss_rclow-1.1 ff_rchigh-1.4 ff_rchigh-1.1 ss_rclow-1.4
CROSSED_RUNS := $(foreach bench,bootdrv startup function stability held noise,$(CROSSED_POINTS:%=$(bench)-%)) \
	overstress-ss-1.4 overstress-ss_rclow-1.4 overstress-ff_rchigh-1.4

crossed: netlists layout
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

# datasheet plots from signoff sim, one run folder per corner.
# two corners run at once on two cores each, so at most four ngspice runs share the machine.
# signoff sim exits 1 on a missed row, so its status goes to the log and the plot script checks every point.
PLOT_CORNERS := tt ss ff
GATE_LEVEL_VDD := 1.1,1.2,1.3,1.4
HELD_VID := -0.45,-0.40,-0.35,-0.30,-0.25,-0.20,-0.15,-0.10,-0.05,0,0.05,0.10,0.15,0.20,0.25,0.30,0.35,0.40,0.45

gate-level-plot: netlists layout
	rm -rf $(PLOT_CORNERS:%=build/plots/bootdrv-%)
	$(MAKE) -j 2 plot-runs PLOT_RUNS="$(PLOT_CORNERS:%=bootdrv-%)"
	tclsh meas/gate_level_plot.tcl $(CONFIG) doc/gate_level.png $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/bootdrv-$(corner))

held-error-plot: netlists layout
	rm -rf $(PLOT_CORNERS:%=build/plots/held-%)
	$(MAKE) -j 2 plot-runs PLOT_RUNS="$(PLOT_CORNERS:%=held-%)"
	tclsh meas/held_error_plot.tcl $(CONFIG) doc/held_error.png $(foreach corner,$(PLOT_CORNERS),$(corner)=build/plots/held-$(corner))

plot-runs: $(PLOT_RUNS:%=build/plots/%/command)

# a run is named bench-corner
plot_words = $(subst -, ,$*)
plot_sweep = $(if $(filter bootdrv,$(word 1,$(plot_words))),vdd=$(GATE_LEVEL_VDD),vid=$(HELD_VID))
plot_command = signoff sim $(CONFIG) $(word 1,$(plot_words)) --corner $(word 2,$(plot_words)) --at $(plot_sweep) --samples 0 --out build/plots/$* -j 2

build/plots/%/command:
	@mkdir -p build/plots
	$(plot_command) > build/plots/$*.log 2>&1; echo "exit $$?" >> build/plots/$*.log
	@mkdir -p build/plots/$*
	mv build/plots/$*.log build/plots/$*/sim.log
	echo '$(plot_command)' > $@

# the droop test with its longest stretched hold, 1024 cycles, once per corner at
# 70 C, outside CI. each run takes hours, and signoff sim exits 1 on a missed row,
# so its status goes to the log and the report lists every run
LONG_CORNERS := tt ss ff
long_command = signoff sim $(CONFIG) selftest --corner $* --at temp=70 --at hlen=3 --out build/selftest-long/$* -j 1

selftest-long: netlists layout
	rm -rf build/selftest-long
	$(MAKE) -j 3 selftest-long-runs
	tclsh meas/selftest_long.tcl doc/selftest_long.md $(LONG_CORNERS:%=build/selftest-long/%)

selftest-long-runs: $(LONG_CORNERS:%=build/selftest-long/%/command)

build/selftest-long/%/command:
	@mkdir -p build/selftest-long
	$(long_command) > build/selftest-long/$*.log 2>&1; echo "exit $$?" >> build/selftest-long/$*.log
	@mkdir -p build/selftest-long/$*
	mv build/selftest-long/$*.log build/selftest-long/$*/sim.log
	echo '$(long_command)' > $@

# the sfdr bench's record against the same sample values as a dc staircase at
# one corner, outside CI: make memory-staircase CORNER=ss
staircase_command = signoff sim $(CONFIG) staircase --corner $(CORNER) --out build/memory-staircase/$(CORNER) -j 1

memory-staircase: netlists layout
	rm -rf build/memory-staircase/$(CORNER) build/memory-staircase/$(CORNER).log
	@mkdir -p build/memory-staircase
	$(staircase_command) > build/memory-staircase/$(CORNER).log 2>&1; echo "exit $$?" >> build/memory-staircase/$(CORNER).log
	@mkdir -p build/memory-staircase/$(CORNER)
	mv build/memory-staircase/$(CORNER).log build/memory-staircase/$(CORNER)/sim.log
	echo '$(staircase_command)' > build/memory-staircase/$(CORNER)/command
	tclsh meas/staircase.tcl doc/memory_staircase.md build/memory-staircase/$(CORNER)

# on-resistance of S1 from the characterisation files of the three corners,
# by default those of the model targets
CHAR_TT ?= $(MODEL_DIR)/tatsu_char_tt.txt
CHAR_SS ?= $(MODEL_DIR)/tatsu_char_ss.txt
CHAR_FF ?= $(MODEL_DIR)/tatsu_char_ff.txt

ron-plot: $(CHAR_TT) $(CHAR_SS) $(CHAR_FF)
	tclsh meas/ron_plot.tcl doc/ron_s1.png tt=$(CHAR_TT) ss=$(CHAR_SS) ff=$(CHAR_FF)

clean:
	rm -rf build

# what CI runs: build, sign-off of every configuration, the open items, the tests
check: netlists layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== signoff/pending"; cat signoff/pending
	tclsh tests/run.tcl
