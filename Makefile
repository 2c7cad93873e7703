SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard benches/blocks/*.sp)

.PHONY: all sim test tcltest signoff blocks crossings layout clean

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

# Drawn bitcell, replica and array, in Magic from layout/*.tcl. Magic carries on after a script
# error, so the outputs are removed first and checked after.
MAGIC := magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_OUT := bitcell.gds replica.gds array.gds array_flat.mag

layout:
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/bitcell.tcl < /dev/null > bitcell.log 2>&1
	cd build/layout && $(MAGIC) ../../layout/array.tcl < /dev/null > array.log 2>&1
	@cd build/layout && for file in $(LAYOUT_OUT); do \
	    test -s $$file || { echo "layout: $$file was not written, see build/layout/*.log"; exit 1; }; \
	done
	@grep -h '^drc ' build/layout/*.log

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

clean:
	rm -rf build
