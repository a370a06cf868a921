import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna.device import fk, intrinsic_y, k_eq6, k_from_y, rg_poly

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER = "tt"
DEVICE = "sky130_fd_pr__nfet_01v8"

LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5)
FINGER_WIDTHS_UM = (5.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0)
FINGER_COUNTS = (40, 80, 120)
VGS = tuple(round(0.50 + 0.02 * step, 3) for step in range(21))
VDS = (0.15, 0.2, 0.3, 0.5, 0.8)
TEMP_C = 27.0

AC_POINTS_PER_DECADE = 40
AC_START_HZ = 1e8
AC_STOP_HZ = 12e9
K_REPORT_HZ = 2.44e9

SUMMARY_VDS = (0.15, 0.2, 0.3, 0.5)
GM_ID_TARGETS = (10.0, 12.5, 15.0)
FK_CONTOUR_HZ = 2.2e9

DRIFT_LENGTH_UM = 0.15
DRIFT_FINGER_UM = 14.5
DRIFT_FINGERS = 72
DRIFT_ID_A = 7e-3
DRIFT_TEMPS_C = (-40.0, 27.0, 85.0)
DRIFT_VDS = (0.3, 0.5)
DRIFT_REFERENCE_K = 300.0

OP_PARAMS = ("id", "gm", "gds", "cgg", "cgd", "cgso", "cgdo", "cgbo")

GEOMETRY_KEYS = ("l_um", "finger_um", "fingers", "w_um")
SUMMARY_COLUMNS = (
    "vgs_v", "id_a", "gm_id_per_v", "gm_s", "gm_gds", "cgg_f", "cgd_cgg", "rg_ohm", "ft_hz",
    "fk_y_hz", "fk_intrinsic_hz", "fk_eq6_hz",
)

# diffusion strip of 0.29 um per side, as in the kit's xschem symbols
DIFFUSION_UM = 0.29


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    length_um: float
    finger_um: float
    fingers: int

    @property
    def width_um(self):
        return self.finger_um * self.fingers

    @property
    def stem(self):
        text = f"nfet_l{self.length_um:g}_fw{self.finger_um:g}_nf{self.fingers}"
        return text.replace(".", "p")


def instance(name, drain, gate, geometry):
    fingers = geometry.fingers
    finger = geometry.finger_um
    drain_strips = (fingers + 1) // 2
    source_strips = (fingers + 2) // 2
    return (
        f"X{name} {drain} {gate} 0 0 {DEVICE} L={geometry.length_um:g} W={geometry.width_um:g} nf={fingers}"
        f" ad={drain_strips * finger * DIFFUSION_UM:.6g} as={source_strips * finger * DIFFUSION_UM:.6g}"
        f" pd={2 * drain_strips * (finger + DIFFUSION_UM):.6g} ps={2 * source_strips * (finger + DIFFUSION_UM):.6g}"
    )


def param(name, key):
    return f"@m.x{name}.m{DEVICE}[{key}]"


def spiceinit(work):
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")


