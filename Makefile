PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
JOBS ?= $(shell nproc)
VENV := build/venv
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/vdta_osc.gds
TABLES := build/tables/.built
OSDI := build/osdi/zc_vdta.osdi

export PDK_ROOT

.PHONY: all venv tables gds osdi plots test pytest signoff clean

all: venv tables gds osdi

venv: $(VENV)/.built

$(VENV)/.built: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# one ngspice run per device, corner and temperature, JOBS at a time
tables: $(TABLES)

$(TABLES): sizing/tables.py sizing/kit.py | $(VENV)/.built
	$(VENV)/bin/python -m sizing tables --out build/tables --jobs $(JOBS)
	touch $@

gds: $(GDS)

$(GDS): layout/vdta_osc.py layout/floorplan.py design/vdta_osc.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/vdta_osc.py -rd netlist=design/vdta_osc.spice -rd output=$@

# the behavioural ZC-VDTA of veriloga/vdta_osc_model.spice
osdi: $(OSDI)

$(OSDI): veriloga/zc_vdta.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the charts of doc/gmid.md, rewritten from the tables
plots: all
	$(VENV)/bin/python doc/gmid_plots.py

pytest: all
	$(VENV)/bin/pytest -q tests

signoff: all
	signoff run signoff/vdta_osc.toml

test: pytest signoff

clean:
	rm -rf build
