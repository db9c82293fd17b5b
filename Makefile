PYTHON311 ?= python3.11
PYTHON = .venv/bin/python
STAMP = .venv/installed

BLOCK = mixer
BUILD = build/$(BLOCK)

# bench parameters of each block, and the Verilog-A model that only the mixer has
PARAMETERS_mixer = bias.spice
PARAMETERS_lna = network.spice
MODEL_mixer = $(BUILD)/$(BLOCK).va
MODEL_SOURCES_mixer = ninversionsizer/$(BLOCK)/veriloga.py designs/$(BLOCK)/model.toml
NETWORK_lna = designs/lna/network.toml

VIEWS = $(BUILD)/$(BLOCK).json $(BUILD)/$(BLOCK).spice $(BUILD)/$(PARAMETERS_$(BLOCK)) \
	$(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).lef $(BUILD)/$(BLOCK).sym $(MODEL_$(BLOCK))
SOURCES = $(wildcard ninversionsizer/layout/*.py) $(wildcard ninversionsizer/lef.py) \
	ninversionsizer/devices.py ninversionsizer/layers.py ninversionsizer/$(BLOCK)/description.py \
	ninversionsizer/$(BLOCK)/layout.py ninversionsizer/netlist.py \
	ninversionsizer/kit.py ninversionsizer/cli.py ninversionsizer/spice.py ninversionsizer/symbol.py \
	designs/$(BLOCK)/sizing.toml $(MODEL_SOURCES_$(BLOCK)) $(NETWORK_$(BLOCK)) \
	signoff/$(BLOCK).limits.toml

.PHONY: all setup views layout-check signoff update-views test lo-load tables proof charts speed \
	prelayout bench-checks match iip3 mc size sizing-checks model-check datasheet iip3-levels noise-level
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
	cp $(BUILD)/$(BLOCK).spice $(BUILD)/$(BLOCK).lef $(BUILD)/$(BLOCK).sym $(MODEL_$(BLOCK)) views/$(BLOCK)/

# device tables
TABLES = build/tables/.built

tables: $(TABLES)

$(TABLES): ninversionsizer/tables/build.py ninversionsizer/kit.py | $(STAMP)
	$(PYTHON) -m ninversionsizer.tables.build build
	touch $@

# The proof and the charts read the tables that are there and fail when one is missing. They do
# not rebuild them, so a fault's copy of the project runs on the tables it was copied with.
proof: | $(STAMP)
	$(PYTHON) -m ninversionsizer.tables.proof

charts: | $(STAMP)
	$(PYTHON) -m ninversionsizer.tables.charts

speed: | $(STAMP)
	$(PYTHON) -m ninversionsizer.tables.speed

# sizing study, which rewrites the sizing file that the views are built from
size: export PDK = ihp-sg13g2
size: $(TABLES)
	$(PYTHON) -m ninversionsizer.$(BLOCK).sizing

# checks
layout-check: views
	$(PYTHON) -m ninversionsizer.layout.check $(BLOCK)

signoff: export PDK = ihp-sg13g2
signoff: views
	signoff run signoff/$(BLOCK).toml

# Verilog-A model against the figures of the last sign-off run
$(BUILD)/$(BLOCK).osdi: $(BUILD)/$(BLOCK).va
	openvaf -o $@ $<

model-check: export PDK = ihp-sg13g2
model-check: $(BUILD)/$(BLOCK).osdi
	$(PYTHON) -m ninversionsizer.$(BLOCK).model_check

# datasheet from the last sign-off run, which it needs and does not start
datasheet: build/signoff/$(BLOCK)/report.json | $(STAMP)
	$(PYTHON) -m ninversionsizer.$(BLOCK).datasheet

# schematic gain that the extracted gain is taken against
prelayout: export PDK = ihp-sg13g2
prelayout: views
	$(PYTHON) -m ninversionsizer.$(BLOCK).prelayout

# studies
RUNS ?= 200

# RC-extracted netlist as sign-off simulates it, for the checks that run on it
EXTRACTED = build/extracted/$(BLOCK).spice

$(EXTRACTED): export PDK = ihp-sg13g2
$(EXTRACTED): $(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).spice
	signoff extract signoff/$(BLOCK).toml $(BLOCK)

# off-chip network of the LNA solved again on its extracted block
match: export PDK = ihp-sg13g2
match: $(EXTRACTED) | $(STAMP)
	$(PYTHON) -m ninversionsizer.$(BLOCK).match

# LNA's two-tone bench on the extracted block at the binding corners, outside CI
iip3: export PDK = ihp-sg13g2
iip3: views
	signoff sim signoff/$(BLOCK)_iip3.toml iip3 --corner tt,ss_hot,ff_cold --out build/iip3

# The LNA's checks run on the schematic alone
CHECKED_mixer = views $(EXTRACTED)
CHECKED_lna = views

bench-checks: export PDK = ihp-sg13g2
bench-checks: $(CHECKED_$(BLOCK)) | $(STAMP)
	$(PYTHON) -m ninversionsizer.$(BLOCK).bench_checks

mc: export PDK = ihp-sg13g2
mc: views
	$(PYTHON) -m ninversionsizer.$(BLOCK).monte_carlo --runs $(RUNS)

# IIP3 from a second pair of levels and the single-tone floor, at every corner
iip3-levels: export PDK = ihp-sg13g2
iip3-levels: views
	$(PYTHON) -m ninversionsizer.$(BLOCK).iip3_levels

# white level of the noise bench's sources against their .noise sizing, over 38 seeds
noise-level: export PDK = ihp-sg13g2
noise-level: views
	signoff sim signoff/$(BLOCK).toml noise --corner tt --out build/noise_level
	$(PYTHON) -m ninversionsizer.$(BLOCK).noise_level build/noise_level

# LO drive of the schematic at the typical corner, as sign-off runs the bench
lo-load: export PDK = ihp-sg13g2
lo-load: views
	signoff sim signoff/$(BLOCK).toml lo_load --corner tt --schematic

test: setup views tables
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory proof
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory model-check
	$(MAKE) --no-print-directory datasheet
	$(MAKE) --no-print-directory layout-check BLOCK=lna
	$(MAKE) --no-print-directory signoff BLOCK=lna

# sizing model against simulation
sizing-checks: export PDK = ihp-sg13g2
sizing-checks: views | $(STAMP)
	$(PYTHON) -m ninversionsizer.$(BLOCK).sizing_checks
