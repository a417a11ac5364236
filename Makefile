# REMBAR: benches through signoff, the project's own tests, and recorded runs

SIGNOFF ?= signoff
CONFIG := signoff/rembar.toml
CORNER ?= typical
CELLS := $(wildcard cells/rembar_*.spice)

.PHONY: startup test tests domains leaves signoff clamp crossings startup-mismatch

# Main job: the whole IP starting from a battery ramp
startup:
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER)

test: tests domains leaves signoff

tests:
	tclsh tests/all.tcl

domains:
	tclsh scripts/check_domains.tcl rembar_open $(CELLS) netlist/rembar_open.spice

signoff:
	signoff run $(CONFIG)

# The start-up reference alone at the crossings of the battery range
clamp:
	mkdir -p records
	for corner in slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) clamp --corner $$corner > records/clamp-$$corner.txt 2>&1 || exit 1; \
	done
	cat records/clamp-*.txt

leaves:
	tclsh scripts/check_leaves.tcl $(CELLS)

# Each block's shortest bench at the crossings of the specification's ranges, kept in records/
RECORDS := benches/records.toml
CROSSINGS := cold_full_battery hot_low_battery slow_low_passives fast_high_passives
CROSSING_BENCHES := bias clamp unit_prereg railstep unit_ready unit_levels

crossings:
	mkdir -p records
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    $(SIGNOFF) sim $(RECORDS) $$bench --corner $$corner --out build/records/$$bench-$$corner \
	      > records/crossings-$$bench-$$corner.txt 2>&1; \
	    echo "exit status $$?" >> records/crossings-$$bench-$$corner.txt; \
	  done; \
	done
	grep -H "exit status" records/crossings-*.txt

# The whole IP from the 10 us ramp in 20 fixed-seed mismatch samples at slow_cold and fast_hot
startup-mismatch:
	mkdir -p records
	$(SIGNOFF) sim $(RECORDS) startup --corner slow_cold,fast_hot --samples 20 -j 4 \
	  --out build/records/startup-mismatch > records/startup-mismatch.txt 2>&1; \
	echo "exit status $$?" >> records/startup-mismatch.txt
	tail -n 5 records/startup-mismatch.txt
