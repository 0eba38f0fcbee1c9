import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from rumpa.checks.layout_rules import read
from rumpa.errors import RumpaError, command
from rumpa.kit import magic_file

# Magic passes no arguments to a script, so the GDS and its top cell come from the environment.
# antennacheck prints its violations only on the run after "antennacheck debug", which sets the flag
# for that one run; without it the violations become feedback areas that a batch run never shows.
SCRIPT = """\
gds read $env(GDS)
load $env(CELL) -fail
select top cell
puts "rumpa: microns per unit [cif scale out]"
extract do local
extract all
puts stderr "rumpa: antennacheck starts"
antennacheck debug
antennacheck
puts stderr "rumpa: antennacheck ends"
quit -noprompt
"""

# the active diode takes about a second, so a run of this length has stalled
TIMEOUT_SECONDS = 300

STARTS = "rumpa: antennacheck starts"
ENDS = "rumpa: antennacheck ends"
RUNNING = "Running antenna checks."
FINISHED = "antennacheck finished."
UNITS = re.compile(r"rumpa: microns per unit (\S+)")
PROGRESS = re.compile(r"\d+ gates analyzed\.")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
CORNERS = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
VIOLATION = (
    re.compile(r"Cell: (?P<cell>\S+)"),
    re.compile(r"Antenna violation detected at plane (?P<plane>\S+(?: contact)?)"),
    re.compile(rf"Effective antenna ratio (?P<ratio>{NUMBER}) > limit (?P<limit>{NUMBER})"),
    re.compile(rf"Gate rect (?P<gate>{CORNERS})"),
    re.compile(rf"Antenna rect {CORNERS}"),
)

# device classes whose gate Magic checks; each names its substrate first and its gate second
GATED = ("msubckt", "mosfet", "asymmetric")


@dataclass(frozen=True)
class Violation:
    cell: str
    plane: str
    ratio: float
    limit: float
    gate: tuple


def tools():
    """Magic and the kit's Magic set-up."""
    magic = shutil.which("magic")
    if magic is None:
        raise RumpaError("magic is not on PATH")
    rcfile = magic_file("magicrc")
    if not rcfile.is_file():
        raise RumpaError(f"{rcfile}: the kit's Magic set-up is missing")
    return magic, rcfile


def top_cell(path):
    layout, top = read(path)
    return top.name


def run_magic(folder, path, cell, magic, rcfile):
    """Magic's standard output and standard error for SCRIPT on one GDS, run in `folder`."""
    script = Path(folder, "antenna.tcl")
    script.write_text(SCRIPT)
    # A script that stops early leaves Magic reading commands from its input, so it gets none and quits.
    try:
        done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                              env={**os.environ, "GDS": str(Path(path).resolve()), "CELL": cell},
                              stdin=subprocess.DEVNULL, capture_output=True, encoding="utf-8", errors="replace",
                              timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise RumpaError(f"{path}: Magic did not finish the antenna check in {TIMEOUT_SECONDS} s") from None
    if done.returncode < 0:
        raise RumpaError(f"{path}: Magic was stopped by signal {-done.returncode}")
    if done.returncode:
        raise RumpaError(f"{path}: Magic exited with status {done.returncode}")
    return done.stdout, done.stderr


def section(lines, start, end):
    """The lines between two marker lines, or None when either is missing."""
    if start not in lines:
        return None
    first = lines.index(start) + 1
    if end not in lines[first:]:
        return None
    return lines[first:lines.index(end, first)]


