# TICAS build: sizes under design/, committed schematics under cells/, views under build/

PYTHON ?= python3
TICAS = $(PYTHON) -m ticas
CONFIG = signoff/ticas.toml

.PHONY: all install size cells views noise test benchmark study signoff clean

all: install signoff

install:
	$(PYTHON) -m pip install -q -e '.[test,study]'

# seeded searches and sizing; rewrites the committed files
size:
	$(TICAS) size unitcap
	$(TICAS) size loop
	$(TICAS) size ota
	$(TICAS) size logic
	$(MAKE) cells

cells:
	$(TICAS) netlist dac_array --out cells/dac_array.spice
	$(TICAS) netlist ota --out cells/ota.spice
	$(TICAS) netlist switches --out cells/switches.spice
	$(TICAS) netlist pdwa_logic --out cells/pdwa_logic.spice
	$(TICAS) bench ota_ac --out benches/ota_ac.sp

# from the committed sizes only, so a patch to design/ survives
views:
	$(TICAS) netlist dac_array --out build/cells/dac_array.spice
	$(TICAS) draw dac_array --out build/gds/dac_array.gds
	$(TICAS) netlist ota --out build/cells/ota.spice
	$(TICAS) draw ota --out build/gds/ota.gds
	$(TICAS) draw devices --gds-dir build/gds --cells-dir build/cells
	$(TICAS) netlist switches --out build/cells/switches.spice
	$(TICAS) netlist pdwa_logic --out build/cells/pdwa_logic.spice
	$(TICAS) bench ota_ac --out build/benches/ota_ac.sp
	signoff extract -D ota_netlist= --out build/signoff/extract --to build/extracted/magic $(CONFIG) ota
	$(TICAS) merge build/extracted/magic/ota.spice --out build/extracted/ota_merged.spice

# the first integrator's noise on the extracted OTA; the unit and the next stage read it, so
# rerun make size when it moves either
noise: views
	$(TICAS) noise

# one test worker per core that the run may use (taskset included), each test file on one
# worker so that its module fixtures run once
CORES = $(shell $(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))')

test:
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile

# speed of the vectorized loop against plain Python; prints, checks nothing
benchmark:
	$(PYTHON) tests/benchmark_loop.py

# the reference paper's Table 1 and Figures 2 to 4, outside CI
study:
	$(TICAS) study pdwa

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
