PYTHON_BASE ?= python3
BASE := $(shell $(PYTHON_BASE) -c 'import sys; print(sys.executable)' 2>/dev/null)
VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CONFIGS := signoff/idac_unit.toml

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PDK_ROOT ?= /opt/pdk

.PHONY: all venv views test pytest rules signoff clean extract wiring stimuli netlists probes study-settle-map study-window study-well-rail FORCE

all: views

# VENV
# The venv is made from the interpreter that PYTHON_BASE names, by its path, and made afresh when that
# path changes. requirements.txt installs Hdl21 only below Python 3.13; elsewhere the netlists take the plain path.
$(VENV)/base: FORCE
	@[ -n "$(BASE)" ] || { echo "make: PYTHON_BASE=$(PYTHON_BASE) is not a Python interpreter" >&2; exit 1; }
	@if [ "$$(cat $@ 2>/dev/null)" != "$(BASE)" ]; then rm -rf $(VENV) && mkdir -p $(VENV) && echo "$(BASE)" > $@; fi

$(VENV)/installed: requirements.txt $(VENV)/base
	$(BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/installed
	@echo "venv: $(BASE), Python $$($(PYTHON) -c 'import platform; print(platform.python_version())'), netlists by the $$($(RUN) -c 'from mamtri import schematic; print(schematic.PATH)') path"

# NETLISTS AND LAYOUTS
views: venv
	$(RUN) -m mamtri.build --out build

test: pytest rules signoff

pytest: views
	$(RUN) -m pytest tests

# EDGE DUMMIES AND GUARD RINGS OF EVERY BUILT LAYOUT
rules: views
	$(RUN) -m mamtri.measure.rules build/gds/*.gds

# SIGN-OFF, WHOLE, ON WHAT WAS JUST BUILT
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# HDL21 REFERENCE NETLISTS
# Committed under tests/cases/netlists; tests/test_netlists.py holds them equal to what Hdl21 writes
# and compares the plain path with them device by device.
netlists: venv
	$(RUN) -m mamtri.build --reference tests/cases/netlists

# DEM STIMULI AND LOAD-STEP REPORT
# Both are committed; tests/test_dem.py fails when they drift from their generator.
stimuli: venv
	$(RUN) -m mamtri.dem stimuli --out tests/cases
	$(RUN) -m mamtri.dem report --out doc/dem_load_steps.md

# BAD-INPUT PROBES
# The table in doc/checks.md; tests/test_probes.py fails when it drifts from what the probes give.
probes: venv
	$(RUN) tests/probes.py --out doc/checks.md

# STUDIES
# The studies run on the cell that signoff extracts; pipefail keeps a failed ngspice run failed behind tee.
extract: views
	signoff extract signoff/idac_unit.toml idac_unit
	mkdir -p build/studies && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/studies/ && echo "set num_threads=1" >> build/studies/.spiceinit

study-%: extract
	cd build/studies && PDK=ihp-sg13g2 ngspice -b ../../studies/$(subst -,_,$*).cir | tee $(subst -,_,$*).log

wiring: extract
	$(RUN) -m mamtri.measure.wiring build/extracted/idac_unit.spice upp upn upz gp gn gz sw col emit VB VCB VCAS VKEEP VNW OUTP OUTN DUMP SWP SWN SWZ SWP_N SWN_N SWZ_N

# WELL RAIL AT THE ENDS OF ITS WINDOW
# The states bench at the hot corners with VNW 0.3 V below VKEEP, the highest off node, and at 1.65 V.
WELL_CORNERS := ss_hot,ff_hot

study-well-rail: views
	mkdir -p build/studies
	signoff sim signoff/idac_unit.toml states --corner $(WELL_CORNERS) --at vnw_below_keep=0.3 -j $(STUDY_JOBS) --out build/studies/well_rail_low | tee build/studies/well_rail_low.log || [ $$? -eq 1 ]
	signoff sim signoff/idac_unit.toml states --corner $(WELL_CORNERS) --at vnw=1.65 -j $(STUDY_JOBS) --out build/studies/well_rail_high | tee build/studies/well_rail_high.log || [ $$? -eq 1 ]

# SETTLE MAP AND OPERATING WINDOW
# Every run is one ngspice thread, so STUDY_JOBS is the number of cores taken.
# signoff sim exits 1 when a row is missed, which much of a sweep does by design. The collectors
# fail on any combination without its figures, so a failed run still fails the target.
STUDY_JOBS ?= 2
SETTLE_CORNERS := tt,ss_hot,ff_hot
SETTLE_AT := --at skew=-100p,-75p,-50p,-25p,0,25p,50p,75p,100p --at edge=50p,100p,150p,250p --at vsw_fixed=1.75,2.0

study-settle-map: views
	mkdir -p build/studies
	signoff sim signoff/idac_unit.toml settle --corner $(SETTLE_CORNERS) $(SETTLE_AT) -j $(STUDY_JOBS) --out build/studies/settle_map | tee build/studies/settle_map.log || [ $$? -eq 1 ]
	$(RUN) -m mamtri.studies.settle_map --corners $(SETTLE_CORNERS) $(SETTLE_AT) --out doc/settle_map.md build/studies/settle_map/spec/values.csv

WINDOW_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
WINDOW_AT := --at vcas_shift=-25m,0,25m

study-window: views
	mkdir -p build/studies
	signoff sim signoff/idac_unit.toml states rout --corner $(WINDOW_CORNERS) $(WINDOW_AT) -j $(STUDY_JOBS) --out build/studies/window | tee build/studies/window.log || [ $$? -eq 1 ]
	$(RUN) -m mamtri.studies.window --corners $(WINDOW_CORNERS) $(WINDOW_AT) --out doc/window.md build/studies/window.log
