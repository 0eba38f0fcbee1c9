import logging
import re

import numpy as np
from spicelib import RawRead, SpiceReadException
from spicelib.utils.detect_encoding import EncodingDetectError

from rumpa.errors import RumpaError

WRAPPED = re.compile(r"[vi]\(([^(),]+)\)", re.IGNORECASE)

# spicelib raises errors of many kinds on a garbled file, not only its own
GARBLED = (SpiceReadException, EncodingDetectError, OSError, ValueError, LookupError, RuntimeError, AssertionError)


def read(path, required):
    """The vectors of a transient raw file by name, time first, each checked to be finite."""
    if not path.is_file():
        raise RumpaError(f"{path}: no such raw file")

    # spicelib warns on a garbled file before it raises, so its logger is silenced to leave stderr the
    # one-line message.
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        # plot and vectors
        raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
        plots = raw.plots
        if len(plots) != 1:
            raise RumpaError(f"{path}: {len(plots)} plots; the bench writes one transient plot")
        plot = plots[0]
        kind = plot.get_plot_name()
        names = plot.get_trace_names()
        if kind.lower() != "transient analysis" or not names or names[0].lower() != "time":
            raise RumpaError(f"{path}: a {kind or 'nameless'} plot, not a transient run against time")

        # read each trace's data, not get_wave, which returns time as its absolute value (a workaround
        # for LTspice) and would hide a time axis running below zero
        waves = {}
        for name in names:
            key = unwrap(name)
            if key in waves:
                raise RumpaError(f"{path}: two vectors named {key}")
            waves[key] = np.array(plot.get_trace(name).data, dtype=float)
    except GARBLED as error:
        message = " ".join(str(error).split())
        raise RumpaError(f"{path}: not a readable ngspice raw file ({message})") from None

    missing = [name for name in required if name not in waves]
    if missing:
        raise RumpaError(f"{path}: no vector {', '.join(missing)}; it holds {', '.join(waves)}")

    # values and time axis
    for name, wave in waves.items():
        if not np.isfinite(wave).all():
            raise RumpaError(f"{path}: vector {name} holds NaN or infinite values")

    time = waves["time"]
    if len(time) < 2:
        raise RumpaError(f"{path}: {len(time)} time points")
    backwards = np.flatnonzero(np.diff(time) < 0)
    if len(backwards):
        step = backwards[0]
        raise RumpaError(f"{path}: time runs backwards from {time[step]:.9g} s to {time[step + 1]:.9g} s")

    return waves


def unwrap(name):
    """A vector's name without the v() or i() that ngspice puts round voltages and currents it writes."""
    match = WRAPPED.fullmatch(name.strip())
    return (match.group(1) if match else name.strip()).lower()
