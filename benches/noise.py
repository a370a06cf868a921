import importlib.util

from lna import noise
from lna.bench import NOISE_BODY, ROOT, corner_temp_c, deck, ngspice, run_folder, run_script
from lna.errors import MeasurementError
from lna.printed import read_wrdata

CONTROL = """noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
print all > {name}.txt"""


SWEEP = """noise v(rfout) vsource lin 26 2.2e9 2.7e9 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata sweep.txt onoise_spectrum onoise_rsource"""


def nf_sweep(temp_c):
    """NF from 2.2 to 2.7 GHz for the datasheet, written to nf_sweep.txt."""
    ngspice("sweep", deck("noise figure against frequency at code 8", NOISE_BODY, SWEEP))
    path = run_folder() / "sweep.txt"
    vectors = read_wrdata(path)
    if any(name not in vectors for name in ("onoise_spectrum", "onoise_rsource")) or len(vectors["scale"]) != 26:
        raise MeasurementError(f"{path}: no onoise_spectrum and onoise_rsource over 26 frequencies")
    table = zip(vectors["scale"], vectors["onoise_spectrum"], vectors["onoise_rsource"])
    rows = [f"{freq:.6e} {noise.noise_figure_db(float(total), float(source), temp_c):.4f}\n" for freq, total, source in table]
    (run_folder() / "nf_sweep.txt").write_text("frequency_hz nf_db\n" + "".join(rows))


def lumped_cells():
    # ngspice keeps the first definition of a subcircuit, so this lna_input
    # stands in for the one of spice/lna_cascode.sp read after it
    spec = importlib.util.spec_from_file_location("lna_cascode", ROOT / "spice" / "lna_cascode.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return [module.lumped_input(), f".include {ROOT}/spice/lna.sp"]


def main():
    temp_c = corner_temp_c()
    ngspice("noise", deck("noise figure at code 8", NOISE_BODY, CONTROL.format(name="noise")))
    path = run_folder() / "noise.txt"
    print(f"nf_db = {noise.noise_figure_db(*noise.read_densities(path), temp_c):.4f}")
    for name, share in noise.shares(path, temp_c).items():
        print(f"share_{name} = {share:.4f}")

    ngspice("lumped", deck("noise figure at code 8, m1 as one instance", NOISE_BODY, CONTROL.format(name="lumped"), cells=lumped_cells()))
    lumped = noise.noise_figure_db(*noise.read_densities(run_folder() / "lumped.txt"), temp_c)
    print(f"nf_lumped_db = {lumped:.4f}")

    nf_sweep(temp_c)
    return 0


if __name__ == "__main__":
    run_script(main)
