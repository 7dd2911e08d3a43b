# Teadub

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv sim test pytest signoff tables

all: sim

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

# doubler at typical
sim: venv
	signoff sim signoff/teadub.toml doubler --corner tt

# measurement tests, then the whole sign-off of every configuration
test: pytest signoff

pytest: venv
	$(PY) -m pytest -v -s tests

signoff: venv
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# sizing tables from ngspice sweeps
tables: venv
	$(PY) sizing/mos_tables.py
	$(PY) sizing/dls_stage.py
