import math
import subprocess
import sys
from pathlib import Path

import pytest

from lna.errors import MeasurementError
from lna.trim import pick, read_readings, table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
READINGS = CASES / "trim_readings.txt"


def rising():
    return {code: 7.0 + code for code in range(16)}


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "lna.trim", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


# ties

def test_tie_on_rising_gain_picks_lower_code():
    gains = rising()
    assert (gains[5], gains[6]) == (12.0, 13.0)
    result = pick(gains, 12.5)
    assert result.code == 5
    assert result.gain_db == 12.0
    assert result.error_db == pytest.approx(-0.5, abs=1e-12)


def test_tie_on_falling_gain_picks_lower_code():
    gains = rising()
    gains[5], gains[6] = 13.0, 12.0
    result = pick(gains, 12.5)
    assert result.code == 5
    assert result.gain_db == 13.0
    assert result.error_db == pytest.approx(0.5, abs=1e-12)
    assert result.nonmonotonic_codes == [6]


def test_near_tie_within_tolerance_picks_lower_code():
    gains = rising()
    gains[6] = 13.0 - 4e-10
    assert pick(gains, 12.5).code == 5


def test_near_tie_beyond_tolerance_picks_nearer_code():
    gains = rising()
    gains[6] = 13.0 - 1e-6
    assert pick(gains, 12.5).code == 6


# normal picks

def test_clear_nearest():
    result = pick(rising(), 10.2)
    assert result.code == 3
    assert result.gain_db == 10.0
    assert result.error_db == pytest.approx(-0.2, abs=1e-12)
    assert result.monotonic
    assert result.nonmonotonic_codes == []
    assert not result.at_edge
    assert result.report() == []


def test_pairs_and_mapping_agree():
    gains = rising()
    pairs = list(reversed(list(gains.items())))
    assert pick(pairs, 14.3) == pick(gains, 14.3)


def test_flat_steps_stay_monotonic():
    gains = rising()
    gains[9] = gains[8]
    result = pick(gains, 12.0)
    assert result.monotonic
    assert result.nonmonotonic_codes == []


# reported cases

def test_nonmonotonic_reported():
    gains = rising()
    gains[4] = 9.5
    gains[9] = 14.5
    result = pick(gains, 12.1)
    assert result.code == 5
    assert not result.monotonic
    assert result.nonmonotonic_codes == [4, 9]
    (line,) = result.report()
    assert line.startswith("note: ")
    assert "4, 9" in line
    assert "=" not in line


@pytest.mark.parametrize("target, code, word", [(5.0, 0, "lowest"), (25.0, 15, "highest")])
def test_edge_pick_reported(target, code, word):
    result = pick(rising(), target)
    assert result.code == code
    assert result.at_edge
    (line,) = result.report()
    assert line.startswith("note: ")
    assert f"code {code} " in line
    assert word in line
    assert "=" not in line


# bad readings

def test_missing_code():
    gains = rising()
    del gains[7]
    with pytest.raises(MeasurementError, match="no reading for code 7"):
        pick(gains, 12.0)


def test_duplicate_code():
    pairs = list(rising().items()) + [(3, 10.0)]
    with pytest.raises(MeasurementError, match="code 3 is read more than once"):
        pick(pairs, 12.0)


@pytest.mark.parametrize("code", [2.0, "2", 16, -1, True])
def test_bad_code(code):
    gains = rising()
    del gains[2]
    gains[code] = 9.0
    with pytest.raises(MeasurementError, match="code"):
        pick(gains, 12.0)


@pytest.mark.parametrize("gain", [math.nan, math.inf, None, "loud"])
def test_bad_gain(gain):
    gains = rising()
    gains[11] = gain
    with pytest.raises(MeasurementError, match="code 11"):
        pick(gains, 12.0)


def test_nan_target():
    with pytest.raises(MeasurementError, match="typical gain"):
        pick(rising(), math.nan)


def test_not_a_pair():
    with pytest.raises(MeasurementError, match="pair"):
        pick([(code, 7.0 + code, 0.0) for code in range(16)], 12.0)


# readings file

def test_read_readings():
    shifts = read_readings(READINGS)
    assert sorted(shifts) == list(range(16))
    assert shifts[0] == pytest.approx(0.6134667 - 0.6125000, abs=1e-12)
    assert shifts[15] == pytest.approx(0.6181709 - 0.6129500, abs=1e-12)


def readings_lines():
    return READINGS.read_text().splitlines(keepends=True)


def write(tmp_path, lines):
    path = tmp_path / "readings.txt"
    path.write_text("".join(lines))
    return path


def line_of(lines, code):
    return next(n for n, line in enumerate(lines) if line.split()[:1] == [str(code)])


def test_garbled_line(tmp_path):
    lines = readings_lines()
    number = line_of(lines, 5)
    lines[number] = "   5  0.6126500  O.6143569\n"
    with pytest.raises(MeasurementError, match=rf"readings\.txt:{number + 1}: level is not a number"):
        read_readings(write(tmp_path, lines))


def test_short_line(tmp_path):
    lines = readings_lines()
    number = line_of(lines, 12)
    lines[number] = "  12  0.6128600\n"
    with pytest.raises(MeasurementError, match=rf"readings\.txt:{number + 1}: expected code"):
        read_readings(write(tmp_path, lines))


def test_missing_line(tmp_path):
    lines = readings_lines()
    del lines[line_of(lines, 9)]
    with pytest.raises(MeasurementError, match="no line for code 9"):
        read_readings(write(tmp_path, lines))


def test_duplicate_line(tmp_path):
    lines = readings_lines()
    lines.append(lines[line_of(lines, 4)])
    with pytest.raises(MeasurementError, match=rf"readings\.txt:{len(lines)}: code 4 is read more than once"):
        read_readings(write(tmp_path, lines))


