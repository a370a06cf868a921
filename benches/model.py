import json
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lna import detector, model, noise, stability
from lna.bench import BIAS_AND_TRIM, NOISE_BODY, ROOT, SPARAMS_BODY, corner_temp_c, deck, ngspice, run_folder, run_script
from lna.errors import MeasurementError
from lna.printed import read_values, read_wrdata
from lna.procedure import DETECTOR_CONSTANT, G_TYP_DB, PROCEDURE_TEMP_C, PROCEDURE_VDD, RUN_NS, TONE_DBM, TONE_OFF_READ_NS, TONE_ON_READ_NS, TONE_START_NS

TOP = ROOT / "spice" / "lna_top.sp"
CODES = range(16)
FIT_CODES = (0, 5, 8, 10, 15)
NOMINAL_CODE = 8

# codes the fit leaves out, where the model is held to the transistors
CHECK_CODES = (3, 12)

# 10 MHz steps with 2.44 GHz on the grid
POINTS, START_HZ, STOP_HZ = 31, 2.29e9, 2.59e9
SWEEP_V = 0.02
SWEEP_STEP_V = 0.001
PIN_DBM = np.arange(-40.0, 1.0, 1.0)


def block_deck(title, body, control, temp_c=None, vdd=None):
    """A deck of blocks at code 8 with the bias and trim sources, and wrdata writing named vectors on one scale."""
    control = "\n".join(["set wr_singlescale", "set wr_vecnames", control])
    return deck(title, body, control, NOMINAL_CODE, temp_c=temp_c, vdd=vdd, stimulus=BIAS_AND_TRIM)


def instance_line(found, nets):
    """The instance's line with its nets renamed."""
    words = found.line.split()
    renamed = [nets.get(net.lower(), net) for net in words[1 : 1 + len(found.nets)]]
    return " ".join([words[0], *renamed, *words[1 + len(found.nets) :]])


def admittances(ports, kinds=("y",)):
    return " ".join(f"{kind}_{first}_{second}" for kind in kinds for first in ports for second in ports)


# core: m1's current at every code, its three-port at the fit codes, its transfer curve
PORT_NODES = ("gport", "dport", "sport")
PORTS = "\n".join(f"vport{number} {node} 0 dc 0 ac 1 portnum {number} z0 50" for number, node in enumerate(PORT_NODES, start=1))


def core_body(parts, ld_series_ohm, ls_series_ohm, ports):
    gate_network = "\n".join(instance_line(parts[name], {"vss": "0"}) for name in ("xrg2", "xcbyp"))
    # the wiring carries the bias only, behind the chokes
    wiring = "\n".join((instance_line(parts["rwire_s"], {"sl": "sourcewire"}), instance_line(parts["rwire_d"], {"dl": "drainwire"})))
    return f"""vtest_en test_en 0 0
vlp lp 0 {{vdd*lp}}
xcore g1 g2 s d x vg vcas ibias trim0 trim1 trim2 trim3 test_en vdd vdd lp 0 pbias vdd 0 lna_core
{gate_network}
{wiring}
vsweep gatefeed vg dc 0
lgate gatefeed g1 1
cgate g1 gport 1
vmeter vdd drainmeter 0
rfeed drainmeter drainfeed {ld_series_ohm:.6g} noisy=0
ldrain drainfeed drainwire 1
cdrain d dport 1
rsource sourcewire sourcefeed {ls_series_ohm:.6g} noisy=0
lsource sourcefeed 0 1
csource s sport 1
{ports}
.options sparse"""


def core_deck(parts, ld_series_ohm, ls_series_ohm):
    body = core_body(parts, ld_series_ohm, ls_series_ohm, PORTS)
    control = []
    for code in CODES:
        control += [f"alterparam code = {code}", "reset", "op", "let current_ua = i(vmeter)*1e6", "let vg_mv = v(vg)*1e3"]
        control.append(f'echo "code {code} $&current_ua $&vg_mv"')
        if code in FIT_CODES:
            control += [f"sp lin {POINTS} {START_HZ:g} {STOP_HZ:g}", f"wrdata core{code}.txt {admittances((1, 2, 3))}"]
    # low power, the same codes with lp high
    control.append("alterparam lp = 1")
    for code in CODES:
        control += [f"alterparam code = {code}", "reset", "op", "let current_ua = i(vmeter)*1e6"]
        control.append(f'echo "lp code {code} $&current_ua"')
        if code in FIT_CODES:
            control += [f"sp lin {POINTS} {START_HZ:g} {STOP_HZ:g}", f"wrdata core{code}_lp.txt {admittances((1, 2, 3))}"]
    control += ["alterparam lp = 0", f"alterparam code = {NOMINAL_CODE}", "reset"]
    control += [f"dc vsweep {-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g}", "wrdata transfer.txt i(vmeter) v(s)"]
    return block_deck("model: lna_core's three-port, trim currents and transfer curve", body, "\n".join(control))


