PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
RUN := PYTHONPATH=$(CURDIR) $(PYTHON)
CONFIGS := signoff/idac_unit.toml

.PHONY: all views test pytest signoff clean

all: views

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS AND LAYOUTS
views: $(VENV)/installed
	$(RUN) -m mamtri.build --out build

test: pytest signoff

pytest: views
	$(RUN) -m pytest tests

# SIGN-OFF, WHOLE, ON WHAT WAS JUST BUILT
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
