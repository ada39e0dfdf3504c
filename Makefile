PYTHON := build/venv/bin/python
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := hold_cap sampling_switch buffer

.PHONY: all function tables test bench venv layout crossings

all: function

venv: build/venv/ready

build/venv/ready: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# layout
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py $(wildcard layout/common/*.py) build/venv/ready
	$(PYTHON) layout/$*.py $@

.PHONY: plots
plots: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/gds/%.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

function: build/sequencer.vvp layout
	signoff sim signoff/isahold.toml function --corner tt

bench: build/sequencer.vvp layout
	signoff sim signoff/isahold.toml $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the supply, temperature and process ranges
CROSSINGS := ss_1v89_0c,ff_1v71_85c,ss_1v71_85c,ss_rc_low,ff_rc_high
crossings: build/sequencer.vvp layout
	signoff sim signoff/crossings.toml startup gm stability stress settle psr hold_cap \
	  --corner $(CROSSINGS) --out build/crossings -j 6

tables: build/venv/ready
	$(PYTHON) scripts/gmid.py

test: build/sequencer.vvp build/venv/ready layout
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
