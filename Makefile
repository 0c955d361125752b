# tisko: `make` builds every netlist and layout from source, `make test` runs pytest and sign-off.
PYTHON := .venv/bin/python

.PHONY: all build test clean

all: build

.venv/ready: pyproject.toml
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -e .
	touch $@

build: .venv/ready
	$(PYTHON) -m tisko netlist
	$(PYTHON) -m tisko layout

test: build
	$(PYTHON) -m pytest -q
	signoff run signoff/vtc.toml

clean:
	rm -rf build
