import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lna.errors import MeasurementError
from lna.stability import delta, edwards_sinsky_mu, read_touchstone, rollett_k, summary

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

# pi pad of 100 ohm shunt arms and a 50 ohm series arm in 50 ohm:
# S11 = S22 = -1/21, S21 = S12 = 8/21, |delta| = 1/7, k = 448/128
PAD = np.array([[-1 / 21, 8 / 21], [8 / 21, -1 / 21]], dtype=complex)
PAD_K = 3.5
PAD_DELTA = 1 / 7
PAD_S21_DB = -8.382586
PAD_S11_DB = -26.444386

# transistor-like, near unilateral: delta = 0.24 - 0.2 = 0.04,
# k = (1 - 0.36 - 0.16 + 0.0016) / 0.4 = 1.204
DEVICE = np.array([[0.6j, 0.1], [2.0, -0.4j]])
DEVICE_K = 1.204
DEVICE_DELTA = 0.04

# potentially unstable: delta = 0.56 - 0.6 = -0.04,
# k = (1 - 0.64 - 0.49 + 0.0016) / 1.2 = -0.107
UNSTABLE = np.array([[0.8, 0.2], [3.0, 0.7]], dtype=complex)
UNSTABLE_K = -0.107

FREQ = np.array([0.1e9, 1e9, 2.4e9, 2.44e9, 2.48e9, 6e9, 12e9])


def flat(matrix, freq=FREQ):
    return np.repeat(matrix[np.newaxis], len(freq), axis=0)


def run(*args):
    return subprocess.run(
        [sys.executable, "-m", "lna.stability", *map(str, args)],
        cwd=ROOT, capture_output=True, text=True,
    )


# known answers

def test_pad_k_and_delta():
    s = flat(PAD)
    assert rollett_k(s) == pytest.approx(np.full(len(FREQ), PAD_K), rel=1e-12)
    assert delta(s) == pytest.approx(np.full(len(FREQ), PAD_DELTA), rel=1e-12)


def test_device_k_and_delta():
    assert rollett_k(DEVICE[np.newaxis])[0] == pytest.approx(DEVICE_K, rel=1e-12)
    assert delta(DEVICE[np.newaxis])[0] == pytest.approx(DEVICE_DELTA, rel=1e-12)


def test_unstable_k_and_delta():
    assert rollett_k(UNSTABLE[np.newaxis])[0] == pytest.approx(UNSTABLE_K, rel=1e-12)
    assert delta(UNSTABLE[np.newaxis])[0] == pytest.approx(0.04, rel=1e-12)


