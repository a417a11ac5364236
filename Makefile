# REMBAR: benches through signoff, the project's own tests, and recorded runs

SIGNOFF ?= signoff
CONFIG := signoff/rembar.toml
CORNER ?= typical
CELLS := $(wildcard cells/rembar_*.spice)

.PHONY: startup test tests domains leaves signoff clamp crossings startup-mismatch FORCE

# Main job: the whole IP starting from a battery ramp
startup: layout
	$(SIGNOFF) sim $(CONFIG) startup --corner $(CORNER)

test: tests domains leaves signoff

tests:
	tclsh tests/all.tcl

domains:
	tclsh scripts/check_domains.tcl rembar_open $(CELLS) netlist/rembar_open.spice

# Every configuration in signoff/, the drawn core first built from its script
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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
CROSSING_BENCHES := bias clamp clamp_loop unit_prereg railstep unit_ready unit_levels rearm

CROSSING_RECORDS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),records/crossings-$(bench)-$(corner).txt))

# make -j4 crossings runs four at once; a failed run is kept with its exit status
crossings: $(CROSSING_RECORDS)
	grep -H "exit status" $(CROSSING_RECORDS)

records/crossings-%.txt: FORCE
	mkdir -p records
	$(SIGNOFF) sim $(RECORDS) $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
	  --out build/records/$* > $@ 2>&1; echo "exit status $$?" >> $@

FORCE:

# The whole IP from the 10 us ramp in 20 fixed-seed mismatch samples at slow_cold and fast_hot
startup-mismatch:
	mkdir -p records
	$(SIGNOFF) sim $(RECORDS) startup --corner slow_cold,fast_hot --samples 20 -j 2 \
	  --out build/records/startup-mismatch > records/startup-mismatch.txt 2>&1; \
	echo "exit status $$?" >> records/startup-mismatch.txt
	tail -n 5 records/startup-mismatch.txt

# Layout of the bandgap core, drawn by the Magic script into build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	mkdir -p build/layout
	rm -f build/layout/rembar_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/rembar_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep "^layout:" build/layout/magic.log
	test -s build/layout/rembar_core.gds

layout-png: layout
	klayout -zz -r layout/rembar_core_png.py -rd gds=build/layout/rembar_core.gds \
	  -rd png=doc/rembar_core_layout.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

# The 10 ms battery ramp, longer than a bench may run, at every corner; make -j3 ramps-long
# runs the three at once on the drawn core, and a failed run is kept with its exit status
RAMPS_LONG_RECORDS := $(foreach corner,typical slow_cold fast_hot,records/ramps_long-$(corner).txt)

.PHONY: ramps-long
ramps-long: $(RAMPS_LONG_RECORDS)
	cat $(RAMPS_LONG_RECORDS)

records/ramps_long-%.txt: layout FORCE
	mkdir -p records
	$(SIGNOFF) sim $(CONFIG) ramps_long --corner $* --out build/ramps_long/$* > $@ 2>&1; echo "exit status $$?" >> $@

# Control logic: the Icarus bench and reset test, and the stock OpenROAD flow
.PHONY: logic flow

logic:
	$(SIGNOFF) sim $(CONFIG) logic --corner typical --out build/sim/logic

flow:
	$(SIGNOFF) sim $(CONFIG) flow --corner typical --out build/sim/flow

# Battery bursts over 200 radio frames on the model, too long for CI, kept in records/
.PHONY: burst-train
burst-train:
	tclsh scripts/burst_train.tcl

# Plots of doc/datasheet.md from signoff's run folders, which may be several signoff sim --out folders
DATASHEET_RUNS ?= build/signoff/rembar

.PHONY: datasheet
datasheet:
	tclsh scripts/datasheet.tcl -work build/datasheet -plots doc/plots $(DATASHEET_RUNS)

# The model's parameters at each corner, copied from the model bench's runs. A missed row
# is printed but does not stop the copy; a run that writes no parameters does.
.PHONY: model-params
model-params: layout
	mkdir -p model/params
	for corner in typical slow_cold fast_hot; do \
	  rm -rf build/sim/model-$$corner; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/sim/model-$$corner; \
	  cp build/sim/model-$$corner/spec/model/$$corner/params.txt model/params/$$corner.txt || exit 1; \
	done
