"""Noise figure against a 290 K source from a .noise run at any temperature."""

import argparse
import math
import re
import sys

from lna.errors import MeasurementError
from lna.printed import read_table, read_values

T0_K = 290.0

# sources of F - 1 by the noise vector's name, first match wins. The core's
# nfet_01v8 devices count as M1 (the replica and the sinks add under 0.001),
# its nfet_01v8_lvt devices as M2
MOS = re.compile(r"onoise\.m\.(?P<path>.+)\.msky130_fd_pr__(?P<model>\w+?)\.(?P<part>1overf|id|igb|igd|igs|rb[a-z]{2}|rd|rg|rs)")
MOS_TOTAL = re.compile(r"onoise\.m\..+\.msky130_fd_pr__\w+")
RESISTOR = re.compile(r"onoise_r\.(?P<path>.+?)(?P<part>_1overf|_thermal)?")
GROUPS = (
    ("m1_body", lambda source: source["core"] and source["model"] == "nfet_01v8" and source["part"].startswith("rb")),
    ("m1_flicker", lambda source: source["core"] and source["model"] == "nfet_01v8" and source["part"] == "1overf"),
    ("m1_channel", lambda source: source["core"] and source["model"] == "nfet_01v8"),
    ("m2", lambda source: source["core"] and source["model"] == "nfet_01v8_lvt"),
    ("rg", lambda source: source["path"].startswith("xlna.xrg.")),
    ("rg2", lambda source: source["path"].startswith("xlna.xrg2.")),
    ("lg", lambda source: source["path"].startswith("xlna.xlg.")),
    ("ls", lambda source: source["path"].startswith("xlna.xls.")),
    ("ld", lambda source: source["path"].startswith("xlna.xld.")),
    ("rb", lambda source: source["path"].startswith("xlna.xrb.")),
    ("wiring", lambda source: source["path"].startswith("xlna.rwire_")),
    ("rest", lambda source: True),
)
# the parts must add up to the whole within this share of it
SUM_TOLERANCE = 0.005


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


def shares(path, temp_c, source_name="onoise_rsource"):
    """Shares of F - 1 by source from a printed noise1 plot (`print all`).

    Every density is referred to the 290 K source, so the shares add up to
    F - 1 of noise_figure_db.
    """
    table = read_table(path)
    for name in ("onoise_spectrum", source_name):
        if name not in table:
            raise MeasurementError(f"{path}: no {name} line")
    total, source = table["onoise_spectrum"], table[source_name]
    noise_figure_db(total, source, temp_c)
    reference = source**2 * T0_K / (temp_c + 273.15)

    found = {name: 0.0 for name, _ in GROUPS}
    for name, density in table.items():
        if name in ("onoise_spectrum", "inoise_spectrum", "frequency") or name.startswith(source_name):
            continue
        if match := MOS.fullmatch(name):
            source_of = match.groupdict()
        elif MOS_TOTAL.fullmatch(name):
            continue
        elif (match := RESISTOR.fullmatch(name)) and not match["part"]:
            source_of = {"path": match["path"], "model": "", "part": ""}
        elif match or re.fullmatch(r"onoise_\w+_(1overf|thermal)", name):
            continue
        elif name.startswith("onoise_"):
            source_of = {"path": name[len("onoise_"):], "model": "", "part": ""}
        else:
            raise MeasurementError(f"{path}: {name} is not a noise density of the noise1 plot")
        source_of["core"] = source_of["path"].startswith("xlna.xcore.")
        group = next(group for group, test in GROUPS if test(source_of))
        found[group] += density**2 / reference

    excess = (total**2 - source**2) / reference
    if abs(sum(found.values()) - excess) > SUM_TOLERANCE * excess:
        raise MeasurementError(
            f"{path}: the sources add up to {sum(found.values()):.4g} of F - 1 = {excess:.4g}, so some are missing or counted twice"
        )
    return found


def read_densities(path):
    """Read onoise_spectrum and the source resistor's onoise from a printed file."""
    return read_values(path, ("onoise_spectrum", "onoise_rsource"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.noise", description="Noise figure from a .noise run.")
    parser.add_argument("file", help="printed onoise_spectrum and onoise_rsource")
    parser.add_argument("--temp-c", type=float, required=True, help="circuit temperature of the run (C)")
    parser.add_argument("--shares", action="store_true", help="the file is a whole noise1 plot: print F - 1 by source")
    args = parser.parse_args(argv)
    try:
        total, source = read_densities(args.file)
        nf = noise_figure_db(total, source, args.temp_c)
        parts = shares(args.file, args.temp_c) if args.shares else {}
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf:.6g}")
    for name, share in parts.items():
        print(f"share_{name} = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
