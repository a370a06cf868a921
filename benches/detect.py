import math
import os
import re
import sys
from pathlib import Path

from lna import detector
from lna.errors import MeasurementError
from lna.procedure import DETECTOR_CONSTANT, TONE_DBM


def read(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    try:
        return {name: float(values[name]) for name in ("tone_off", "tone_on", "rfout_pp")}
    except KeyError as error:
        raise MeasurementError(f"{path}: no {error.args[0]} reading") from error
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error


def main():
    values = read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "detect.txt")
    shift = values["tone_on"] - values["tone_off"]
    read_db = detector.gain_db(shift, DETECTOR_CONSTANT, TONE_DBM)
    rfout_db = 20 * math.log10(values["rfout_pp"] / 2 / detector.incident_peak(TONE_DBM))
    print(f"shift_mv = {shift * 1e3:.5g}")
    print(f"read_gain_db = {read_db:.5g}")
    print(f"s21_db = {rfout_db:.5g}")
    print(f"gain_error_db = {read_db - rfout_db:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
