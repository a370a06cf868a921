import math
from pathlib import Path

import numpy as np
import pytest

from lna import model
from lna.errors import MeasurementError
from lna.printed import read_wrdata

K = 1.380649e-23
T0_C = 290.0 - 273.15
OMEGA = 2 * math.pi * 2.44e9
TOP = Path(__file__).resolve().parent.parent / "spice" / "lna_top.sp"


# an ideal input loop: source, cin, lg and rg in series into an ideal device
# (cgs and gm, drain noise 4 k T gamma gm) with ls from its source to ground
SOURCE, RG, GM, CGS, CIN, GAMMA = 50.0, 5.0, 0.1, 1e-12, 10e-12, 2 / 3
OMEGA_T = GM / CGS
LS = (SOURCE - RG) / OMEGA_T
LG = (1 / CIN + 1 / CGS) / OMEGA**2 - LS


def ideal_device(temp_c, gds=1e-9):
    jwc = 1j * OMEGA * CGS
    y = np.array([[jwc, 0, -jwc], [GM, gds, -GM - gds], [-jwc - GM, -gds, jwc + GM + gds]])
    drain = 4 * K * (temp_c + 273.15) * GAMMA * GM
    cy = drain * np.array([[0, 0, 0], [0, 1, -1], [0, -1, 1]], dtype=complex)
    return y, cy


def ideal_loop(temp_c=T0_C):
    input_network = model.cascade(
        model.series(1 / (1j * OMEGA * CIN), temp_c),
        model.series(1j * OMEGA * LG, temp_c),
        model.series(RG, temp_c),
    )
    output_network = model.TwoPort(np.eye(2, dtype=complex), np.zeros((2, 2), dtype=complex))
    y, cy = ideal_device(temp_c)
    return model.Amplifier(input_network, y, cy, 1j * OMEGA * LS, output_network, temp_c)


def test_ideal_loop_gain_at_resonance():
    # the loop's resistance is the source, rg and omega_t ls, so the gain is
    # 2 RL (omega_t / omega) over that sum
    loop = SOURCE + RG + OMEGA_T * LS
    expected = 20 * math.log10(2 * 50 * (OMEGA_T / OMEGA) / loop)
    assert ideal_loop().s21_db() == pytest.approx(expected, abs=1e-5)
    assert expected == pytest.approx(20 * math.log10(6.5227), abs=1e-3)


def test_ideal_loop_noise_figure_at_290_k():
    # rg adds its own noise, and the drain noise reaches the output reduced by
    # (source + rg) over the loop's resistance
    excess = RG / SOURCE + GAMMA * GM * (SOURCE + RG) ** 2 * (OMEGA / OMEGA_T) ** 2 / SOURCE
    assert ideal_loop().nf_db() == pytest.approx(10 * math.log10(1 + excess), abs=1e-5)
    assert excess == pytest.approx(0.1 + 0.0948, abs=2e-4)


def test_ideal_loop_noise_scales_with_temperature():
    hot = ideal_loop(85.0).nf_db()
    excess = (RG / SOURCE + GAMMA * GM * (SOURCE + RG) ** 2 * (OMEGA / OMEGA_T) ** 2 / SOURCE) * 358.15 / 290.0
    assert hot == pytest.approx(10 * math.log10(1 + excess), abs=1e-5)


def test_ideal_loop_gate_voltage():
    # the gate current is the emf over the loop's resistance, across cgs
    expected = 1 / (OMEGA * CGS * (SOURCE + RG + OMEGA_T * LS))
    assert abs(ideal_loop().gate_transfer()) == pytest.approx(expected, rel=1e-6)


def pad(attenuation_db):
    """Matched pi pad: shunt, series, shunt resistors, admittances by hand."""
    k = 10 ** (attenuation_db / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k * k - 1) / (2 * k)
    y = np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]], dtype=complex)
    return k, y


@pytest.mark.parametrize("attenuation_db", [3.0, 6.0, 10.0])
def test_pad_noise_figure_is_its_loss(attenuation_db):
    k, y = pad(attenuation_db)
    part = model.from_admittance(y, 4 * K * 290.0 * y.real)
    assert abs(model.s21(part)) == pytest.approx(1 / k, rel=1e-9)
    assert model.db(model.noise_factor(part)) == pytest.approx(attenuation_db, abs=1e-9)


def test_hot_pad_and_pads_in_cascade():
    k, y = pad(6.0)
    hot = model.from_admittance(y, 4 * K * 358.15 * y.real)
    assert model.noise_factor(hot) == pytest.approx(1 + (k * k - 1) * 358.15 / 290.0, rel=1e-9)
    cold = model.from_admittance(y, 4 * K * 290.0 * y.real)
    both = model.cascade(cold, cold)
    assert model.db(model.noise_factor(both)) == pytest.approx(12.0, abs=1e-9)


