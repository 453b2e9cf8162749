PDK_ROOT ?= /opt/pdk
export PDK_ROOT

VENV = build/venv
PYTHON = $(VENV)/bin/python
GDS = build/gds/ms_cell.gds build/gds/ms_ref.gds

.PHONY: all venv netlists layout signoff test measure benchmark
.DELETE_ON_ERROR:

all: netlists layout signoff

# PYTHON ENVIRONMENT
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -e '.[test]'
	touch $@

# NETLISTS AND LAYOUT
netlists: $(VENV)/installed
	$(PYTHON) -m kotka_sizer.netlist

LAYOUT_INPUTS = layout/storage_cell.py design/chosen.toml kotka_sizer/design.py
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd chosen=design/chosen.toml

layout: $(GDS)

build/gds/ms_cell.gds: $(LAYOUT_INPUTS)
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/storage_cell.py

build/gds/ms_ref.gds: layout/reference_cell.py $(LAYOUT_INPUTS)
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/reference_cell.py

# CHECKS
signoff: netlists layout
	signoff run signoff/microstore.toml

test: $(VENV)/installed
	$(PYTHON) -m pytest tests/

# SCHEMATIC MEASUREMENTS
measure: $(VENV)/installed
	$(PYTHON) -m kotka_sizer.cli measure

benchmark: $(VENV)/installed
	taskset -c 0 $(PYTHON) scripts/benchmark_batch.py --bench write
	taskset -c 0 $(PYTHON) scripts/benchmark_batch.py --bench op --candidates 20
