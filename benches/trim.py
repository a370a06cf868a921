import re
from concurrent.futures import ThreadPoolExecutor

from lna import detector, noise, stability, trim
from lna.bench import NOISE_BODY, SPARAMS_BODY, corner_temp_c, deck, ngspice, run_folder, run_script
from lna.errors import MeasurementError
from lna.procedure import DETECTOR_CONSTANT, G_TYP_DB, PROCEDURE_TEMP_C, PROCEDURE_VDD, RUN_NS, TONE_DBM, TONE_OFF_READ_NS, TONE_ON_READ_NS, TONE_START_NS

# the codes run as this many single-thread ngspice runs side by side, a block of codes each
WORKERS = 4

# the tester's die is fed the documented bias current, not the benches' mirror
IBIAS = "ibias_documented"


# production procedure: per code, tone off then tone on, read at atest once settled
def procedure_deck(codes, vref):
    emf = 2 * detector.incident_peak(TONE_DBM)
    body = f"""vtest_en test_en 0 {{vdd}}
vtone src 0 dc 0 sin(0 {emf:.6g} 2.44e9 {TONE_START_NS}n)
rsource src rfin 50
rload rfout 0 50
.options method=trap reltol=1e-5
.save v(atest)"""
    control = f"""let code_value = {codes[0]}
while code_value < {codes[-1] + 1}
  alterparam code = $&code_value
  reset
  tran 20p {RUN_NS}n 0 20p
  meas tran tone_off avg v(atest) from={TONE_OFF_READ_NS[0]}n to={TONE_OFF_READ_NS[1]}n
  meas tran tone_on avg v(atest) from={TONE_ON_READ_NS[0]}n to={TONE_ON_READ_NS[1]}n
  let shift_uv = (tone_on - tone_off)*1e6
  let points = length(time)
  echo "reading $&code_value $&tone_off $&shift_uv $&points"
  let code_value = code_value + 1
end
"""
    if vref:
        control += """alterparam code = 8
alterparam sel0 = 1
reset
op
let vref_reading = v(atest)
echo "vref $&vref_reading"
"""
    title = f"trim procedure at 27 C and 1.8 V, codes {codes[0]} to {codes[-1]}"
    return deck(title, body, control, temp_c=PROCEDURE_TEMP_C, vdd=PROCEDURE_VDD, ibias=IBIAS)


