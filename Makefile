SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := $(wildcard benches/blocks/*.sp)

.PHONY: all sim test tcltest signoff blocks clean

# The generated netlists and stimuli are committed, and rebuilt here from their scripts.
all:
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

# block benches, standalone at their own corner
blocks:
	@mkdir -p build/blocks
	@for deck in $(BLOCKS); do \
	    cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/blocks/; \
	    (cd benches/blocks && PDK=ihp-sg13g2 ngspice -b $$(basename $$deck)) > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	    grep -E '^[a-z_0-9]+ += ' build/blocks/$$(basename $$deck .sp).log; \
	done; rm -f benches/blocks/.spiceinit

clean:
	rm -rf build
