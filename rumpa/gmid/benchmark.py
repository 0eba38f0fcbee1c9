import argparse
import os
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rumpa import gmid
from rumpa.errors import command
from rumpa.gmid import sweep


def single_point(device, corner, length, vgs, vds, vsb, folder):
    """One operating point in an ngspice run of its own, as a sizing script without tables would do it."""
    sign = 1 if device.startswith("n") else -1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "op.sp").write_text("\n".join([
        f"* one point of {device}",
        f".lib {sweep.model_library('sky130A')} {corner}",
        f".temp {gmid.CORNERS[corner]}",
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}",
        f"xm d g 0 b sky130_fd_pr__{device} w={gmid.WIDTH} l={length}",
        ".control", "op", f"print @m.xm.msky130_fd_pr__{device}[gm]", ".endc", ".end", "",
    ]))
    subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, check=True, timeout=300,
                   env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rumpa.gmid.benchmark",
                                     description="Time the table sweeps against one operating point per run.")
    parser.add_argument("--points", type=int, default=16, help="operating points in the one-per-run subset")
    options = parser.parse_args(arguments)
    cores = sweep.workers()

    with tempfile.TemporaryDirectory() as folder:
        # whole set
        start = time.monotonic()
        runs, points = sweep.build(Path(folder) / "tables")
        whole = time.monotonic() - start
        print(f"whole set: {runs} runs, {points} points, {whole:.1f} s wall on {cores} cores, "
              f"{points / whole:.0f} points/s")

        # one point a run
        generator = np.random.default_rng(1)
        subset = [(float(generator.choice(gmid.LENGTHS)), round(float(generator.uniform(0, 1.8)), 3),
                   float(generator.choice(gmid.VDS)), float(generator.choice(gmid.VSB)))
                  for _ in range(options.points)]
        start = time.monotonic()
        with ThreadPoolExecutor(max_workers=cores) as pool:
            list(pool.map(lambda item: single_point("nfet_01v8", "tt", *item[1], Path(folder) / "single" / str(item[0])),
                          enumerate(subset)))
        single = time.monotonic() - start
        print(f"one point a run: {options.points} runs of nfet_01v8 at tt, {single:.1f} s wall on {cores} cores, "
              f"{options.points / single:.2f} points/s")
        print(f"ratio: the sweeps give {(points / whole) / (options.points / single):.0f} times the points per second")


if __name__ == "__main__":
    main()
