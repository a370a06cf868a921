"""Gain, noise figure, trim steps and IIP3 of the lna from its blocks' small-signal data.

Every stage is a chain matrix with the correlation matrix of its input noise
sources (Hillbrand and Russer). Noise densities are one-sided: 4 k T R for a
resistor's voltage, in V^2/Hz, A^2/Hz and V A/Hz.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from lna.errors import MeasurementError

F0_HZ = 2.44e9
Z0_OHM = 50.0
T0_K = 290.0

# the lumped inductor of the top level has its loss fixed at this frequency
INDUCTOR_Q_HZ = 2.44e9


@dataclass
class TwoPort:
    """Chain matrix [[A, B], [C, D]] and the correlation matrix of its input noise voltage and current."""

    chain: np.ndarray
    noise: np.ndarray


def kelvin(temp_c):
    temp_k = float(temp_c) + zero_Celsius
    if not math.isfinite(temp_k) or temp_k <= 0:
        raise MeasurementError(f"temperature {temp_c} C is not a physical temperature")
    return temp_k


def _matrix(name, value):
    value = np.asarray(value, dtype=complex)
    if value.shape != (2, 2):
        raise MeasurementError(f"{name} has shape {value.shape}, a two-port needs (2, 2)")
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{name} holds a NaN or infinite value")
    return value


def series(z, temp_c):
    """A series impedance z at temp_c, with its thermal noise voltage."""
    z = complex(z)
    density = 4 * Boltzmann * kelvin(temp_c) * z.real
    return TwoPort(np.array([[1, z], [0, 1]], dtype=complex), np.array([[density, 0], [0, 0]], dtype=complex))


def shunt(y, temp_c=None, density=None):
    """A shunt admittance y, with the noise current density given or that of its real part at temp_c."""
    y = complex(y)
    if density is None:
        density = 4 * Boltzmann * kelvin(temp_c) * y.real
    return TwoPort(np.array([[1, 0], [y, 1]], dtype=complex), np.array([[0, 0], [0, density]], dtype=complex))


def from_admittance(y, cy):
    """Chain form of a two-port from its admittance matrix and the correlation matrix of its short-circuit noise currents."""
    y, cy = _matrix("Y", y), _matrix("Cy", cy)
    if abs(y[1, 0]) == 0:
        raise MeasurementError("Y21 is zero, so the two-port has no chain matrix")
    a, b = -y[1, 1] / y[1, 0], -1 / y[1, 0]
    c, d = -np.linalg.det(y) / y[1, 0], -y[0, 0] / y[1, 0]
    transform = np.array([[0, b], [1, d]])
    return TwoPort(np.array([[a, b], [c, d]]), transform @ cy @ transform.conj().T)


def from_impedance(z, cz):
    """Chain form of a two-port from its impedance matrix and the correlation matrix of its open-circuit noise voltages."""
    z, cz = _matrix("Z", z), _matrix("Cz", cz)
    if abs(z[1, 0]) == 0:
        raise MeasurementError("Z21 is zero, so the two-port has no chain matrix")
    a, c, d = z[0, 0] / z[1, 0], 1 / z[1, 0], z[1, 1] / z[1, 0]
    b = np.linalg.det(z) / z[1, 0]
    transform = np.array([[1, -a], [0, -c]])
    return TwoPort(np.array([[a, b], [c, d]]), transform @ cz @ transform.conj().T)


def terminate(y, cy, y_load, temp_c):
    """An n-port given by y and cy with its last port closed by the admittance y_load at temp_c."""
    y, cy = np.asarray(y, dtype=complex), np.asarray(cy, dtype=complex)
    size = y.shape[0]
    if y.shape != (size, size) or cy.shape != (size, size) or size < 2:
        raise MeasurementError(f"Y of shape {y.shape} and Cy of shape {cy.shape} are not one n-port")
    if not (np.all(np.isfinite(y)) and np.all(np.isfinite(cy))):
        raise MeasurementError("Y or Cy holds a NaN or infinite value")
    y_load = complex(y_load)
    closed = y[-1, -1] + y_load
    if abs(closed) == 0:
        raise MeasurementError("the closed port has no admittance to ground")

    # the last port's voltage follows from its own row, and the noise
    # current of the load enters where the port's own does
    spread = -y[:-1, -1:] / closed
    reduced = y[:-1, :-1] + spread @ y[-1:, :-1]
    transform = np.hstack([np.eye(size - 1), spread])
    density = 4 * Boltzmann * kelvin(temp_c) * y_load.real
    noise = transform @ cy @ transform.conj().T + density * spread @ spread.conj().T
    return reduced, noise


def correlation(diagonal, resistive, reactive, r_ohm, x_ohm):
    """Short-circuit noise correlation matrix of an n-port from .noise runs across small terminations.

    diagonal[k] is the output density (V^2/Hz) across port k's resistor
    r_ohm, resistive[k, l] that of port k's voltage less port l's with every
    port on r_ohm, and reactive[k, l] the same with port l on the reactance
    x_ohm instead. Ports are numbered from 0, and the arrays run over frequency.
    """
    size = len(diagonal)
    x_ohm = np.asarray(x_ohm, dtype=float)
    densities = [np.asarray(value, dtype=float) for value in diagonal]
    points = densities[0].shape
    matrix = np.zeros(points + (size, size), dtype=complex)
    for k in range(size):
        matrix[..., k, k] = densities[k] / r_ohm**2
    for k in range(size):
        for l in range(k + 1, size):
            if (k, l) not in resistive or (k, l) not in reactive:
                raise MeasurementError(f"no pair run for ports {k + 1} and {l + 1}")
            own, other = matrix[..., k, k].real, matrix[..., l, l].real
            real = (r_ohm**2 * (own + other) - np.asarray(resistive[k, l])) / (2 * r_ohm**2)
            imaginary = (r_ohm**2 * own + x_ohm**2 * other - np.asarray(reactive[k, l])) / (2 * r_ohm * x_ohm)
            matrix[..., k, l] = real + 1j * imaginary
            matrix[..., l, k] = real - 1j * imaginary
    if not np.all(np.isfinite(matrix)):
        raise MeasurementError("the noise runs give a NaN or infinite correlation")
    return matrix


def cascade(*parts):
    chain = np.eye(2, dtype=complex)
    noise = np.zeros((2, 2), dtype=complex)
    for part in parts:
        noise = noise + chain @ part.noise @ chain.conj().T
        chain = chain @ part.chain
    return TwoPort(chain, noise)


def s21(part, z0=Z0_OHM):
    (a, b), (c, d) = part.chain
    return 2 / (a + b / z0 + c * z0 + d)


def input_impedance(part, z_load):
    (a, b), (c, d) = part.chain
    return (a * z_load + b) / (c * z_load + d)


def noise_factor(part, z_source=Z0_OHM):
    """Noise factor against a source at 290 K."""
    noise = part.noise
    z_source = complex(z_source)
    if z_source.real <= 0:
        raise MeasurementError(f"source impedance {z_source} has no positive real part")
    excess = noise[0, 0] + 2 * (noise[0, 1] * z_source.conjugate()).real + abs(z_source) ** 2 * noise[1, 1]
    return 1 + excess.real / (4 * Boltzmann * T0_K * z_source.real)


def db(power_ratio):
    return 10 * math.log10(power_ratio)


def inductor_impedance(inductance, q, freq_hz):
    """Series R for the quality factor q at INDUCTOR_Q_HZ, with j omega L at freq_hz."""
    if not inductance > 0 or not q > 0:
        raise MeasurementError(f"inductor of {inductance} H and Q {q} is not a physical part")
    return 2 * math.pi * INDUCTOR_Q_HZ * inductance / q + 2j * math.pi * freq_hz * inductance


@dataclass
class Amplifier:
    """The lna as input network, core with its source lead, and output network.

    The core is a three-port of gate, drain and source against ground, so
    that the bulk and every capacitance to ground stay at ground when the
    source lead lifts the source.
    """

    input: TwoPort
    core_y: np.ndarray
    core_cy: np.ndarray
    source_lead: complex
    output: TwoPort
    temp_c: float

    def core(self):
        return from_admittance(*terminate(self.core_y, self.core_cy, 1 / complex(self.source_lead), self.temp_c))

    def whole(self):
        return cascade(self.input, self.core(), self.output)

    def s21_db(self):
        return 20 * math.log10(abs(s21(self.whole())))

    def nf_db(self):
        return db(noise_factor(self.whole()))

    def gate_transfer(self, z_source=Z0_OHM, z_load=Z0_OHM):
        """Gate-source voltage of the core over the source's open-circuit voltage."""
        y_lead = 1 / complex(self.source_lead)
        reduced, _ = terminate(self.core_y, np.zeros_like(self.core_y), y_lead, self.temp_c)
        z_core = np.linalg.inv(reduced)
        z_drain = input_impedance(self.output, z_load)

        # a unit current into the gate
        drain_current = -z_core[1, 0] / (z_core[1, 1] + z_drain)
        gate = z_core[0, 0] + z_core[0, 1] * drain_current
        drain = z_core[1, 0] + z_core[1, 1] * drain_current
        source = -(self.core_y[2, 0] * gate + self.core_y[2, 1] * drain) / (self.core_y[2, 2] + y_lead)
        voltage, current = self.input.chain @ np.array([gate, 1])
        return (gate - source) / (voltage + z_source * current)


