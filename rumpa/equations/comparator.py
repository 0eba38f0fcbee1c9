import math
import re
from functools import cache

from rumpa.errors import RumpaError
from rumpa.kit import kit_file

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@cache
def pelgrom_coefficients():
    """Threshold mismatch coefficient of each device, V um, as the kit's mismatch models give it."""
    path, text = kit_file("continuous/models_global.spice", "mismatch parameters")
    found = dict(re.findall(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([-+0-9.eE]+)", text))
    if not found:
        raise RumpaError(f"{path}: no threshold mismatch parameters")
    return {name: float(value) for name, value in found.items()}


def threshold_sigma(device, width, length):
    """Pelgrom: sigma of one device's threshold, V."""
    coefficients = pelgrom_coefficients()
    if device not in coefficients:
        raise RumpaError(f"the kit gives no mismatch coefficient for {device}")
    return coefficients[device] / math.sqrt(width * length)


def source_transconductance(current, celsius):
    """In weak inversion a common-gate input's source transconductance is I / (kT/q), whatever its slope factor."""
    return current / thermal_voltage(celsius)


def offset_sigma(input_gm_id, pair_sigma, load_gm_id, load_sigma, celsius):
    """Input-referred offset sigma of the common-gate comparator, V.

    A threshold step of an input device moves the sensed voltage by gm / gms times itself, and a
    current error of the loads by kT/q times its relative size."""
    gain = input_gm_id * thermal_voltage(celsius)
    current_error = load_gm_id * load_sigma
    return math.hypot(gain * pair_sigma, thermal_voltage(celsius) * current_error)


def ramp_delay_error(capacitance, swing, slope, current, celsius):
    """Sensed voltage that a ramp of the given slope passes while the output node swings to its trip point.

    The overdrive current grows as gms times slope times time, so the output moves by gms S t^2 / 2C and
    reaches the swing after t = sqrt(2 C swing / (gms S)); the error is S t."""
    if slope <= 0 or current <= 0:
        raise RumpaError(f"the delay needs a positive slope and current, not {slope}, {current}")
    transconductance = source_transconductance(current, celsius)
    return math.sqrt(2 * capacitance * swing * slope / transconductance)


def sensing_margin(offset, delay_error, sensed_peak, share=0.1, sigmas=3):
    """Room left under a share of the sensed peak by the offset and the delay error; negative when broken."""
    return share * sensed_peak - (sigmas * offset + delay_error)
