import math

import pytest

from lna import noise
from lna.errors import MeasurementError


def test_noiseless_amplifier_reads_zero_db_at_any_temperature():
    assert noise.noise_figure_db(1e-9, 1e-9, 85.0) == pytest.approx(0.0, abs=1e-12)


def test_equal_excess_at_290_k_is_3_db():
    nf = noise.noise_figure_db(math.sqrt(2) * 1e-9, 1e-9, 290.0 - 273.15)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_source_share_is_scaled_to_290_k():
    # same densities at 85 C: the source made 358.15/290 of its 290 K noise
    nf = noise.noise_figure_db(math.sqrt(2) * 1e-9, 1e-9, 85.0)
    assert nf == pytest.approx(10 * math.log10(1 + 358.15 / 290.0), abs=1e-9)
    assert nf > 3.4


def test_swapped_inputs_fail():
    with pytest.raises(MeasurementError, match="swapped"):
        noise.noise_figure_db(1e-9, 2e-9, 27.0)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_densities(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_spectrum = 3.8e-09\nonoise_rsource 2.1e-09\n")
    with pytest.raises(MeasurementError, match=":2:"):
        noise.read_densities(garbled)
    short = tmp_path / "short.txt"
    short.write_text("onoise_spectrum = 3.8e-09\n")
    with pytest.raises(MeasurementError, match="onoise_rsource"):
        noise.read_densities(short)
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(float("nan"), 1e-9, 27.0)


def test_printed_file_round_trip(tmp_path):
    printed = tmp_path / "noise.txt"
    printed.write_text("onoise_spectrum = 2.000000e-09\nonoise_rsource = 1.000000e-09\n")
    total, source = noise.read_densities(printed)
    assert (total, source) == (2e-9, 1e-9)
    assert noise.noise_figure_db(total, source, 16.85) == pytest.approx(10 * math.log10(4), abs=1e-9)
