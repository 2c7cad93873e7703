SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard benches/blocks/*.sp)

.PHONY: all sim test tcltest signoff blocks crossings layout layout-clean plots sequencer flow flow-timing model-params clean

# The generated netlists and stimuli are committed, and rebuilt here from their scripts.
all: layout
	tclsh scripts/gen_netlists.tcl
	tclsh scripts/gen_stimulus.tcl

# function bench at the typical corner
sim: all
	signoff sim signoff/kunqcell.toml function --corner tt --samples 0

test: all tcltest signoff

tcltest:
	tclsh tests/run.tcl

# Every configuration runs whole. The pending list is printed before the verdicts are judged.
signoff: all
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	    tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Drawn blocks, in Magic from layout/NAME.tcl, each into build/layout/NAME.gds (the bitcell script
# also writes the replica, and the array script a flat copy). `make layout-NAME` draws one block.
# Magic carries on after a script error, so each block's outputs are removed first and checked after.
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := bitcell array precharge senseamp writedrv column rowdec timer
LAYOUT_EXTRA_bitcell := replica.gds
LAYOUT_EXTRA_array := array_flat.mag

# A whole build starts from an empty folder: the scripts load the views they find, so a view left
# by an earlier run would be painted over, and a planted layout fault drawn on top of it would hide.
layout: layout-clean $(addprefix layout-,$(DRAWN))

layout-clean:
	@rm -rf build/layout

layout-array: layout-bitcell
layout-writedrv: layout-senseamp
layout-column: layout-precharge layout-writedrv
layout-timer: layout-rowdec

layout-%:
	@mkdir -p build/layout
	@cd build/layout && rm -f $*.gds $*.mag $*.log $(LAYOUT_EXTRA_$*)
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@cd build/layout && for file in $*.gds $(LAYOUT_EXTRA_$*); do \
	    test -s $$file || { echo "layout: $$file was not written, see build/layout/$*.log"; exit 1; }; \
	done
	@grep -h '^drc ' build/layout/$*.log

# Block benches, standalone at their own corners. ngspice exits 0 after a failed measure, so a
# log with an error, a failed measure or a figure that is not a number also fails the target.
blocks:
	@mkdir -p build/blocks
	@cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/blocks/
	@status=0; \
	for deck in $(BLOCKS); do \
	    name=$$(basename $$deck .sp); log=build/blocks/$$name.log; \
	    echo "== $$name"; \
	    (cd benches/blocks && PDK=ihp-sg13g2 ngspice -b $$name.sp) > $$log 2>&1 \
	        || { echo "$$name: ngspice stopped with an error, see $$log"; status=1; }; \
	    grep -E '^[a-z_0-9]+ = ' $$log || { echo "$$name: no figures, see $$log"; status=1; }; \
	    if grep -Eq '^Error|failed!$$' $$log; then echo "$$name: error or failed measure, see $$log"; status=1; fi; \
	    if grep -E '^[a-z_0-9]+ = ' $$log | grep -Evq ' = -?[0-9.]+([eE][-+]?[0-9]+)?$$'; then \
	        echo "$$name: a figure is not a number, see $$log"; status=1; fi; \
	done; \
	rm -f benches/blocks/.spiceinit; \
	exit $$status

# Block decks and the cell and column benches once at the corner crossings, outside CI. Every run
# is made before the target fails, and build/crossings/results.txt keeps failures too.
crossings: all
	tclsh scripts/crossings.tcl

# Datasheet plots, outside CI, from runs in build/plots/. The qcrit plot reads the values.csv of a
# whole signoff run of kunqcell, named in its title by QCRIT_RUN. The read waveforms come from the
# access deck that signoff runs, rerun with the plotted nodes saved.
VALUES ?= build/signoff/kunqcell/spec/values.csv
QCRIT_RUN ?= signoff run of the working tree
PLOT_SIM := signoff sim signoff/kunqcell.toml
ACCESS_RUN := build/plots/access-signoff/spec/access/ss_cold_temp_-40.0

plots: layout
	@rm -rf build/plots && mkdir -p build/plots
	$(PLOT_SIM) snm --corner fs_hot --samples 0 -j 1 --out build/plots/snm-signoff
	tclsh scripts/plots/butterfly_square.tcl build/plots/snm-signoff/spec/snm/fs_hot build/plots/butterfly
	gnuplot -e "data='build/plots/butterfly'; output='doc/plot-butterfly.png'" scripts/plots/butterfly.gp
	tclsh scripts/plots/qcrit_data.tcl $(VALUES) "$(QCRIT_RUN)" build/plots/qcrit
	gnuplot -e "data='build/plots/qcrit'; output='doc/plot-qcrit.png'" scripts/plots/qcrit.gp
	$(PLOT_SIM) access --corner ss_cold --at temp=-40 --samples 0 -j 1 --out build/plots/access-signoff
	tclsh scripts/plots/read_deck.tcl $(ACCESS_RUN) build/plots/read
	cd build/plots/read && SPICE_USERINIT_DIR=$(CURDIR)/build/plots/access-signoff/spice PDK=ihp-sg13g2 \
	    ngspice -b run.sp > run.log 2>&1 || { echo "read run: ngspice stopped, see build/plots/read/run.log"; exit 1; }
	tclsh scripts/plots/read_figures.tcl build/plots/read 125e-9
	gnuplot -e "data='build/plots/read'; output='doc/plot-read.png'" scripts/plots/read.gp
	@ls -l doc/plot-*.png

# Screen sequencer around the model at tt, and its reset test, in Icarus. Under signoff the benches
# run in the bench's own folder.
RTL := $(sort $(wildcard rtl/*.sv))
SEQUENCER_DIR := $(or $(SIGNOFF_DIR),build/sequencer)

sequencer:
	@mkdir -p $(SEQUENCER_DIR)
	@rm -f $(SEQUENCER_DIR)/screen.* $(SEQUENCER_DIR)/reset.*
	iverilog -g2012 -o $(SEQUENCER_DIR)/screen.vvp -I model/params/tt tb/wwscreen_tb.sv $(RTL) model/kunqcell.sv
	iverilog -g2012 -o $(SEQUENCER_DIR)/reset.vvp tb/wwscreen_reset_tb.sv $(RTL)
	@for bench in screen reset; do \
	    vvp -n $(SEQUENCER_DIR)/$$bench.vvp > $(SEQUENCER_DIR)/$$bench.log 2>&1 \
	        || { tail -n 20 $(SEQUENCER_DIR)/$$bench.log; echo "sequencer: vvp stopped in $$bench"; exit 1; }; \
	done
	@tclsh scripts/simlog.tcl $(SEQUENCER_DIR)/screen.log $(SEQUENCER_DIR)/reset.log

# The sequencer through the stock OpenROAD flow at 50 MHz, into build/flow/. flow-timing reuses
# a flow that is newer than its sources, and times 6_final.odb one corner at a time.
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/wwscreen/base
FLOW_SOURCES := $(RTL) flow/config.mk flow/wwscreen.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
TIMING_DIR := $(or $(SIGNOFF_DIR),$(FLOW_WORK))
PLATFORM_LIB := $$FLOW_HOME/platforms/ihp-sg13g2/lib

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	@test -n "$$FLOW_HOME" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@echo "flow: stock flow, log in $(FLOW_WORK)/flow.log"
	@$(MAKE) --no-print-directory -C $$FLOW_HOME DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW_WORK) KUNQCELL_ROOT=$(CURDIR) finish > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -n 30 $(FLOW_WORK)/flow.log; echo "flow: the stock flow stopped, see $(FLOW_WORK)/flow.log"; exit 1; }
	@test -s $@ && test -s $(FLOW_RESULTS)/6_final.spef || { echo "flow: no 6_final.odb or SPEF"; exit 1; }

flow-timing: flow
	@mkdir -p $(TIMING_DIR)
	@for corner in slow fast; do \
	    case $$corner in \
	        slow) liberty=$(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib ;; \
	        fast) liberty=$(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib ;; \
	    esac; \
	    STA_CORNER=$$corner STA_LIBERTY=$$liberty STA_RESULTS=$(FLOW_RESULTS) STA_SDC=flow/wwscreen.sdc \
	        openroad -no_init -no_splash -threads 1 -exit flow/sta.tcl > $(TIMING_DIR)/sta_$$corner.log 2>&1 \
	        || { tail -n 20 $(TIMING_DIR)/sta_$$corner.log; echo "flow-timing: openroad stopped at $$corner"; exit 1; }; \
	done
	@tclsh scripts/flowlog.tcl $(TIMING_DIR)/sta_slow.log $(TIMING_DIR)/sta_fast.log

# Model parameters of every corner, from the model bench's figures of a signoff run (FIGURES holds
# CORNER/model_figures.txt) and the critical charge in the values.csv of a whole signoff run
# (VALUES). FIGURES_RUN and VALUES_RUN name the two runs in the files' comments.
MODEL_CORNERS := tt ss_cold ff_hot sf_cold fs_hot
FIGURES_RUN ?= $(FIGURES)
VALUES_RUN ?= $(VALUES)

model-params:
	@test -n "$(FIGURES)" && test -n "$(VALUES)" || { echo "model-params: give FIGURES=DIR and VALUES=FILE"; exit 1; }
	@for corner in $(MODEL_CORNERS); do \
	    tclsh model/gen_params.tcl -corner $$corner -figures $(FIGURES)/$$corner/model_figures.txt \
	        -values $(VALUES) -out model/params/$$corner/kunqcell_params.svh \
	        -figures-run "$(FIGURES_RUN)" -values-run "$(VALUES_RUN)" || exit 1; \
	    echo "model/params/$$corner/kunqcell_params.svh"; \
	done

clean:
	rm -rf build
