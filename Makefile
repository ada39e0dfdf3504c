PYTHON := build/venv/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := hold_cap sampling_switch buffer

.PHONY: all function tables test bench venv layout crossings logic flow curves linearity-curves

all: function

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# the routed sequencer's kit cells, clock tree included, for the sleep bench
SEQUENCER_CELLS := build/flow/sequencer_cells.spice
$(SEQUENCER_CELLS): rtl/sequencer.sv flow/config.mk flow/constraint.sdc scripts/flow.py scripts/verilog_to_spice.py
	python3 scripts/flow.py
	python3 scripts/verilog_to_spice.py build/flow/results/sky130hd/sequencer/base/6_final.v $@

logic:
	python3 scripts/logic_bench.py build/logic

flow: $(SEQUENCER_CELLS)

# layout
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py $(wildcard layout/common/*.py) build/venv/ready
	$(PYTHON) layout/$*.py $@

.PHONY: plots
plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

function: build/sequencer.vvp $(SEQUENCER_CELLS) layout
	signoff sim signoff/isahold.toml function --corner tt

bench: build/sequencer.vvp $(SEQUENCER_CELLS) layout
	signoff sim signoff/isahold.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the supply, temperature and process ranges
CROSSINGS := ss_1v89_0c,ff_1v71_85c,ss_1v71_85c,ss_rc_low,ff_rc_high
crossings: build/sequencer.vvp $(SEQUENCER_CELLS) layout
	signoff sim signoff/crossings.toml startup gm stability stress settle psr hold_cap \
	  --corner $(CROSSINGS) --out build/crossings -j 6

# datasheet curves, one run of each bench at tt
# --at keeps settle to one run, where its supply row would add four
curves: build/sequencer.vvp $(SEQUENCER_CELLS) layout build/venv/ready
	signoff sim signoff/isahold.toml psr --corner tt
	signoff sim signoff/isahold.toml wake --corner tt
	signoff sim signoff/isahold.toml settle --corner tt --at vdd=1.8 --at temp=27
	signoff sim signoff/isahold.toml gm --corner tt --samples 0
	signoff sim signoff/isahold.toml gm_held_tail --corner tt
	# signoff sim exits 1 while the feedthrough row is missed, and 2 when it cannot run at all;
	# the curve script then checks that every sample printed its figures
	signoff sim signoff/isahold.toml offset --corner tt -j 3 || [ $$? -eq 1 ]
	$(PYTHON) scripts/datasheet_curves.py

# linearity curves from the whole run's folders, after make test
linearity-curves: build/venv/ready
	$(PYTHON) scripts/linearity_curves.py --runs build/signoff/isahold/spec

tables: build/venv/ready
	$(PYTHON) scripts/gmid.py

test: build/sequencer.vvp $(SEQUENCER_CELLS) build/venv/ready layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
