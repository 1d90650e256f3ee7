PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest gds png signoff modcheck chain compression clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

test: pytest gds signoff modcheck

pytest: setup
	$(VENV)/bin/pytest -q tests

# LAYOUT
gds: build/gds/copmix_mixer.gds

build/gds/copmix_mixer.gds: layout/copmix_mixer.py $(VENV)/.done
	@mkdir -p build/gds
	$(VENV)/bin/python layout/copmix_mixer.py $@

png: doc/copmix_mixer_layout.png

doc/copmix_mixer_layout.png: build/gds/copmix_mixer.gds layout/plot_layout.py
	$(VENV)/bin/python layout/plot_layout.py $< $@

signoff: setup
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# signoff runs ngspice with ng_nomodcheck, which lets a device in an invalid model bin simulate silently.
# This reruns the whole chain's AC bench at each corner with the model check on.
modcheck:
	@mkdir -p build/modcheck
	@printf 'set ngbehavior=hsa\nset num_threads=1\n' > build/modcheck/.spiceinit
	@runs=$$(ls -d build/signoff/copmix/spec/lna_ac/*/ 2>/dev/null); \
	[ -n "$$runs" ] || { echo "modcheck: no lna_ac runs of signoff to check" >&2; exit 1; }; \
	for run in $$runs; do \
	  (cd $$run && SPICE_USERINIT_DIR=$(CURDIR)/build/modcheck ngspice -b run.sp) > build/modcheck/log 2>&1; \
	  if grep -q 'Fatal' build/modcheck/log || ! grep -q 's11_max_db *=' build/modcheck/log; then \
	    echo "modcheck: $$run fails the model parameter check" >&2; grep -m3 'Fatal' build/modcheck/log >&2; exit 1; \
	  fi; \
	  echo "modcheck: $$run passes the model parameter check"; \
	done

chain: setup
	signoff sim signoff/copmix.toml chain --corner tt --samples 0

# Single-tone sweep at tt from -40 to -10 dBm available (peak EMF behind 50 ohm)
compression: setup
	signoff sim signoff/copmix.toml chain --corner tt --samples 0 \
	  --at vs=0.006325,0.02,0.03557,0.06325,0.07962,0.08930,0.1002,0.1125,0.2

clean:
	rm -rf build
