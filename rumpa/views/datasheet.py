import argparse
import csv
import re
import statistics
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from rumpa.errors import RumpaError, command

GENERATOR = "python -m rumpa.views.datasheet"
BLOCKS = ("active_diode", "pump")
HEADER = ["row", "where", "value", "unit", "netlist"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
STYLES = ["o-", "s--", "^:", "d-."]

# Each plot draws its rows' values against the input peak, one line for each corner and storage. A
# plot whose rows hold a single input peak is left out and the text says so.
PLOTS = [
    ("active_diode", "drop", "Forward drop", ["forward_drop"]),
    ("active_diode", "reverse_charge", "Reverse charge", ["reverse_charge"]),
    ("active_diode", "active_power", "Active power", ["active_power"]),
    ("pump", "drop", "Forward drop", ["forward_drop"]),
    ("pump", "efficiency", "Efficiency", ["efficiency"]),
    ("pump", "reverse_charge", "Reverse charge", ["reverse_charge", "reverse_charge_1v5", "reverse_charge_1v65"]),
    ("pump", "active_power", "Active power", ["active_power"]),
    ("pump", "cold_start", "Storage voltage at the end of cold start", ["cold_start", "cold_start_220mv"]),
]


@dataclass
class Value:
    row: str
    corner: str
    point: dict
    value: float
    unit: str
    netlist: str


def read_config(config):
    """The corners and [[spec]] rows of a sign-off configuration and the files it includes."""
    tables = []
    paths = [config]
    while paths:
        path = paths.pop(0)
        try:
            table = tomllib.loads(path.read_text())
        except FileNotFoundError:
            raise RumpaError(f"{path}: no such configuration") from None
        except tomllib.TOMLDecodeError as error:
            raise RumpaError(f"{path}: not readable TOML ({error})") from None
        tables.append(table)
        paths += [Path(name) for name in table.get("include", [])]
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    # the included limits first, as in the sign-off's spec/table.md
    rows = {row["name"]: row for table in tables[1:] + tables[:1] for row in table.get("spec", [])}
    ports = [cell["ports"].split() for table in tables for cell in table.get("cell", [])]
    return corners, rows, ports[0] if ports else []


def read_values(path, corners, rows):
    """The values of spec/values.csv, checked against the configuration's corners and rows."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RumpaError(f"{path}: no values file; run the sign-off first") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise RumpaError(f"{path}: header is not {','.join(HEADER)}")

    values = []
    for index, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise RumpaError(f"{path}:{index}: {len(line)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = line
        if row not in rows:
            raise RumpaError(f"{path}:{index}: row {row} is in no [[spec]] of the configuration")
        words = where.replace(",", " ").split()
        if not words or words[0] not in corners:
            raise RumpaError(f"{path}:{index}: '{where}' names no corner of the configuration")
        try:
            value = float(value)
        except ValueError:
            raise RumpaError(f"{path}:{index}: value '{value}' is not a number") from None
        if unit != rows[row].get("unit", ""):
            raise RumpaError(f"{path}:{index}: unit '{unit}' of {row} is not '{rows[row].get('unit', '')}'")
        point = {key: float(text) for key, text in re.findall(r"(\w+)=([-\d.eE+]+)", where)}
        if "sample" in words:
            point["sample"] = float(words[words.index("sample") + 1])
        values.append(Value(row, words[0], point, value, unit, netlist))
    return values


def summarise(values):
    """Least and greatest value with their corners, and the typical value, the median of those at tt."""
    least = min(values, key=lambda value: value.value)
    greatest = max(values, key=lambda value: value.value)
    typical = [value.value for value in values if value.corner == "tt"]
    return least, statistics.median(typical) if typical else None, greatest


def limit(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return f"{text} (stretch)" if row.get("stretch") else text


def number(value):
    return "" if value is None else f"{value:.4g}"


def table_row(name, row, values, run):
    found = [value for value in values if value.row == name]
    if not found:
        return [f"``{name}``", row.get("about", ""), limit(row), "not measured", "", "", "", "", row.get("unit", ""), ""]
    least, typical, greatest = summarise(found)
    netlists = " and ".join(sorted({value.netlist for value in found}))
    return [f"``{name}``", row.get("about", ""), limit(row), number(least.value), least.corner, number(typical),
            number(greatest.value), greatest.corner, row.get("unit", ""), f"{run}, {netlists}"]


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}".rstrip() for index, cell in enumerate(cells)]
    return lines


def manual(path):
    """The title, the first paragraph of the Design section and the Ports table of a cell's manual."""
    lines = path.read_text().splitlines()
    design = lines.index("Design") + 3
    paragraph = lines[design:lines.index("", design)]
    start = lines.index(".. list-table:: Ports")
    end = next(index for index in range(start + 1, len(lines)) if lines[index] and not lines[index].startswith(" "))
    ports = lines[start:end]
    while not ports[-1]:
        ports.pop()
    return lines[0], paragraph, ports


def plot(values, names, title, unit, path, pyplot):
    """Draw the rows' values against the input peak, or return False where no line has two points."""
    lines = {}
    for value in values:
        if value.row in names and "vpeak" in value.point and "sample" not in value.point:
            key = (value.corner, value.point.get("vdd"))
            lines.setdefault(key, {})[value.point["vpeak"] * 1e3] = value.value
    if not any(len(line) > 1 for line in lines.values()):
        return False

    figure, axes = pyplot.subplots(figsize=(6, 4))
    supplies = sorted({vdd for _, vdd in lines if vdd is not None})
    for (corner, vdd), line in sorted(lines.items(), key=lambda item: (item[0][0], item[0][1] or 0)):
        style = STYLES[supplies.index(vdd) % len(STYLES)] if vdd is not None else STYLES[0]
        label = corner if vdd is None else f"{corner}, storage {vdd:g} V"
        peaks = sorted(line)
        axes.plot(peaks, [line[peak] for peak in peaks], style, color=COLOURS.get(corner, "black"), label=label)
    axes.set_xlabel("input peak (mV)")
    axes.set_ylabel(f"{title.lower()} ({unit})" if unit else title.lower())
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": GENERATOR})
    pyplot.close(figure)
    return True


def block_section(block, config, manual_path, values_path, run, out, pyplot):
    corners, rows, cell_ports = read_config(config)
    values = read_values(values_path, corners, rows)
    title, paragraph, ports = manual(manual_path)
    first_column = [line for line in ports if line.startswith("   * - ")]
    named = set(re.findall(r"``(\w+)``", "\n".join(first_column[1:])))
    if cell_ports and named != set(cell_ports):
        raise RumpaError(f"{manual_path}: ports {sorted(named)} differ from the [[cell]] ports {sorted(cell_ports)}")

    lines = [title, "-" * len(title), "", "Design", "~~~~~~", "", *paragraph, "", *ports, "",
             "Results", "~~~~~~~", ""]
    header = ["Row", "Condition", "Limit", "Least", "Least at", "Typical", "Greatest", "Greatest at", "Unit", "Run"]
    table = [table_row(name, row, values, run) for name, row in rows.items()]
    lines += list_table(f"Sign-off rows of ``{block}``", header, table, [14, 30, 9, 7, 7, 7, 7, 7, 5, 14]) + [""]

    for plot_block, name, plot_title, names in PLOTS:
        if plot_block != block:
            continue
        unit = rows[names[0]].get("unit", "")
        path = out / f"{block}_{name}.png"
        if plot(values, names, plot_title, unit, path, pyplot):
            rows_named = ", ".join(f"``{row_name}``" for row_name in names)
            caption = f"{plot_title} of ``{block}`` against the input peak, from {rows_named}."
            lines += [f".. figure:: datasheet/{path.name}", "", *textwrap.wrap(caption, 100, initial_indent="   ",
                                                                               subsequent_indent="   "), ""]
        else:
            path.unlink(missing_ok=True)
            lines += [textwrap.fill(f"The sign-off measures the {plot_title.lower()} of ``{block}`` at one input "
                                    "peak only, so it has no plot.", 100), ""]
    return lines


def datasheet(runs, commit, out, pyplot):
    """Write datasheet.rst into out and its plots into out/datasheet."""
    plots = out / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    lines = [f".. Generated by {GENERATOR} from the sign-off runs in {runs} at commit {commit}. Do not edit.", "",
             "Datasheet", "=========", "",
             *textwrap.wrap("The datasheet gives the design, ports and sign-off rows of each block. Least and greatest span "
                           "all corners, points and mismatch samples of a row, and the typical value is the median of "
                           "its values at tt. A drop is the forward voltage weighted by the forward current over the "
                           "windows, that is the forward energy over the forward charge, and the peak forward voltage "
                           "is higher. Limits come from ``signoff/*.toml`` and the files that they include. Values "
                           "come from the sign-off run named in each row.", 100),
             ""]
    for block in BLOCKS:
        run = runs / block
        lines += block_section(block, Path(f"signoff/{block}.toml"), Path(f"doc/{block}.rst"),
                               run / "spec" / "values.csv", f"``{run}`` at {commit}", plots, pyplot)
    (out / "datasheet.rst").write_text("\n".join(lines).rstrip() + "\n")
    return out / "datasheet.rst"


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the datasheet from the sign-off values.")
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"),
                        help="folder of the sign-off runs, one subfolder for each block")
    parser.add_argument("--commit", required=True, help="the commit that the sign-off ran on")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    print(f"wrote {datasheet(options.runs, options.commit, options.out, pyplot)}")


if __name__ == "__main__":
    main()
