# Rudlo: build, simulate and sign off

PYTHON ?= python3
BUILD := build
VENV := $(BUILD)/venv
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt

# command benches call python3, which must be the project's own
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all trim test pytest signoff sim gmid cosim clean

all: test

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy pytest matplotlib
	touch $@

include rtl/cosim.mk

# MAIN JOB
# The whole circuit trims itself at typical: code, valid and cutoff.
trim: $(VENV)/ready
	signoff sim signoff/rudlo.toml search --corner tt --samples 0

# TESTS
test: pytest signoff

pytest: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# DESIGN AIDS
sim: $(VENV)/ready
	signoff sim signoff/rudlo.toml $(BENCH) --corner $(CORNER) --samples 0

gmid: $(VENV)/ready
	$(VENV)/bin/python tools/gmid.py --out $(BUILD)/gmid

clean:
	rm -rf $(BUILD) spec
