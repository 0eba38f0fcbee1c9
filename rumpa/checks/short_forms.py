import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rumpa.errors import RumpaError, command

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
COLUMNS = ("bench", "point", "figure", "long", "short")

# the count parameters that a row may set, which name a run's folder as _window_40
COUNTS = re.compile(r"_(prerun_tenth|prerun_third|settle|window)_[0-9.]+")

# decimals of a margin, rounded up so that the margin never shrinks
DIGITS = 4


@dataclass(frozen=True)
class Record:
    bench: str
    point: str
    figure: str
    long: float
    short: float


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    bound: float
    upper: bool


def read_figures(path):
    """The name = number lines that a post script printed, each a finite number."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such post log") from None
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise RumpaError(f"{path}: {line.strip()!r} is no 'name = number' line")
        value = float(match.group(2)) if is_number(match.group(2)) else math.nan
        if not math.isfinite(value):
            raise RumpaError(f"{path}: {match.group(1)} = {match.group(2)} is not a finite number")
        figures[match.group(1)] = value
    if not figures:
        raise RumpaError(f"{path}: no figure")
    return figures


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def runs(folder):
    """{(bench, point): post log} of a sign-off run folder, from its spec/BENCH/POINT folders."""
    spec = folder / "spec"
    if not spec.is_dir():
        raise RumpaError(f"{folder}: no spec folder; give a sign-off run's folder, such as build/signoff/pump")
    found = {}
    for log in sorted(spec.glob("*/*/run.log")):
        found[(log.parent.parent.name, log.parent.name)] = log.parent / "post.log"
    if not found:
        raise RumpaError(f"{spec}: no bench run")
    return found


def compare(long_folder, short_folder, benches):
    """A record for every figure that both forms printed, at every point where the long form gave a
    value, and the points where it gave none. A short run whose row sets its own counts is compared with
    the long run at the same conditions."""
    long_runs = {key: log for key, log in runs(long_folder).items() if key[0] in benches}
    short_runs = {key: log for key, log in runs(short_folder).items() if key[0] in benches}
    records, lacking, covered = [], [], set()
    for (bench, point), short_log in short_runs.items():
        key = (bench, point) if (bench, point) in long_runs else (bench, COUNTS.sub("", point))
        covered.add(key)
        long_log = long_runs.get(key)
        if long_log is None:
            raise RumpaError(f"{long_folder}: no run of {bench} at {key[1]}, which the short form has")
        if not long_log.is_file() or not long_log.read_text().strip():
            lacking.append((bench, point))
            continue
        long_figures, short_figures = read_figures(long_log), read_figures(short_log)
        for figure, value in long_figures.items():
            if figure not in short_figures:
                raise RumpaError(f"{short_log}: no {figure}, which the long form printed")
            records.append(Record(bench, point, figure, value, short_figures[figure]))
    for bench, point in long_runs.keys() - covered:
        raise RumpaError(f"{short_folder}: no run of {bench} at {point}, which the long form has")
    if not records:
        raise RumpaError(f"{long_folder}: no run of {', '.join(sorted(benches))} gave a value")
    return records, lacking


def write_records(path, records):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for record in records:
            writer.writerow([record.bench, record.point, record.figure, f"{record.long:.6g}", f"{record.short:.6g}"])


def read_records(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such comparison") from None
    if not lines or tuple(lines[0]) != COLUMNS:
        raise RumpaError(f"{path}: the first line must be {','.join(COLUMNS)}")
    records = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise RumpaError(f"{path}: line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        values = [float(text) if is_number(text) else math.nan for text in fields[3:]]
        if not all(map(math.isfinite, values)):
            raise RumpaError(f"{path}: line {number} holds no finite long and short figures")
        records.append(Record(*fields[:3], *values))
    if not records:
        raise RumpaError(f"{path}: no comparison line")
    return records


def rows(config):
    """The binding rows with a bound of a sign-off configuration and the files it includes."""
    tables = []
    for path in [config, *included(config)]:
        try:
            tables.append(tomllib.loads(path.read_text()))
        except FileNotFoundError:
            raise RumpaError(f"{path}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise RumpaError(f"{path}: not readable TOML ({error})") from None

    found = []
    for table in tables:
        for entry in table.get("spec", []):
            if entry.get("stretch") or "." not in entry.get("figure", ""):
                continue
            bench, figure = entry["figure"].split(".", 1)
            for key, upper in (("max", True), ("min", False)):
                if key in entry:
                    found.append(Row(entry["name"], bench, figure, float(entry[key]), upper))
    return found


def included(config):
    table = tomllib.loads(config.read_text()) if config.is_file() else {}
    names = table.get("include", [])
    names = [names] if isinstance(names, str) else names
    return [Path(name) for name in names if Path(name).name != margins_name(config)]


def margins_name(config):
    return f"{config.stem}.margins.toml"


def margin(records, row):
    """How far the short form may read on the passing side of the long form, at worst, for the row's
    figure: long less short on a row with a maximum, short less long on one with a minimum, never below
    zero. None where the comparison has no such figure."""
    found = [record for record in records if (record.bench, record.figure) == (row.bench, row.figure)]
    if not found:
        return None
    differences = [record.long - record.short if row.upper else record.short - record.long for record in found]
    return max(0.0, *differences)


def round_up(value):
    scale = 10**DIGITS
    return math.ceil(value * scale - 1e-9) / scale


def goals(records, config, schematic):
    """A [[goal]] for each row of a short-form bench: its worst figure, moved by the margin, within its
    bound."""
    suffix = ".schematic" if schematic else ""
    lines = []
    for row in rows(config):
        held = margin(records, row)
        if held is None:
            continue
        held = round_up(held)
        sign, key = ("+", "max") if row.upper else ("-", "min")
        lines += ["", "[[goal]]", f'figure = "{row.name}_short_form"',
                  f'value = "spec.{row.name}{suffix} {sign} {held:.{DIGITS}f}"', f"{key} = {row.bound:g}"]
    if not lines:
        raise RumpaError(f"{config}: no row reads a figure of the comparison")
    return lines


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m rumpa.checks.short_forms",
        description="Compare the short forms of the steady benches with their long forms, and write the "
                    "sign-off goals that hold the measured difference as margin.",
    )
    commands = parser.add_subparsers(dest="command", required=True)
    comparing = commands.add_parser("compare", help="write the comparison of two sign-off runs as CSV")
    comparing.add_argument("long", type=Path, help="the long form's sign-off folder")
    comparing.add_argument("short", type=Path, help="the short form's sign-off folder")
    comparing.add_argument("--bench", action="append", required=True, help="a bench with a short form")
    comparing.add_argument("--out", type=Path, required=True)
    writing = commands.add_parser("goals", help="write the goals of a configuration from its comparisons")
    writing.add_argument("config", type=Path)
    writing.add_argument("records", type=Path, nargs="+", help="comparison files")
    writing.add_argument("--schematic", action="store_true", help="the block has no layout yet")
    writing.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)

    if options.command == "compare":
        records, lacking = compare(options.long, options.short, set(options.bench))
        write_records(options.out, records)
        for bench, point in lacking:
            print(f"{bench} at {point}: the long form gave no value", file=sys.stderr)
        return

    records = [record for path in options.records for record in read_records(path)]
    lines = goals(records, options.config, options.schematic)
    sources = " ".join(str(path) for path in options.records)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(f"# Generated by python -m rumpa.checks.short_forms from {sources}; do not edit.\n"
                           + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
