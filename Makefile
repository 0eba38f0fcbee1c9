PYTHON := .venv/bin/python
export PATH := $(CURDIR)/.venv/bin:$(PATH)

BLOCKS := active_diode pump
SLAVES := build/gds/slave_d2n.gds build/gds/slave_d2p.gds build/gds/slave_d4p.gds

.PHONY: all venv tables sizes design netlists layouts lef extract views veriloga xschem margins datasheet check-prediction check-prediction-cell check-prediction-pump check-layout-rules check-antennas signoff test unit clean

all: signoff

venv: .venv/installed

# The package runs from the clone, so only the packages it imports are installed. An editable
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
	$(PYTHON) -m rumpa.views.xschem --sizes design/sizes.toml --out views/xschem

check-prediction: check-prediction-cell check-prediction-pump

check-prediction-cell: tables
	$(PYTHON) -m rumpa.checks.prediction --block cell

check-prediction-pump: tables
	$(PYTHON) -m rumpa.checks.prediction --block pump

check-layout-rules: layouts
	$(PYTHON) -m rumpa.checks.layout_rules build/gds/active_diode.gds build/gds/switch_p.gds $(SLAVES)

check-antennas: layouts
	$(PYTHON) -m rumpa.checks.antenna build/gds/switch_n.gds build/gds/switch_p.gds build/gds/active_diode.gds $(SLAVES)

layouts: venv
	$(PYTHON) -m rumpa.layout --out build/gds

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: layouts
	mkdir -p build/lef
	cd build/lef && CELL=active_diode GDS=../gds/active_diode.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../views/lef.tcl > magic.log 2>&1
	test -s build/lef/active_diode.lef

# The cell is signed off on its own reduced RC netlist, which keeps the wiring resistance of the nets in
# series with the pass device and the capacitance of all nets (doc/active_diode.rst, RC extraction).
extract: layouts
	$(PYTHON) -m rumpa.layout.extract build/gds/active_diode.gds --cell active_diode \
	  --ports "A K VDDC VSS PH INH" --nets "A K" --names G --out build/extracted/active_diode.spice

# refresh the committed views after a change of the layout
views: lef
	cp build/lef/active_diode.lef views/active_diode.lef

# the behavioural model of the active diode, loaded in ngspice through OSDI
veriloga: build/veriloga/active_diode.osl

build/veriloga/active_diode.osl: views/active_diode.va
	mkdir -p build/veriloga
	openvaf views/active_diode.va -o $@

# the xschem symbols and schematics, from the committed sizes and the manuals' port tables
xschem: venv
	$(PYTHON) -m rumpa.views.xschem --sizes design/sizes.toml --out views/xschem

# the sign-off goals that hold each short form's measured difference from its long form as margin
margins: venv
	$(PYTHON) -m rumpa.checks.short_forms goals signoff/active_diode.toml benches/short_forms/active_diode.csv \
	  --out build/margins/active_diode.margins.toml
	$(PYTHON) -m rumpa.checks.short_forms goals signoff/pump.toml benches/short_forms/pump.csv --schematic \
	  --out build/margins/pump.margins.toml

# the datasheet from the last sign-off runs; COMMIT names the commit that they ran on
COMMIT ?= $(shell git rev-parse --short HEAD)

datasheet: venv
	$(PYTHON) -m rumpa.views.datasheet --runs build/signoff --commit $(COMMIT)

# A fault's build runs make in a copy of the project, and under this make's jobs it would draw the
# layouts before the sizes that its patch changes, so the sign-off runs without them.
signoff: tables netlists layouts lef extract margins
	for block in $(BLOCKS); do MAKEFLAGS= MFLAGS= signoff run signoff/$$block.toml || exit 1; done

unit: tables
	$(PYTHON) -m pytest -q

test: unit check-prediction check-layout-rules check-antennas signoff

clean:
	rm -rf build
