"""Rollett stability factor and S-parameter summary of a two-port."""

import argparse
import sys
import warnings
from pathlib import Path

import numpy as np
import skrf

from lna.errors import MeasurementError, one_line, print_figures

# ngspice prints seven significant digits, so a sweep that ends on a band edge
# can be written a few ppm short of it
EDGE_TOLERANCE = 1e-6


def _as_two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S array has shape {s.shape}, expected (n, 2, 2)")
    return s


def delta(s):
    """Magnitude of the determinant S11 S22 - S12 S21 at every point."""
    s = _as_two_port(s)
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def rollett_k(s):
    """Rollett stability factor k at every point.

    A unilateral point (S12 S21 = 0) gives an infinite k.
    """
    s = _as_two_port(s)
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta(s) ** 2
    denominator = 2 * np.abs(s[:, 0, 1] * s[:, 1, 0])
    with np.errstate(divide="ignore", invalid="ignore"):
        return numerator / denominator


def edwards_sinsky_mu(s):
    """Edwards-Sinsky factor mu at every point, the distance from the centre of the
    Smith chart to the nearest unstable source reflection; above 1 is unconditionally stable."""
    s = _as_two_port(s)
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - np.abs(s[:, 0, 0]) ** 2
    denominator = np.abs(s[:, 1, 1] - determinant * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0])
    return numerator / denominator


def _scan_rows(path):
    rows = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith(("#", "[")):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, a two-port line has 9"
            )
        for value in fields:
            try:
                float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: {value!r} is not a number") from None
        rows += 1
    return rows


def read_touchstone(path):
    """Read a 50 ohm two-port Touchstone file and return (freq in Hz, S)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    try:
        with warnings.catch_warnings(record=True) as caught:
            warnings.simplefilter("always")
            network = skrf.Network(str(path))
    except Exception as error:
        # skrf raises several exception types on a bad file and seldom names
        # the line, so the rows are scanned for a clearer reason first
        if path.suffix.lower() == ".s2p":
            _scan_rows(path)
        raise MeasurementError(
            f"{path}: not a readable Touchstone file ({one_line(error)})"
        ) from error
    if caught:
        raise MeasurementError(f"{path}: {one_line(caught[0].message)}")

    if network.nports != 2:
        raise MeasurementError(f"{path}: {network.nports}-port data, expected a two-port")
    freq = np.asarray(network.f, dtype=float)
    s = np.asarray(network.s, dtype=complex)
    if freq.size == 0:
        raise MeasurementError(f"{path}: no frequency points")

    # skrf takes a falling frequency as the start of a noise block and drops
    # the rows after it, so the rows read are counted against the file
    rows = _scan_rows(path)
    if rows != freq.size:
        raise MeasurementError(
            f"{path}: {rows} data lines but {freq.size} frequency points read "
            "(frequencies must rise on every line)"
        )

    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s)):
        bad = freq[~(np.isfinite(freq) & np.all(np.isfinite(s), axis=(1, 2)))]
        raise MeasurementError(f"{path}: NaN or infinite value at {bad[0]:.7g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise strictly")
    if not np.allclose(network.z0, 50.0):
        z0 = network.z0[~np.isclose(network.z0, 50.0)][0]
        shown = f"{z0.real:.6g}" if z0.imag == 0 else f"{z0:.6g}"
        raise MeasurementError(f"{path}: reference impedance {shown} ohm, expected 50 ohm")
    return freq, s


def _require_span(freq, low, high, what):
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        needed = f"{low:.7g} Hz" if low == high else f"{low:.7g} to {high:.7g} Hz"
        raise MeasurementError(
            f"data cover {freq[0]:.7g} to {freq[-1]:.7g} Hz, {what} needs {needed}"
        )


def _db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def _worst_in_band(freq, values_db, band):
    """Largest value over the points inside band and its edges, which are interpolated."""
    low, high = band
    inside = (freq > low) & (freq < high)
    edges = np.interp([low, high], freq, values_db)
    return float(np.max(np.concatenate([values_db[inside], edges])))


def _checked(freq, s):
    freq = np.asarray(freq, dtype=float)
    s = _as_two_port(s)
    if freq.ndim != 1 or freq.size != s.shape[0]:
        raise MeasurementError(f"{freq.size} frequencies for {s.shape[0]} S matrices")
    if freq.size == 0:
        raise MeasurementError("no frequency points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s)):
        raise MeasurementError("NaN or infinite value in the data")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequencies do not rise strictly")
    return freq, s


def summary(freq, s, band=(0.1e9, 12e9), f0=2.44e9, match_band=(2.40e9, 2.48e9), in_band=None):
    """Return k_min, delta_max, s21_db, s11_max_db, s22_max_db and s21_tilt_db as a dict.

    k and |delta| are taken at the points inside band. S21 is interpolated in
    dB at f0. The worst S11 and S22 are taken over the points inside
    match_band and the band edges, which are interpolated in dB. The tilt is
    S21 at the upper edge of match_band less S21 at its lower edge. in_band,
    a finer sweep (freq, s) over match_band, gives the last three in place of
    the main sweep.
    """
    freq, s = _checked(freq, s)
    _require_span(freq, *band, "the stability band")
    _require_span(freq, f0, f0, "the gain frequency")
    _require_span(freq, *match_band, "the match band")
    match_freq, match_s = (freq, s) if in_band is None else _checked(*in_band)
    if in_band is not None:
        _require_span(match_freq, *match_band, "the match band")

    low, high = band
    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    k = rollett_k(s[inside])
    if np.any(np.isnan(k)):
        raise MeasurementError(f"k is undefined at {freq[inside][np.isnan(k)][0]:.7g} Hz")

    band_low_db, band_high_db = np.interp(match_band, match_freq, _db(match_s[:, 1, 0]))

    return {
        "k_min": float(np.min(k)),
        "delta_max": float(np.max(delta(s[inside]))),
        "s21_db": float(np.interp(f0, freq, _db(s[:, 1, 0]))),
        "s11_max_db": _worst_in_band(match_freq, _db(match_s[:, 0, 0]), match_band),
        "s22_max_db": _worst_in_band(match_freq, _db(match_s[:, 1, 1]), match_band),
        "s21_tilt_db": float(band_high_db - band_low_db),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lna.stability",
        description="Stability factor, |delta|, S21, its tilt, S11 and S22 of a two-port Touchstone file.",
    )
    parser.add_argument("file", help="two-port Touchstone file (.s2p)")
    parser.add_argument("--band", help="finer sweep over 2.40 to 2.48 GHz for S11, S22 and the tilt (.s2p)")
    args = parser.parse_args(argv)

    def figures():
        in_band = read_touchstone(args.band) if args.band else None
        return summary(*read_touchstone(args.file), in_band=in_band)

    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
