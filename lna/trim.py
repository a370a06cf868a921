"""Pick the gain trim code nearest the typical gain."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lna import detector
from lna.errors import MeasurementError

CODES = range(16)

# two codes closer than this to the target are taken as equally near
TIE_DB = 1e-9


@dataclass
class TrimResult:
    code: int
    gain_db: float
    error_db: float
    monotonic: bool
    nonmonotonic_codes: list[int] = field(default_factory=list)
    at_edge: bool = False
    largest_step_db: float = 0.0

    def report(self):
        """Plain notes on a gain that falls with code or a pick at a range end."""
        lines = []
        if not self.monotonic:
            codes = ", ".join(str(code) for code in self.nonmonotonic_codes)
            noun = "code" if len(self.nonmonotonic_codes) == 1 else "codes"
            lines.append(f"note: gain falls from the previous code at {noun} {codes}")
        if self.at_edge:
            end = "lowest" if self.code == CODES[0] else "highest"
            lines.append(
                f"note: the picked code {self.code} is the {end} code, "
                "so the target may lie outside the trim range"
            )
        return lines


def _check_code(code, where):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise MeasurementError(f"{where}: code {code!r} is not an integer")
    if code not in CODES:
        raise MeasurementError(f"{where}: code {code} is outside {CODES[0]} to {CODES[-1]}")
    return int(code)


def _check_gain(gain, where):
    try:
        gain = float(gain)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{where}: gain {gain!r} is not a number") from error
    if not math.isfinite(gain):
        raise MeasurementError(f"{where}: gain is not finite ({gain})")
    return gain


def pick(readings, g_typ_db):
    """Pick the code whose gain is nearest g_typ_db.

    readings maps every code 0 to 15 to its gain in dB, as a mapping or as
    (code, gain) pairs. Of two codes equally near the target, the lower wins.
    """
    pairs = readings.items() if hasattr(readings, "items") else readings
    gains = {}
    for entry in pairs:
        try:
            code, gain = entry
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"reading {entry!r} is not a (code, gain) pair") from error
        code = _check_code(code, "reading")
        if code in gains:
            raise MeasurementError(f"code {code} is read more than once")
        gains[code] = _check_gain(gain, f"code {code}")
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise MeasurementError(f"no reading for code {', '.join(map(str, missing))}")

    target = _check_gain(g_typ_db, "typical gain")
    distances = {code: abs(gains[code] - target) for code in CODES}
    nearest = min(distances.values())
    code = min(code for code in CODES if distances[code] <= nearest + TIE_DB)

    falling = [code for code in CODES[1:] if gains[code] < gains[code - 1]]
    largest_step = max(abs(gains[code] - gains[code - 1]) for code in CODES[1:])
    return TrimResult(
        code=code,
        gain_db=gains[code],
        error_db=gains[code] - target,
        monotonic=not falling,
        nonmonotonic_codes=falling,
        at_edge=code in (CODES[0], CODES[-1]),
        largest_step_db=largest_step,
    )


def table(shifts, gains, picked):
    """Lines of the procedure's readings, one a code, under a header line.

    shifts maps each code to its tone-on less tone-off shift in V, and gains
    maps it to its read gain in dB. The picked code is marked.
    """
    if sorted(shifts) != sorted(gains):
        raise MeasurementError(
            f"shifts for codes {sorted(shifts)} but read gains for codes {sorted(gains)}"
        )
    picked = _check_code(picked, "picked code")
    if picked not in shifts:
        raise MeasurementError(f"the picked code {picked} has no reading")

    lines = ["code  shift (mV)  read gain (dB)"]
    for code in sorted(shifts):
        code = _check_code(code, "table")
        shift_mv = _check_gain(shifts[code], f"shift of code {code}") * 1e3
        gain = _check_gain(gains[code], f"code {code}")
        mark = "  picked" if code == picked else ""
        lines.append(f"{code:4d}  {shift_mv:10.4f}  {gain:14.4f}{mark}")
    return lines


def read_readings(path):
    """Read lines of `code tone_off_v tone_on_v` and return the shift per code."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    shifts = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        fields = text.split()
        if len(fields) != 3:
            raise MeasurementError(
                f"{where}: expected code, tone-off and tone-on levels, got {text!r}"
            )
        try:
            code = int(fields[0])
        except ValueError as error:
            raise MeasurementError(f"{where}: code {fields[0]!r} is not an integer") from error
        code = _check_code(code, where)
        if code in shifts:
            raise MeasurementError(f"{where}: code {code} is read more than once")
        try:
            tone_off, tone_on = (float(value) for value in fields[1:])
        except ValueError as error:
            raise MeasurementError(f"{where}: level is not a number in {text!r}") from error
        if not (math.isfinite(tone_off) and math.isfinite(tone_on)):
            raise MeasurementError(f"{where}: level is not finite in {text!r}")
        if tone_on < tone_off:
            raise MeasurementError(f"{where}: tone-on level is below the tone-off level")
        shifts[code] = tone_on - tone_off

    missing = [code for code in CODES if code not in shifts]
    if missing:
        raise MeasurementError(f"{path}: no line for code {', '.join(map(str, missing))}")
    return shifts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.trim",
        description="Trim code nearest the typical gain from detector readings.",
    )
    parser.add_argument("file", help="lines of code, tone-off and tone-on levels (V)")
    parser.add_argument("--g-typ", type=float, required=True, help="typical gain (dB)")
    parser.add_argument("--constant", type=float, required=True, help="detector constant c = a / n")
    parser.add_argument("--p-in-dbm", type=float, default=-30.0, help="available input power (dBm)")
    parser.add_argument("--temp-c", type=float, default=27.0, help="temperature (C)")
    args = parser.parse_args(argv)

    try:
        shifts = read_readings(args.file)
        gains = {}
        for code, shift_v in shifts.items():
            try:
                gains[code] = detector.gain_db(
                    shift_v, args.constant, args.p_in_dbm, temp_c=args.temp_c
                )
            except MeasurementError as error:
                raise MeasurementError(f"{args.file}: code {code}: {error}") from error
        result = pick(gains, args.g_typ)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"picked_gain_db = {result.gain_db:.6g}")
    for line in result.report():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
