"""Figures of the place-and-route flow of lna_ctrl, read from the flow's own reports and OpenSTA's logs."""

import json
import math
import re
from pathlib import Path

from lna.errors import MeasurementError

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
BBOX_LINE = re.compile(r"^bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$")
ANNOTATION_LINE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: report missing")
    return path.read_text()


def route_violations(text, source="drc report"):
    """Number of violations in a DRC report of the detailed router (empty when it is clean)."""
    boxes = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not line.split(":", 1)[1].strip():
                raise MeasurementError(f"{source}, line {number}: a violation with no type")
            boxes.append(0)
        elif line[0].isspace() and boxes:
            if line.strip().startswith("bbox"):
                if not BBOX_LINE.match(line.strip()):
                    raise MeasurementError(f"{source}, line {number}: unreadable bbox")
                boxes[-1] += 1
        else:
            raise MeasurementError(f"{source}, line {number}: unreadable line {line.strip()!r}")
    if any(count != 1 for count in boxes):
        raise MeasurementError(f"{source}: a violation without exactly one bbox, so the report is cut short or garbled")
    return len(boxes)


def metrics(text, source="metrics"):
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{source}: not JSON ({error})") from None
    if not isinstance(values, dict):
        raise MeasurementError(f"{source}: not a table of metrics")
    return values


def metric(values, key, source="metrics", integer=False):
    """One number of a metrics table; a missing key, a string or a non-finite value raises."""
    if key not in values:
        raise MeasurementError(f"{source}: no {key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{source}: {key} is {value!r}, not a finite number")
    if integer and value != int(value):
        raise MeasurementError(f"{source}: {key} is {value!r}, not a count")
    return int(value) if integer else float(value)


def worst_slacks(text, source="sta log"):
    """Setup (max) and hold (min) worst slack in ns from OpenSTA's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise MeasurementError(f"{source}: unreadable line {line.strip()!r}")
        kind, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: worst slack {kind} is {value!r}") from None
        if not math.isfinite(number):
            raise MeasurementError(f"{source}: worst slack {kind} is {value}, so no path is timed")
        if kind in found:
            raise MeasurementError(f"{source}: worst slack {kind} given twice")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasurementError(f"{source}: no worst slack {kind}")
    return {"setup": found["max"], "hold": found["min"]}


def unannotated_drivers(text, source="sta log"):
    """Drivers that OpenSTA found without parasitics (report_parasitic_annotation -report_unannotated)."""
    counts = {}
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = ANNOTATION_LINE.match(line)
        if not match:
            continue
        count, kind = int(match.group(1)), match.group(2)
        listed = [item.strip() for item in lines[index + 1 : index + 1 + count]]
        if len(listed) != count or any(not item or " " in item for item in listed):
            raise MeasurementError(f"{source}: {count} {kind} drivers announced, list unreadable")
        counts[kind] = count
        names += listed
    for kind in ("unannotated", "partially unannotated"):
        if kind not in counts:
            raise MeasurementError(f"{source}: no count of {kind} drivers")
    return names


def worst(slacks, corners):
    """The least slack over the corners as (corner, slack); each corner must be there."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise MeasurementError(f"no slack at corner {', '.join(missing)}")
    if not corners:
        raise MeasurementError("no corners to judge")
    corner = min(corners, key=lambda name: slacks[name])
    return corner, slacks[corner]