def cubic(volts, amps):
    """Coefficients a0 to a3 of the least-squares cubic of amps against volts."""
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.ndim != 1 or volts.shape != amps.shape:
        raise MeasurementError(f"{volts.size} voltages for {amps.size} currents")
    if volts.size < 8:
        raise MeasurementError(f"{volts.size} points are too few for a cubic fit")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise MeasurementError("the sweep holds a NaN or infinite value")
    return np.polynomial.polynomial.polyfit(volts, amps, 3)


def gate_iip3_v(a1, a3):
    """Peak gate voltage at which the third-order product would equal the fundamental."""
    if a1 == 0 or a3 == 0:
        raise MeasurementError(f"no intercept with a1 = {a1} and a3 = {a3}")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_power_dbm(gate_peak_v, transfer, z_source=Z0_OHM):
    """Available power of the source that puts gate_peak_v on the gate, through the gate transfer."""
    if abs(transfer) == 0:
        raise MeasurementError("the gate transfer is zero")
    emf = gate_peak_v / abs(transfer)
    return 10 * math.log10(emf**2 / (8 * z_source) / 1e-3)


def largest_step(gains):
    """Largest change between neighbouring entries, either way."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)):
        raise MeasurementError("steps need two or more finite gains")
    return float(np.max(np.abs(np.diff(gains))))


def worst_error(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("the worst error needs one or more finite errors")
    return float(errors[np.argmax(np.abs(errors))])


def at_current(currents, values, current):
    """Values (any shape, one per current) interpolated to current by the polynomial through every point."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=complex)
    if currents.ndim != 1 or values.shape[0] != currents.size or currents.size < 2:
        raise MeasurementError(f"{currents.size} currents for {values.shape[0]} sets of values")
    spread = np.min(np.abs(np.subtract.outer(currents, currents) + np.diag(np.full(currents.size, np.inf))))
    if spread < 0.02 * np.max(np.abs(currents)):
        raise MeasurementError("two fit currents lie within 2 % of each other, so the interpolation is ill-conditioned")
    if not min(currents) * 0.999 <= current <= max(currents) * 1.001:
        raise MeasurementError(f"current {current:.6g} A lies outside the fit from {min(currents):.6g} to {max(currents):.6g} A")
    weights = []
    for index, point in enumerate(currents):
        others = np.delete(currents, index)
        weights.append(np.prod((current - others) / (point - others)))
    return np.tensordot(np.array(weights), values, axes=1)