def readings():
    blocks = [list(trim.CODES)[start : start + len(trim.CODES) // WORKERS] for start in range(0, len(trim.CODES), len(trim.CODES) // WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(lambda index: ngspice(f"procedure{index}", procedure_deck(blocks[index], index == len(blocks) - 1)), range(len(blocks))))
    log = "".join(logs)
    rows = re.findall(r"(?m)^reading (\S+) (\S+) (\S+) (\S+)$", log)
    if sorted(int(float(row[0])) for row in rows) != list(trim.CODES):
        raise MeasurementError(f"the procedure gave readings for codes {[row[0] for row in rows]}, not one for each of 0 to 15")
    rows.sort(key=lambda row: int(float(row[0])))
    vref = re.findall(r"(?m)^vref (\S+)$", log)
    if len(vref) != 1:
        raise MeasurementError("the procedure gave no vref reading")
    tone_off_nominal = float(rows[8][1])
    figures = {
        "procedure_points": f"{sum(int(float(row[3])) for row in rows)}",
        "detector_offset_mv": f"{(tone_off_nominal - float(vref[0])) * 1e3:.4f}",
    }
    levels = []
    for code, tone_off, shift_uv, _ in rows:
        levels.append((int(float(code)), float(tone_off), float(tone_off) + float(shift_uv) * 1e-6))
    (run_folder() / "readings.txt").write_text("".join(f"{c} {off:.6f} {on:.9f}\n" for c, off, on in levels))
    return trim.read_readings(run_folder() / "readings.txt"), figures


# the same sweep as the one that gave G_typ, so that S21 is read off it the same way
def sparams(name, title, code, temp_c=None, vdd=None, lp=0):
    control = f"sp lin 240 0.1e9 12e9\nlet Rbase = 50\nwrs2p {name}.s2p\nsp lin 17 2.40e9 2.48e9\nlet Rbase = 50\nwrs2p {name}_band.s2p"
    ngspice(name, deck(title, SPARAMS_BODY, control, code, temp_c=temp_c, vdd=vdd, lp=lp, ibias=IBIAS))
    in_band = stability.read_touchstone(run_folder() / f"{name}_band.s2p")
    return stability.summary(*stability.read_touchstone(run_folder() / f"{name}.s2p"), in_band=in_band)


def noise_figure(name, title, code, lp=0):
    control = f"noise v(rfout) vsource lin 1 2.44e9 2.44e9 1\nprint onoise_spectrum onoise_rsource > {name}.txt"
    ngspice(name, deck(title, NOISE_BODY, control, code, lp=lp, ibias=IBIAS))
    return noise.noise_figure_db(*noise.read_densities(run_folder() / f"{name}.txt"), corner_temp_c())


def main():
    shifts, procedure_figures = readings()
    gains = {code: detector.gain_db(shift, DETECTOR_CONSTANT, TONE_DBM, temp_c=PROCEDURE_TEMP_C) for code, shift in sorted(shifts.items())}
    result = trim.pick(gains, G_TYP_DB)
    for line in trim.table(shifts, gains, result.code):
        print(line)
    print(f"picked code {result.code}, read gain {result.gain_db:.4f} dB, {result.error_db:+.4f} dB from G_typ {G_TYP_DB} dB")
    for line in result.report():
        print(line)

    for name, value in procedure_figures.items():
        print(f"{name} = {value}")
    for code, gain in gains.items():
        print(f"read_gain_code{code}_db = {gain:.4f}")
    print(f"step_max_db = {result.largest_step_db:.4f}")

    # picked code at the corner, at the procedure's temperature and supply on the corner's process, and in low power
    # and the code below it, which a read that lies high would pick
    below = max(result.code - 1, trim.CODES[0])
    with ThreadPoolExecutor(max_workers=6) as pool:
        trimmed = pool.submit(sparams, "trimmed", "s-parameters with the picked code", result.code)
        procedure = pool.submit(
            sparams, "procedure_sp", "s-parameters with the picked code at 27 C and 1.8 V", result.code, PROCEDURE_TEMP_C, PROCEDURE_VDD
        )
        noise_run = pool.submit(noise_figure, "noise", "noise figure with the picked code", result.code)
        below_noise = pool.submit(noise_figure, "noise_below", "noise figure with the code below the picked one", below)
        low_power = pool.submit(sparams, "low_power", "s-parameters with the picked code in low power", result.code, lp=1)
        low_power_noise = pool.submit(noise_figure, "low_power_noise", "noise figure with the picked code in low power", result.code, lp=1)
        figures, procedure_sp, nf_db, nf_below_db = trimmed.result(), procedure.result(), noise_run.result(), below_noise.result()
        low_power_sp, lp_nf_db = low_power.result(), low_power_noise.result()

    print(f"code = {result.code}")
    print(f"s21_db = {figures['s21_db']:.4f}")
    print(f"s21_error_db = {figures['s21_db'] - G_TYP_DB:.4f}")
    print(f"s11_max_db = {figures['s11_max_db']:.4f}")
    print(f"nf_db = {nf_db:.4f}")
    print(f"code_below = {below}")
    print(f"nf_below_db = {nf_below_db:.4f}")
    print(f"s21_procedure_db = {procedure_sp['s21_db']:.4f}")
    print(f"read_error_db = {result.gain_db - procedure_sp['s21_db']:.4f}")
    print(f"lp_s21_db = {low_power_sp['s21_db']:.4f}")
    print(f"lp_s11_max_db = {low_power_sp['s11_max_db']:.4f}")
    print(f"lp_k_min = {low_power_sp['k_min']:.4f}")
    print(f"lp_delta_max = {low_power_sp['delta_max']:.4f}")
    print(f"lp_nf_db = {lp_nf_db:.4f}")
    return 0


if __name__ == "__main__":
    run_script(main)
