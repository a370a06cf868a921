"""Detector law of the test-mode envelope follower.

With a tone of peak amplitude A at rfout, the filtered follower output moves
up by U_T ln I0(c A / U_T), where c is the tap ratio a over the slope factor n.
"""

import argparse
import math
import sys

from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.optimize import brentq
from scipy.special import i0e

from lna.errors import MeasurementError


def _finite(name, value):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number ({value!r})") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite ({value})")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise MeasurementError(f"{name} must be positive ({value})")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise MeasurementError(f"{name} must not be negative ({value})")
    return value


def thermal_voltage(temp_c):
    """k T / q in volts at temp_c degrees Celsius."""
    kelvin = _finite("temperature", temp_c) + zero_Celsius
    if kelvin <= 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    return Boltzmann * kelvin / elementary_charge


def _log_i0(x):
    # i0e(x) = exp(-|x|) I0(x) stays finite where I0 overflows
    return math.log(i0e(x)) + abs(x)


def shift(amplitude, c, temp_c=27):
    """Rise of the filtered output in volts for a peak amplitude in volts."""
    amplitude = _not_negative("amplitude", amplitude)
    c = _positive("detector constant", c)
    u_t = thermal_voltage(temp_c)
    return u_t * _log_i0(c * amplitude / u_t)


def amplitude(shift_v, c, temp_c=27):
    """Peak amplitude in volts that gives the measured shift in volts."""
    shift_v = _not_negative("shift", shift_v)
    c = _positive("detector constant", c)
    u_t = thermal_voltage(temp_c)
    if shift_v == 0:
        return 0.0

    # shift stays below c A, so A = shift / c is a lower bound
    def residual(a):
        return u_t * _log_i0(c * a / u_t) - shift_v

    low = shift_v / c
    high = 2 * low + 4 * u_t / c
    while residual(high) < 0:
        high *= 2
    return brentq(residual, low, high, xtol=1e-15, rtol=1e-14)


def fit_constant(shift_v, amplitude_v, temp_c=27):
    """Detector constant c from one known pair of shift and peak amplitude."""
    amplitude_v = _positive("amplitude", amplitude_v)
    shift_v = _positive("shift", shift_v)
    # the law depends on c A alone
    return amplitude(shift_v, 1.0, temp_c) / amplitude_v


def incident_peak(p_in_dbm, z0=50.0):
    """Peak voltage of the incident wave at rfin for an available power in dBm."""
    power = 1e-3 * 10 ** (_finite("input power", p_in_dbm) / 10)
    return math.sqrt(2 * power * _positive("reference impedance", z0))


def gain_db(shift_v, c, p_in_dbm=-30.0, z0=50.0, temp_c=27):
    """Gain in dB read from a detector shift at a known input power.

    The gain is the peak voltage into the z0 load over the peak of the incident
    source wave, so it equals |S21| for a source of impedance z0.
    """
    peak = amplitude(shift_v, c, temp_c)
    if peak == 0:
        raise MeasurementError("shift is zero, so no gain can be read")
    return 20 * math.log10(peak / incident_peak(p_in_dbm, z0))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.detector",
        description="Gain read from the test-mode detector shift.",
    )
    parser.add_argument("--shift", type=float, required=True, help="tone-on less tone-off output (V)")
    parser.add_argument("--constant", type=float, required=True, help="detector constant c = a / n")
    parser.add_argument("--p-in-dbm", type=float, default=-30.0, help="available input power (dBm)")
    parser.add_argument("--z0", type=float, default=50.0, help="reference impedance (ohm)")
    parser.add_argument("--temp-c", type=float, default=27.0, help="temperature (C)")
    args = parser.parse_args(argv)

    try:
        gain = gain_db(args.shift, args.constant, args.p_in_dbm, args.z0, args.temp_c)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {gain:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
