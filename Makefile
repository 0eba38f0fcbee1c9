PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

BLOCKS := active_diode

.PHONY: all venv tables sizes design netlists layouts check-prediction signoff test unit clean

all: signoff

venv: .venv/installed

# The package runs from the clone, so only the packages it imports are installed; an editable
# install would fetch a build backend that the project never imports.
.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

tables: build/tables/done

build/tables/done: .venv/installed rumpa/gmid/__init__.py rumpa/gmid/sweep.py
	$(PYTHON) -m rumpa.gmid.sweep --out build/tables
	touch $@

sizes: tables
	$(PYTHON) -m rumpa.sizing --out build/sizes.toml

netlists: sizes
	$(PYTHON) -m rumpa.cli netlist --sizes build/sizes.toml --out build/cells

# refresh the committed sizes and schematics after a change of targets, tables or templates
design: tables
	$(PYTHON) -m rumpa.sizing --out design/sizes.toml
	$(PYTHON) -m rumpa.cli netlist --sizes design/sizes.toml --out cells

check-prediction: tables
	$(PYTHON) -m rumpa.sizing.check

layouts: venv
	$(PYTHON) -m rumpa.layout --out build/gds

signoff: tables netlists layouts
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

unit: tables
	$(PYTHON) -m pytest -q

test: unit check-prediction signoff

clean:
	rm -rf build
