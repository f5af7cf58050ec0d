# FUKAL build, benches and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all model layout loop osc div drift swaps test signoff check tables crossings clean

all: model

model: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# Drawn prescaler
layout: build/gds/prescaler.gds

build/gds/prescaler.gds: layout/prescaler.py
	$(PYTHON) layout/prescaler.py $@

# One bench at one corner, outside sign-off
loop: model
	$(PYTHON) -m fukal.devenv $(CORNER) $(PYTHON) benches/pll.py loop

osc:
	$(PYTHON) -m fukal.devenv $(CORNER) $(PYTHON) benches/osc.py

div:
	$(PYTHON) -m fukal.devenv $(CORNER) $(PYTHON) benches/div.py

drift:
	$(PYTHON) -m fukal.devenv tt $(PYTHON) benches/drift.py

# Controller RTL: compile and lint
.PHONY: rtl
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/fukal_ctrl.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module fukal_ctrl rtl/*.sv

# Behavioural loop with its blocks swapped for transistors one at a time
swaps: model
	$(PYTHON) -m fukal.devenv $(CORNER) $(PYTHON) benches/swaps.py

test: model
	$(PYTHON) -m pytest -q tests

signoff: model layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

tables:
	$(PYTHON) tables/gmid.py tt
	$(PYTHON) tables/gmid.py ss
	$(PYTHON) tables/gmid.py ff
	$(PYTHON) tables/delay.py

# Shortest block benches at the crossings of the specification's ranges
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
crossings:
	@for corner in ss_cold ff_hot_low; do for bench in $(BLOCK_BENCHES); do \
	  echo "== $$bench at $$corner"; $(PYTHON) -m fukal.block $$bench $$corner > /dev/null || echo "FAILED $$bench $$corner"; \
	done; done

clean:
	rm -rf build