def test_pad_summary():
    figures = summary(FREQ, flat(PAD))
    assert figures["k_min"] == pytest.approx(PAD_K, rel=1e-12)
    assert figures["delta_max"] == pytest.approx(PAD_DELTA, rel=1e-12)
    assert figures["s21_db"] == pytest.approx(PAD_S21_DB, abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(PAD_S11_DB, abs=1e-5)
    assert figures["s22_max_db"] == pytest.approx(PAD_S11_DB, abs=1e-5)
    assert figures["s21_tilt_db"] == pytest.approx(0.0, abs=1e-9)


# mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D the complex determinant:
# pad (440/441) / (8/147 + 64/441) = 5, device 0.64 / (0.376 + 0.2) = 10/9,
# unstable 0.36 / (0.732 + 0.6) = 0.27027
def test_mu_known_answers():
    assert edwards_sinsky_mu(flat(PAD)) == pytest.approx(np.full(len(FREQ), 5.0), rel=1e-12)
    assert edwards_sinsky_mu(DEVICE[np.newaxis])[0] == pytest.approx(10 / 9, rel=1e-12)
    assert edwards_sinsky_mu(UNSTABLE[np.newaxis])[0] == pytest.approx(0.36 / 1.332, rel=1e-12)


# with the ports swapped mu becomes the output's mu', (1 - 0.16) / (0.584 + 0.2) for the
# device, which differs from mu but agrees with it about stability
def test_mu_swapped_ports():
    swapped = DEVICE[::-1, ::-1][np.newaxis]
    assert edwards_sinsky_mu(swapped)[0] == pytest.approx(0.84 / 0.784, rel=1e-12)
    assert edwards_sinsky_mu(UNSTABLE[::-1, ::-1][np.newaxis])[0] < 1


def test_mu_bad_array_shape():
    with pytest.raises(MeasurementError):
        edwards_sinsky_mu(np.zeros((3, 3)))


def test_unilateral_point_has_infinite_k():
    s = np.array([[[0.5, 0.0], [2.0, 0.3]]], dtype=complex)
    assert rollett_k(s)[0] == np.inf


# port swap

def test_swapped_ports_keep_k_and_delta():
    s = flat(DEVICE)
    swapped = s[:, ::-1, ::-1]
    assert swapped[0, 1, 0] == DEVICE[0, 1]
    assert rollett_k(swapped) == pytest.approx(rollett_k(s), rel=1e-12)
    assert delta(swapped) == pytest.approx(delta(s), rel=1e-12)

    forward = summary(FREQ, s)
    reverse = summary(FREQ, swapped)
    assert forward["k_min"] == pytest.approx(reverse["k_min"], rel=1e-12)
    assert forward["delta_max"] == pytest.approx(reverse["delta_max"], rel=1e-12)
    assert forward["s21_db"] == pytest.approx(6.0206, abs=1e-4)
    assert reverse["s21_db"] == pytest.approx(-20.0, abs=1e-9)
    # |S22| = 0.4 becomes the input
    assert forward["s11_max_db"] == pytest.approx(-4.4370, abs=1e-4)
    assert reverse["s11_max_db"] == pytest.approx(-7.9588, abs=1e-4)
    assert forward["s22_max_db"] == pytest.approx(-7.9588, abs=1e-4)
    assert reverse["s22_max_db"] == pytest.approx(-4.4370, abs=1e-4)


# least k over the band

@pytest.mark.parametrize("worst", [0, len(FREQ) - 1])
def test_k_min_finds_worst_point(worst):
    s = flat(PAD)
    s[3] = DEVICE
    s[worst] = UNSTABLE
    figures = summary(FREQ, s)
    assert figures["k_min"] == pytest.approx(UNSTABLE_K, rel=1e-12)
    assert figures["delta_max"] == pytest.approx(PAD_DELTA, rel=1e-12)


def test_k_min_ignores_points_outside_band():
    freq = np.append(FREQ, 20e9)
    s = flat(PAD, freq)
    s[-1] = UNSTABLE
    assert summary(freq, s)["k_min"] == pytest.approx(PAD_K, rel=1e-12)


# interpolation

def magnitudes(s11_db, s21_db, s22_db=None):
    s = np.zeros((len(s11_db), 2, 2), dtype=complex)
    s[:, 0, 0] = 10 ** (np.asarray(s11_db) / 20)
    s[:, 1, 0] = 10 ** (np.asarray(s21_db) / 20)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.1 if s22_db is None else 10 ** (np.asarray(s22_db) / 20)
    return s


BAND_FREQ = np.array([0.1e9, 2.0e9, 2.42e9, 2.46e9, 3.0e9, 12e9])


def test_s21_interpolated_in_db():
    s = magnitudes([-20, -20, -15, -14, -20, -20], [0, 5, 12, 14, 5, 0])
    # linear interpolation of |S21| would give 13.058 dB
    assert summary(BAND_FREQ, s)["s21_db"] == pytest.approx(13.0, abs=1e-9)


def test_s11_worst_at_interpolated_edge():
    s = magnitudes([-20, -20, -15, -14, 0, 0], [10] * 6)
    # 2.48 GHz edge: -14 + 14 * 0.02 / 0.54, and 3 GHz lies outside the band
    assert summary(BAND_FREQ, s)["s11_max_db"] == pytest.approx(-13.481481, abs=1e-6)


def test_s11_worst_at_inside_point():
    s = magnitudes([-20, -20, -15, -14, -30, -30], [10] * 6)
    assert summary(BAND_FREQ, s)["s11_max_db"] == pytest.approx(-14.0, abs=1e-9)


def test_s22_worst_at_interpolated_edge():
    s = magnitudes([-30] * 6, [10] * 6, [-20, -20, -15, -14, 0, 0])
    figures = summary(BAND_FREQ, s)
    assert figures["s22_max_db"] == pytest.approx(-13.481481, abs=1e-6)
    assert figures["s11_max_db"] == pytest.approx(-30.0, abs=1e-9)


def test_s22_worst_at_inside_point():
    s = magnitudes([-12] * 6, [10] * 6, [-20, -20, -15, -14, -30, -30])
    figures = summary(BAND_FREQ, s)
    assert figures["s22_max_db"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-9)


# S21 falling by 25 dB/GHz through the band, and the same rising, so the
# interpolated edges at 2.40 and 2.48 GHz give exactly -2 and +2 dB
@pytest.mark.parametrize("slope", [-25.0, 25.0])
def test_s21_tilt_keeps_its_sign(slope):
    s21_db = 14 + slope * (BAND_FREQ - 2.44e9) / 1e9
    s = magnitudes([-20] * 6, s21_db)
    figures = summary(BAND_FREQ, s)
    assert figures["s21_tilt_db"] == pytest.approx(slope * 0.08, abs=1e-9)
    assert figures["s21_db"] == pytest.approx(14.0, abs=1e-9)


# band coverage

@pytest.mark.parametrize("freq, band", [
    (np.array([2.42e9, 2.46e9, 3.0e9, 12e9]), (2.42e9, 12e9)),
    (np.array([0.1e9, 2.0e9, 2.42e9, 2.46e9]), (0.1e9, 2.46e9)),
])
def test_sweep_that_misses_the_match_band(freq, band):
    with pytest.raises(MeasurementError, match="match band"):
        summary(freq, flat(PAD, freq), band=band)


def test_narrow_file_does_not_cover_band():
    freq, s = read_touchstone(CASES / "pi_pad_narrow.s2p")
    with pytest.raises(MeasurementError, match="stability band"):
        summary(freq, s)


@pytest.mark.parametrize("freq", [FREQ[1:], FREQ[:-1]])
def test_band_end_missing(freq):
    with pytest.raises(MeasurementError, match="stability band"):
        summary(freq, flat(PAD, freq))


def test_band_edge_written_a_little_short():
    freq = FREQ.copy()
    freq[-1] = 1.1999999e10
    assert summary(freq, flat(PAD, freq))["k_min"] == pytest.approx(PAD_K)


def test_bad_array_shape():
    with pytest.raises(MeasurementError, match="shape"):
        rollett_k(np.zeros((3, 3, 3)))


# files

def test_read_ngspice_style_file():
    freq, s = read_touchstone(CASES / "pi_pad.s2p")
    assert freq == pytest.approx(FREQ, rel=1e-12)
    assert s.shape == (7, 2, 2)
    assert s[3] == pytest.approx(PAD, abs=1e-7)


def test_file_summary():
    figures = summary(*read_touchstone(CASES / "pi_pad.s2p"))
    assert figures["k_min"] == pytest.approx(PAD_K, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(PAD_DELTA, rel=1e-5)
    assert figures["s21_db"] == pytest.approx(PAD_S21_DB, abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(PAD_S11_DB, abs=1e-5)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="absent.s2p: no such file"):
        read_touchstone(tmp_path / "absent.s2p")


def test_short_line_is_named():
    with pytest.raises(MeasurementError, match=r"pi_pad_garbled\.s2p:8: 6 fields"):
        read_touchstone(CASES / "pi_pad_garbled.s2p")


def pad_text():
    return (CASES / "pi_pad.s2p").read_text()


def test_text_in_a_line_is_named(tmp_path):
    path = tmp_path / "text.s2p"
    path.write_text(pad_text().replace("3.809524e-01", "x.809524e-01", 1))
    with pytest.raises(MeasurementError, match=r"text\.s2p:5: 'x\.809524e-01' is not a number"):
        read_touchstone(path)


def test_not_touchstone(tmp_path):
    path = tmp_path / "notes.s2p"
    path.write_text("gain looks fine\n")
    with pytest.raises(MeasurementError, match="notes.s2p"):
        read_touchstone(path)


def test_nan_value(tmp_path):
    path = tmp_path / "nan.s2p"
    path.write_text(pad_text().replace("3.809524e-01", "nan", 1))
    with pytest.raises(MeasurementError, match="NaN or infinite value at 1e"):
        read_touchstone(path)


def test_one_port_file(tmp_path):
    path = tmp_path / "input.s1p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 0.0\n2e9 0.2 0.0\n")
    with pytest.raises(MeasurementError, match="1-port"):
        read_touchstone(path)


def test_no_frequency_points(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("!2-port S-parameter file\n# Hz S RI R 50\n")
    with pytest.raises(MeasurementError, match="no frequency points"):
        read_touchstone(path)


def test_falling_frequency(tmp_path):
    lines = pad_text().splitlines(keepends=True)
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "falling.s2p"
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="frequencies must rise"):
        read_touchstone(path)


def test_reference_impedance(tmp_path):
    path = tmp_path / "r75.s2p"
    path.write_text(pad_text().replace("R 50", "R 75"))
    with pytest.raises(MeasurementError, match="75 ohm"):
        read_touchstone(path)


# command line

def test_cli_figures():
    result = run(CASES / "pi_pad.s2p")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "k_min", "delta_max", "s21_db", "s11_max_db", "s22_max_db", "s21_tilt_db",
    ]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values[:5] == pytest.approx([PAD_K, PAD_DELTA, PAD_S21_DB, PAD_S11_DB, PAD_S11_DB], rel=1e-5)
    assert values[5] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["pi_pad_narrow.s2p", "pi_pad_garbled.s2p", "absent.s2p"])