def core_figures(log):
    rows = re.findall(r"(?m)^code (\d+) (\S+) (\S+)$", log)
    if sorted(int(row[0]) for row in rows) != list(CODES):
        raise MeasurementError(f"the core deck gave currents for codes {[row[0] for row in rows]}, not one for each of 0 to 15")
    rows.sort(key=lambda row: int(row[0]))
    currents = np.array([float(row[1]) * 1e-6 for row in rows])
    vg = float(rows[NOMINAL_CODE][2]) * 1e-3

    lp_rows = re.findall(r"(?m)^lp code (\d+) (\S+)$", log)
    if sorted(int(row[0]) for row in lp_rows) != list(CODES):
        raise MeasurementError(f"the core deck gave low-power currents for codes {[row[0] for row in lp_rows]}, not one for each of 0 to 15")
    lp_rows.sort(key=lambda row: int(row[0]))
    lp_currents = np.array([float(row[1]) * 1e-6 for row in lp_rows])

    folder = run_folder()

    def three_port(name):
        path = folder / name
        vectors = read_wrdata(path)
        if len(vectors["scale"]) != POINTS:
            raise MeasurementError(f"{path}: {len(vectors['scale'])} frequencies, the sweep has {POINTS}")
        return vectors["scale"], model.port_matrix(vectors, (1, 2, 3), "y", path)

    three_ports = {code: three_port(f"core{code}.txt") for code in FIT_CODES}
    lp_three_ports = {code: three_port(f"core{code}_lp.txt") for code in FIT_CODES}

    transfer = read_wrdata(folder / "transfer.txt")
    for name in ("i(vmeter)", "v(s)"):
        if name not in transfer:
            raise MeasurementError(f"{folder / 'transfer.txt'}: no {name} vector")

    # the gate-source voltage, as the source moves a little on the resistance of ls and its wiring
    source = transfer["v(s)"]
    gate_source = transfer["scale"] - (source - np.interp(0, transfer["scale"], source))
    return currents, vg, three_ports, gate_source, transfer["i(vmeter)"], lp_currents, lp_three_ports


# the short-circuit noise of the three ports by .noise, since sp leaves out the
# flicker noise. Each port is closed by a resistor far below its impedance, and
# for the imaginary parts one port at a time by an equal reactance
TERMINATION_OHM = 0.01
PAIRS = ((0, 1), (0, 2), (1, 2))


def core_noise_deck(parts, ld_series_ohm, ls_series_ohm):
    closed = []
    for number, node in enumerate(PORT_NODES, start=1):
        closed += [f"rterm{number} {node} term{number} {TERMINATION_OHM:g} noisy=0", f"lterm{number} term{number} 0 1e-18"]
    closed.append("inoise 0 gport dc 0 ac 1")
    body = core_body(parts, ld_series_ohm, ls_series_ohm, "\n".join(closed))
    henry = TERMINATION_OHM / (2 * np.pi * model.F0_HZ)
    control, plot = [], 0

    def run(output, name):
        nonlocal plot
        plot += 1
        return [f"noise {output} inoise lin {POINTS} {START_HZ:g} {STOP_HZ:g}", f"setplot noise{2 * plot - 1}", f"wrdata {name} onoise_spectrum"]

    for code in FIT_CODES:
        control += [f"alterparam code = {code}", "reset"]
        for number, node in enumerate(PORT_NODES, start=1):
            control += run(f"v({node})", f"noise{code}_{number}.txt")
        for first, second in PAIRS:
            control += run(f"v({PORT_NODES[first]},{PORT_NODES[second]})", f"noise{code}_{first + 1}{second + 1}r.txt")
        for first, second in PAIRS:
            control += [f"alter rterm{second + 1} = 1e-9", f"alter lterm{second + 1} = {henry:.6g}"]
            control += run(f"v({PORT_NODES[first]},{PORT_NODES[second]})", f"noise{code}_{first + 1}{second + 1}x.txt")
            control += [f"alter rterm{second + 1} = {TERMINATION_OHM:g}", f"alter lterm{second + 1} = 1e-18"]
    return block_deck("model: short-circuit noise of lna_core's three ports", body, "\n".join(control)), henry


