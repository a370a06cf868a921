"""Decks of the command benches, run in signoff's folder with its header and netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

from lna.errors import MeasurementError

ROOT = Path.cwd()

# the bias current and the trim code, and the lna with its test pins, as every deck drives them
BIAS_AND_TRIM = """
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
"""
STIMULUS = BIAS_AND_TRIM + """vsel0 test_sel0 0 {vdd*sel0}
vsel1 test_sel1 0 0
vlp lp 0 {vdd*lp}
vsleep sleep 0 0
ratest atest 0 10meg
catest atest 0 5p
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lp sleep lna
"""

# the lna between a 50 ohm source and a noiseless 50 ohm load for .noise, which
# needs sparse matrices because KLU breaks it
NOISE_BODY = """vtest_en test_en 0 0
vsource src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50 noisy=0
.options sparse"""

# the lna between two 50 ohm ports for sp, with the test mode off
SPARAMS_BODY = """vtest_en test_en 0 0
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50"""


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def corner_temp_c():
    return float(os.environ["SIGNOFF_TEMP"])


def deck(title, body, control, code=8, cells=None, temp_c=None, vdd=None, stimulus=STIMULUS, lp=0, ibias="ibias_source"):
    """A deck of the whole lna: signoff's header, the cells (signoff's netlist unless given), the top level.

    A block bench passes BIAS_AND_TRIM as the stimulus and places its blocks in the body. ibias names
    the subcircuit of benches/ibias.sp that sinks the bias current.
    """
    if "xibias ibias ibias_source" not in stimulus:
        raise ValueError("the stimulus places no ibias_source")
    stimulus = stimulus.replace("xibias ibias ibias_source", f"xibias ibias {ibias}")
    cells = cells or [f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines = [f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}", *cells]
    lines += [f".include {ROOT}/spice/lna_top.sp", f".include {ROOT}/benches/ibias.sp"]
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f".param code={code} sel0=0 lp={lp}", "vdd vdd 0 {vdd}", stimulus, body, ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(name, text):
    """Run one deck in the run folder and return its log; an error or a failed measure raises."""
    folder = run_folder()
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = re.findall(r"(?im)^\s*(?:error|.*measure.*failed).*$", log)
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice {name}: {failed[0].strip() if failed else f'exit {done.returncode}'}")
    return log


def run_script(main):
    """Exit with main's status, or with 1 and the message where a measurement fails."""
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
