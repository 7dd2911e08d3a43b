# Teadub

PYTHON ?= /usr/bin/python3
VENV := .venv
PY := $(VENV)/bin/python

# KLayout's Python, for the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv sim test pytest signoff tables layout rules crossings extract plots model photodiode datasheet wiring

all: sim

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

# doubler at typical on the extracted blocks, without the mismatch samples
# (in build/sim, so that the last make test's results stay for make datasheet)
sim: kit-python extract
	signoff sim signoff/teadub.toml doubler --corner tt --samples 0 --out build/sim

.PHONY: kit-python lef views

# stop early where PYTHON_EXE is not KLayout's Python
kit-python:
	@"$(PYTHON_EXE)" -c "import pya" 2>/dev/null || { \
	  echo "error: PYTHON_EXE ($(PYTHON_EXE)) cannot import pya; set PYTHON_EXE to KLayout's Python"; exit 1; }

# LEF abstract of the macro, written by Magic from its GDS
LEF_CELL ?= teadub
lef: kit-python layout
	mkdir -p build/lef
	LEF_CELL=$(LEF_CELL) LEF_GDS=build/gds/$(LEF_CELL).gds LEF_SPICE=ip/$(LEF_CELL).spice LEF_OUT=build/lef/$(LEF_CELL).lef \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl </dev/null

# blackbox view, read by Icarus and Yosys through a small top that instantiates it
views:
	mkdir -p build/views
	printf 'module views_top;\n  wire vin, vhigh, pg, vss;\n  teadub dut (.VIN(vin), .VHIGH(vhigh), .PG(pg), .VSS(vss));\nendmodule\n' > build/views/top.v
	iverilog -o build/views/top.vvp -s views_top ip/teadub.v build/views/top.v
	yosys -q -p 'read_verilog ip/teadub.v build/views/top.v; hierarchy -check -top views_top'

# measurement tests, the drawn blocks' own rule check, then the whole sign-off of every configuration
test: views pytest rules signoff

# averaged Verilog-A model for ngspice
model: build/model/teadub.osdi

build/model/teadub.osdi: model/teadub.va
	mkdir -p build/model
	openvaf $< -o $@

# drawn blocks from the kit's PCells
DRAWN := teadub_ring_lo teadub_speed teadub_ring_hi teadub_sc teadub_pgood teadub
layout: venv
	$(PY) layout/core.py $(DRAWN)

# extracted netlists, fingers merged, for every simulation of a drawn block
extract: layout
	mkdir -p build/merged
	@for cell in $(DRAWN); do \
	  signoff extract layout/extract.toml $$cell || exit 1; \
	  $(PY) layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# README's wiring table from the last make extract
wiring: venv
	$(PY) layout/wiring.py --netlists build/extracted --readme README.md

# layout pictures for the README (doc/img/ holds the committed copies)
plots: layout
	$(PY) layout/plot.py $(DRAWN:%=build/gds/%.gds) doc/img

# latch-up and wide-metal spacing on every drawn block
rules: layout
	$(PY) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# each block's shortest bench at the crossings, outside CI
crossings: venv
	signoff sim tb/crossings.toml ring_lo ring_hi sc pgood speed --schematic -j 4 --out build/crossings

# start-up at tt with the photodiode's own capacitance, outside CI
# (signoff sim exits 1: the 30 pF run misses the 5 ms of startup_2n; the datasheet reads the values)
photodiode: venv extract
	signoff sim signoff/teadub.toml startup --corner tt --at vdd=0.3 --at iload=2e-9 --at cphoto=0,1e-11,3e-11 --samples 0 --out build/photodiode

# datasheet and its plots from the last make test and make photodiode
datasheet: venv model
	$(PY) tb/plot_startup.py build/signoff/teadub/spec/startup/tt_iload_2e-09 doc/img/startup_tt.png
	$(PY) doc/datasheet.py

pytest: venv model
	$(PY) -m pytest -v -s tests

signoff: venv extract model lef
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# sizing tables from ngspice sweeps
tables: venv
	$(PY) sizing/mos_tables.py
	$(PY) sizing/dls_stage.py
