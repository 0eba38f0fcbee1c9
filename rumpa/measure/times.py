import argparse
import re
from collections import defaultdict
from pathlib import Path

from rumpa.errors import RumpaError, command

# the line that a deck's closing 'rusage time' prints, the processor time of all its analyses
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)


def seconds(log):
    """Processor seconds of one run, from the last analysis time line of its log."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise RumpaError(f"{log}: no such log") from None
    found = ANALYSIS.findall(text)
    if not found:
        raise RumpaError(f"{log}: no 'Total analysis time' line; the deck ends with rusage time")
    try:
        value = float(found[-1])
    except ValueError:
        raise RumpaError(f"{log}: analysis time {found[-1]!r} is not a number") from None
    if not value >= 0:
        raise RumpaError(f"{log}: analysis time {found[-1]} is not a time")
    return value


def count(folder):
    """{(part, bench): [seconds of each run]} over a sign-off folder: the rows' runs as 'spec', each
    fault's as its name."""
    logs = sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("faults/*/run/spec/*/*/run.log"))
    if not logs:
        raise RumpaError(f"{folder}: no bench run; give a sign-off folder such as build/signoff/pump")
    times = defaultdict(list)
    for log in logs:
        relative = log.relative_to(folder).parts
        part = "spec" if relative[0] == "spec" else relative[1]
        bench = relative[-3]
        times[(part, bench)].append(seconds(log))
    return times


@command
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m rumpa.measure.times",
        description="Print the processor seconds of every bench run of a sign-off folder, by bench and in all.",
    )
    parser.add_argument("folder", type=Path, nargs="+")
    options = parser.parse_args(arguments)

    total = 0.0
    print(f"{'part':<32} {'bench':<16} {'runs':>5} {'seconds':>9} {'longest':>8}")
    for folder in options.folder:
        for (part, bench), runs in sorted(count(folder).items()):
            total += sum(runs)
            print(f"{folder.name + ':' + part:<32} {bench:<16} {len(runs):5d} {sum(runs):9.0f} {max(runs):8.0f}")
    print(f"{'all':<32} {'':<16} {'':>5} {total:9.0f}")


if __name__ == "__main__":
    main()