def test_impedance_form_agrees_with_admittance_form():
    _, y = pad(6.0)
    cy = 4 * K * 290.0 * y.real
    z = np.linalg.inv(y)
    by_z = model.from_impedance(z, z @ cy @ z.conj().T)
    by_y = model.from_admittance(y, cy)
    assert np.allclose(by_z.chain, by_y.chain)
    assert np.allclose(by_z.noise, by_y.noise, rtol=1e-9, atol=0)


def test_closing_a_port_of_a_tee():
    # 10 ohm arms from ports 1 and 2 to port 3, which has 30 ohm to ground:
    # closing port 3 with 20 ohm leaves the arms over 12 ohm
    y3 = np.linalg.inv(np.array([[10 + 30, 30, 30], [30, 10 + 30, 30], [30, 30, 30]], dtype=complex))
    cy3 = 4 * K * 290.0 * y3.real
    reduced, noise = model.terminate(y3, cy3, 1 / 20, T0_C)
    expected = np.linalg.inv(np.array([[22, 12], [12, 22]], dtype=complex))
    assert np.allclose(reduced, expected)
    assert np.allclose(noise, 4 * K * 290.0 * expected.real, rtol=1e-9, atol=0)


def test_known_cubic_gives_its_intercept():
    volts = np.linspace(-0.02, 0.02, 41)
    amps = 8e-3 + 0.1 * volts + 0.4 * volts**2 - 0.3 * volts**3
    a0, a1, a2, a3 = model.cubic(volts, amps)
    assert (a0, a1, a2, a3) == pytest.approx((8e-3, 0.1, 0.4, -0.3), rel=1e-6)
    gate = model.gate_iip3_v(a1, a3)
    assert gate == pytest.approx(2 / 3, rel=1e-6)

    # half the emf reaches the gate, so the emf at the intercept is 4/3 V
    assert model.available_power_dbm(gate, 0.5) == pytest.approx(10 * math.log10((4 / 3) ** 2 / 400 / 1e-3), abs=1e-6)
    assert model.available_power_dbm(gate, -0.5j) == pytest.approx(6.4782, abs=1e-4)


def test_cubic_needs_a_clean_sweep():
    volts = np.linspace(-0.02, 0.02, 41)
    with pytest.raises(MeasurementError, match="too few"):
        model.cubic(volts[:5], volts[:5])
    with pytest.raises(MeasurementError):
        model.cubic(volts, volts[:-1])
    bad = volts.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        model.cubic(volts, bad)
    with pytest.raises(MeasurementError, match="no intercept"):
        model.gate_iip3_v(0.1, 0.0)


def test_largest_step_either_way():
    rising = [12.3, 12.6, 13.3, 13.4]
    assert model.largest_step(rising) == pytest.approx(0.7)
    assert model.largest_step(rising[::-1]) == pytest.approx(0.7)
    assert model.largest_step([14.0, 13.1, 13.3]) == pytest.approx(0.9)
    with pytest.raises(MeasurementError):
        model.largest_step([14.0])
    with pytest.raises(MeasurementError):
        model.largest_step([14.0, float("nan")])


def test_worst_error_keeps_its_sign():
    assert model.worst_error([0.12, -0.31]) == pytest.approx(-0.31)
    assert model.worst_error([-0.31, 0.12]) == pytest.approx(-0.31)
    assert model.worst_error([0.27, -0.04]) == pytest.approx(0.27)
    assert model.worst_error([-0.04, 0.27]) == pytest.approx(0.27)
    with pytest.raises(MeasurementError):
        model.worst_error([])
    with pytest.raises(MeasurementError):
        model.worst_error([0.1, float("nan")])


def test_interpolation_in_current():
    currents = [5e-3, 6.5e-3, 8e-3, 11e-3]
    values = [np.array([[2 + 3 * i + 50 * i * i, 1j * i]]) for i in currents]
    for order in (currents, currents[::-1]):
        ordered = [values[currents.index(i)] for i in order]
        result = model.at_current(order, ordered, 7e-3)
        assert result[0, 0] == pytest.approx(2 + 3 * 7e-3 + 50 * 49e-6)
        assert result[0, 1] == pytest.approx(7e-3j)
    with pytest.raises(MeasurementError, match="outside"):
        model.at_current(currents, values, 12e-3)
    with pytest.raises(MeasurementError, match="within 2 %"):
        model.at_current([5e-3, 5.05e-3, 8e-3], values[:3], 6e-3)