def ac_deck(geometry, biases):
    lines = [
        f"{DEVICE} {geometry.stem} small-signal sweep, {CORNER} {TEMP_C:g} C",
        f".lib {LIBRARY} {CORNER}",
        f".temp {TEMP_C:g}",
    ]

    # copy a drives the gate, copy b the drain, so one ac run gives all of Y
    for index, (vgs, vds) in enumerate(biases):
        for copy in "ab":
            gate_ac = " ac 1" if copy == "a" else ""
            drain_ac = " ac 1" if copy == "b" else ""
            lines.append(f"Vg{index}{copy} g{index}{copy} 0 {vgs:g}{gate_ac}")
            lines.append(f"Vd{index}{copy} d{index}{copy} 0 {vds:g}{drain_ac}")
            lines.append(instance(f"m{index}{copy}", f"d{index}{copy}", f"g{index}{copy}", geometry))

    lines += [".control", "set filetype=ascii"]
    for index in range(len(biases)):
        lines.append("save " + " ".join(param(f"m{index}a", key) for key in OP_PARAMS))
    lines += ["op", f"write {geometry.stem}_op.raw", "delete all"]
    for index in range(len(biases)):
        lines.append(f"save i(vg{index}a) i(vd{index}a) i(vg{index}b) i(vd{index}b)")
    lines += [
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        f"write {geometry.stem}_ac.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def drift_deck(stem, geometry, temp_c):
    lines = [
        f"{DEVICE} {geometry.stem} transfer sweep, {CORNER} {temp_c:g} C",
        f".lib {LIBRARY} {CORNER}",
        f".temp {temp_c:g}",
        "Vg g 0 0.6",
    ]
    for index, vds in enumerate(DRIFT_VDS):
        lines.append(f"Vd{index} d{index} 0 {vds:g}")
        lines.append(instance(f"m{index}", f"d{index}", "g", geometry))
    lines += [".control", "set filetype=ascii"]
    for index in range(len(DRIFT_VDS)):
        lines.append(f"save {param(f'm{index}', 'id')} {param(f'm{index}', 'gm')}")
    lines += ["dc vg 0.4 1.0 0.001", f"write {stem}.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Vectors of an ngspice ascii raw file, keyed by lower-case name."""
    text = Path(path).read_text().splitlines()
    header = {}
    row = 0
    while row < len(text) and not text[row].startswith("Variables:"):
        key, _, value = text[row].partition(":")
        header[key.strip()] = value.strip()
        row += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: incomplete raw header") from error
    complex_data = "complex" in header.get("Flags", "")

    names = []
    for line in text[row + 1 : row + 1 + count]:
        name = line.split()[1].lower()
        if name.startswith("i(@") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    row += 1 + count
    if row >= len(text) or not text[row].startswith("Values:"):
        raise SimulationError(f"{path}: no Values section")

    fields = [line.split()[-1] for line in text[row + 1 :] if line.strip()]
    if len(fields) != count * points:
        raise SimulationError(f"{path}: expected {count * points} values, found {len(fields)}")
    if complex_data:
        values = np.array([complex(*map(float, field.split(","))) for field in fields])
    else:
        values = np.array([float(field) for field in fields])
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"{path}: non-finite values")
    return {name: values[:, column] for column, name in enumerate(names)}


def run_ngspice(work, stem, deck, outputs):
    deck_path = work / f"{stem}.sp"
    log_path = work / f"{stem}.log"
    deck_path.write_text(deck)
    for name in outputs:
        (work / name).unlink(missing_ok=True)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}), see {log_path}")
    missing = [name for name in outputs if not (work / name).is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)}, see {log_path}")
    return [read_raw(work / name) for name in outputs]


def vector(data, name, path):
    try:
        return data[name.lower()]
    except KeyError:
        raise SimulationError(f"{path}: vector {name} missing") from None


def fk_in_range(freq, k, what):
    if k[0] >= 1.0:
        raise SimulationError(f"{what}: k >= 1 already at {freq[0]:g} Hz, f_k lies below the sweep")
    return fk(freq, k)


def sweep_geometry(work, geometry):
    biases = [(vgs, vds) for vds in VDS for vgs in VGS]
    op, ac = run_ngspice(
        work, geometry.stem, ac_deck(geometry, biases), (f"{geometry.stem}_op.raw", f"{geometry.stem}_ac.raw")
    )
    freq = vector(ac, "frequency", geometry.stem).real
    rg = rg_poly(geometry.finger_um, geometry.length_um, geometry.fingers)
    report = int(np.argmin(np.abs(freq - K_REPORT_HZ)))

    rows = []
    for index, (vgs, vds) in enumerate(biases):
        point = {key: float(vector(op, param(f"m{index}a", key), geometry.stem)[0]) for key in OP_PARAMS}

        # kit op-point capacitances exclude overlap, and cgd is reported as dQg/dVd
        cgg = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
        cgd = -point["cgd"] + point["cgdo"]
        gm, gds, drain_current = point["gm"], point["gds"], point["id"]

        # body and source are both at ac ground, so gate-body capacitance counts as cgs
        cgs = cgg - cgd

        y = np.empty((freq.size, 2, 2), dtype=complex)
        y[:, 0, 0] = -vector(ac, f"i(vg{index}a)", geometry.stem)
        y[:, 1, 0] = -vector(ac, f"i(vd{index}a)", geometry.stem)
        y[:, 0, 1] = -vector(ac, f"i(vg{index}b)", geometry.stem)
        y[:, 1, 1] = -vector(ac, f"i(vd{index}b)", geometry.stem)
        k_y = k_from_y(y, rg)
        k_intrinsic = k_from_y(intrinsic_y(freq, gm, gds, cgs, cgd), rg)
        k_model = k_eq6(freq, gm, gds, cgs, cgd, rg)
        where = f"{geometry.stem} Vgs={vgs:g} Vds={vds:g}"

        rows.append(
            {
                "l_um": geometry.length_um,
                "finger_um": geometry.finger_um,
                "fingers": geometry.fingers,
                "w_um": geometry.width_um,
                "vgs_v": vgs,
                "vds_v": vds,
                "id_a": drain_current,
                "gm_id_per_v": gm / drain_current,
                "gm_s": gm,
                "gds_s": gds,
                "gm_gds": gm / gds,
                "cgg_f": cgg,
                "cgd_f": cgd,
                "cgd_cgg": cgd / cgg,
                "cgg_ac_f": y[0, 0, 0].imag / (2 * math.pi * freq[0]),
                "ft_hz": gm / (2 * math.pi * cgg),
                "rg_ohm": rg,
                "k_2g44": k_y[report],
                "fk_y_hz": fk_in_range(freq, k_y, where),
                "fk_intrinsic_hz": fk_in_range(freq, k_intrinsic, where),
                "fk_eq6_hz": fk_in_range(freq, k_model, where),
            }
        )
    return rows


