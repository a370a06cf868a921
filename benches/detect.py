import math
import os
from pathlib import Path

from lna import detector
from lna.bench import corner_temp_c, run_script
from lna.errors import MeasurementError
from lna.printed import read_values
from lna.procedure import DETECTOR_CONSTANT, TONE_DBM


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = corner_temp_c()
    tone_off, tone_on, rfout_pp = read_values(folder / "detect.txt", ("tone_off", "tone_on", "rfout_pp"))
    vdet_v, vdet_supply_vv = read_values(folder / "supply.txt", ("vdet_v", "vdet_supply_vv"))
    if not all(math.isfinite(value) for value in (tone_off, tone_on, rfout_pp, vdet_v, vdet_supply_vv)):
        raise MeasurementError("the detect run printed a value that is not finite")
    shift = tone_on - tone_off
    rfout_peak = rfout_pp / 2
    if rfout_peak <= 0:
        raise MeasurementError(f"rfout swing is {rfout_pp} V, so no tone reached the load")
    read_db = detector.gain_db(shift, DETECTOR_CONSTANT, TONE_DBM, temp_c=temp_c)
    rfout_db = 20 * math.log10(rfout_peak / detector.incident_peak(TONE_DBM))
    print(f"shift_mv = {shift * 1e3:.5g}")
    print(f"rfout_peak_mv = {rfout_peak * 1e3:.5g}")
    print(f"read_gain_db = {read_db:.5g}")
    print(f"s21_db = {rfout_db:.5g}")
    print(f"gain_error_db = {read_db - rfout_db:.5g}")
    print(f"constant_fit = {detector.fit_constant(shift, rfout_peak, temp_c):.5g}")
    print(f"vdet_v = {vdet_v:.5g}")
    print(f"vdet_supply_vv = {vdet_supply_vv:.4g}")
    return 0


if __name__ == "__main__":
    run_script(main)
