# goomix build and checks

CELLS := gx_lvlsh gx_bias gx_atten gx_agc gx_sqcell gx_ybuf gx_isub gx_ota
CHANNEL_BENCHES := func lin lin_k0 thd bw wake offset supply noise loop bias_start
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSING_BENCHES := bias atten agc sqcell ybuf ota core func
CROSSING_CORNERS := ss_cold_3v6,ff_hot_3v0,ss_cold_bcs,ff_hot_wcs

.PHONY: all netlists channel test pytest signoff pending crossings clean

all: netlists channel

netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the written file is judged
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	-@xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.ends' $@ 2>/dev/null || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; rm -f $@; exit 1; }
	@echo "netlisted $*"

channel: netlists
	python3 tools/channel_table.py $(CHANNEL_BENCHES)

test: netlists pytest signoff pending

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: netlists
	@mkdir -p build
	signoff sim crossings/goomix_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
		--out build/crossings 2>&1 | tee build/crossings.log

clean:
	rm -rf build
