import math

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from lna.device import fk, intrinsic_y, k_eq6, k_from_y, rg_poly
from lna.errors import MeasurementError

# small-signal values close to the input device at 6 mA
GM = 0.075
GDS = 0.006
CGS = 1.0e-12
CGD = 0.3e-12
RG = 20.0

FREQ = np.logspace(8, math.log10(12e9), 81)


def pi_model(freq, gm=GM, gds=GDS, cgs=CGS, cgd=CGD):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y = np.zeros((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (cgs + cgd)
    y[:, 0, 1] = -1j * omega * cgd
    y[:, 1, 0] = gm - 1j * omega * cgd
    y[:, 1, 1] = gds + 1j * omega * cgd
    return y


def k_through_s(y, rg):
    z = np.linalg.inv(y)
    z[:, 0, 0] += rg
    s = skrf.network.z2s(z, 50)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def piecewise_k(freq, corners, values):
    return np.interp(np.log(freq), np.log(corners), values)


def grid_with(corners):
    return np.unique(np.concatenate([FREQ, corners]))


# gate resistance

def test_rg_poly_one_end_contact():
    assert rg_poly(10, 0.15, 80) == pytest.approx(13.3889, rel=1e-4)


def test_rg_poly_both_ends_is_a_quarter():
    assert rg_poly(10, 0.15, 80, both_ends=True) == pytest.approx(3.3472, rel=1e-4)


def test_rg_poly_one_square_finger():
    assert rg_poly(0.45, 0.15, 1) == pytest.approx(48.2)
    assert rg_poly(0.45, 0.15, 1, sheet=100.0) == pytest.approx(100.0)


@pytest.mark.parametrize("args", [(0, 0.15, 10), (10, 0, 10), (10, 0.15, 0), (-5, 0.15, 10)])
def test_rg_poly_rejects_bad_geometry(args):
    with pytest.raises(ValueError):
        rg_poly(*args)


# stability factor from Y

def test_k_from_y_typed_value():
    y = np.array([[0.002 + 0.01j, -0.001j], [0.05 - 0.001j, 0.003 + 0.001j]])
    assert k_from_y(y)[0] == pytest.approx(0.259948, rel=1e-5)


def test_k_from_y_matches_s_parameter_form():
    y = pi_model(FREQ)
    np.testing.assert_allclose(k_from_y(y, RG), k_through_s(y, RG), rtol=1e-9)
    np.testing.assert_allclose(k_from_y(y), k_through_s(y, 0.0), rtol=1e-9)


def test_intrinsic_y_matches_pi_model():
    np.testing.assert_allclose(intrinsic_y(FREQ, GM, GDS, CGS, CGD), pi_model(FREQ), rtol=1e-12)


def test_k_from_y_rejects_garbled_input():
    y = pi_model(FREQ)
    y[3, 1, 1] = np.nan
    with pytest.raises(MeasurementError):
        k_from_y(y, RG)
    with pytest.raises(ValueError):
        k_from_y(np.ones((4, 3, 3)))
    with pytest.raises(ValueError):
        k_from_y(np.ones((0, 2, 2)))


# eq. 6 against the exact k of the same model

def test_k_eq6_exact_without_gate_resistance():
    np.testing.assert_allclose(k_eq6(FREQ, GM, GDS, CGS, CGD, 0.0), k_from_y(pi_model(FREQ)), rtol=1e-9)


@pytest.mark.parametrize(
    "gm, gds, cgs, cgd, rg",
    [(GM, GDS, CGS, CGD, RG), (0.09, 0.012, 1.2e-12, 0.25e-12, 15.0), (0.06, 0.004, 0.8e-12, 0.2e-12, 35.0)],
)
def test_k_eq6_matches_y_at_low_frequency(gm, gds, cgs, cgd, rg):
    freq = np.logspace(7, math.log10(2e8), 20)
    exact = k_from_y(pi_model(freq, gm, gds, cgs, cgd), rg)
    np.testing.assert_allclose(k_eq6(freq, gm, gds, cgs, cgd, rg), exact, rtol=5e-3)


def test_k_eq6_typed_values():
    assert k_eq6(5e9, GM, GDS, CGS, CGD, RG) == pytest.approx(1.149226, rel=1e-6)
    assert k_eq6(5e9, GM, GDS, CGS, CGD, RG, ri=10.0) == pytest.approx(1.232023, rel=1e-6)
    assert k_eq6(1e18, GM, GDS, CGS, CGD, RG) == pytest.approx(1.321905, rel=1e-6)


# f_k

def test_fk_single_crossing():
    k = piecewise_k(FREQ, [FREQ[0], FREQ[-1]], [0.2, 3.0])
    expected = math.exp(math.log(FREQ[0]) + (0.8 / 2.8) * math.log(FREQ[-1] / FREQ[0]))
    assert fk(FREQ, k) == pytest.approx(expected, rel=1e-9)


def test_fk_down_then_up_takes_upward_crossing():
    corners = [1e8, 1e9, 4e9, 12e9]
    freq = grid_with(corners)
    k = piecewise_k(freq, corners, [1.5, 0.5, 0.5, 2.0])
    assert fk(freq, k) == pytest.approx(4e9 * 3 ** (1 / 3), rel=1e-9)


def test_fk_up_then_down_takes_upward_crossing():
    corners = [1e8, 1e9, 4e9, 12e9]
    freq = grid_with(corners)
    k = piecewise_k(freq, corners, [0.5, 1.5, 1.5, 0.5])
    assert fk(freq, k) == pytest.approx(math.sqrt(1e8 * 1e9), rel=1e-9)


def test_fk_takes_last_upward_crossing():
    corners = [1e8, 1e9, 3e9, 12e9]
    freq = grid_with(corners)
    k = piecewise_k(freq, corners, [0.5, 1.5, 0.5, 1.5])
    assert fk(freq, k) == pytest.approx(math.sqrt(3e9 * 12e9), rel=1e-9)


def test_fk_crossing_on_a_grid_point():
    k = np.array([0.5, 1.0, 2.0])
    assert fk([1e9, 2e9, 4e9], k) == pytest.approx(2e9)


@pytest.mark.parametrize("level", [0.5, 1.5])
def test_fk_without_crossing_is_nan(level):
    assert math.isnan(fk(FREQ, np.full(FREQ.size, level)))


def test_fk_of_pi_model_matches_root():
    exact = brentq(lambda f: k_from_y(pi_model([f]), RG)[0] - 1.0, FREQ[0], FREQ[-1], xtol=1.0)
    assert fk(FREQ, k_from_y(pi_model(FREQ), RG)) == pytest.approx(exact, rel=2e-3)


@pytest.mark.parametrize(
    "freq, k",
    [
        ([], []),
        ([1e9], [0.5]),
        ([1e9, 2e9, 3e9], [0.5, np.nan, 1.5]),
        ([1e9, 2e9, 3e9], [0.5, np.inf, 1.5]),
        ([1e9, np.nan, 3e9], [0.5, 0.9, 1.5]),
        ([1e9, 2e9, 3e9], [0.5, 1.5]),
        ([3e9, 2e9, 1e9], [0.5, 0.9, 1.5]),
        ([0.0, 2e9, 3e9], [0.5, 0.9, 1.5]),
        ([[1e9, 2e9]], [[0.5, 1.5]]),
    ],
)
def test_fk_rejects_garbled_input(freq, k):
    with pytest.raises(MeasurementError):
        fk(freq, k)
