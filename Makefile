PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all function tables test bench

all: function

build/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

function: build/sequencer.vvp
	signoff sim signoff/isahold.toml function --corner tt

bench: build/sequencer.vvp
	signoff sim signoff/isahold.toml $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) scripts/gmid.py

test: build/sequencer.vvp
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done
