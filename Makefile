# Kokra detector channel

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := opamp comparator swap_mux level_shifter bias
CONFIG := signoff/kokra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist layout latchup model run test check clean offset-split offset-split-small crossings edges noise pictures
.PHONY: records records-fit records-linearity records-frequency records-body datasheet-table
.PHONY: plots plots-gnuplot plots-waveforms plots-layout plots-linearity plots-frequency plots-seeds

all: netlist layout model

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

# SCHEMATIC PICTURES
# Each leaf schematic and its symbol as a PNG under doc/cells/, outside CI. xschem writes SVG and
# rsvg-convert turns it into PNG, since ImageMagick's own SVG reader stops on a large sheet.
# Debian's librsvg2-bin is installed here only when rsvg-convert is missing.
PICTURE_DIR ?= doc/cells
pictures:
	@command -v rsvg-convert > /dev/null || { sudo=""; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	    $$sudo apt-get update -q && $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q librsvg2-bin; }
	@mkdir -p $(PICTURE_DIR) build/pictures build/xhome/.xschem
	@for cell in $(CELLS); do \
	    for view in sch sym; do \
	        svg=build/pictures/$$cell.$$view.svg; scale=0.55; [ $$view = sym ] && scale=1.5; \
	        rm -f $$svg; \
	        HOME=$(CURDIR)/build/xhome PICTURE_SVG=$(CURDIR)/$$svg PICTURE_SCALE=$$scale \
	            xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
	            --command "source $(CURDIR)/scripts/sheet_picture.tcl" cells/$$cell.$$view \
	            > build/pictures/$$cell.$$view.log 2>&1 && test -s $$svg \
	        || { echo "xschem drew no picture of cells/$$cell.$$view (build/pictures/$$cell.$$view.log)"; exit 1; }; \
	    done; \
	    rsvg-convert -b white build/pictures/$$cell.sch.svg -o $(PICTURE_DIR)/$$cell.png \
	    && rsvg-convert -b white build/pictures/$$cell.sym.svg -o $(PICTURE_DIR)/$${cell}_symbol.png \
	    || { echo "rsvg-convert failed on $$cell"; exit 1; }; \
	    echo "drawn: $(PICTURE_DIR)/$$cell.png, $(PICTURE_DIR)/$${cell}_symbol.png"; \
	done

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

# LATCH-UP
# The kit's LU.b held for every part of each N+ region of the drawn level shifter. The kit's
# deck passes a whole region once any part of it is within reach of a tie (layout/latchup.drc).
latchup:
	@test -s build/layout/level_shifter.gds || { echo "no build/layout/level_shifter.gds: run make layout"; exit 1; }
	@mkdir -p build/latchup build/xhome
	@HOME=$(CURDIR)/build/xhome klayout -b -r layout/latchup.drc \
	    -rd input=$(CURDIR)/build/layout/level_shifter.gds \
	    -rd report=$(CURDIR)/build/latchup/level_shifter.lyrdb > build/latchup/klayout.log 2>&1; \
	status=$$?; cat build/latchup/klayout.log; \
	[ $$status -eq 0 ] || { echo "latch-up check failed (build/latchup/level_shifter.lyrdb)"; exit 1; }

# VERILOG-A MODEL
model:
	@mkdir -p build/model
	@openvaf model/channel.va -o build/model/channel.osdi > build/model/openvaf.log 2>&1 \
	    || { cat build/model/openvaf.log; echo "openvaf failed on model/channel.va"; exit 1; }
	@echo "compiled: model/channel.va"

# CHANNEL AT TYPICAL
# One run at full scale and 50 kHz on the extracted level shifter with one measured period, so
# that it prints the mean error and the output range in about half a minute. The rows of
# signoff/kokra.toml run the same deck over two periods (make check).
run: netlist layout
	signoff sim benches/main.toml channel --corner typical --at periods=1 --out build/run

# TESTS AND SIGN-OFF
test:
	tclsh tests/all.tcl

# Every configuration is run whole, and the first one to fail fails the target.
check: netlist layout latchup model test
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

# The same split on the channel at 40 mV peak, where the small-signal mismatch rows run.
SMALL_GROUPS ?= comparator front shifter inputs ncascodes sinks tails loads all
offset-split-small: netlist
	tclsh scripts/offset_split.tcl netlists build/xschem build/groups $(SMALL_GROUPS)
	@for group in $(SMALL_GROUPS); do \
	    echo "offset split at 40 mV: $$group"; \
	    signoff sim $(CONFIG) rectify --schematic --corner typical --samples 30 -j $(JOBS) \
	        --at amp=0.04 --at freq=50e3 --at rbody=50 --at cbody=1e-9 \
	        -D netlists=groups/$$group --out build/split_small/$$group > build/split_small.$$group.log 2>&1 || true; \
	done
	tclsh scripts/offset_split.tcl table-rectify build/split_small $(SMALL_GROUPS) | tee build/offset_split_small.rst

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

# LONG RECORDS
# The Verilog-A model at each corner's fitted parameters over sweeps too long for CI. Each table
# in doc/records/ names its command and date, and keeps the points that miss. The plots read the
# data files in build/records/.
RECORD_CORNERS := typical,slow,fast
records: records-linearity records-frequency records-body

records-fit: netlist layout model
	@mkdir -p build/records
	signoff sim $(CONFIG) model_fit --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/fit \
	    > build/records/fit.log 2>&1 || { cat build/records/fit.log; exit 1; }

records-linearity: records-fit
	tclsh scripts/records.tcl linearity build/records/fit doc/records/linearity.rst build/records

records-frequency: records-fit
	tclsh scripts/records.tcl frequency build/records/fit doc/records/frequency.rst build/records

