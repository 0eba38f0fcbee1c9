PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

BLOCKS := active_diode

.PHONY: all venv tables cells netlists layouts signoff test unit clean

all: signoff

venv: .venv/installed

# The package runs from the clone, so only the packages it imports are installed; an editable
# install would fetch a build backend that the project never imports.
.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet $$(python3 -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	touch $@

tables: venv
	$(PYTHON) -m rumpa.gmid.sweep --out build/tables

# refresh the committed schematics after a change of sizes or templates
cells: venv
	$(PYTHON) -m rumpa.cli netlist --out cells

netlists: venv
	$(PYTHON) -m rumpa.cli netlist --out build/cells

layouts: venv
	$(PYTHON) -m rumpa.layout --out build/gds

signoff: tables netlists layouts
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

unit: venv
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
