# Kokra detector channel

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := opamp comparator swap_mux level_shifter bias
CONFIG := signoff/kokra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout run test check clean offset-split crossings edges

all: netlist layout

# LEAF NETLISTS
# Always rebuilt, so that a patched schematic in a copy of the tree is netlisted again.
netlist:
	@mkdir -p build/xschem build/xhome/.xschem
	@for cell in $(CELLS); do \
	    HOME=$(CURDIR)/build/xhome PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	        --tcl 'set top_is_subckt 1; set undo_type memory' \
	        -o $(CURDIR)/build/xschem cells/$$cell.sch > build/xschem/$$cell.log 2>&1 \
	    || { echo "xschem failed on $$cell (build/xschem/$$cell.log)"; exit 1; }; \
	    grep -qi "^\.subckt $$cell " build/xschem/$$cell.spice \
	    || { echo "no .subckt $$cell in build/xschem/$$cell.spice"; exit 1; }; \
	done
	@echo "netlisted: $(CELLS)"

# LEVEL-SHIFTER LAYOUT
# Always redrawn, so that a patched script in a copy of the tree is drawn again.
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && HOME=$(CURDIR)/build/xhome magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/level_shifter.tcl > magic.log 2>&1 \
	    || { echo "magic failed (build/layout/magic.log)"; exit 1; }
	@test -s build/layout/level_shifter.gds \
	    || { echo "no level_shifter.gds (build/layout/magic.log)"; exit 1; }
	@echo "drawn: level_shifter"

# CHANNEL AT TYPICAL
run: netlist layout
	signoff sim $(CONFIG) rectify --corner typical

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

# Every configuration is run whole, and the first one to fail fails the target.
check: netlist layout test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# OFFSET SPLIT
# shifter_dc over 30 seeds at typical with mismatch on in one device group at a time.
SPLIT_GROUPS ?= sinks tails loads inputs ncascodes pcascodes switches bias output resistors all
JOBS ?= $(shell nproc)
offset-split: netlist
	tclsh scripts/offset_split.tcl netlists build/xschem build/groups $(SPLIT_GROUPS)
	@for group in $(SPLIT_GROUPS); do \
	    echo "offset split: $$group"; \
	    signoff sim $(CONFIG) shifter_dc --schematic --corner typical --samples 30 -j $(JOBS) \
	        -D netlists=groups/$$group --out build/split/$$group > build/split.$$group.log 2>&1 || true; \
	done
	tclsh scripts/offset_split.tcl table build/split $(SPLIT_GROUPS) | tee build/offset_split.rst

# CROSSINGS
# Each block's bench and the channel at the crossings of the specified ranges, once, outside
# CI. The table goes to doc/crossings_figures.rst, misses included.
CROSSINGS := ss_3v0_0c_slowpass ff_3v0_70c_fastpass ss_3v0_70c_fastpass ff_3v6_0c_slowpass
CROSSING_BENCHES := opamp comparator shifter_dc shifter_loop gain_loop startup rectify
crossings: netlist layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    echo "crossing: $$corner"; \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
	        --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 || true; \
	done
	signoff sim benches/crossings.toml shifter_headroom --schematic -j $(JOBS) \
	    --out build/crossings/headroom > build/crossings/headroom.log 2>&1 || true
	tclsh scripts/crossings_table.tcl doc/crossings_figures.rst \
	    $(addprefix build/crossings/,$(CROSSINGS)) build/crossings/headroom

# EXCHANGE EDGES
# The channel at 100 kHz and typical, with the level-shifter nodes in the 100 ns after each
# select edge.
edges: netlist layout
	signoff sim benches/crossings.toml exchange_edges --corner typical --out build/edges

clean:
	rm -rf build spec