def test_nan_level(tmp_path):
    lines = readings_lines()
    number = line_of(lines, 7)
    lines[number] = "   7  0.6127100  nan\n"
    with pytest.raises(MeasurementError, match=rf"readings\.txt:{number + 1}: level is not finite"):
        read_readings(write(tmp_path, lines))


def test_tone_on_below_tone_off(tmp_path):
    lines = readings_lines()
    number = line_of(lines, 3)
    lines[number] = "   3  0.6139504  0.6125900\n"
    with pytest.raises(MeasurementError, match=rf"readings\.txt:{number + 1}: tone-on level is below"):
        read_readings(write(tmp_path, lines))


def test_trailing_comment(tmp_path):
    lines = readings_lines()
    number = line_of(lines, 0)
    lines[number] = lines[number].rstrip("\n") + "  # first code\n"
    assert read_readings(write(tmp_path, lines)) == read_readings(READINGS)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_readings(tmp_path / "absent.txt")


# command line

def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_cli_pick():
    result = run(READINGS, "--g-typ", 12.2, "--constant", 0.4)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 8"
    assert lines[1].startswith("picked_gain_db = ")
    assert float(figures(result.stdout)["picked_gain_db"]) == pytest.approx(12.0, abs=1e-3)
    assert len(lines) == 2


def test_cli_edge_note():
    result = run(READINGS, "--g-typ", 20.0, "--constant", 0.4)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "code = 15"
    assert float(figures(result.stdout)["picked_gain_db"]) == pytest.approx(15.5, abs=1e-3)
    notes = lines[2:]
    assert len(notes) == 1
    assert notes[0].startswith("note: ")
    assert "=" not in notes[0]


def test_cli_constant_off_by_two_moves_pick():
    result = run(READINGS, "--g-typ", 12.2, "--constant", 0.8)
    assert result.returncode == 0, result.stderr
    # every gain reads 6.02 dB low, so the pick runs to the top code
    assert result.stdout.splitlines()[0] == "code = 15"
    assert float(figures(result.stdout)["picked_gain_db"]) < 10.0


def test_cli_input_power():
    result = run(READINGS, "--g-typ", 22.2, "--constant", 0.4, "--p-in-dbm", -40)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 8"


def test_cli_garbled_file(tmp_path):
    lines = readings_lines()
    lines[line_of(lines, 5)] = "   5  0.6126500  O.6143569\n"
    result = run(write(tmp_path, lines), "--g-typ", 12.2, "--constant", 0.4)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("error: ")


def test_largest_step_found_at_either_end():
    rising = [10.0 + 0.3 * code for code in range(16)]
    first = dict(enumerate(rising))
    first[0] = 9.2
    last = dict(enumerate(rising))
    last[15] = 15.2
    assert pick(first, 12.0).largest_step_db == pytest.approx(1.1)
    assert pick(last, 12.0).largest_step_db == pytest.approx(1.0)


def test_largest_step_counts_a_fall():
    gains = {code: 10.0 + 0.3 * code for code in range(16)}
    gains[15] = gains[14] - 0.6
    assert pick(gains, 12.0).largest_step_db == pytest.approx(0.6)


# table of readings

def test_table_values_and_units():
    shifts = {code: 0.004 + code * 0.0002 for code in range(16)}
    shifts[8] = 0.0072418
    gains = {code: 13.0 + code * 0.1 for code in range(16)}
    lines = table(shifts, gains, 8)
    assert lines[0].split() == ["code", "shift", "(mV)", "read", "gain", "(dB)"]
    assert len(lines) == 17
    assert lines[9].split() == ["8", "7.2418", "13.8000", "picked"]
    assert lines[1].split() == ["0", "4.0000", "13.0000"]


def test_table_columns_fixed_width():
    shifts = {code: 0.0001 * 10 ** (code % 4) for code in range(16)}
    gains = {code: -5.0 + code * 2.5 for code in range(16)}
    lines = table(shifts, gains, 3)
    plain = [line.removesuffix("  picked") for line in lines[1:]]
    assert len({len(line) for line in plain}) == 1
    assert lines[4].endswith("  picked")
    assert sum(line.endswith("picked") for line in lines) == 1


def test_table_marks_the_picked_code_only():
    shifts = {code: 0.005 for code in range(16)}
    gains = {code: 14.0 for code in range(16)}
    assert [line.split()[0] for line in table(shifts, gains, 9) if line.endswith("picked")] == ["9"]
    assert [line.split()[0] for line in table(shifts, gains, 0) if line.endswith("picked")] == ["0"]


def test_table_has_no_figure_lines():
    shifts = {code: 0.005 for code in range(16)}
    gains = {code: 14.0 for code in range(16)}
    assert not any("=" in line for line in table(shifts, gains, 8))


def test_table_codes_differ():
    shifts = {code: 0.005 for code in range(16)}
    gains = {code: 14.0 for code in range(15)}
    with pytest.raises(MeasurementError, match="read gains for codes"):
        table(shifts, gains, 8)


def test_table_bad_values():
    shifts = {code: 0.005 for code in range(16)}
    gains = {code: 14.0 for code in range(16)}
    gains[4] = math.nan
    with pytest.raises(MeasurementError, match="code 4"):
        table(shifts, gains, 8)
    gains[4] = 14.0
    shifts[5] = "garbled"
    with pytest.raises(MeasurementError, match="shift of code 5"):
        table(shifts, gains, 8)


def test_table_picked_code_outside_range():
    shifts = {code: 0.005 for code in range(16)}
    gains = {code: 14.0 for code in range(16)}
    with pytest.raises(MeasurementError, match="outside"):
        table(shifts, gains, 16)
