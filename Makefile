# TICAS build: sizes under design/, committed schematics under cells/, views under build/

PYTHON ?= python3
TICAS = $(PYTHON) -m ticas
CONFIG = signoff/ticas.toml

.PHONY: all install size cells views test signoff clean

all: install signoff

install:
	$(PYTHON) -m pip install -q -e '.[test]'

# seeded searches and sizing; rewrites the committed files
size:
	$(TICAS) size unitcap
	$(MAKE) cells

cells:
	$(TICAS) netlist dac_array --out cells/dac_array.spice

# from the committed sizes only, so a patch to design/ survives
views:
	$(TICAS) netlist dac_array --out build/cells/dac_array.spice
	$(TICAS) draw dac_array --out build/gds/dac_array.gds

test:
	$(PYTHON) -m pytest -q

signoff: views
	signoff run $(CONFIG)

clean:
	rm -rf build