def parse(name, stdout, stderr):
    """Magic's microns per unit and the violations that it reports for SCRIPT."""
    output = [line.strip() for line in stdout.splitlines()]
    errors = [line.strip() for line in stderr.splitlines()]
    units = next((match for match in map(UNITS.fullmatch, output) if match), None)
    progress = section(output, RUNNING, FINISHED)
    report = section(errors, STARTS, ENDS)
    if units is None or progress is None or report is None:
        hint = next((line for line in errors if line and line not in (STARTS, ENDS)), None)
        raise RumpaError(f"{name}: Magic did not finish the antenna check" + (f" ({hint})" if hint else ""))

    # every line of the check is a progress count or a line of a violation's block, in order
    for line in progress:
        if not PROGRESS.fullmatch(line):
            raise RumpaError(f"{name}: Magic's antenna check printed a line that the check does not know: {line!r}")
    violations, fields, step = [], {}, 0
    for line in report:
        match = VIOLATION[step].fullmatch(line)
        if match is None:
            raise RumpaError(f"{name}: Magic's antenna report holds a line that the check does not know: {line!r}")
        fields.update(match.groupdict())
        step = (step + 1) % len(VIOLATION)
        if step == 0:
            gate = tuple(int(value) for value in re.findall(r"-?\d+", fields["gate"]))
            violations.append(Violation(fields["cell"], fields["plane"], float(fields["ratio"]),
                                        float(fields["limit"]), gate))
            fields = {}
    if step:
        raise RumpaError(f"{name}: Magic's antenna report ends inside a violation")
    return float(units[1]), violations


def preferred(merges):
    """The name that each net joined by a cell's merge lines goes by: a label before a name that Magic
    made up, which ends in #, then the one nearest the cell."""
    groups = {}
    for first, second in merges:
        group = groups.get(first, {first}) | groups.get(second, {second})
        for name in group:
            groups[name] = group
    return {name: min(group, key=lambda each: (each.endswith("#"), each.count("/"), each))
            for name, group in groups.items()}


def gates(folder, cell):
    """A point inside each transistor's gate under a cell, in Magic's units and the cell's coordinates,
    and the gate's net, from Magic's extraction files. Arrays of instances are left out, so their gates go without a net
    name; the project draws none."""
    found, merges = [], []
    for line in Path(folder, f"{cell}.ext").read_text().splitlines():
        words = line.split()
        names = re.findall(r'"([^"]*)"', line)
        if words[:1] == ["use"] and "[" not in words[2]:
            a, b, c, d, e, f = (int(word) for word in words[3:9])
            found += [((a * x + b * y + c, d * x + e * y + f), f"{words[2]}/{net}")
                      for (x, y), net in gates(folder, words[1])]
        elif words[:1] == ["device"] and words[1] in GATED:
            x = (int(words[3]) + int(words[5])) / 2
            y = (int(words[4]) + int(words[6])) / 2
            found.append(((x, y), names[1]))
        elif words[:1] == ["merge"]:
            merges.append(names[:2])
    aliases = preferred(merges)
    return [(point, aliases.get(net, net)) for point, net in found]


def describe(violation, units, named):
    x0, y0, x1, y1 = violation.gate
    net = next((name for (x, y), name in named if x0 <= x <= x1 and y0 <= y <= y1), None)
    where = f"({(x0 + x1) / 2 * units:.3f}, {(y0 + y1) / 2 * units:.3f})"
    gate = f"gate net {net} at {where}" if net else f"gate at {where}"
    return f"{violation.cell}: {violation.plane} ratio {violation.ratio:g} > limit {violation.limit:g}, {gate}"


def check(path, cell, magic, rcfile):
    """One line for each antenna violation of the GDS, from Magic run in a scratch folder of its own."""
    with tempfile.TemporaryDirectory(prefix="rumpa-antenna-") as folder:
        stdout, stderr = run_magic(folder, path, cell, magic, rcfile)
        units, violations = parse(path, stdout, stderr)
        named = gates(folder, cell) if violations else []
    return [describe(violation, units, named) for violation in violations]


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.checks.antenna",
                                     description="The kit's antenna rules, run with Magic on each GDS.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(arguments)

    magic, rcfile = tools()
    cells = [top_cell(path) for path in options.gds]
    with ThreadPoolExecutor(min(len(cells), os.cpu_count() or 1)) as pool:
        reports = list(pool.map(lambda path, cell: check(path, cell, magic, rcfile), options.gds, cells))

    failed = 0
    for path, cell, lines in zip(options.gds, cells, reports):
        print(f"{path}: cell {cell}, antenna violations: {len(lines)}")
        for line in lines:
            print(f"{path}: {line}")
        failed += len(lines)
    print(f"antenna rules: {'FAIL' if failed else 'PASS'}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
