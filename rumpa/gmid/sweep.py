import argparse
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pandas

from rumpa import gmid, spice
from rumpa.errors import RumpaError, command
from rumpa.kit import model_library

PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "cgg")


def vgs_grid(stop=gmid.VGS_STOP, step=gmid.VGS_STEP):
    return np.round(np.arange(0, stop + step / 2, step), 6)


def instance(index_l, index_b):
    return f"xl{index_l}b{index_b}"


def deck(device, corner, kit, lengths, vds, vsb, vgs_stop, vgs_step):
    """An ngspice deck that sweeps VGS for every length and body bias at each drain voltage in turn."""
    if device not in gmid.DEVICES:
        raise RumpaError(f"unknown device {device}; the tables cover {', '.join(gmid.DEVICES)}")
    if corner not in gmid.CORNERS:
        raise RumpaError(f"unknown corner {corner}; the tables cover {', '.join(gmid.CORNERS)}")
    sign = 1 if device.startswith("n") else -1
    model = f"sky130_fd_pr__{device}"

    # sources at zero and bulks below them, so one gate and one drain source serve every instance
    lines = [f"* gm/ID sweep of {device} at {corner}", f".lib {model_library(kit)} {corner}", f".temp {gmid.CORNERS[corner]}"]
    lines += ["vg g 0 0", "vd d 0 0"]
    for index_b, body in enumerate(vsb):
        lines.append(f"vb{index_b} b{index_b} 0 {-sign * body}")
    saves = []
    for index_l, length in enumerate(lengths):
        for index_b in range(len(vsb)):
            name = instance(index_l, index_b)
            lines.append(f"{name} d g 0 b{index_b} {model} w={gmid.WIDTH} l={length}")
            saves += [f"@m.{name}.m{model}[{parameter}]" for parameter in PARAMETERS]

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "save " + " ".join(saves)]
    for index_d, drain in enumerate(vds):
        lines.append(f"alter vd dc = {sign * drain}")
        lines.append(f"dc vg 0 {sign * vgs_stop} {sign * vgs_step}")
        lines.append(f"wrdata vds{index_d}.txt " + " ".join(saves))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(device, corner, folder, kit="sky130A", lengths=gmid.LENGTHS, vds=gmid.VDS, vsb=gmid.VSB,
        vgs_stop=gmid.VGS_STOP, vgs_step=gmid.VGS_STEP, minutes=20):
    """Run one device and corner in its own folder and return its table."""
    folder = Path(folder)
    spice.run(folder, "sweep", deck(device, corner, kit, lengths, vds, vsb, vgs_stop, vgs_step), minutes)
    return collect(device, folder, lengths, vds, vsb, vgs_grid(vgs_stop, vgs_step))


def operating_point(device, corner, length, vgs, vds, vsb, folder, kit="sky130A"):
    """ID/W and gm/ID of one device from an ngspice run of its own, with voltages as magnitudes."""
    sign = 1 if device.startswith("n") else -1
    name = f"@m.xm.msky130_fd_pr__{device}"
    output = spice.run(folder, "op", "\n".join([
        f"* one operating point of {device}",
        f".lib {model_library(kit)} {corner}",
        f".temp {gmid.CORNERS[corner]}",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b sky130_fd_pr__{device} w={gmid.WIDTH} l={length}",
        ".control", "op", f"print {name}[id] {name}[gm]", ".endc", ".end", "",
    ]))
    values = {}
    for line in output.splitlines():
        if line.startswith(name) and "=" in line:
            key, value = line.split("=")
            values[key.strip()[len(name):]] = float(value)
    if set(values) != {"[id]", "[gm]"}:
        raise RumpaError(f"{folder}: ngspice printed no operating point of {device}; see op.log")
    return values["[id]"] / gmid.WIDTH, values["[gm]"] / values["[id]"]


def collect(device, folder, lengths, vds, vsb, vgs):
    """The table of one run from the files that wrdata wrote. BSIM4 reports a PMOS drain current and
    threshold as magnitudes already, so both kinds are stored as reported."""
    model = f"sky130_fd_pr__{device}"
    frames = []
    for index_d, drain in enumerate(vds):
        path = folder / f"vds{index_d}.txt"
        if not path.is_file():
            raise RumpaError(f"{path}: ngspice wrote no sweep data")
        data = pandas.read_csv(path, sep=r"\s+")
        if len(data) != len(vgs):
            raise RumpaError(f"{path}: {len(data)} points where the sweep has {len(vgs)}")
        for index_l, length in enumerate(lengths):
            for index_b, body in enumerate(vsb):
                prefix = f"@m.{instance(index_l, index_b)}.m{model}"
                value = {parameter: data[f"{prefix}[{parameter}]"].to_numpy() for parameter in PARAMETERS}
                current = value["id"]
                frames.append(pandas.DataFrame({
                    "l": length, "vsb": body, "vds": drain, "vgs": vgs,
                    "id_w": current / gmid.WIDTH,
                    "gm_id": value["gm"] / current,
                    "gds_id": value["gds"] / current,
                    "gmb_id": value["gmbs"] / current,
                    "vth": value["vth"],
                    "cgg_w": value["cgg"] / gmid.WIDTH,
                    "ft": value["gm"] / (2 * math.pi * value["cgg"]),
                }))
    table = pandas.concat(frames, ignore_index=True)
    return table.sort_values(["l", "vsb", "vds", "vgs"], ignore_index=True)


def write(table, path, device, corner):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w") as out:
        out.write(f"# Generated by rumpa.gmid.sweep: {device} at {corner}, W {gmid.WIDTH} um, "
                  "PMOS voltages and currents as magnitudes.\n")
        table.to_csv(out, index=False, float_format="%.9g")


def workers():
    return len(os.sched_getaffinity(0))


def build(out, kit="sky130A", devices=gmid.DEVICES, corners=tuple(gmid.CORNERS), jobs=None, **grid):
    """Every table, one ngspice run per device and corner, on all cores. Returns the run count and points."""
    out = Path(out)
    pairs = [(device, corner) for device in devices for corner in corners]
    model_library(kit)

    def one(pair):
        device, corner = pair
        table = run(device, corner, out / "runs" / f"{device}_{corner}", kit=kit, **grid)
        write(table, out / f"{device}_{corner}.csv", device, corner)
        return len(table)

    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        points = sum(pool.map(one, pairs))
    return len(pairs), points


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.gmid.sweep", description="Build the gm/ID tables.")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--devices", nargs="+", default=gmid.DEVICES)
    parser.add_argument("--corners", nargs="+", default=tuple(gmid.CORNERS))
    parser.add_argument("--lengths", nargs="+", type=float, default=gmid.LENGTHS)
    parser.add_argument("--vds", nargs="+", type=float, default=gmid.VDS)
    parser.add_argument("--vsb", nargs="+", type=float, default=gmid.VSB)
    options = parser.parse_args(arguments)

    start = time.monotonic()
    runs, points = build(options.out, kit=options.kit, devices=options.devices, corners=options.corners,
                         lengths=options.lengths, vds=options.vds, vsb=options.vsb)
    print(f"{runs} tables, {points} points, {time.monotonic() - start:.1f} s on {workers()} cores, in {options.out}")


if __name__ == "__main__":
    main()
