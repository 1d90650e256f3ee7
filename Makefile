PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff chain compression clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

test: pytest signoff

pytest: setup
	$(VENV)/bin/pytest -q tests

signoff: setup
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

chain: setup
	signoff sim signoff/copmix.toml chain --corner tt --samples 0

# Single-tone sweep at tt from -40 to -10 dBm available (peak EMF behind 50 ohm)
compression: setup
	signoff sim signoff/copmix.toml chain --corner tt --samples 0 \
	  --at vs=0.006325,0.02,0.03557,0.06325,0.07962,0.08930,0.1002,0.1125,0.2

clean:
	rm -rf build