def interpolate(rows, key, target, descending_only=False):
    """Points where rows[key] crosses target, every float column interpolated linearly."""
    found = []
    for low, high in zip(rows[:-1], rows[1:]):
        a, b = low[key], high[key]
        if not (math.isfinite(a) and math.isfinite(b)) or a == b:
            continue
        if descending_only:
            crosses = a >= target > b
        else:
            crosses = min(a, b) <= target <= max(a, b) and b != target
        if not crosses:
            continue
        fraction = (target - a) / (b - a)
        found.append(
            {
                name: low[name] + fraction * (high[name] - low[name]) if isinstance(low[name], float) else low[name]
                for name in low
            }
        )
    return found


def grouped(rows, keys, order):
    groups = {}
    for row in rows:
        groups.setdefault(tuple(row[name] for name in keys), []).append(row)
    return [sorted(group, key=lambda row: row[order]) for _, group in sorted(groups.items())]


def summarize(rows):
    keys = GEOMETRY_KEYS + ("vds_v",)
    selected = [row for row in rows if row["vds_v"] in SUMMARY_VDS]
    summary = []
    for group in grouped(selected, keys, "vgs_v"):
        for target in GM_ID_TARGETS:
            hits = interpolate(group, "gm_id_per_v", target, descending_only=True)
            point = hits[0] if hits else {name: float("nan") for name in SUMMARY_COLUMNS}
            summary.append(
                {name: group[0][name] for name in keys}
                | {"gm_id_target": target}
                | {name: point[name] for name in SUMMARY_COLUMNS}
            )
    return summary


def contour(summary):
    """Finger width that puts f_k on the contour, per length, finger count, Vds and gm/ID."""
    points = []
    for group in grouped(summary, ("l_um", "fingers", "vds_v", "gm_id_target"), "finger_um"):
        points += interpolate(group, "fk_y_hz", FK_CONTOUR_HZ)
    return points


def temperature_drift(work, jobs):
    geometry = Geometry(DRIFT_LENGTH_UM, DRIFT_FINGER_UM, DRIFT_FINGERS)

    def simulate(temp_c):
        stem = f"{geometry.stem}_t{temp_c:g}".replace("-", "m")
        (data,) = run_ngspice(work, stem, drift_deck(stem, geometry, temp_c), (f"{stem}.raw",))
        return data

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        sweeps = dict(zip(DRIFT_TEMPS_C, pool.map(simulate, DRIFT_TEMPS_C)))

    rows = []
    alphas = {}
    for index, vds in enumerate(DRIFT_VDS):
        currents = {t: vector(sweeps[t], param(f"m{index}", "id"), "drift") for t in DRIFT_TEMPS_C}
        gms = {t: vector(sweeps[t], param(f"m{index}", "gm"), "drift") for t in DRIFT_TEMPS_C}
        gates = {t: vector(sweeps[t], "v(v-sweep)", "drift") for t in DRIFT_TEMPS_C}

        reference = TEMP_C
        gate = crossing(gates[reference], currents[reference], DRIFT_ID_A)
        gm_target = float(np.interp(gate, gates[reference], gms[reference]))

        temps_k, drain = [], []
        for temp_c in DRIFT_TEMPS_C:
            gate = crossing(gates[temp_c], gms[temp_c], gm_target)
            current = float(np.interp(gate, gates[temp_c], currents[temp_c]))
            temps_k.append(temp_c + 273.15)
            drain.append(current)
            rows.append({"vds_v": vds, "temp_c": temp_c, "vgs_v": gate, "id_a": current, "gm_s": gm_target})
        alpha, _ = np.polyfit(np.log(np.array(temps_k) / DRIFT_REFERENCE_K), np.log(drain), 1)
        alphas[vds] = float(alpha)
        for row in rows[-len(DRIFT_TEMPS_C) :]:
            row["alpha"] = float(alpha)
    return geometry, rows, alphas


