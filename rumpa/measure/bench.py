import math
import re
from dataclasses import dataclass

from rumpa.errors import RumpaError

NAMES = ("bench_period", "bench_settle", "bench_window")

# The log gives the period to six significant digits, so the end of window 2 reckoned from it can
# lie up to 5e-6 of the run past the last time point of a complete run, and window 2 then ends there.
END_TOLERANCE = 1e-5


@dataclass(frozen=True)
class Bench:
    period: float
    settle: int
    window: int

    def boundaries(self):
        """Start of window 1, start of window 2 and end of window 2, in s."""
        return tuple((self.settle + count * self.window) * self.period for count in range(3))


def read_log(path):
    """The bench's period and its settle and window cycle counts, from the lines its .meas statements print."""
    values = read_lines(path, NAMES)

    # whole cycle counts
    counts = {}
    for name in ("bench_settle", "bench_window"):
        value = values[name]
        if value != round(value) or value < 1:
            raise RumpaError(f"{path}: {name} = {value:g} must be a whole number of cycles of at least 1")
        counts[name] = int(round(value))

    return Bench(values["bench_period"], counts["bench_settle"], counts["bench_window"])


def read_lines(path, names):
    """Positive numbers that a run's log prints as name = number, each once or repeated alike."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise RumpaError(f"{path}: no such log") from None
    except OSError as error:
        raise RumpaError(f"{path}: unreadable log ({error.strerror})") from None

    # A deck that runs twice (the power bench) prints each line once a run, so repeats must agree.
    values = {}
    for name in names:
        texts = [match.strip() for match in re.findall(rf"(?im)^[ \t]*{name}[ \t]*=(.*)$", text)]
        if not texts:
            raise RumpaError(f"{path}: 0 {name} lines; the deck must print it")
        if len(set(texts)) != 1:
            raise RumpaError(f"{path}: the {len(texts)} {name} lines disagree ({', '.join(texts)})")
        try:
            value = float(texts[0])
        except ValueError:
            raise RumpaError(f"{path}: {name} = {texts[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise RumpaError(f"{path}: {name} = {texts[0]} must be a positive number")
        values[name] = value
    return values


def span(path, time, bench):
    """Window boundaries in s, checked against the run's time axis."""
    start, middle, end = bench.boundaries()
    if time[0] > start:
        raise RumpaError(f"{path}: the run starts at {time[0]:.6g} s, after window 1 starts at {start:.6g} s")
    if time[-1] < end * (1 - END_TOLERANCE):
        raise RumpaError(
            f"{path}: the run ends at {time[-1]:.6g} s, before window 2 ends at {end:.6g} s "
            f"({bench.settle} + 2 x {bench.window} cycles of {bench.period:g} s)"
        )

    return start, middle, min(end, float(time[-1]))
