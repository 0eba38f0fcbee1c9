import argparse
import math
import os
from pathlib import Path

from rumpa.errors import RumpaError, command
from rumpa.measure.bench import read_log
from rumpa.measure.figures import (
    ceiling, clamp, coldstart, conduction, phases, power, read_coldstart_log, steady, wake,
)

BENCHES = {
    "ceiling": ceiling, "clamp": clamp, "coldstart": coldstart, "conduction": conduction, "phases": phases,
    "power": power, "steady": steady, "wake": wake,
}

# The cold-start and wake decks have no settle or windows and print their window, level and capacitance
# scale instead.
LOGS = {"coldstart": read_coldstart_log, "wake": read_coldstart_log}


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m rumpa.measure",
        description="Print the figures of a steady-state bench run as name = number lines.",
    )
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--dir", help="the run's folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    directory = run_folder(options.dir)
    bench = LOGS.get(options.bench, read_log)(directory / "run.log")
    figures = BENCHES[options.bench](directory, bench)

    # check all before printing any
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RumpaError(f"{directory}: {name} came out as {value}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_folder(given):
    folder = given if given is not None else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RumpaError("no run folder; give --dir or set SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise RumpaError(f"{path}: no such run folder")
    return path


if __name__ == "__main__":
    main()
