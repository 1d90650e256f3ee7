PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest signoff chain clean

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
	signoff sim signoff/copmix.toml chain --corner tt

clean:
	rm -rf build
