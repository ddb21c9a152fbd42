# hull-chime build, tests and sign-off

PYTHON ?= python3
VENV := build/venv
BIN := $(abspath $(VENV))/bin
export PATH := $(BIN):$(PATH)

.PHONY: all setup logic tables test model loop loop-full locked jitter signoff pending clean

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

# the main job: the blocks measured at tt on transistors and the loop model run on them
model: setup logic
	signoff sim signoff/hull_chime.toml model --corner tt --samples 0

# the settling run of the closed loop on transistors at tt, 80 reference cycles as in CI
loop: setup logic
	signoff sim signoff/hull_chime.toml loop --corner tt

# the same run for the model's whole settling time (145 cycles, over two hours of one core)
loop-full: setup logic
	signoff sim signoff/hull_chime.toml loop --corner tt --at run_cycles=145 --out build/signoff/loop_full

locked: setup logic
	signoff sim signoff/hull_chime.toml locked --corner tt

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