# ngspice output

def port_matrix(vectors, ports, prefix, path="data"):
    """The (points, n, n) matrix of the vectors prefix_i_j over the given port numbers."""
    size = len(ports)
    points = len(vectors["scale"])
    matrix = np.zeros((points, size, size), dtype=complex)
    for row, first in enumerate(ports):
        for column, second in enumerate(ports):
            name = f"{prefix}_{first}_{second}"
            if name not in vectors:
                raise MeasurementError(f"{path}: no {name} vector")
            matrix[:, row, column] = vectors[name]
    return matrix


def frequency_index(frequencies, freq_hz=F0_HZ):
    frequencies = np.asarray(frequencies, dtype=float)
    index = int(np.argmin(np.abs(frequencies - freq_hz)))
    if abs(frequencies[index] - freq_hz) > 1e-6 * freq_hz:
        raise MeasurementError(f"no point at {freq_hz:.7g} Hz, the nearest is {frequencies[index]:.7g} Hz")
    return index


# the top level's netlist

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"{text!r} is not a plain SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict
    line: str


def top_level(path, subckt="lna"):
    """Instances of one subcircuit of a SPICE file by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";", 1)[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    instances, inside = {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and not keyword.startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if keyword.startswith("x"):
                nets, model = plain[:-1], plain[-1]
            else:
                nets, model = plain[:2], " ".join(plain[2:])
            instances[keyword] = Instance(keyword, [net.lower() for net in nets], model, params, line)
    if not inside:
        raise MeasurementError(f"{path}: no subcircuit {subckt}")
    return instances


def part(instances, name, nets, path="the top level"):
    """The named instance, which must join exactly these nets."""
    if name not in instances:
        raise MeasurementError(f"{path}: no instance {name}")
    found = instances[name]
    if found.nets[: len(nets)] != list(nets):
        raise MeasurementError(f"{path}: {name} joins {' '.join(found.nets)}, the model expects {' '.join(nets)}")
    return found


def inductor(instances, name, nets, path="the top level"):
    """Inductance and Q of a lumped inductor instance."""
    found = part(instances, name, nets, path)
    try:
        return spice_number(found.params["lval"]), spice_number(found.params["q"])
    except KeyError as error:
        raise MeasurementError(f"{path}: {name} has no {error.args[0]}") from None


# the model's view of the top level: each part's nets, and the nets that a
# passives deck makes ports of. The lumped inductors and the plain capacitors
# are equations, and the cascode gate's parts sit in the core deck
PARTS = {
    "cwrfin": (("rfin", "vss"), ()),
    "xcin": (("rfin", "n1"), ("rfin", "n1")),
    "xlg": (("n1", "n2"), ()),
    "xrb": (("vg", "n2", "vss"), ("n2",)),
    "xstart": (("vg", "n2", "sleep", "vdd", "vss"), ("n2",)),
    "cwn2": (("n2", "vss"), ()),
    "xrg": (("n2", "g1"), ("n2", "g1")),
    "rwire_s": (("s", "sl"), ("s", "sl")),
    "xls": (("sl", "vss"), ()),
    "xrg2": (("vcas", "g2"), ()),
    "xcbyp": (("vcas", "vss"), ()),
    "rwire_d": (("dl", "d"), ("d", "dl")),
    "xld": (("vdd", "dl"), ()),
    "xcout": (("dl", "rfout"), ("dl", "rfout")),
    "cwrfout": (("rfout", "vss"), ()),
    "xdet": (("rfout", "vb", "vdet", "vdd", "vss"), ("rfout",)),
}
INDUCTORS = ("xlg", "xls", "xld")
CAPACITORS = ("cwrfin", "cwn2", "cwrfout")

# ngspice 45's sp slows about tenfold for every port past six, so the
# measured parts are split over two decks of at most six ports
PASSIVE_DECKS = {"input": ("xcin", "xrb", "xstart", "xrg"), "output": ("xcout", "xdet"), "wiring": ("rwire_s", "rwire_d")}
MEASURED = tuple(name for names in PASSIVE_DECKS.values() for name in names)


def parts(path):
    """The top level's instances that the model uses, checked against PARTS."""
    instances = top_level(path)
    return {name: part(instances, name, nets, path) for name, (nets, _) in PARTS.items()}


