import numpy as np


def cut(time, waves, start, end):
    """The waveforms from start to end, with their values at both ends interpolated."""
    inside = (time > start) & (time < end)
    cut_time = np.concatenate(([start], time[inside], [end]))
    cut_waves = [
        np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(end, time, wave)]))
        for wave in waves
    ]
    return cut_time, cut_waves


def integral(time, wave):
    """The exact integral of a piecewise-linear waveform."""
    return float(np.sum(np.diff(time) * (wave[:-1] + wave[1:]) / 2))


def mean(time, wave, start, end):
    cut_time, (cut_wave,) = cut(time, [wave], start, end)
    return integral(cut_time, cut_wave) / (end - start)


def forward(time, current, voltage):
    """Charge and energy where a piecewise-linear current is positive, its segments split at zero crossings."""
    step = np.diff(time)
    current_0, current_1 = current[:-1], current[1:]
    voltage_0, voltage_1 = voltage[:-1], voltage[1:]

    # forward part of each segment, as fractions of its length
    rising = (current_0 < 0) & (current_1 > 0)
    falling = (current_0 > 0) & (current_1 < 0)
    crossing = np.divide(current_0, current_0 - current_1, out=np.zeros_like(current_0), where=rising | falling)
    low = np.where(rising, crossing, 0.0)
    high = np.where(falling, crossing, 1.0)
    high = np.where((current_0 <= 0) & (current_1 <= 0), 0.0, high)

    # values at the ends of the forward part
    current_a = current_0 + low * (current_1 - current_0)
    current_b = current_0 + high * (current_1 - current_0)
    voltage_a = voltage_0 + low * (voltage_1 - voltage_0)
    voltage_b = voltage_0 + high * (voltage_1 - voltage_0)
    length = step * (high - low)

    # exact integrals of a linear current and of its product with a linear voltage
    charge = np.sum(length * (current_a + current_b) / 2)
    energy = np.sum(
        length * (2 * voltage_a * current_a + voltage_a * current_b + voltage_b * current_a + 2 * voltage_b * current_b) / 6
    )
    return float(charge), float(energy)