def core_noise(henry):
    folder = run_folder()

    def density(name):
        vectors = read_wrdata(folder / name)
        if "onoise_spectrum" not in vectors or len(vectors["scale"]) != POINTS:
            raise MeasurementError(f"{folder / name}: no onoise_spectrum over {POINTS} frequencies")
        return vectors["scale"], np.abs(vectors["onoise_spectrum"]) ** 2

    correlations = {}
    for code in FIT_CODES:
        frequencies, _ = density(f"noise{code}_1.txt")
        diagonal = [density(f"noise{code}_{number}.txt")[1] for number in (1, 2, 3)]
        resistive = {(k, l): density(f"noise{code}_{k + 1}{l + 1}r.txt")[1] for k, l in PAIRS}
        reactive = {(k, l): density(f"noise{code}_{k + 1}{l + 1}x.txt")[1] for k, l in PAIRS}
        reactance = 2 * np.pi * frequencies * henry
        correlations[code] = model.correlation(diagonal, resistive, reactive, TERMINATION_OHM, reactance)
    return correlations


# the top level's kit parts and the detector's input, each on ports of its own
def passives_deck(parts, names, vg, output):
    lines, ports, number = [f"vbias vg 0 {vg:.6g}"], {}, 0
    for name in names:
        found = parts[name]
        nets = {"vss": "0", "vdd": "vdd", "vg": "vg", "vb": "0", "sleep": "0"}
        ports[name] = []
        for net in model.PARTS[name][1]:
            number += 1
            nets[net] = f"p{number}"
            ports[name].append(number)
            level = vg if net in ("n2", "g1") else 0
            lines.append(f"vport{number} p{number} 0 dc {level:.6g} ac 1 portnum {number} z0 50")
        for net in found.nets:
            if net not in nets:
                nets[net] = f"{name}_{net}"
                lines.append(f"r{name}_{net} {name}_{net} 0 1g")
        lines.append(instance_line(found, nets))
    lines.append(".options sparse")
    vectors = " ".join(admittances(numbers, ("y", "cy")) for numbers in ports.values())
    control = f"sp lin {POINTS} {START_HZ:g} {STOP_HZ:g} 1\nwrdata {output} {vectors}"
    return block_deck("model: the top level's kit parts on ports", "\n".join(lines), control), ports


def passives(parts, vg):
    frequencies, measured = None, {}
    for deck_name, names in model.PASSIVE_DECKS.items():
        name = f"passives_{deck_name}"
        text, ports = passives_deck(parts, names, vg, f"{name}.txt")
        ngspice(name, text)
        path = run_folder() / f"{name}.txt"
        vectors = read_wrdata(path)
        if len(vectors["scale"]) != POINTS:
            raise MeasurementError(f"{path}: {len(vectors['scale'])} frequencies, the sweep has {POINTS}")
        if frequencies is not None and not np.allclose(vectors["scale"], frequencies, rtol=1e-7):
            raise MeasurementError(f"{path}: the frequencies differ from the other passives deck's")
        frequencies = vectors["scale"]
        for part_name, numbers in ports.items():
            measured[part_name] = (model.port_matrix(vectors, numbers, "y", path), model.port_matrix(vectors, numbers, "cy", path))
    return frequencies, measured


# the detector and its reference at the procedure's 27 C and 1.8 V and in its windows, the rest of lna_core biasing them
def detector_deck(peak_v):
    body = f"""vtest_en test_en 0 {{vdd}}
xcore vg vcas 0 vdd x vg vcas ibias trim0 trim1 trim2 trim3 test_en vdet vref 0 0 pbias vdd 0 lna_core
xdet rfout vb vdet vdd 0 lna_det
xdetref test_en pbias vb vref vdd 0 lna_detref
vtone rfout 0 dc 0 sin(0 {peak_v:.6g} {model.F0_HZ:g} {TONE_START_NS}n)
.options method=trap reltol=1e-5
.save v(vdet)"""
    control = f"""tran 20p {RUN_NS}n 0 20p
meas tran tone_off avg v(vdet) from={TONE_OFF_READ_NS[0]}n to={TONE_OFF_READ_NS[1]}n
meas tran tone_on avg v(vdet) from={TONE_ON_READ_NS[0]}n to={TONE_ON_READ_NS[1]}n
print tone_off tone_on > detector.txt"""
    return block_deck("model: detector shift for a tone at rfout", body, control, temp_c=PROCEDURE_TEMP_C, vdd=PROCEDURE_VDD)


