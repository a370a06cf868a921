"""Noise figure against a 290 K source from a .noise run at any temperature."""

import argparse
import math
import sys

from lna.errors import MeasurementError
from lna.printed import read_values

T0_K = 290.0


def noise_figure_db(total, source, temp_c):
    """NF from the output noise densities of the whole circuit and of its source resistor.

    ngspice gives the source resistor the circuit temperature, so its share is
    scaled to 290 K before the amplifier's own noise is referred to it.
    """
    for name, value in (("total", total), ("source", source), ("temperature", temp_c)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasurementError(f"{name} noise input {value!r} is not a finite number")
    if source <= 0:
        raise MeasurementError(f"source noise {source!r} must be positive")
    if total < source:
        raise MeasurementError("total noise is below the source's own, so the inputs are swapped or wrong")
    temp_k = temp_c + 273.15
    if temp_k <= 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    excess = (total**2 - source**2) / (source**2 * T0_K / temp_k)
    return 10 * math.log10(1 + excess)


def read_densities(path):
    """Read onoise_spectrum and the source resistor's onoise from a printed file."""
    return read_values(path, ("onoise_spectrum", "onoise_rsource"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.noise", description="Noise figure from a .noise run.")
    parser.add_argument("file", help="printed onoise_spectrum and onoise_rsource")
    parser.add_argument("--temp-c", type=float, required=True, help="circuit temperature of the run (C)")
    args = parser.parse_args(argv)
    try:
        total, source = read_densities(args.file)
        nf = noise_figure_db(total, source, args.temp_c)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