def test_cli_error(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("error: ")


# finer sweep over the match band

def band_sweep(s11_db, s22_db, s21_db):
    freq = np.linspace(2.40e9, 2.48e9, 5)
    return freq, magnitudes(s11_db, s21_db, s22_db)


def test_band_sweep_gives_match_and_tilt():
    coarse = magnitudes([-30] * 6, [10] * 6, [-30] * 6)
    # a peak of S22 at 2.46 GHz that the coarse points cannot see, and S21 rising 1 dB
    in_band = band_sweep([-20, -21, -22, -21, -20.5], [-25, -20, -18, -11, -19], [13.5, 13.75, 14.0, 14.25, 14.5])
    figures = summary(BAND_FREQ, coarse, in_band=in_band)
    assert figures["s22_max_db"] == pytest.approx(-11.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    assert figures["s21_tilt_db"] == pytest.approx(1.0, abs=1e-9)
    # S21 at 2.44 GHz, k and delta still come from the main sweep
    assert figures["s21_db"] == pytest.approx(10.0, abs=1e-9)


def test_band_sweep_falling_tilt():
    coarse = magnitudes([-30] * 6, [10] * 6, [-30] * 6)
    in_band = band_sweep([-20] * 5, [-20] * 5, [14.5, 14.25, 14.0, 13.75, 13.5])
    assert summary(BAND_FREQ, coarse, in_band=in_band)["s21_tilt_db"] == pytest.approx(-1.0, abs=1e-9)


def test_band_sweep_that_misses_the_band():
    coarse = magnitudes([-30] * 6, [10] * 6, [-30] * 6)
    freq = np.linspace(2.41e9, 2.48e9, 5)
    with pytest.raises(MeasurementError, match="match band"):
        summary(BAND_FREQ, coarse, in_band=(freq, magnitudes([-20] * 5, [14] * 5, [-20] * 5)))
    with pytest.raises(MeasurementError, match="NaN"):
        summary(BAND_FREQ, coarse, in_band=band_sweep([-20] * 5, [float("nan")] * 5, [14] * 5))


def test_cli_band_file(tmp_path):
    result = run(CASES / "pi_pad.s2p", "--band", CASES / "pi_pad.s2p")
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.splitlines()) == 6
    missing = run(CASES / "pi_pad.s2p", "--band", tmp_path / "absent.s2p")
    assert missing.returncode != 0
    assert missing.stderr.startswith("error: ")
