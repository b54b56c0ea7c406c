# moltia build

CELLS := moltia_bias moltia_front moltia_follower moltia_drive
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/moltia.toml
BENCH ?= zt
CORNER ?= tt

.PHONY: all netlists sim test signoff pending check clean

all: netlists
	signoff sim $(CONFIG) zt --corner tt
	signoff sim $(CONFIG) readout_q210 --corner tt

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# one bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement scripts
test:
	@mkdir -p build
	tclsh tests/all.tcl > build/tests.log 2>&1; cat build/tests.log
	@awk '/Total/ { total = $$3; passed = $$5; failed = $$9; found = 1 } \
	     END { if (!found) { print "error: tcltest printed no summary"; exit 1 } \
	           printf "tcltest: %d passed, %d failed\n", passed, failed; exit (failed > 0 || total == 0) }' build/tests.log

# whole sign-off run
signoff: netlists
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test netlists
	$(MAKE) pending
	signoff run $(CONFIG)

clean:
	rm -rf build