# the whole lna, the transistor figures the model is held to
def transistor_s21_db():
    control = f"sp lin 1 {model.F0_HZ:g} {model.F0_HZ:g}\nlet Rbase = 50\nwrs2p amplifier.s2p"
    ngspice("amplifier_sp", deck("model: S21 of the whole lna at code 8", SPARAMS_BODY, control))
    freq, s = stability.read_touchstone(run_folder() / "amplifier.s2p")
    model.frequency_index(freq)
    return 20 * np.log10(np.abs(s[0, 1, 0]))


def transistor_s21_codes_db():
    """S21 of the whole lna at 2.44 GHz at each of CHECK_CODES, from one deck."""
    control = ["let Rbase = 50"]
    for code in CHECK_CODES:
        control += [f"alterparam code = {code}", "reset", f"sp lin 1 {model.F0_HZ:g} {model.F0_HZ:g}", f"wrs2p amplifier_code{code}.s2p"]
    control += [f"alterparam code = {NOMINAL_CODE}", "alterparam lp = 1", "reset", f"sp lin 1 {model.F0_HZ:g} {model.F0_HZ:g}", "wrs2p amplifier_lp.s2p"]
    title = f"model: S21 of the whole lna at codes {' and '.join(map(str, CHECK_CODES))}, and at code {NOMINAL_CODE} in low power"
    ngspice("amplifier_codes_sp", deck(title, SPARAMS_BODY, "\n".join(control)))
    gains = {}
    for code, name in [*((code, f"amplifier_code{code}.s2p") for code in CHECK_CODES), ("lp", "amplifier_lp.s2p")]:
        freq, s = stability.read_touchstone(run_folder() / name)
        model.frequency_index(freq)
        gains[code] = 20 * np.log10(np.abs(s[0, 1, 0]))
    return gains


def transistor_nf_db(temp_c):
    control = f"noise v(rfout) vsource lin 1 {model.F0_HZ:g} {model.F0_HZ:g} 1\nprint onoise_spectrum onoise_rsource > amplifier_noise.txt"
    ngspice("amplifier_noise", deck("model: noise figure of the whole lna at code 8", NOISE_BODY, control))
    return noise.noise_figure_db(*noise.read_densities(run_folder() / "amplifier_noise.txt"), temp_c)


def detector_error_db():
    """Gain read by the procedure's law less the gain that put the tone on rfout."""
    peak = detector.incident_peak(TONE_DBM) * 10 ** (G_TYP_DB / 20)
    ngspice("detector", detector_deck(peak))
    tone_off, tone_on = read_values(run_folder() / "detector.txt", ("tone_off", "tone_on"))
    read_peak = detector.amplitude(tone_on - tone_off, DETECTOR_CONSTANT, PROCEDURE_TEMP_C)
    return tone_on - tone_off, 20 * np.log10(read_peak / peak)


