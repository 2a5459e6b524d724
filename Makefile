PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
VENV := build/venv
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
GDS := build/gds/vdta_osc.gds

.PHONY: all gds test pytest signoff clean

all: gds

gds: $(GDS)

$(GDS): layout/vdta_osc.py layout/floorplan.py design/vdta_osc.spice
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/vdta_osc.py -rd netlist=design/vdta_osc.spice -rd output=$@

$(VENV)/bin/pytest: tests/requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r tests/requirements.txt
	touch $@

pytest: $(VENV)/bin/pytest gds
	$(VENV)/bin/pytest -q tests

signoff: gds
	signoff run signoff/vdta_osc.toml

test: pytest signoff

clean:
	rm -rf build
