# FUKAL build, benches and checks

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# nproc follows OMP_NUM_THREADS, which a simulator's environment may set to 1
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
# Side-by-side runs inside one bench outside sign-off
WORKERS ?= 4

# Sign-off gets one job a core over all configurations together. The drawn
# blocks' configurations (prescaler, vco) run one after another on one core,
# and fukal.toml takes the rest. Every bench there runs one ngspice at a time
# (FUKAL_WORKERS unset) and the flow bench caps OpenROAD at one thread, so each
# job is one core.
SIDE_CONFIGS := $(filter-out signoff/fukal.toml,$(CONFIGS))
JOBS_fukal := $(shell echo $$(( $(CORES) > 2 ? $(CORES) - 1 : 1 )))
DEV := FUKAL_WORKERS=$(WORKERS) $(PYTHON) -m fukal.devenv

.PHONY: all model layout loop osc div drift noise swaps test signoff check tables crossings clean first-loop plots

all: model

model: build/model/oscillator.osdi

build/model/oscillator.osdi: model/oscillator.va
	mkdir -p build/model
	openvaf $< -o $@

# Drawn blocks, one gdstk script each
LAYOUTS := prescaler vco_core cap_bank varactor
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py spice/%.spice
	$(PYTHON) $< $@

# Magic's extraction of the drawn oscillator's leaves, each device's fingers
# merged into one instance, is the netlist that the swing bench simulates
EXTRACTED := vco_core cap_bank varactor
.PHONY: extraction
extraction: layout
	signoff extract layout/extract.toml $(EXTRACTED)
	for cell in $(EXTRACTED); do \
	  $(PYTHON) -m fukal.extraction build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done

# One bench at one corner, outside sign-off
loop: model
	$(DEV) $(CORNER) $(PYTHON) benches/pll.py loop

osc:
	$(DEV) $(CORNER) $(PYTHON) benches/osc.py

div:
	$(DEV) $(CORNER) $(PYTHON) benches/div.py

drift:
	$(DEV) tt $(PYTHON) benches/drift.py

noise: model
	$(DEV) tt $(PYTHON) benches/pll.py noise

# Pump enabled under preset with fdiv 6% slow; parked-cut repeats it with the pfd's hold tied low
.PHONY: parked parked-cut
parked:
	$(DEV) $(CORNER) $(PYTHON) benches/pump.py parked

parked-cut:
	$(DEV) $(CORNER) $(PYTHON) benches/pump.py parked --cut

# First run on a fresh machine: the Python packages, the oscillator model and the
# drawn prescaler, then the loop bench at tt as sign-off runs it. signoff sim
# prints its rows only at the end, so the bench's own log is followed while it
# runs; the bench takes about 30 minutes.
FIRST_LOOP := build/first-loop

first-loop:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@$(MAKE) --no-print-directory model layout
	@rm -rf $(FIRST_LOOP); mkdir -p $(FIRST_LOOP)
	@export PYTHONUNBUFFERED=1; \
	  signoff sim signoff/fukal.toml loop --corner tt --out $(FIRST_LOOP)/run > $(FIRST_LOOP)/rows.txt 2>&1 & pid=$$!; \
	  log=$(FIRST_LOOP)/run/spec/loop/tt/command.log; \
	  while kill -0 $$pid 2> /dev/null && [ ! -e $$log ]; do sleep 1; done; \
	  [ -e $$log ] && tail -n +1 --pid=$$pid -f $$log; \
	  wait $$pid; status=$$?; cat $(FIRST_LOOP)/rows.txt; exit $$status

# Every datasheet plot from the run folders of a whole sign-off run
PLOT_RUN ?= build/signoff
PLOT_NAME ?= CI run of $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) doc/plots.py all $(PLOT_RUN) "$(PLOT_NAME)"

