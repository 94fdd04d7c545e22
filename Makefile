PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CONFIGS := signoff/idac_unit.toml

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk

.PHONY: all views test pytest rules signoff clean extract wiring stimuli

all: views

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS AND LAYOUTS
views: $(VENV)/installed
	$(RUN) -m mamtri.build --out build

test: pytest rules signoff

pytest: views
	$(RUN) -m pytest tests

# EDGE DUMMIES AND GUARD RINGS OF EVERY BUILT LAYOUT
rules: views
	$(RUN) -m mamtri.rules build/gds/*.gds

# SIGN-OFF, WHOLE, ON WHAT WAS JUST BUILT
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# DEM STIMULI AND LOAD-STEP REPORT
# Both are committed; tests/test_dem.py fails when they drift from their generator.
stimuli: $(VENV)/installed
	$(RUN) -m mamtri.dem stimuli --out tests/cases
	$(RUN) -m mamtri.dem report --out doc/dem_load_steps.md

# STUDIES
# The studies run on the cell that signoff extracts; pipefail keeps a failed ngspice run failed behind tee.
extract: views
	signoff extract signoff/idac_unit.toml idac_unit
	mkdir -p build/studies && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/ && echo "set num_threads=1" >> build/studies/.spiceinit

study-%: extract
	cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../studies/$(subst -,_,$*).cir | tee $(subst -,_,$*).log

wiring: extract
	$(RUN) -m mamtri.extracted build/extracted/idac_unit.spice upp upn upz col emit VB VCAS OUTP OUTN DUMP

# SWITCH N-WELL JUNCTIONS
# Magic extracts no n-well junction, so these rerun a bench with the kit's junction model added by hand.
study-wells-settle: views
	studies/with_wells.sh settle

study-wells-states: views
	studies/with_wells.sh states
