# tisko: `make` builds the device tables and every netlist and layout from source, `make test` runs pytest, sign-off
# and the comparison of the predicted figures with sign-off's.
PYTHON := .venv/bin/python
KIT := $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.tech/combined
TABLES := build/tables/made
TABLE_SOURCES := $(addprefix tisko/tables/,deck.py grid.py raw.py build.py) \
	$(wildcard $(KIT)/sky130.lib.spice $(KIT)/continuous/*.spice)

.PHONY: all build size tables test characterise clean

all: tables size build

.venv/ready: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# the tables follow the kit and their own generator only, so a fault's `make build` never rebuilds them
tables: $(TABLES)

$(TABLES): $(TABLE_SOURCES) | .venv/ready
	$(PYTHON) -m tisko tables
	touch $@

# the sizing writes build/size/{vtc,cdac,comparator}.toml, which sign-off holds equal to the committed designs/
size: $(TABLES)
	$(PYTHON) -m tisko size

build: .venv/ready
	$(PYTHON) -m tisko netlist
	$(PYTHON) -m tisko layout

test: tables size build
	$(PYTHON) -m pytest -q
	signoff run signoff/vtc.toml
	$(PYTHON) -m tisko compare
	$(PYTHON) -m tisko compare-blocks

# every row at the 15 corners, outside CI and before a release
characterise: tables size build
	signoff run signoff/vtc_characterisation.toml
	$(PYTHON) -m tisko compare --values build/signoff/vtc_characterisation/spec/values.csv \
		--limits signoff/vtc_characterisation.limits.toml

clean:
	rm -rf build