def model_figures():
    temp_c = corner_temp_c()
    parts = model.parts(TOP)
    inductors = {name: model.inductor(parts, name, model.PARTS[name][0], TOP) for name in model.INDUCTORS}
    capacitors = {name: model.capacitance(parts[name]) for name in model.CAPACITORS}
    ld_series = model.inductor_impedance(*inductors["xld"], model.F0_HZ).real
    ls_series = model.inductor_impedance(*inductors["xls"], model.F0_HZ).real

    ngspice("core", core_deck(parts, ld_series, ls_series))
    log = (run_folder() / "core.log").read_text()
    currents, vg, three_ports, sweep_v, sweep_a, lp_currents, lp_three_ports = core_figures(log)
    text, henry = core_noise_deck(parts, ld_series, ls_series)
    ngspice("core_noise", text)
    correlations = core_noise(henry)

    frequencies, measured = passives(parts, vg)
    for code, (core_frequencies, _) in three_ports.items():
        if not np.allclose(core_frequencies, frequencies, rtol=1e-7):
            raise MeasurementError(f"the core's frequencies at code {code} differ from the passives'")

    def lna_at(index, core_y, core_cy):
        at_index = {name: (y[index], cy[index]) for name, (y, cy) in measured.items()}
        return model.amplifier(frequencies[index], temp_c, core_y, core_cy, at_index, inductors, capacitors)

    # code 8 over the band
    f0 = model.frequency_index(frequencies)
    _, core_y = three_ports[NOMINAL_CODE]
    core_cy = correlations[NOMINAL_CODE]
    band = [lna_at(index, core_y[index], core_cy[index]) for index in range(POINTS)]
    nominal = band[f0]
    s21_db, nf_db = nominal.s21_db(), nominal.nf_db()

    # every code from its current
    fit_currents = [currents[code] for code in FIT_CODES]
    fit_y = [three_ports[code][1][f0] for code in FIT_CODES]
    fit_cy = [correlations[code][f0] for code in FIT_CODES]
    by_code = [lna_at(f0, model.at_current(fit_currents, fit_y, current), model.at_current(fit_currents, fit_cy, current)) for current in currents]
    s21_codes = [lna.s21_db() for lna in by_code]
    nf_codes = [lna.nf_db() for lna in by_code]

    # low power, S21 only: the core's noise is fitted in high sensitivity alone, so the
    # code-8 correlation stands in and no noise figure is read off these
    lp_fit_currents = [lp_currents[code] for code in FIT_CODES]
    lp_fit_y = [lp_three_ports[code][1][f0] for code in FIT_CODES]
    lp_s21_codes = [lna_at(f0, model.at_current(lp_fit_currents, lp_fit_y, current), core_cy[f0]).s21_db() for current in lp_currents]

    # third order, about the operating point
    _, a1, _, a3 = model.cubic(sweep_v, sweep_a)
    gate_peak = model.gate_iip3_v(a1, a3)
    iip3_dbm = model.available_power_dbm(gate_peak, nominal.gate_transfer())

    s21_transistor_db = transistor_s21_db()
    nf_transistor_db = transistor_nf_db(temp_c)

    figures = {
        "s21_db": s21_db,
        "s21_transistor_db": s21_transistor_db,
        "s21_error_db": s21_db - s21_transistor_db,
        "nf_db": nf_db,
        "nf_transistor_db": nf_transistor_db,
        "nf_error_db": nf_db - nf_transistor_db,
        "step_max_db": model.largest_step(s21_codes),
        "m1_code8_ma": currents[NOMINAL_CODE] * 1e3,
        "lp_s21_db": lp_s21_codes[NOMINAL_CODE],
        "lp_step_max_db": model.largest_step(lp_s21_codes),
        "lp_m1_code8_ma": lp_currents[NOMINAL_CODE] * 1e3,
        "gate_iip3_mv": gate_peak * 1e3,
        "iip3_dbm": iip3_dbm,
    }

    curves = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": temp_c,
        "frequency_ghz": list(frequencies / 1e9),
        "s21_db": [lna.s21_db() for lna in band],
        "nf_db": [lna.nf_db() for lna in band],
        "code": list(CODES),
        "m1_current_ma": list(currents * 1e3),
        "s21_code_db": s21_codes,
        "nf_code_db": nf_codes,
        "lp_m1_current_ma": list(lp_currents * 1e3),
        "lp_s21_code_db": lp_s21_codes,
        "pin_dbm": list(PIN_DBM),
        "fundamental_dbm": list(PIN_DBM + s21_db),
        "third_order_dbm": list(3 * PIN_DBM - 2 * iip3_dbm + s21_db),
        "iip3_dbm": iip3_dbm,
    }
    return figures, curves


def main():
    # the detector's transient is the longest run, so it runs beside the rest,
    # and the whole lna at the codes outside the fit follows it on the same worker
    with ThreadPoolExecutor(max_workers=1) as pool:
        reading = pool.submit(detector_error_db)
        checked = pool.submit(transistor_s21_codes_db)
        figures, curves = model_figures()
        shift, figures["detector_error_db"] = reading.result()
        transistor_db = checked.result()

    errors = []
    for code in CHECK_CODES:
        error = curves["s21_code_db"][code] - transistor_db[code]
        figures[f"s21_code{code}_db"] = curves["s21_code_db"][code]
        figures[f"s21_transistor_code{code}_db"] = transistor_db[code]
        figures[f"s21_code{code}_error_db"] = error
        errors.append(error)
    figures["s21_interpolated_error_db"] = model.worst_error(errors)
    figures["lp_s21_transistor_db"] = transistor_db["lp"]
    figures["lp_s21_error_db"] = figures["lp_s21_db"] - transistor_db["lp"]
    figures["detector_shift_mv"] = shift * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    (run_folder() / "model.json").write_text(json.dumps(curves, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    run_script(main)
