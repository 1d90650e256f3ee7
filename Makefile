PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest gds png model signoff chain compression clean datasheet block-power

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

test: pytest gds signoff

pytest: setup model
	$(VENV)/bin/pytest -q tests

# LAYOUT
gds: build/gds/copmix_mixer.gds

build/gds/copmix_mixer.gds: layout/copmix_mixer.py $(VENV)/.done
	@mkdir -p build/gds
	$(VENV)/bin/python layout/copmix_mixer.py $@

png: doc/copmix_mixer_layout.png

doc/copmix_mixer_layout.png: build/gds/copmix_mixer.gds layout/plot_layout.py
	$(VENV)/bin/python layout/plot_layout.py $< $@

# MODEL
model: build/model/copmix.osdi

build/model/copmix.osdi: model/copmix.va
	@mkdir -p build/model
	openvaf $< -o $@

signoff: setup model
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

chain: setup gds
	signoff sim signoff/copmix.toml chain --corner tt --samples 0

# Single-tone sweep at tt from -40 to -10 dBm available (peak EMF behind 50 ohm)
compression: setup gds
	signoff sim signoff/copmix.toml chain --corner tt --samples 0 \
	  --at vs=0.006325,0.02,0.03557,0.06325,0.07962,0.08930,0.1002,0.1125,0.2

clean:
	rm -rf build

# CROSSINGS
# Each block's shortest bench once at the five crossing corners, outside CI. The whole output of every
# run goes to build/crossings/crossings.log. A run that misses a row or gives no figure is listed at the
# end and fails the target, after the other runs have been made.
corners_of = $(shell python3 -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("$(1)", "rb"))["corner"]))')
CROSSING_CORNERS = $(call corners_of,benches/crossings.toml)
CROSSING_BENCHES := lna_ac lna_noise lna_loop bias_startup lo_drive chain model bias_copy

.PHONY: crossings crossings-tables sparams

crossings: setup gds model
	@[ -n "$(CROSSING_CORNERS)" ] || { echo "crossings: no corners read from benches/crossings.toml" >&2; exit 1; }
	@mkdir -p build/crossings
	@: > build/crossings/crossings.log
	@failed=""; \
	corners=$$(echo $(CROSSING_CORNERS) | tr ' ' ','); \
	for bench in $(CROSSING_BENCHES); do \
	  at=""; [ $$bench = chain ] && at="--at frf=2.45e9"; \
	  echo "== signoff sim benches/crossings.toml $$bench --corner $$corners --samples 0 -j 5 $$at" >> build/crossings/crossings.log; \
	  signoff sim benches/crossings.toml $$bench --corner $$corners --samples 0 -j 5 $$at > build/crossings/run.out 2>&1 \
	    || failed="$$failed $$bench"; \
	  cat build/crossings/run.out >> build/crossings/crossings.log; \
	  for corner in $(CROSSING_CORNERS); do \
	    grep "^$$bench $$corner" build/crossings/run.out || echo "$$bench $$corner: no figures"; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: missed a row or gave no figure:$$failed" >&2; exit 1; fi

crossings-tables: setup
	@python3 -m copmix.crossings build/crossings/crossings.log $(wildcard build/crossings/cold_ends.log)

# COLD ENDS
# The bench model once at -40 C with each process at both ends of the supply, outside CI, into
# build/crossings/cold_ends.log. A run that misses a row fails the target after the others have been made.
COLD_CORNERS = $(call corners_of,benches/cold_ends.toml)
COLD_RUN = signoff sim benches/cold_ends.toml model --corner $(subst $(space),$(comma),$(COLD_CORNERS)) --samples 0 -j 3
space := $(subst ,, )
comma := ,

.PHONY: cold-ends

cold-ends: setup gds model
	@[ -n "$(COLD_CORNERS)" ] || { echo "cold-ends: no corners read from benches/cold_ends.toml" >&2; exit 1; }
	@mkdir -p build/crossings
	@echo "== $(COLD_RUN)" > build/crossings/cold_ends.log
	@status=0; $(COLD_RUN) >> build/crossings/cold_ends.log 2>&1 || status=$$?; \
	  grep "^model " build/crossings/cold_ends.log; exit $$status

# DATASHEET
# The generated part of doc/datasheet.md and its plots come from the last signoff run of signoff/copmix.toml
# and the power record below. DATASHEET_ARGS passes options (python3 -m copmix.datasheet --help).
datasheet: setup
	$(VENV)/bin/python -m copmix.datasheet $(DATASHEET_ARGS)

# Supply current of each block at tt with the LO running, outside CI
block-power: setup gds
	signoff sim benches/records.toml block_power --corner tt --samples 0

# WELL JUNCTION STAND-IN
# The chain at every corner and at 0.4, 0.9 and 2.45 GHz with the p-well junction capacitance that the
# extraction leaves out added on IN, MB, SA and SB, outside CI. It stands in for the missing diode device.
.PHONY: well-standin

well-standin: setup gds
	signoff sim benches/records.toml chain_well --corner tt,slow_cold,slow_hot,fast_cold --samples 0 -j 4 \
	  --at frf=4e8,9e8,2.45e9

# SETTLED COMPRESSION
# The chain at tt with one tone held for 4 us, three time constants of the tail-bias low-pass, before a
# window from 4.0 to 4.1 us, at -50, -16, -14 and -12 dBm available (peak EMF behind 50 ohm), outside CI.
.PHONY: p1db-settled

p1db-settled: setup gds
	signoff sim benches/records.toml chain_settled --corner tt --samples 0 -j 4 \
	  --at vs=0.0020001,0.100237,0.126191,0.158866 --at tstart=4e-6 --at tstop=4.1e-6

# S-PARAMETERS
# The LNA's two-port and the receiver's input from 0.1 to 10 GHz at tt, outside CI. The Touchstone
# files are copied from the run folder to build/sparams.
SPARAMS_RUN := build/signoff/copmix_records.sim.sparams/spec/sparams/tt

sparams: setup gds
	signoff sim benches/records.toml sparams --corner tt --samples 0
	@mkdir -p build/sparams
	@cp $(SPARAMS_RUN)/lna_two_port.s2p $(SPARAMS_RUN)/copmix_input.s1p build/sparams/
	@cat $(SPARAMS_RUN)/command.log

# RECORDS
# The model's records at tt, outside CI: IIP3 against RF frequency (each frequency with its own block runs,
# fit and transistor two-tone), against tone spacing, and conversion gain against LO drive, written to
# doc/model_records.md. A run that misses a row still leaves its figures, so signoff's verdict is ignored
# here and copmix.records fails the target when a run left none.
RECORD_FREQUENCIES := 4e8,9e8,1.5e9,2e9,2.45e9,2.5e9
RECORD_FREQUENCY_RUN := signoff sim benches/records.toml model --corner tt --samples 0 -j 2 --at frf=$(RECORD_FREQUENCIES) --out build/records/frequency
RECORD_SWEEP_RUN := signoff sim benches/records.toml model_sweeps --corner tt --samples 0 -j 1 --out build/records/sweeps

.PHONY: records

records: setup gds model
	-$(RECORD_FREQUENCY_RUN)
	-$(RECORD_SWEEP_RUN)
	python3 -m copmix.records build/records/frequency "$(RECORD_FREQUENCY_RUN)" build/records/sweeps "$(RECORD_SWEEP_RUN)" doc/model_records.md