def test_correlation_from_terminated_runs():
    # densities worked out as E|a . i|^2 for each run's coefficients a
    cy = np.array([[2.0, 0.5 + 0.8j, -0.3j], [0.5 - 0.8j, 3.0, -1.2 + 0.4j], [0.3j, -1.2 - 0.4j, 1.5]])
    r, x = 0.01, 0.012

    def density(coefficients):
        a = np.array(coefficients, dtype=complex)
        return float(np.real(a @ cy @ a.conj()))

    diagonal = [np.array([density([r if n == k else 0 for n in range(3)])]) for k in range(3)]
    resistive, reactive = {}, {}
    for k, l in ((0, 1), (0, 2), (1, 2)):
        a = [0j] * 3
        a[k], a[l] = r, -r
        resistive[k, l] = np.array([density(a)])
        a[l] = -1j * x
        reactive[k, l] = np.array([density(a)])
    found = model.correlation(diagonal, resistive, reactive, r, np.array([x]))
    assert np.allclose(found[0], cy, rtol=1e-9, atol=1e-9)

    del reactive[1, 2]
    with pytest.raises(MeasurementError, match="ports 2 and 3"):
        model.correlation(diagonal, resistive, reactive, r, np.array([x]))


WRDATA = """ frequency       y_1_1           y_1_1           cy_1_1          cy_1_1
 2.43000000e+09  1.50000000e-02 -1.27821730e-18  2.48640992e-22  0.00000000e+00
 2.44000000e+09  1.50000000e-02  1.82602471e-02  2.48640992e-22  0.00000000e+00
"""


def test_wrdata_is_read_as_complex_vectors(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(WRDATA)
    vectors = read_wrdata(path)
    assert list(vectors["scale"]) == [2.43e9, 2.44e9]
    assert vectors["y_1_1"][1] == pytest.approx(1.5e-2 + 1.82602471e-2j)
    assert model.port_matrix(vectors, (1,), "cy")[0, 0, 0] == pytest.approx(2.48640992e-22)
    assert model.frequency_index(vectors["scale"]) == 1
    assert model.frequency_index(vectors["scale"][::-1]) == 0


def test_truncated_or_garbled_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(WRDATA[:-30])
    with pytest.raises(MeasurementError, match=":3: 4 fields"):
        read_wrdata(truncated)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(WRDATA.replace("1.82602471e-02", "1.826O2471e-02"))
    with pytest.raises(MeasurementError, match="garbled.txt"):
        read_wrdata(garbled)
    header = tmp_path / "header.txt"
    header.write_text(WRDATA.splitlines()[0] + "\n")
    with pytest.raises(MeasurementError, match="no data"):
        read_wrdata(header)


def test_missing_vector_or_frequency_fails(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(WRDATA)
    vectors = read_wrdata(path)
    with pytest.raises(MeasurementError, match="no y_1_2"):
        model.port_matrix(vectors, (1, 2), "y", path)
    with pytest.raises(MeasurementError, match="no point at"):
        model.frequency_index([2.43e9, 2.45e9])


def test_top_level_parts_and_values():
    parts = model.parts(TOP)
    assert model.inductor(parts, "xlg", ("n1", "n2")) == (pytest.approx(2.5e-9), 10.0)
    assert model.capacitance(parts["cwrfout"]) == pytest.approx(20e-15)
    assert model.spice_number("3.8n") == pytest.approx(3.8e-9)
    assert model.spice_number("10meg") == 1e7
    with pytest.raises(MeasurementError, match="plain SPICE number"):
        model.spice_number("2.5nH")


def test_top_level_that_differs_fails(tmp_path):
    text = TOP.read_text()
    moved = tmp_path / "moved.sp"
    moved.write_text(text.replace("xlg n1 n2 lna_inductor", "xlg n1 g1 lna_inductor"))
    with pytest.raises(MeasurementError, match="xlg joins n1 g1"):
        model.parts(moved)
    missing = tmp_path / "missing.sp"
    missing.write_text(text.replace("xcout dl rfout", "* xcout dl rfout"))
    with pytest.raises(MeasurementError, match="no instance xcout"):
        model.parts(missing)
    with pytest.raises(MeasurementError, match="no subcircuit"):
        model.top_level(tmp_path / "moved.sp", "nokit")


def test_physical_inputs_only():
    with pytest.raises(MeasurementError):
        model.inductor_impedance(-1e-9, 10, 2.44e9)
    with pytest.raises(MeasurementError):
        model.noise_factor(model.series(10, 27.0), -50)
    with pytest.raises(MeasurementError, match="Y21 is zero"):
        model.from_admittance(np.eye(2), np.zeros((2, 2)))
    with pytest.raises(MeasurementError):
        model.kelvin(-300)
