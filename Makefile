# Kokra detector channel

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := opamp comparator swap_mux level_shifter bias
CONFIG := signoff/kokra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist run test check clean

all: netlist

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

# CHANNEL AT TYPICAL
run: netlist
	signoff sim $(CONFIG) rectify --corner typical

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

# Every configuration is run whole, and the first one to fail fails the target.
check: netlist test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
