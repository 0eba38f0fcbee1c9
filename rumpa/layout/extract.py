import argparse
import os
import re
import subprocess
from pathlib import Path

import gdstk

from rumpa.checks.antenna import tools
from rumpa.errors import RumpaError, command
from rumpa.layout.rules import LABEL_PURPOSE

# Magic passes no arguments to a script, so the GDS, the cell and the nets come from the environment.
# extresist takes one net for each include, and a tolerance this small keeps every segment of them.
SCRIPT = """\
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL) -fail
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
foreach net $env(NETS) { extresist include $net }
extresist tolerance $env(TOLERANCE)
extresist all
ext2spice extresist on
ext2spice -o $env(CELL).spice
puts "rumpa: extraction finished"
quit -noprompt
"""

FINISHED = "rumpa: extraction finished"
TOLERANCE = 1e-6

# the active diode takes about two seconds, so a run of this length has stalled
TIMEOUT_SECONDS = 300

HEADER = re.compile(r"^\.subckt (\S+)((?: \S+)*)$", re.MULTILINE | re.IGNORECASE)


def flatten(path, cell, names, out):
    """The cell with its hierarchy flattened, its own labels, and the text labels of its sub-cells that
    name the inner nets given. Magic's resistance extraction crashes on the sub-cells' pins, which name
    the cell's own ports again."""
    if not Path(path).is_file():
        raise RumpaError(f"{path}: no such GDS")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise RumpaError(f"{path}: not a readable GDS ({' '.join(str(error).split())})") from None
    found = [each for each in library.cells if each.name == cell]
    if not found:
        raise RumpaError(f"{path}: no cell {cell}")
    own = {(label.text, label.layer, label.texttype, tuple(label.origin)) for label in found[0].labels}
    flat = found[0].copy(cell, deep_copy=True).flatten()
    for label in list(flat.labels):
        inner = label.text in names and label.texttype == LABEL_PURPOSE
        if (label.text, label.layer, label.texttype, tuple(label.origin)) not in own and not inner:
            flat.remove(label)
    missing = set(names) - {label.text for label in flat.labels}
    if missing:
        raise RumpaError(f"{path}: no label names the inner net {' '.join(sorted(missing))}")
    result = gdstk.Library(unit=library.unit, precision=library.precision)
    result.add(flat)
    result.write_gds(str(out))


def run_magic(folder, gds, cell, nets, tolerance, magic, rcfile):
    """Magic's netlist of the flat cell, with the wiring resistance of the given nets."""
    script = Path(folder, "extract.tcl")
    script.write_text(SCRIPT)
    environment = {**os.environ, "GDS": str(Path(gds).resolve()), "CELL": cell, "NETS": " ".join(nets),
                   "TOLERANCE": f"{tolerance:g}"}
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                              env=environment, stdin=subprocess.DEVNULL, capture_output=True, encoding="utf-8",
                              errors="replace", timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise RumpaError(f"{gds}: Magic did not finish the extraction in {TIMEOUT_SECONDS} s") from None
    (Path(folder) / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise RumpaError(f"{gds}: Magic was stopped by signal {-done.returncode}")
    if done.returncode:
        raise RumpaError(f"{gds}: Magic exited with status {done.returncode}")
    if FINISHED not in done.stdout.splitlines():
        raise RumpaError(f"{gds}: Magic did not finish the extraction; see {Path(folder) / 'magic.log'}")
    netlist = Path(folder, f"{cell}.spice")
    if not netlist.is_file():
        raise RumpaError(f"{gds}: Magic wrote no netlist")
    return netlist.read_text()


def ordered(text, cell, ports, nets, names):
    """The netlist with its subcircuit's ports in the given order, the labelled inner nets taken out of
    them, checked to hold the resistors of every net whose wiring resistance was asked for."""
    headers = HEADER.findall(text)
    if len(headers) != 1 or headers[0][0] != cell:
        raise RumpaError(f"Magic's netlist holds {len(headers)} subcircuits, not the one cell {cell}")
    found = headers[0][1].split()
    if sorted(found) != sorted([*ports, *names]):
        raise RumpaError(f"Magic's netlist has the ports {' '.join(found)}, not {' '.join([*ports, *names])}")
    for net in nets:
        if not re.search(rf"^R\S* {re.escape(net)}\.\S+ ", text, re.MULTILINE):
            raise RumpaError(f"Magic's netlist holds no wiring resistor of net {net}")
    return HEADER.sub(f".subckt {cell} {' '.join(ports)}", text, count=1)


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m rumpa.layout.extract",
        description="Extract a cell with Magic, with the wiring resistance of the nets given and the "
                    "capacitance of all, for the sign-off to simulate.",
    )
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--ports", required=True, help="the cell's ports in the schematic's order")
    parser.add_argument("--nets", required=True, help="the nets whose wiring resistance is extracted")
    parser.add_argument("--names", default="", help="inner nets that a sub-cell's label names, for the benches to probe")
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(arguments)

    magic, rcfile = tools()
    folder = options.out.parent / options.cell
    folder.mkdir(parents=True, exist_ok=True)
    nets, ports, names = options.nets.split(), options.ports.split(), options.names.split()
    flatten(options.gds, options.cell, names, folder / "flat.gds")
    text = run_magic(folder, folder / "flat.gds", options.cell, nets, TOLERANCE, magic, rcfile)
    options.out.write_text(ordered(text, options.cell, ports, nets, names))
    print(f"{options.out}: {len(re.findall(r'^R', text, re.MULTILINE))} wiring resistors on {' '.join(nets)}")


if __name__ == "__main__":
    main()
