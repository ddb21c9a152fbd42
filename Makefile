# hull-chime build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

.PHONY: all setup logic tables test model loop loop-full settle-tt settle-slow settle-fast step-open locked dco-steps jitter crossings crossing-runs signoff pending clean

all: setup logic

setup: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

include logic/Makefile.inc

tables: setup
	$(BIN)/python -m hull_chime.tables --out build/tables

test: setup logic
	$(BIN)/python -m pytest -q tests

# the main job: the blocks measured at tt on transistors and the loop model run on them.
# signoff sim exits 1 for a missed row as well as for a failed run, and the jitter row is
# still missed, so the job checks that the bench wrote its figures, which it does only when
# every run of it succeeded.
MODEL_OUT := build/signoff/model

model: setup logic
	-signoff sim signoff/hull_chime.toml model --corner tt --samples 0 --out $(MODEL_OUT)
	test -s $(MODEL_OUT)/spec/model/tt/model_figures.txt

# the settling run of the closed loop on transistors at tt for the model's whole settling time
# (145 cycles, over two hours of one core), outside CI
SETTLING_CONFIG := benches/settling/settling.toml

loop loop-full: setup logic
	signoff sim $(SETTLING_CONFIG) settling --corner tt --out build/signoff/loop_full

# the CI loop bench at one corner: the phase-step run on transistors beside the block runs
# and the behavioural settling run
settle-tt settle-slow settle-fast: settle-%: setup logic
	signoff sim signoff/hull_chime.toml loop --corner $* --out build/signoff/settle_$*

# the open-loop run of the step deck from its presets, for python3 -m hull_chime.step_presets
step-open: setup logic
	signoff sim $(SETTLING_CONFIG) step_open --corner $(CORNER) --samples 0 --at close_at=1 --at stop_ns=62 \
	  --out build/signoff/step_open_$(CORNER)

locked: setup logic
	signoff sim signoff/hull_chime.toml locked --corner tt

# the fine DAC's steps around the lock code at tt under mismatch, 20 samples, outside CI
dco-steps: setup
	signoff sim benches/dco_steps.toml dco_steps --corner tt --out build/signoff/dco_steps

# each block's shortest bench where the specification's ranges cross, two runs at a time, outside CI
CROSSING_CONFIG := benches/crossings/crossings.toml
CROSSING_CORNERS := slow_cold fast_hot slow_bcs fast_wcs
CROSSING_BENCHES := dco count tdc front_end capture clock bias pump_ref
crossing_logs = $(foreach bench,$(1),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))
CROSSING_LOGS := $(call crossing_logs,$(CROSSING_BENCHES))
PRESET_LOGS := $(call crossing_logs,tdc front_end)
CAPTURE_LOGS := $(call crossing_logs,capture)
CROSSING_INPUTS := $(CROSSING_CONFIG) $(wildcard spice/*.spice benches/*.sp benches/dev/*.sp benches/crossings/*.sp)

crossings: setup logic
	$(MAKE) -j2 crossing-runs
	$(BIN)/python -m hull_chime.crossings build/crossings --out doc/crossings_results.rst

crossing-runs: $(CROSSING_LOGS)

# A failed run still leaves its log, with the exit status as its last line, so the table lists it.
crossing_run = signoff sim $(CROSSING_CONFIG) $(1) --corner $(2) $(3) -j 1 --out build/crossings/$(1).$(2) \
  > $@.part 2>&1; echo "exit = $$?" >> $@.part; mv $@.part $@

$(filter-out $(PRESET_LOGS) $(CAPTURE_LOGS),$(CROSSING_LOGS)): build/crossings/%.log: $(CROSSING_INPUTS)
	@mkdir -p build/crossings
	-$(call crossing_run,$(word 1,$(subst ., ,$*)),$(word 2,$(subst ., ,$*)))

# The tdc and front_end decks preset the pump reference from the supply alone, which is far from
# where it settles at a crossing (93 mV at fast_hot), so they start where pump_ref settled.
preset = vg0=$$(sed -n 's/.*vb_settled_v=\([0-9.e+-]*\).*/\1/p' $<);

$(call crossing_logs,tdc): build/crossings/tdc.%.log: build/crossings/pump_ref.%.log $(CROSSING_INPUTS)
	-$(preset) $(call crossing_run,tdc,$*,--at vg0=$$vg0)

$(call crossing_logs,front_end): build/crossings/front_end.%.log: build/crossings/pump_ref.%.log $(CROSSING_INPUTS)
	-$(preset) $(call crossing_run,front_end,$*,--at vg0=$$vg0)

# The capture bench's top band follows the highest frequency of the dco run at the same crossing,
# because the deck's own choice follows the supply alone. It is rounded down to 10 MHz past a
# multiple of 100 MHz, so the gated edge still walks a tenth of a period a REF cycle.
$(CAPTURE_LOGS): build/crossings/capture.%.log: build/crossings/dco.%.log $(CROSSING_INPUTS)
	-ftop=$$(sed -n 's/.*fmax_ghz=\([0-9.]*\).*/\1/p' $< | awk '{ printf "%.2fe9", int(($$1 - 0.01) * 10) / 10 + 0.01 }'); \
	  $(call crossing_run,capture,$*,--at ftop=$$ftop)

# the jitter estimate at every corner, outside CI: 46 to 51 minutes of one core a corner,
# and make -j2 jitter runs two corners at once
JITTER_CORNERS := tt slow fast
JITTER_INPUTS := $(wildcard spice/*.spice benches/jitter/*) hull_chime/jitter.py hull_chime/loop_model.py

jitter: $(JITTER_CORNERS:%=build/jitter/%.log)
	$(BIN)/python -m hull_chime.jitter --table build/jitter

build/jitter/%.log: $(JITTER_INPUTS) | setup
	mkdir -p build/jitter
	signoff sim benches/jitter/jitter.toml jitter --corner $* --out build/jitter/$*
	cp build/jitter/$*/spec/jitter/$*/command.log $@

signoff: setup logic
	signoff run signoff/hull_chime.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
