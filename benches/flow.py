import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lna import flow
from lna.bench import run_script
from lna.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "lna_ctrl.sdc"
CORES = 2

# the flow's final report times both corners in one session, and each corner timed alone must agree with it
AGREEMENT_NS = 0.025

# the clock tree builder leaves the outputs of its dummy loads open, so they carry no parasitics
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")

STA_SCRIPT = """{libraries}
read_verilog {netlist}
link_design {design}
read_sdc {constraints}
set_propagated_clock [all_clocks]
read_spef {parasitics}
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3
"""


def environment(name):
    if not os.environ.get(name):
        raise MeasurementError(f"${name} is not set")
    return os.environ[name]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise MeasurementError(f"{name} not found on PATH")
    return path


class Flow:
    def __init__(self, folder):
        self.folder = folder
        self.work = folder / "orfs"
        self.command = [tool("make"), "-C", environment("FLOW_HOME"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}", f"NUM_CORES={CORES}"]
        # a make above this one would hand its job server and flags down
        self.env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    def make(self, *targets, log=None):
        done = subprocess.run([*self.command, *targets], env=self.env, capture_output=True, text=True)
        output = done.stdout + done.stderr
        if log:
            (self.folder / log).write_text(output)
        if done.returncode != 0:
            last = [line for line in output.splitlines() if line.strip()][-3:]
            raise MeasurementError(f"the flow stopped in make {' '.join(targets)} (exit {done.returncode}): {' | '.join(last)}")
        return output

    def variable(self, name):
        output = self.make(f"print-{name}")
        values = re.findall(rf"(?m)^{name}: (.*)$", output)
        if len(values) != 1 or not values[0].strip():
            raise MeasurementError(f"the flow gives no value of {name}")
        return values[0].strip()


def time_corner(flow_run, corner, results, design):
    libraries = flow_run.variable(f"{corner.upper()}_LIB_FILES").split()
    script = STA_SCRIPT.format(
        libraries="\n".join(f"read_liberty {library}" for library in libraries),
        netlist=results / "6_final.v",
        design=design,
        constraints=CONSTRAINTS,
        parasitics=results / "6_final.spef",
    )
    for path in (results / "6_final.v", results / "6_final.spef"):
        flow.read_text(path)
    path = flow_run.folder / f"sta_{corner}.tcl"
    path.write_text(script)
    done = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True)
    log = done.stdout + done.stderr
    (flow_run.folder / f"sta_{corner}.log").write_text(log)
    errors = re.findall(r"(?m)^Error.*$", log)
    if done.returncode != 0 or errors:
        raise MeasurementError(f"OpenSTA at the {corner} corner: {errors[0] if errors else f'exit {done.returncode}'}")
    source = f"sta_{corner}.log"
    bare = [name for name in flow.unannotated_drivers(log, source) if not DUMMY_LOAD.match(name)]
    if bare:
        raise MeasurementError(f"{source}: drivers without parasitics: {' '.join(bare[:5])}")
    return flow.worst_slacks(log, source)


def main():
    if len(sys.argv) > 1:
        folder = Path(sys.argv[1]).resolve()
    else:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise MeasurementError(f"{folder}: the flow's work tree must lie outside the sources")
    folder.mkdir(parents=True, exist_ok=True)
    flow_run = Flow(folder)

    # the flow's make lvs is left out, because on this installation KLayout stops on a pin count
    # mismatch in the platform's CDL of the standard cells
    flow_run.make("clean_all", log="clean.log")
    flow_run.make("finish", log="flow.log")

    design = flow_run.variable("DESIGN_NAME")
    corners = flow_run.variable("CORNERS").split()
    results = Path(flow_run.variable("RESULTS_DIR"))
    reports = Path(flow_run.variable("REPORTS_DIR"))
    logs = Path(flow_run.variable("LOG_DIR"))

    # routing
    drc = flow.route_violations(flow.read_text(reports / "5_route_drc.rpt"), "5_route_drc.rpt")
    route = flow.metrics(flow.read_text(logs / "5_2_route.json"), "5_2_route.json")
    if flow.metric(route, "detailedroute__route__drc_errors", "5_2_route.json", integer=True) != drc:
        raise MeasurementError(f"5_route_drc.rpt lists {drc} violations, and the router's metrics disagree")
    antenna = flow.metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json", integer=True)

    # timing, each corner alone
    slacks = {corner: time_corner(flow_run, corner, results, design) for corner in corners}
    final = flow.metrics(flow.read_text(logs / "6_report.json"), "6_report.json")
    figures = {}
    for check in ("setup", "hold"):
        by_corner = {corner: slacks[corner][check] for corner in corners}
        _, own = flow.worst(by_corner, ("slow", "fast"))
        session = flow.metric(final, f"finish__timing__{check}__ws", "6_report.json")
        if abs(session - own) > AGREEMENT_NS:
            raise MeasurementError(f"{check} slack: {own:.4f} ns over the corners alone, {session:.4f} ns in the flow's final report")
        figures[f"{check}_slack_ns"] = min(own, session)
        for corner in corners:
            figures[f"{check}_slack_{corner}_ns"] = by_corner[corner]

    print(f"route_violations = {drc + antenna}")
    print(f"route_drc_violations = {drc}")
    print(f"route_antenna_nets = {antenna}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cell_count = {flow.metric(final, 'finish__design__instance__count', '6_report.json', integer=True)}")
    print(f"cell_area_um2 = {flow.metric(final, 'finish__design__instance__area', '6_report.json'):.1f}")
    print(f"utilization_pct = {100 * flow.metric(final, 'finish__design__instance__utilization', '6_report.json'):.1f}")
    return 0


if __name__ == "__main__":
    run_script(main)
