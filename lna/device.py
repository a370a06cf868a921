import numpy as np

from lna.errors import MeasurementError

POLY_SHEET_OHM = 48.2


def rg_poly(finger_width_um, length_um, fingers, sheet=POLY_SHEET_OHM, both_ends=False):
    """Effective gate resistance of a multi-finger gate (distributed poly, W/3L per finger)."""
    if finger_width_um <= 0 or length_um <= 0 or fingers < 1 or sheet <= 0:
        raise ValueError("finger width, length, finger count and sheet resistance must be positive")
    finger = sheet * finger_width_um / (3.0 * length_um)
    if both_ends:
        finger /= 4.0
    return finger / fingers


def _as_y(y):
    y = np.asarray(y, dtype=complex)
    if y.ndim == 2:
        y = y[np.newaxis]
    if y.ndim != 3 or y.shape[1:] != (2, 2) or y.shape[0] == 0:
        raise ValueError(f"expected Y parameters of shape (n, 2, 2), got {y.shape}")
    if not np.all(np.isfinite(y)):
        raise MeasurementError("Y parameters contain non-finite values")
    return y


def add_series_gate(y, rg):
    """Y parameters after a series resistor rg is placed in front of port 1."""
    y = _as_y(y)
    if rg == 0:
        return y.copy()

    # same result as adding rg to Z11, without inverting a possibly singular Y
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    scale = 1.0 / (1.0 + rg * y11)
    out = np.empty_like(y)
    out[:, 0, 0] = y11 * scale
    out[:, 0, 1] = y12 * scale
    out[:, 1, 0] = y21 * scale
    out[:, 1, 1] = y22 - rg * y12 * y21 * scale
    return out


def k_from_y(y, rg=0.0):
    """Rollett stability factor from Y parameters (n, 2, 2), optionally with series gate resistance."""
    y = add_series_gate(y, rg)
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    loop = y12 * y21
    if np.any(loop == 0):
        raise MeasurementError("y12*y21 is zero, k is undefined for a unilateral two-port")

    # eq. 5 of "An investigation on RF CMOS stability related to bias and scaling"
    # is printed without the factor 2, which the Rollett form needs
    return (2.0 * y11.real * y22.real - loop.real) / np.abs(loop)


def intrinsic_y(freq, gm, gds, cgs, cgd):
    """Y parameters of the quasi-static common-source model (gm, gds, cgs, cgd), shape (n, 2, 2)."""
    omega = 2.0 * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    y = np.empty((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * (cgs + cgd)
    y[:, 0, 1] = -1j * omega * cgd
    y[:, 1, 0] = gm - 1j * omega * cgd
    y[:, 1, 1] = gds + 1j * omega * cgd
    return y


def k_eq6(freq, gm, gds, cgs, cgd, rg, ri=0.0):
    """k of the intrinsic MOSFET model with gate resistance, second-order approximation in frequency.

    Follows eq. 6 of "An investigation on RF CMOS stability related to bias and
    scaling" (section 3.1), with Cg = cgs + cgd. The approximation holds only
    while omega * rg * Cg is small; near f_k it tends towards a constant just
    above 1 and places f_k too high.
    """
    omega = 2.0 * np.pi * np.asarray(freq, dtype=float)
    cg = cgs + cgd
    numerator = 2 * rg * gds * cg**2 + 2 * ri * gds * cgs**2 + 2 * rg * gm * cg * cgd + cgd**2
    feedback = cgd**2 + 2 * rg * gm * cg * cgd
    return numerator / np.sqrt(feedback**2 + (gm * cgd / omega) ** 2)


def fk(freq, k):
    """Frequency of the last upward crossing of k through 1, interpolated linearly in log f.

    Returns NaN when k has no upward crossing inside the frequency range.
    """
    freq = np.asarray(freq, dtype=float)
    k = np.asarray(k, dtype=float)
    if freq.ndim != 1 or freq.shape != k.shape:
        raise MeasurementError(f"freq and k must be 1-D of equal length, got {freq.shape} and {k.shape}")
    if freq.size < 2:
        raise MeasurementError("at least two frequency points are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(k))):
        raise MeasurementError("freq or k contains non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("freq must be positive and strictly increasing")

    upward = np.nonzero((k[:-1] < 1.0) & (k[1:] >= 1.0))[0]
    if upward.size == 0:
        return float("nan")
    i = upward[-1]
    log_f = np.log(freq[i : i + 2])
    fraction = (1.0 - k[i]) / (k[i + 1] - k[i])
    return float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