# Controller RTL: compile and lint
.PHONY: rtl
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/fukal_ctrl.vvp rtl/*.sv
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module fukal_ctrl rtl/*.sv

# Controller through the stock OpenROAD flow, then the picture of its layout
.PHONY: flow
flow:
	$(PYTHON) flow/bench.py
	$(PYTHON_EXE) doc/layout_png.py build/flow/results/sky130hd/fukal_ctrl/base/6_final.gds \
	  doc/controller_layout.png 480 --no-labels

# C bring-up routine, compiled as the SoC build takes it
.PHONY: firmware
firmware: build/firmware/fukal_bringup.o

build/firmware/fukal_bringup.o: firmware/fukal_bringup.c firmware/fukal_bringup.h firmware/fukal_hal.h firmware/fukal_regs.h
	mkdir -p build/firmware
	gcc -std=c99 -pedantic -O2 -Wall -Wextra -Werror -c $< -o $@

# Behavioural loop with its blocks swapped for transistors one at a time
swaps: model
	$(DEV) $(CORNER) $(PYTHON) benches/swaps.py

test: model
	$(PYTHON) -m pytest -q tests

# fukal.toml runs beside the drawn blocks' configurations, which share one core in turn.
signoff: model layout extraction
	@mkdir -p build/logs; rm -f build/logs/signoff-*.status
	@( signoff run -j $(JOBS_fukal) signoff/fukal.toml > build/logs/signoff-fukal.log 2>&1; \
	   echo $$? > build/logs/signoff-fukal.status ) & \
	( for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	    signoff run -j 1 $$config > build/logs/signoff-$$name.log 2>&1; \
	    echo $$? > build/logs/signoff-$$name.status; done ) & \
	wait; status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

tables:
	$(PYTHON) tables/gmid.py tt
	$(PYTHON) tables/gmid.py ss
	$(PYTHON) tables/gmid.py ff
	$(PYTHON) tables/delay.py

# Shortest block benches at the crossings of the specification's ranges that
# sign-off does not run, two at a time. pfd.sp is run by pfd.py, which reads
# its data, so it is left out of the decks, as is out_buf_settle, a 35-minute run by hand. vco_range is vco_sweep.py at the band ends, and it waits for
# vco_sweep at its corner because both write the same run folder. A failed run
# leaves a .failed file beside its log, so the others still run.
CROSSING_CORNERS := tt_hot tt_cold tt_res_high_cap_low tt_res_low_cap_high
CROSSING_DECKS := $(filter-out pfd out_buf_settle,$(basename $(notdir $(wildcard benches/blocks/*.sp))))
CROSSING_SCRIPTS := pfd vco_step vco_sweep
CROSSING_BENCHES := $(CROSSING_DECKS) $(CROSSING_SCRIPTS) vco_range
CROSSING_RANGE := --bands 0,1,14,15 --vtune 0.35,1.3
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),\
  $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

crossing_command = $(strip \
  $(if $(filter vco_range,$(2)),$(PYTHON) benches/blocks/vco_sweep.py $(1) $(CROSSING_RANGE) --jobs 1,\
  $(if $(filter vco_sweep,$(2)),$(PYTHON) benches/blocks/vco_sweep.py $(1) --jobs 1,\
  $(if $(filter $(2),$(CROSSING_SCRIPTS)),$(PYTHON) benches/blocks/$(2).py $(1),\
  $(PYTHON) -m fukal.block $(2) $(1)))))

crossings:
	@$(MAKE) --no-print-directory -j2 crossing-runs
	@status=0; for log in $(CROSSING_LOGS); do [ -e $${log%.log}.failed ] || continue; \
	  echo "FAILED $$(basename $$log .log) $$(basename $$(dirname $$log))"; status=1; done; exit $$status

.PHONY: crossing-runs FORCE
crossing-runs: $(CROSSING_LOGS)

$(foreach corner,$(CROSSING_CORNERS),$(eval \
  build/crossings/$(corner)/vco_range.log: | build/crossings/$(corner)/vco_sweep.log))

build/crossings/%.log: FORCE
	@mkdir -p $(@D); rm -f $(@:.log=.failed)
	@echo "== $(*F) at $(*D)"
	@start=$$(date +%s); $(call crossing_command,$(*D),$(*F)) > $@ 2>&1; status=$$?; \
	  echo "$(*F) $(*D) exit $$status wall $$(( $$(date +%s) - start )) s" > $(@:.log=.time); \
	  if [ $$status -ne 0 ]; then touch $(@:.log=.failed); echo "FAILED $(*F) $(*D)"; fi

clean:
	rm -rf build