def crossing(x, y, target):
    """First x where y rises through target."""
    above = np.nonzero((y[:-1] < target) & (y[1:] >= target))[0]
    if above.size == 0:
        raise SimulationError(f"sweep never reaches {target:g}")
    i = above[0]
    return float(x[i] + (target - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def write_csv(path, rows, command):
    if not rows:
        raise SimulationError(f"no rows for {path}")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.tables", description="nfet_01v8 sizing tables")
    parser.add_argument("--out", type=Path, default=Path("tables"))
    parser.add_argument("--work", type=Path, default=Path("build/tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    command = " ".join(["python3 -m lna.tables", *(sys.argv[1:] if argv is None else argv)])

    args.out.mkdir(parents=True, exist_ok=True)
    args.work.mkdir(parents=True, exist_ok=True)
    work = args.work.resolve()
    spiceinit(work)

    geometries = [
        Geometry(length, finger, fingers)
        for length in LENGTHS_UM
        for finger in FINGER_WIDTHS_UM
        for fingers in FINGER_COUNTS
    ]
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            rows = [row for result in pool.map(lambda g: sweep_geometry(work, g), geometries) for row in result]
        summary = summarize(rows)
        points = contour(summary)
        drift_geometry, drift_rows, alphas = temperature_drift(work, args.jobs)
        write_csv(args.out / "nfet_01v8_tt.csv", rows, command)
        write_csv(args.out / "summary.csv", summary, command)
        write_csv(args.out / "fk_contour.csv", points, command)
        write_csv(args.out / "temperature.csv", drift_rows, command)
    except SimulationError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    deviation = max(abs(row["cgg_ac_f"] / row["cgg_f"] - 1) for row in rows)
    print(f"{len(rows)} bias points, op-point Cgg within {100 * deviation:.2f} % of ac Cgg at {AC_START_HZ:g} Hz")
    print(f"f_k = {FK_CONTOUR_HZ / 1e9:g} GHz contour over finger width, {len(points)} points")
    print(
        f"{'L':>5} {'fw':>6} {'nf':>4} {'W':>7} {'Vds':>5} {'gm/ID':>6} {'Vgs':>6} {'ID/mA':>7} {'gm/mS':>7}"
        f" {'fT/GHz':>7} {'Cg/pF':>6} {'Cgd/Cg':>6} {'Rg':>6} {'fk_eq6/GHz':>10}"
    )
    for point in points:
        print(
            f"{point['l_um']:5.2f} {point['finger_um']:6.2f} {point['fingers']:4d} {point['w_um']:7.1f}"
            f" {point['vds_v']:5.2f} {point['gm_id_target']:6.1f} {point['vgs_v']:6.3f} {1e3 * point['id_a']:7.2f}"
            f" {1e3 * point['gm_s']:7.1f} {point['ft_hz'] / 1e9:7.2f} {1e12 * point['cgg_f']:6.3f}"
            f" {point['cgd_cgg']:6.3f} {point['rg_ohm']:6.1f} {point['fk_eq6_hz'] / 1e9:10.2f}"
        )
    label = f"L={drift_geometry.length_um:g} um W={drift_geometry.width_um:g} um nf={drift_geometry.fingers}"
    for vds, alpha in alphas.items():
        print(f"alpha = {alpha:.3f} ({label}, ID = {1e3 * DRIFT_ID_A:g} mA at {TEMP_C:g} C, Vds = {vds:g} V)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
