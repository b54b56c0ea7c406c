# moltia build

CELLS := moltia_bias moltia_front moltia_follower moltia_drive
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/moltia.toml
BENCH ?= zt
CORNER ?= tt

.PHONY: all netlists model sim test signoff pending check clean

all: netlists layout model
	signoff sim $(CONFIG) zt --corner tt
	signoff sim $(CONFIG) readout_q210 --corner tt

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# Verilog-A model of the channel
MODEL_OSDI := build/model/moltia.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/moltia.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@ || { echo "error: openvaf wrote no $@"; exit 1; }

# one bench at one corner
sim: netlists layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# corner crossings and operating points, outside CI
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := startup zt span drive
OP_CORNERS := tt ss_cold ss_hot ff_cold ff_hot $(CROSSINGS)
OP_SIM := signoff sim benches/crossings.toml op --schematic -j 2

.PHONY: crossings op op-margins

# shortest bench of each block at each crossing
crossings: netlists layout
	@rm -rf build/crossings
	@start=$$(date +%s); \
	for corner in $(CROSSINGS); do \
	  mkdir -p build/crossings/$$corner; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$corner/$$bench -j 2 \
	      > build/crossings/$$corner/$$bench.log 2>&1; \
	    echo $$? > build/crossings/$$corner/$$bench.rc; \
	    cat build/crossings/$$corner/$$bench.log; \
	  done; \
	done; \
	tclsh scripts/crossings.tcl doc/crossings.rst build/crossings $$(( $$(date +%s) - start )) \
	  "$(CROSSINGS)" "$(CROSSING_BENCHES)"

# every transistor at one corner
op: netlists
	@mkdir -p build/op
	@$(OP_SIM) --corner $(CORNER) --out build/op/$(CORNER) \
	  > build/op/$(CORNER).log 2>&1 || { cat build/op/$(CORNER).log; exit 1; }
	@tclsh scripts/op_report.tcl $(CORNER) build/op/$(CORNER)/spec/op/$(CORNER)/run.log \
	  build/op/$(CORNER)/spec/op/$(CORNER)/cells.spice spice/moltia.spice

# smallest margins at every corner and crossing
op-margins: netlists
	@mkdir -p build/op
	@start=$$(date +%s); \
	for corner in $(OP_CORNERS); do \
	  echo "op: $$corner"; \
	  $(OP_SIM) --corner $$corner --out build/op/$$corner \
	    > build/op/$$corner.log 2>&1 || { cat build/op/$$corner.log; exit 1; }; \
	done; \
	tclsh scripts/op_margins.tcl doc/op_margins.rst build/op $$(( $$(date +%s) - start )) $(OP_CORNERS)

# mismatch samples of span, drive and cp at tt, outside CI
MISMATCH_BENCHES := span drive cp
MISMATCH_SAMPLES := 30

.PHONY: mismatch

mismatch: netlists layout
	@rm -rf build/mismatch
	@mkdir -p build/mismatch
	@start=$$(date +%s); failed=""; \
	for bench in $(MISMATCH_BENCHES); do \
	  echo "mismatch: $$bench, $(MISMATCH_SAMPLES) samples at tt"; \
	  signoff sim benches/mismatch.toml $$bench --corner tt --samples $(MISMATCH_SAMPLES) \
	    --out build/mismatch/$$bench -j 2 > build/mismatch/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  cat build/mismatch/$$bench.log; \
	done; \
	echo "mismatch: $$(( $$(date +%s) - start )) s of wall time" | tee build/mismatch/wall.log; \
	if [ -n "$$failed" ]; then echo "mismatch: signoff sim failed for$$failed"; exit 1; fi

# datasheet curves and pictures, outside CI
DATASHEET_CONFIG := benches/datasheet.toml
DATASHEET_RUNS := zt_frequency:tt zt_vctrl:tt,ss_cold,ss_hot,ff_cold,ff_hot noise_frequency:tt oscillator:tt
DATASHEET_PLOTS := zt_frequency zt_vctrl noise oscillator_startup

