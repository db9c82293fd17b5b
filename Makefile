PYTHON311 ?= python3.11
PYTHON = .venv/bin/python
STAMP = .venv/installed

BLOCK = mixer
BUILD = build/$(BLOCK)
VIEWS = $(BUILD)/$(BLOCK).json $(BUILD)/$(BLOCK).spice $(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).lef
SOURCES = $(wildcard ninversionsizer/layout/*.py) $(wildcard ninversionsizer/lef.py) \
	ninversionsizer/devices.py ninversionsizer/layers.py ninversionsizer/mixer.py ninversionsizer/netlist.py \
	ninversionsizer/kit.py ninversionsizer/cli.py designs/$(BLOCK)/sizing.toml

.PHONY: all setup views layout-check signoff update-views test lo-load tables proof charts speed
.DELETE_ON_ERROR:

all: views layout-check signoff

# python environment
setup: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(PYTHON) || $(PYTHON311) -m venv .venv
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# views
views: $(VIEWS)

$(VIEWS) &: $(SOURCES) | $(STAMP)
	$(PYTHON) -m ninversionsizer.cli views $(BLOCK)

update-views: views
	mkdir -p views/$(BLOCK)
	cp $(BUILD)/$(BLOCK).spice $(BUILD)/$(BLOCK).lef views/$(BLOCK)/

# device tables
TABLES = build/tables/.built

tables: $(TABLES)

$(TABLES): ninversionsizer/tables.py ninversionsizer/kit.py | $(STAMP)
	$(PYTHON) -m ninversionsizer.tables build
	touch $@

# The proof and the charts only need tables to exist, so a fault's copy does not rebuild them.
proof: | $(TABLES)
	$(PYTHON) -m ninversionsizer.proof

charts: | $(TABLES)
	$(PYTHON) -m ninversionsizer.charts

speed: | $(STAMP)
	$(PYTHON) -m ninversionsizer.speed

# checks
layout-check: views
	$(PYTHON) -m ninversionsizer.layout_check $(BLOCK)

signoff: export PDK = ihp-sg13g2
signoff: views
	signoff run signoff/$(BLOCK).toml

# studies
lo-load: export PDK = ihp-sg13g2
lo-load: export SPICE_USERINIT_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
lo-load: export OMP_NUM_THREADS = 1
lo-load: views
	mkdir -p build/runs/lo_load
	ngspice -b benches/mixer/lo_load.sp > build/runs/lo_load/lo_load.out 2>&1
	grep -E '^(v\(ibias\)|i\(vdd\)|c_ac|c_tran|p_side) =' build/runs/lo_load/lo_load.out

test: setup views tables
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory proof
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory signoff
