# Rumpa

Rumpa designs an active-diode full-wave Cockcroft-Walton charge pump on the SKY130 1.8 V devices. The
pump takes the decaying 100 Hz sine of an electromagnetic harvester on a bridge, 220 mV peak typical
and 400 mV at most from a 250 ohm source, and charges an external storage capacitor to 1.5 V through
four stages, two on each side of the AC reference. Its switches are active diodes. Two comparators on
the lowest stage decide when every switch conducts, and drivers carry the decision to the other
stages. The repository holds the Python sizing engine `rumpa`, the cells that it netlists and draws,
their testbenches and the sign-off configurations. doc/ holds the design manual of each cell,
doc/benches.rst the benches, their run lengths and the time that CI spends on each,
doc/crossings.rst the study of the corners and points that the sign-off leaves out, and
doc/datasheet.rst the datasheet generated from the sign-off's figures.

## Set-up and use

On a fresh machine two commands do all set-up:

    make          # netlists, layouts and sign-off of every block
    make -j2 test # unit tests and checks beside the same sign-off runs

Both create a Python virtual environment in `.venv` and install the packages that `rumpa` imports
into it; `rumpa` itself runs from the clone. CI runs `.ci/run`, which installs the system packages
that are missing, calls `make -j2 test` and prints the open items. Two jobs let the unit tests and
the prediction, layout and antenna checks run beside the sign-off, which spreads its own runs over
the cores it is given. `python -m rumpa.gmid.plot` draws the
plots of the gm/ID tables.

| Target | What it does |
|---|---|
| `make tables` | builds the gm/ID tables of the four devices at tt, ss and ff into `build/tables/` |
| `make sizes` | sizes the active diode from the specification, `design/targets.toml` and the tables into `build/sizes.toml` |
| `make netlists` | writes the schematics from those sizes to `build/cells/`; the sign-off `rebuilt` check holds `design/sizes.toml` and `cells/` to them |
| `make design` | rewrites the committed `design/sizes.toml` and `cells/` after a change of targets, tables or templates |
| `make check-prediction` | compares the sizer's predicted drop and power with ngspice on the committed schematics, the cell's at its drop row (`check-prediction-cell`) and the pump's worst position and power at the same point (`check-prediction-pump`) |
| `make layouts` | draws the layouts into `build/gds/` |
| `make check-layout-rules` | runs the project's layout rule script on the drawn cells |
| `make check-antennas` | runs the kit's antenna rules with Magic on the drawn cells |
| `make extract` | has Magic extract the active diode's RC netlist, with the wiring resistance of the nets in series with its pass device, into `build/extracted/`, which the sign-off simulates (`doc/active_diode.rst`, RC extraction) |
| `make lef` | has Magic write the LEF abstract of the active diode into `build/lef/` |
| `make views` | rewrites the committed `views/active_diode.lef` after a change of the layout |
| `make xschem` | rewrites the committed xschem symbols and schematics in `views/xschem/` from `design/sizes.toml` and the port tables of the manuals; `make design` does so too |
| `make margins` | writes the sign-off goals that hold each short bench's measured difference from its long form into `build/margins/` (`doc/benches.rst`); the `rebuilt` check holds `signoff/*.margins.toml` to them |
| `make datasheet` | writes `doc/datasheet.rst` and its plots in `doc/datasheet/` from `build/signoff/*/spec/values.csv`, naming the sign-off runs by their folder and `COMMIT`, which defaults to the checked-out commit |
| `make unit` | the unit tests alone |

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, the benches over corners and mismatch, planted faults |
| ngspice | every simulation |
| Magic and netgen | extraction and LVS, run by `signoff`; Magic also runs the antenna rules, which `signoff` does not, and the active diode's RC extraction |
| KLayout | DRC with the kit's deck, run by `signoff` |
| xschem | netlists the generated schematics for their comparison with the committed cells |
| OpenVAF | compiles the active diode's Verilog-A model, which ngspice loads through OSDI |

`PDK_ROOT` must point at the folder that holds sky130A. The Python packages come from PyPI as
`pyproject.toml` lists them, and every one of them was served there.

## Sign-off

`signoff run signoff/active_diode.toml` judges the active-diode cell and `signoff run
signoff/pump.toml` the four-stage pump, which has a schematic and no layout yet. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on rows of
`signoff/pending`, which lists every figure, cell and fault of the specification that is not met or
not built yet, each with its reason. No release is cut while that list holds a row.
