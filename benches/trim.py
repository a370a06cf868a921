import os
import re
import subprocess
import sys
from pathlib import Path

from lna import detector, noise, stability, trim
from lna.errors import MeasurementError
from lna.procedure import DETECTOR_CONSTANT, G_TYP_DB, PROCEDURE_TEMP_C, PROCEDURE_VDD, TONE_DBM

ROOT = Path.cwd()
RUN = Path(os.environ["SIGNOFF_DIR"])
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
TEMP_C = float(os.environ["SIGNOFF_TEMP"])

BIAS = """
xibias ibias ibias_source
vtrim0 trim0 0 {vdd*(code-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*floor(code/8)}
vsel0 test_sel0 0 {vdd*sel0}
vsel1 test_sel1 0 0
ratest atest 0 10meg
catest atest 0 5p
xlna vdd 0 rfin rfout ibias trim0 trim1 trim2 trim3 test_en test_sel0 test_sel1 atest lna
"""


def deck(title, body, control, code=8, procedure=False):
    lines = [f"* {title}", f".include {HEADER}", f".include {NETLIST}", f".include {ROOT}/spice/lna_top.sp", f".include {ROOT}/benches/ibias.sp"]
    if procedure:
        lines += [f".temp {PROCEDURE_TEMP_C:g}", f".param vdd={PROCEDURE_VDD:g}"]
    lines += [f".param code={code} sel0=0", "vdd vdd 0 {vdd}", BIAS, body, ".control", control, ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(name, text):
    path = RUN / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=RUN, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (RUN / f"{name}.log").write_text(log)
    failed = re.findall(r"(?im)^\s*(?:error|.*measure.*failed).*$", log)
    if done.returncode != 0 or failed:
        raise MeasurementError(f"ngspice {name}: {failed[0].strip() if failed else f'exit {done.returncode}'}")
    return log


# production procedure: per code, tone off then tone on, read at atest
def readings():
    emf = 2 * detector.incident_peak(TONE_DBM)
    body = f"""vtest_en test_en 0 {{vdd}}
vtone src 0 dc 0 sin(0 {emf:.6g} 2.44e9 20n)
rsource src rfin 50
rload rfout 0 50
.options method=trap reltol=1e-5
.save v(atest)"""
    control = """let code_value = 0
while code_value < 16
  alterparam code = $&code_value
  reset
  tran 20p 170n 0 20p
  meas tran tone_off avg v(atest) from=5n to=20n
  meas tran tone_on avg v(atest) from=145n to=170n
  let shift_uv = (tone_on - tone_off)*1e6
  let points = length(time)
  echo "reading $&code_value $&tone_off $&shift_uv $&points"
  let code_value = code_value + 1
end
alterparam code = 8
alterparam sel0 = 1
reset
op
let vref_reading = v(atest)
echo "vref $&vref_reading"
"""
    log = ngspice("procedure", deck("trim procedure at 27 C and 1.8 V", body, control, procedure=True))
    rows = re.findall(r"(?m)^reading (\S+) (\S+) (\S+) (\S+)$", log)
    if len(rows) != 16:
        raise MeasurementError(f"the procedure gave {len(rows)} readings, not 16")
    print(f"procedure_points = {sum(int(float(row[3])) for row in rows)}")
    vref = re.findall(r"(?m)^vref (\S+)$", log)
    if len(vref) != 1:
        raise MeasurementError("the procedure gave no vref reading")
    tone_off_nominal = float(rows[8][1])
    print(f"detector_offset_mv = {(tone_off_nominal - float(vref[0])) * 1e3:.4f}")
    table = []
    for code, tone_off, shift_uv, _ in rows:
        table.append((int(float(code)), float(tone_off), float(tone_off) + float(shift_uv) * 1e-6))
    (RUN / "readings.txt").write_text("".join(f"{c} {off:.6f} {on:.9f}\n" for c, off, on in table))
    return trim.read_readings(RUN / "readings.txt")


def sparams(code):
    body = """vtest_en test_en 0 0
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50"""
    control = "sp lin 240 0.1e9 12e9\nlet Rbase = 50\nwrs2p trimmed.s2p"
    ngspice("sparams", deck("s-parameters with the picked code", body, control, code))
    return stability.summary(*stability.read_touchstone(RUN / "trimmed.s2p"))


def noise_figure(code):
    body = """vtest_en test_en 0 0
vsource src 0 dc 0 ac 1
rsource src rfin 50
rload rfout 0 50 noisy=0
.options sparse"""
    control = "noise v(rfout) vsource lin 1 2.44e9 2.44e9 1\nprint onoise_spectrum onoise_rsource > noise.txt"
    ngspice("noise", deck("noise figure with the picked code", body, control, code))
    return noise.noise_figure_db(*noise.read_densities(RUN / "noise.txt"), TEMP_C)


def main():
    shifts = readings()
    gains = [(code, detector.gain_db(shift, DETECTOR_CONSTANT, TONE_DBM, temp_c=PROCEDURE_TEMP_C)) for code, shift in sorted(shifts.items())]
    result = trim.pick(gains, G_TYP_DB)
    for code, gain in gains:
        print(f"read_gain_code{code}_db = {gain:.4f}")
    print(f"step_max_db = {result.largest_step_db:.4f}")
    for line in result.report():
        print(line)

    figures = sparams(result.code)
    nf_db = noise_figure(result.code)
    print(f"code = {result.code}")
    print(f"s21_db = {figures['s21_db']:.4f}")
    print(f"s21_error_db = {figures['s21_db'] - G_TYP_DB:.4f}")
    print(f"s11_max_db = {figures['s11_max_db']:.4f}")
    print(f"nf_db = {nf_db:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