records-body: records-fit
	tclsh scripts/records.tcl body build/records/fit doc/records/body_range.rst build/records

# DATASHEET TABLE
# The electrical table of doc/datasheet.rst from the last run of each configuration, which
# DATASHEET_RUN names in the table's heading.
DATASHEET_RUN ?= signoff run --release
datasheet-table:
	tclsh scripts/datasheet_table.tcl doc/datasheet_figures.rst "$(DATASHEET_RUN)" \
	    build/signoff/kokra=signoff/kokra.toml build/signoff/level_shifter=signoff/level_shifter.toml

# DATASHEET PLOTS
# PNGs for the datasheet, outside CI. Each step checks its data first and fails where a file is
# missing or garbled. gnuplot-nox is installed here only when gnuplot is missing.
PLOT_DIR ?= doc/plots
PLOT_DATA ?= build/plots/data
RECORDS ?= build/records
RECORDS_SOURCE ?= model, fitted at each corner
SEEDS_RUN ?= build/signoff/kokra
SEEDS_SOURCE ?= transistors, extracted level shifter, mismatch seeds 1 to 30
PYTHON_EXE ?= python3
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

plots: plots-waveforms plots-layout plots-linearity plots-frequency plots-seeds

plots-gnuplot:
	@command -v gnuplot > /dev/null || { sudo=""; [ "$$(id -u)" -eq 0 ] || sudo=sudo; \
	    $$sudo apt-get update -q && $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }

build/layout/level_shifter.gds:
	$(MAKE) layout

# The netlists are taken as built (make netlist), so that no other run sees them rewritten.
plots-waveforms: build/layout/level_shifter.gds plots-gnuplot
	@for cell in $(CELLS); do test -s build/xschem/$$cell.spice \
	    || { echo "no build/xschem/$$cell.spice: run make netlist"; exit 1; }; done
	@rm -rf build/plots/waveforms && mkdir -p build/plots $(PLOT_DIR) $(PLOT_DATA)
	signoff sim benches/datasheet.toml waveforms --corner typical --out build/plots/waveforms \
	    > build/plots/waveforms.log 2>&1 || { cat build/plots/waveforms.log; exit 1; }
	tclsh scripts/plot_data.tcl waveforms build/plots/waveforms/spec/waveforms/typical/waveforms.dat \
	    $(PLOT_DATA)/waveforms.dat
	gnuplot -e "data='$(PLOT_DATA)/waveforms.dat'; output='$(PLOT_DIR)/waveforms.png'; \
	    caption='transistors, extracted level shifter, typical'" scripts/plot_waveforms.gp \
	    || { rm -f $(PLOT_DIR)/waveforms.png; exit 1; }

plots-layout: build/layout/level_shifter.gds
	@mkdir -p $(PLOT_DIR)
	$(PYTHON_EXE) scripts/layout_png.py $< $(LYP) $(PLOT_DIR)/level_shifter.png \
	    "drawn by layout/level_shifter.tcl"

# Mean output and its error against amplitude at 50 kHz
plots-linearity: plots-gnuplot
	@mkdir -p $(PLOT_DIR) $(PLOT_DATA)
	tclsh scripts/plot_data.tcl linearity $(RECORDS) 50000 $(PLOT_DATA)/linearity.dat
	gnuplot -e "data='$(PLOT_DATA)/linearity.dat'; mean_output='$(PLOT_DIR)/mean_output.png'; \
	    linearity='$(PLOT_DIR)/linearity.png'; caption='$(RECORDS_SOURCE)'" scripts/plot_linearity.gp \
	    || { rm -f $(PLOT_DIR)/mean_output.png $(PLOT_DIR)/linearity.png; exit 1; }

plots-frequency: plots-gnuplot
	@mkdir -p $(PLOT_DIR) $(PLOT_DATA)
	tclsh scripts/plot_data.tcl frequency $(RECORDS) $(PLOT_DATA)/frequency.dat
	gnuplot -e "data='$(PLOT_DATA)/frequency.dat'; output='$(PLOT_DIR)/frequency.png'; \
	    caption='$(RECORDS_SOURCE)'" scripts/plot_frequency.gp \
	    || { rm -f $(PLOT_DIR)/frequency.png; exit 1; }

plots-seeds: plots-gnuplot
	@mkdir -p $(PLOT_DIR) $(PLOT_DATA)
	tclsh scripts/plot_data.tcl seeds $(SEEDS_RUN) $(PLOT_DATA)/seeds.dat
	gnuplot -e "data='$(PLOT_DATA)/seeds.dat'; output='$(PLOT_DIR)/seeds.png'; \
	    caption='$(SEEDS_SOURCE)'" scripts/plot_seeds.gp \
	    || { rm -f $(PLOT_DIR)/seeds.png; exit 1; }

# NOISE ESTIMATE
# .noise about each static select state at every corner, outside CI. The netlists and the
# layout are taken as built (make netlist layout), so that this target never rewrites them under
# other runs.
NOISE_CORNERS := typical slow fast
noise:
	@for cell in $(CELLS); do test -s build/xschem/$$cell.spice \
	    || { echo "no build/xschem/$$cell.spice: run make netlist"; exit 1; }; done
	@test -s build/layout/level_shifter.gds || { echo "no level_shifter.gds: run make layout"; exit 1; }
	@mkdir -p build/noise
	@for corner in $(NOISE_CORNERS); do \
	    echo "noise: $$corner"; \
	    signoff sim benches/datasheet.toml noise --corner $$corner --out build/noise/$$corner \
	        > build/noise/$$corner.log 2>&1 || { cat build/noise/$$corner.log; exit 1; }; \
	done
	tclsh scripts/noise_table.tcl doc/records/noise.rst $(addprefix build/noise/,$(NOISE_CORNERS))

clean:
	rm -rf build spec
