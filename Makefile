# goomix build and checks

CELLS := gx_lvlsh gx_bias gx_atten gx_agc gx_sqrep gx_sqcell gx_ybuf gx_isub gx_ota
CHANNEL_BENCHES := func lin lin_k0 thd bw wake offset supply noise loop bias_start
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CROSSING_BENCHES := bias atten agc sqcell ybuf ota core func
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs

.PHONY: all netlists layout logic rules picture schematic_picture channel ksweep budget datasheet test pytest signoff pending crossings clean

all: netlists layout channel

netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the written file is judged
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.ends' $@ 2>/dev/null || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }
	@echo "netlisted $*"

# the drawn core; each run gets its own TMPDIR because the kit's PCell library writes there
CORE_SCHEMATICS := build/layout/gx_core.spice build/layout/gx_sqcell.spice build/layout/gx_ybuf.spice

layout: build/layout/gx_core.gds $(CORE_SCHEMATICS)

build/layout/gx_core.gds: layout/gx_core.py $(CORE_SCHEMATICS)
	@mkdir -p build/layout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(LAYOUT_PYTHON) layout/gx_core.py $@; status=$$?; rm -rf $$tmp; exit $$status

# the core's schematics for LVS, without the estimated wire loads that the drawing replaces
build/layout/gx_core.spice: netlist/gx_core.spice
	@mkdir -p build/layout
	grep -vw cparasitic $< >$@

build/layout/%.spice: build/xschem/%.spice
	@mkdir -p build/layout
	grep -vw cparasitic $< >$@

# goomix_ctrl through the kit's stock flow, then its routed gates typed out in SPICE; the copy in
# netlist/ must equal build/logic/goomix_ctrl.spice
LOGIC_FLOW := build/logic/flow
LOGIC_GATES := $(LOGIC_FLOW)/results/ihp-sg13g2/goomix_ctrl/base/6_final.v
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

logic: build/logic/goomix_ctrl.spice

$(LOGIC_GATES): rtl/goomix_ctrl.sv $(wildcard flow/goomix_ctrl/*) benches/logic_flow.py
	rm -rf $(LOGIC_FLOW)
	python3 benches/logic_flow.py $(LOGIC_FLOW)

build/logic/goomix_ctrl.spice: $(LOGIC_GATES) tools/gate_spice.py
	python3 tools/gate_spice.py $< $(STDCELL_SPICE) $@ --ports clk rst_n en_req en ready

rules: build/layout/gx_core.gds
	python3 layout/rules.py build/layout/gx_core.gds

picture: build/layout/gx_core.gds
	$(LAYOUT_PYTHON) layout/snapshot.py build/layout/gx_core.gds doc/gx_core_layout.png

# the squaring cell's schematic for the docs, xschem's own PNG export on a private Xvfb display
schematic_picture: doc/gx_sqcell_schematic.png

doc/gx_sqcell_schematic.png: xschem/gx_sqcell.sch tools/render_schematic.sh
	tools/render_schematic.sh $< $@ 2000 780

channel: netlists layout
	python3 tools/channel_table.py $(CHANNEL_BENCHES)

test: netlists layout logic pytest rules signoff pending

pytest:
	python3 -m pytest -q tests

signoff: netlists layout logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# the core bench's k sweep at the four corners beside the model's, for the datasheet
ksweep: netlists layout
	python3 tools/plot_ksweep.py doc/core_ksweep.png

# the error budget from sign-off runs, a whole run's by default, and the model bench's figures
BUDGET_RUNS ?= build/signoff/goomix
budget:
	python3 tools/error_budget.py $(BUDGET_RUNS)

# the datasheet's curves, budget and table from the last whole sign-off run (make signoff)
datasheet: picture schematic_picture budget
	python3 tools/datasheet_plots.py doc build/signoff/goomix
	python3 tools/datasheet_table.py doc/datasheet_table.rst

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: netlists layout
	@mkdir -p build
	signoff sim crossings/goomix_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		--out build/crossings 2>&1 | tee build/crossings.log
	python3 tools/crossings_table.py doc/crossings_table.rst

clean:
	rm -rf build
