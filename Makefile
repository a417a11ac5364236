# REMBAR: benches through signoff, the project's own tests, and recorded runs

SIGNOFF ?= signoff
CONFIG := signoff/rembar.toml
CORNER ?= typical
CELLS := $(wildcard cells/rembar_*.spice)

.PHONY: startup test tests domains leaves signoff clamp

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
