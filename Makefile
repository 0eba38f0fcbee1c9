PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

BLOCKS := active_diode

.PHONY: all venv cells netlists layouts signoff test unit clean

all: signoff

venv: .venv/installed

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

# refresh the committed schematics after a change of sizes or templates
cells: venv
	$(PYTHON) -m rumpa.cli netlist --out cells

netlists: venv
	$(PYTHON) -m rumpa.cli netlist --out build/cells

layouts: venv
	$(PYTHON) -m rumpa.layout --out build/gds

signoff: netlists layouts
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

unit: venv
	$(PYTHON) -m pytest -q

test: unit signoff

clean:
	rm -rf build