def capacitance(found):
    if not found.name.startswith("c"):
        raise MeasurementError(f"{found.name} is not a plain capacitor")
    return spice_number(found.model)


def amplifier(freq_hz, temp_c, core_y, core_cy, measured, inductors, capacitors):
    """The lna at one frequency.

    measured maps each name of MEASURED to its (Y, Cy) over its own ports,
    inductors each name of INDUCTORS to its (L, Q) and capacitors each name of
    CAPACITORS to its capacitance.
    """
    for name in MEASURED:
        if name not in measured:
            raise MeasurementError(f"no data for {name}")
    omega = 2 * math.pi * freq_hz

    def kit(name):
        return from_admittance(*measured[name])

    def to_ground(measured_names, capacitor_names):
        y = sum(complex(np.asarray(measured[name][0])[0, 0]) for name in measured_names)
        y += sum(1j * omega * capacitors[name] for name in capacitor_names)
        density = sum(float(np.real(np.asarray(measured[name][1])[0, 0])) for name in measured_names)
        return shunt(y, density=density)

    def coil(name):
        return inductor_impedance(*inductors[name], freq_hz)

    # the source wiring joins ls in the source lead, whose thermal noise terminate() adds
    source_wiring = -1 / complex(np.asarray(measured["rwire_s"][0])[1, 0])

    input_network = cascade(
        to_ground((), ("cwrfin",)),
        kit("xcin"),
        series(coil("xlg"), temp_c),
        to_ground(("xrb", "xstart"), ("cwn2",)),
        kit("xrg"),
    )
    output_network = cascade(kit("rwire_d"), shunt(1 / coil("xld"), temp_c), kit("xcout"), to_ground(("xdet",), ("cwrfout",)))
    return Amplifier(input_network, np.asarray(core_y), np.asarray(core_cy), source_wiring + coil("xls"), output_network, temp_c)
