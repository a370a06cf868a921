"""Icarus runs of the lna_ctrl testbench and reset test, on the RTL and on a Yosys netlist."""

import os
import re
import subprocess
from pathlib import Path

from lna.errors import MeasurementError, one_line, print_figures

RTL = Path("rtl/lna_ctrl.sv")
BENCH = Path("benches/lna_ctrl_tb.sv")
RESET_TEST = Path("benches/lna_ctrl_reset_tb.sv")

# a hung tool fails the bench; both benches end in about a second
TIMEOUT_S = 600

# summary fields and the line prefix that lists each counted item
BENCH_SUMMARY = {"frames": None, "sleep_frames": None, "checks": None, "failures": "FAIL"}
RESET_SUMMARY = {"checks": None, "unknown": "UNKNOWN", "failures": "FAIL"}


def read_summary(text, fields, source):
    """The counts of the one summary line of a bench log, checked against the lines that list them."""
    pattern = "summary " + " ".join(f"{name}=(\\d+)" for name in fields)
    lines = re.findall(r"(?m)^summary\b.*$", text)
    if len(lines) != 1:
        raise MeasurementError(f"{source}: {len(lines)} summary lines, expected one")
    match = re.fullmatch(pattern, lines[0].strip())
    if not match:
        raise MeasurementError(f"{source}: unreadable summary line '{lines[0].strip()}'")
    counts = dict(zip(fields, map(int, match.groups())))
    if counts["checks"] == 0:
        raise MeasurementError(f"{source}: the summary counts no checks")
    for name, prefix in fields.items():
        if prefix is None:
            continue
        listed = len(re.findall(rf"(?m)^{prefix} ", text))
        if listed != counts[name]:
            raise MeasurementError(f"{source}: the summary counts {counts[name]} {name}, the log lists {listed}")
    return counts


def read_bench(text, source="testbench log"):
    counts = read_summary(text, BENCH_SUMMARY, source)
    # frames that set sleep over test_en, so that the gating of test_en is seen
    if counts["sleep_frames"] == 0:
        raise MeasurementError(f"{source}: no frame set sleep with test_en written high")
    return counts


def read_reset(text, source="reset test log"):
    return read_summary(text, RESET_SUMMARY, source)


def run(command, name, folder):
    """Run one tool in the folder, keep its output as NAME.log and return it; any failure raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: {command[0]} still running after {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        last = log.strip().splitlines()[-1] if log.strip() else "no output"
        raise MeasurementError(f"{name}: {command[0]} exit {done.returncode}: {one_line(last)}")
    return log


def netlist(folder):
    """The register synthesised by Yosys to its generic cells, with the library that simulates them."""
    script = f"read_slang {RTL.resolve()}; synth -top lna_ctrl; write_verilog -noexpr -noattr lna_ctrl_gates.v"
    run(["yosys", "-q", "-p", script], "synth", folder)
    gates = folder / "lna_ctrl_gates.v"
    if not gates.is_file() or "module lna_ctrl" not in gates.read_text():
        raise MeasurementError("synth: Yosys wrote no lna_ctrl netlist")
    cells = Path(run(["yosys-config", "--datdir"], "datdir", folder).strip()) / "simcells.v"
    if not cells.is_file():
        raise MeasurementError(f"synth: no simulation library at {cells}")
    return [gates, cells]


def simulate(bench, top, design, name, folder):
    run(["iverilog", "-g2012", "-s", top, "-o", f"{name}.vvp", str(bench.resolve()), *map(str, design)], f"{name}_compile", folder)
    return run(["vvp", "-n", f"{name}.vvp"], name, folder)


def figures(folder):
    designs = {"rtl": [RTL.resolve()], "gates": netlist(folder)}
    failures = {}
    unknown = {}
    frames = 0
    sleep_frames = 0
    checks = 0
    for view, design in designs.items():
        bench = read_bench(simulate(BENCH, "lna_ctrl_tb", design, f"bench_{view}", folder), f"bench_{view}.log")
        reset = read_reset(simulate(RESET_TEST, "lna_ctrl_reset_tb", design, f"reset_{view}", folder), f"reset_{view}.log")
        failures[view] = bench["failures"] + reset["failures"]
        unknown[view] = reset["unknown"]
        frames += bench["frames"]
        sleep_frames += bench["sleep_frames"]
        checks += bench["checks"] + reset["checks"]

    return {
        "failures": sum(failures.values()),
        "unknown_outputs": sum(unknown.values()),
        "failures_rtl": failures["rtl"],
        "failures_gates": failures["gates"],
        "unknown_outputs_rtl": unknown["rtl"],
        "unknown_outputs_gates": unknown["gates"],
        "frames": frames,
        "sleep_frames": sleep_frames,
        "checks": checks,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/ctrl")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return print_figures(lambda: figures(folder))
