# qro: build, test and sign off

PYTHON ?= python3
CONFIG := signoff/qro.toml
CORNER ?= typ

.PHONY: setup build layout extract plot rules test logic flow model plots typ bench signoff pending clean crossings

PYTHON_EXE ?= /opt/eda/bin/python3

# Install the packages that the project imports
setup:
	$(PYTHON) -m pip install --quiet numpy scipy pytest cocotb klayout matplotlib

# Logic for the d_cosim decks
build: build/cal_ctrl_cosim.vvp build/qro_top_nopull.sp

# qro_top with the start-up pull's gate held at vss, for the startup_nopull
# bench alone (the pull device stays, so the tap's load is the product's)
build/qro_top_nopull.sp: circuits/qro_top.sp
	mkdir -p build
	sed -e 's/^\.subckt qro_top /.subckt qro_top_nopull /' -e 's/^\.ends qro_top/.ends qro_top_nopull/' \
		-e 's/^xsp r1p pull vss vss /xsp r1p vss vss vss /' $< > $@
	grep -q '^xsp r1p vss vss vss ' $@
	grep -q '^\.subckt qro_top_nopull ' $@

build/cal_ctrl_cosim.vvp: rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv
	mkdir -p build
	iverilog -g2012 -s cal_ctrl_cosim -o $@ $^

# Ring core and tail DAC layouts from the kit's PCells, drawn once for
# extract, rules and plot alike
GDS := build/layout/ring_core.gds build/layout/tail_dac.gds
layout: $(GDS)

$(GDS) &: layout/ring_core.py circuits/ring_core.sp circuits/dcell.sp circuits/tail_dac.sp
	$(PYTHON_EXE) layout/ring_core.py

# Magic's netlists of the drawn blocks, with each group of equal parallel
# fingers folded into one finger with m for the benches
# (build/extracted/CELL.merged.spice)
DRAWN := ring_core tail_dac dcell
extract: layout
	signoff extract signoff/extract/drawn.toml $(DRAWN)
	for c in $(DRAWN); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice || exit 1; \
	done

# The core's layout picture in doc/, drawn from build/layout/ring_core.gds
plot: layout
	$(PYTHON_EXE) layout/plot.py

# Own measure of LU.b and the wide-line spacing rules on the drawn core
rules: layout
	$(PYTHON) layout/rules.py build/layout/ring_core.gds
	$(PYTHON) layout/rules.py build/layout/tail_dac.gds

# Unit tests, logic benches and the extractor's must-fail cases
test:
	$(PYTHON) -m pytest -q tests

# Calibration logic alone, as signoff runs it
logic:
	$(PYTHON) -m benches.logic

# Calibration logic through the stock OpenROAD flow, as signoff runs it
# (work folders under build/flow/run)
flow:
	$(PYTHON) -m benches.flow

# Model at one corner, for example make model CORNER=ss_hot
model: build extract
	signoff sim $(CONFIG) model --corner $(CORNER)

# Datasheet plots in doc/ from the last signoff run of signoff/qro.toml, and
# the logic bench's ring laws from its model runs
plots:
	$(PYTHON) scripts/datasheet_plots.py build/signoff/qro/spec --out doc
	$(PYTHON) scripts/model_cases.py build/signoff/qro/spec/model

# Main job at the typical corner: calibration on transistors with the logic
typ: build extract
	signoff sim $(CONFIG) calibration --corner typ

# One bench at one corner, for example make bench BENCH=ring CORNER=ss_hot
bench: build extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every check at every corner
signoff: build extract
	signoff run $(CONFIG)

# Each block's shortest bench at the specification's crossings, outside CI
CROSS_CONFIG := signoff/crossings/qro_crossings.toml
CROSS_CORNERS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs
CROSS_BENCHES ?= cell dac replica buffer div4 ring startup tuning

crossings: build extract
	status=0; \
	for b in $(CROSS_BENCHES); do \
		signoff sim $(CROSS_CONFIG) $$b --corner $(CROSS_CORNERS) --samples 0 -j 3 \
			--out build/crossings/$$b || status=1; \
	done; \
	exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build sim_build .pytest_cache
