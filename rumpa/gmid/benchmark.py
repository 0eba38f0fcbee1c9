import argparse
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rumpa import gmid
from rumpa.errors import command
from rumpa.gmid import sweep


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
            list(pool.map(lambda item: sweep.operating_point("nfet_01v8", "tt", *item[1],
                                                             Path(folder) / "single" / str(item[0])),
                          enumerate(subset)))
        single = time.monotonic() - start
        print(f"one point a run: {options.points} runs of nfet_01v8 at tt, {single:.1f} s wall on {cores} cores, "
              f"{options.points / single:.2f} points/s")
        print(f"ratio: the sweeps give {(points / whole) / (options.points / single):.0f} times the points per second")


if __name__ == "__main__":
    main()