.PHONY: datasheet

# Every run and plot is tried, so one failure does not hide another, and the target fails at the end.
datasheet: netlists layout model
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }
	@mkdir -p build/datasheet
	@start=$$(date +%s); failed=""; \
	for run in $(DATASHEET_RUNS); do \
	  bench=$${run%%:*}; corners=$${run#*:}; \
	  echo "datasheet: $$bench at $$corners"; \
	  signoff sim $(DATASHEET_CONFIG) $$bench --corner $$corners --out build/datasheet/$$bench -j 2 \
	    > build/datasheet/$$bench.log 2>&1 || failed="$$failed $$bench"; \
	  cat build/datasheet/$$bench.log; \
	done; \
	for plot in $(DATASHEET_PLOTS); do \
	  echo "datasheet: doc/$$plot.png"; \
	  gnuplot doc/plots/$$plot.gp || failed="$$failed $$plot.png"; \
	done; \
	$(MAKE) --no-print-directory layout-png || failed="$$failed layout-png"; \
	echo "datasheet: $$(( $$(date +%s) - start )) s of wall time" | tee build/datasheet/wall.log; \
	if [ -n "$$failed" ]; then echo "datasheet: failed for$$failed"; exit 1; fi

# output noise by device at both ends of the gain pin, outside CI
BREAKDOWN_RUN := build/noise_breakdown/spec/noise_breakdown/tt

.PHONY: noise-breakdown

noise-breakdown: netlists layout model
	@rm -rf build/noise_breakdown
	@mkdir -p build/noise_breakdown
	signoff sim $(DATASHEET_CONFIG) noise_breakdown --corner tt --out build/noise_breakdown \
	  > build/noise_breakdown.log 2>&1 || { cat build/noise_breakdown.log; exit 1; }
	@cat build/noise_breakdown.log
	tclsh scripts/noise_breakdown.tcl $(BREAKDOWN_RUN) spice/moltia.spice build/netlist doc/noise_breakdown.rst

# drawn blocks, one Magic script each, and the neighbour cells that block benches read as plain subcircuits
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
SUBCKTS := $(CELLS:%=build/subckt/%.spice)

.PHONY: layout layout-png

layout: $(LAYOUTS) $(SUBCKTS)

# Magic exits 0 after a script error, so the GDS is removed first and its absence fails the build.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1; \
	  status=$$?; grep "^$*:" build/layout/$*.log; \
	  if [ $$status -ne 0 ] || [ ! -s $@ ] || grep -q "problems occurred\|Error parsing" build/layout/$*.log; then \
	    cat build/layout/$*.log; rm -f $@; echo "error: Magic did not write $@ cleanly"; exit 1; fi

build/subckt/%.spice: build/netlist/%.spice
	@mkdir -p $(@D)
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $< > $@
	@grep -q '^\.subckt ' $@ || { echo "error: no .subckt line in $<"; rm -f $@; exit 1; }

layout-png: $(LAYOUTS)
	@for cell in $(DRAWN); do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz \
	    -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/plot.py || exit 1; \
	done

# measurement scripts
test:
	@mkdir -p build
	tclsh tests/all.tcl > build/tests.log 2>&1; cat build/tests.log
	@awk '/Total/ { total = $$3; passed = $$5; failed = $$9; found = 1 } \
	     END { if (!found) { print "error: tcltest printed no summary"; exit 1 } \
	           printf "tcltest: %d passed, %d failed\n", passed, failed; exit (failed > 0 || total == 0) }' build/tests.log

# whole sign-off run, the channel and then every drawn block
BLOCK_CONFIGS := $(DRAWN:%=signoff/%.toml)

signoff: netlists layout model
	@status=0; for config in $(CONFIG) $(BLOCK_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test netlists layout model
	$(MAKE) pending
	$(MAKE) signoff

clean:
	rm -rf build
