import argparse
from pathlib import Path

from rumpa.errors import RumpaError, command
from rumpa.measure.bench import read_lines
from rumpa.measure.figures import devices
from rumpa.measure.raw import read
from rumpa.measure.waveform import cut, forward, integral

RAWS = ("steady.raw", "conduction.raw")


def cycles(folder):
    """Time points, storage charge in nC, worst drop in mV and worst reverse share in % of every whole
    cycle of a steady run, from its start; run with a settle of 0 to see the pre-charge error fall."""
    raws = [folder / name for name in RAWS if (folder / name).is_file()]
    if len(raws) != 1:
        raise RumpaError(f"{folder}: {len(raws)} of {', '.join(RAWS)}; a steady run writes one")
    path = raws[0]
    waves = read(path, ["istore"])
    names = devices(path, waves)
    period = read_lines(folder / "run.log", ["bench_period"])["bench_period"]
    time = waves["time"]

    found = []
    for index in range(int(time[-1] / period + 1e-6)):
        start, end = index * period, (index + 1) * period
        cycle, (storage,) = cut(time, [waves["istore"]], start, end)
        drops, reverses = [], []
        for name in names:
            cycle, (current, voltage) = cut(time, [waves[f"i_{name}"], waves[f"vf_{name}"]], start, end)
            charge, energy = forward(cycle, current, voltage)
            if charge <= 0:
                raise RumpaError(f"{path}: device {name} carries no forward charge in cycle {index}")
            drops.append(1000 * energy / charge)
            reverses.append(100 * forward(cycle, -current, voltage)[0] / charge)
        points = int(((time >= start) & (time < end)).sum())
        found.append((index, points, 1e9 * integral(cycle, storage), max(drops), max(reverses)))
    if not found:
        raise RumpaError(f"{path}: the run holds no whole cycle of {period:g} s")
    return found


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m rumpa.measure.decay",
        description="Print the time points, storage charge, worst drop and worst reverse share of every cycle of a steady run.",
    )
    parser.add_argument("folder", type=Path, help="the run's folder, holding run.log and its raw file")
    options = parser.parse_args(arguments)

    print(f"{'cycle':>5} {'points':>6} {'storage_nc':>11} {'drop_mv':>8} {'reverse_pct':>11}")
    for index, points, storage, drop, reverse in cycles(options.folder):
        print(f"{index:5d} {points:6d} {storage:11.4f} {drop:8.3f} {reverse:11.4f}")


if __name__ == "__main__":
    main()
