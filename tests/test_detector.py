import math
import subprocess
import sys
from pathlib import Path

import pytest

from lna import detector
from lna.errors import MeasurementError

ROOT = Path(__file__).parent.parent
C = 0.4


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "lna.detector", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


def test_thermal_voltage():
    assert detector.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert detector.thermal_voltage(-40) == pytest.approx(20.091e-3, rel=1e-4)


def test_small_signal_limit():
    u_t = detector.thermal_voltage(27)
    amplitude = 1e-3
    expected = (C * amplitude) ** 2 / (4 * u_t)
    assert expected == pytest.approx(1.5465e-6, rel=1e-4)
    assert detector.shift(amplitude, C) == pytest.approx(expected, rel=1e-4)


def test_large_signal_limit():
    u_t = detector.thermal_voltage(27)
    amplitude = 2.0
    expected = C * amplitude - u_t * math.log(math.sqrt(2 * math.pi * C * amplitude / u_t))
    # the next term of the series is U_T / (8 c A / U_T), about 0.1 mV here
    assert detector.shift(amplitude, C) == pytest.approx(expected, abs=2e-4)


def test_no_overflow_far_above_u_t():
    u_t = detector.thermal_voltage(27)
    expected = C * 100.0 - u_t * math.log(math.sqrt(2 * math.pi * C * 100.0 / u_t))
    assert detector.shift(100.0, C) == pytest.approx(expected, abs=1e-5)


def test_shift_falls_with_temperature():
    ratio = detector.shift(1e-3, C, temp_c=85) / detector.shift(1e-3, C, temp_c=27)
    assert ratio == pytest.approx(300.15 / 358.15, rel=1e-4)


def test_zero_amplitude():
    assert detector.shift(0.0, C) == 0.0
    assert detector.amplitude(0.0, C) == 0.0


@pytest.mark.parametrize("temp_c", [-40, 27, 85])
@pytest.mark.parametrize("constant", [0.2, 0.4, 0.8])
@pytest.mark.parametrize("amplitude", [1e-4, 1e-3, 0.01, 0.0316228, 0.1, 1.0])
def test_round_trip(amplitude, constant, temp_c):
    shift = detector.shift(amplitude, constant, temp_c)
    assert detector.amplitude(shift, constant, temp_c) == pytest.approx(amplitude, rel=1e-9)


def test_fit_constant():
    shift = detector.shift(0.03, 0.37)
    assert detector.fit_constant(shift, 0.03) == pytest.approx(0.37, rel=1e-9)


def test_incident_peak():
    assert detector.incident_peak(-30.0) == pytest.approx(10.0e-3, rel=1e-12)
    assert detector.incident_peak(-20.0) == pytest.approx(31.6228e-3, rel=1e-5)


def test_gain_of_known_amplitude():
    shift = detector.shift(31.6228e-3, C)
    assert detector.gain_db(shift, C, p_in_dbm=-30.0) == pytest.approx(10.0, abs=1e-4)
    assert detector.gain_db(shift, C, p_in_dbm=-40.0) == pytest.approx(20.0, abs=1e-4)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_constant_off_by_two_is_caught(factor):
    shift = detector.shift(31.6228e-3, C)
    assert abs(detector.gain_db(shift, C * factor) - 10.0) > 3.0


@pytest.mark.parametrize("shift", [-1e-3, math.nan, math.inf, None, "high"])
def test_bad_shift(shift):
    with pytest.raises(MeasurementError, match="shift"):
        detector.amplitude(shift, C)
    with pytest.raises(MeasurementError, match="shift"):
        detector.gain_db(shift, C)


@pytest.mark.parametrize("constant", [0.0, -0.4, math.nan, None])
def test_bad_constant(constant):
    with pytest.raises(MeasurementError, match="detector constant"):
        detector.amplitude(1e-3, constant)


def test_bad_amplitude():
    with pytest.raises(MeasurementError, match="amplitude"):
        detector.shift(-1e-3, C)
    with pytest.raises(MeasurementError, match="amplitude"):
        detector.fit_constant(1e-3, 0.0)


def test_bad_power_and_temperature():
    with pytest.raises(MeasurementError, match="input power"):
        detector.gain_db(1e-3, C, p_in_dbm=math.nan)
    with pytest.raises(MeasurementError, match="absolute zero"):
        detector.shift(1e-3, C, temp_c=-300)


def test_zero_shift_has_no_gain():
    with pytest.raises(MeasurementError, match="zero"):
        detector.gain_db(0.0, C)


def test_cli_gain():
    shift = detector.shift(31.6228e-3, C)
    result = run("--shift", repr(shift), "--constant", C)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "gain_db"
    assert float(value) == pytest.approx(10.0, abs=1e-4)


@pytest.mark.parametrize("args", [
    ["--shift", "-0.001", "--constant", "0.4"],
    ["--shift", "nan", "--constant", "0.4"],
    ["--shift", "0.001"],
])
def test_cli_error(args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
