import math

import pytest

from lna import noise
from lna.errors import MeasurementError


def test_noiseless_amplifier_reads_zero_db_at_any_temperature():
    assert noise.noise_figure_db(1e-9, 1e-9, 85.0) == pytest.approx(0.0, abs=1e-12)


def test_equal_excess_at_290_k_is_3_db():
    nf = noise.noise_figure_db(math.sqrt(2) * 1e-9, 1e-9, 290.0 - 273.15)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_source_share_is_scaled_to_290_k():
    # same densities at 85 C: the source made 358.15/290 of its 290 K noise
    nf = noise.noise_figure_db(math.sqrt(2) * 1e-9, 1e-9, 85.0)
    assert nf == pytest.approx(10 * math.log10(1 + 358.15 / 290.0), abs=1e-9)
    assert nf > 3.4


def test_swapped_inputs_fail():
    with pytest.raises(MeasurementError, match="swapped"):
        noise.noise_figure_db(1e-9, 2e-9, 27.0)


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.read_densities(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_spectrum = 3.8e-09\nonoise_rsource 2.1e-09\n")
    with pytest.raises(MeasurementError, match=":2:"):
        noise.read_densities(garbled)
    short = tmp_path / "short.txt"
    short.write_text("onoise_spectrum = 3.8e-09\n")
    with pytest.raises(MeasurementError, match="onoise_rsource"):
        noise.read_densities(short)
    with pytest.raises(MeasurementError):
        noise.noise_figure_db(float("nan"), 1e-9, 27.0)


def test_printed_file_round_trip(tmp_path):
    printed = tmp_path / "noise.txt"
    printed.write_text("onoise_spectrum = 2.000000e-09\nonoise_rsource = 1.000000e-09\n")
    total, source = noise.read_densities(printed)
    assert (total, source) == (2e-9, 1e-9)
    assert noise.noise_figure_db(total, source, 16.85) == pytest.approx(10 * math.log10(4), abs=1e-9)


def write_plot(path, entries):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in entries.items()))
    return path


def sample_plot(source=1e-9):
    m1 = "onoise.m.xlna.xcore.xcascode.xm1.xm1_0.msky130_fd_pr__nfet_01v8"
    m2 = "onoise.m.xlna.xcore.xcascode.xm2_0.msky130_fd_pr__nfet_01v8_lvt"
    follower = "onoise.m.xlna.xdet.xmfollow.msky130_fd_pr__nfet_01v8"
    rg = "onoise_r.xlna.xrg.xr.rsky130_fd_pr__res_generic_po"
    wiring = "onoise_r.xlna.rwire_s"
    parts = {f"{m1}.id": 0.5e-9, f"{m1}.rbps": 0.1e-9, f"{m2}.id": 0.2e-9, rg: 1e-9, "onoise_r.xlna.xlg.r1": 0.3e-9, f"{follower}.id": 0.1e-9, wiring: 0.2e-9}
    total = math.sqrt(source**2 + sum(value**2 for value in parts.values()))
    entries = {"frequency": 2.44e9, "inoise_spectrum": 1e-9, "onoise_spectrum": total, "onoise_rsource": source, "onoise_rsource_thermal": source}
    entries |= parts
    # totals and thermal copies that must not count twice
    entries[m1] = math.sqrt(0.5e-9**2 + 0.1e-9**2)
    entries[f"{m1}.rg"] = 0.0
    entries[f"{rg}_thermal"] = 1e-9
    entries[f"{rg}_1overf"] = 0.0
    entries[f"{wiring}_thermal"] = 0.2e-9
    entries[f"{wiring}_1overf"] = 0.0
    return entries


def test_shares_of_a_known_plot_at_290_k(tmp_path):
    found = noise.shares(write_plot(tmp_path / "plot.txt", sample_plot()), 290.0 - 273.15)
    assert found["m1_channel"] == pytest.approx(0.25, rel=1e-6)
    assert found["m1_body"] == pytest.approx(0.01, rel=1e-6)
    assert found["m2"] == pytest.approx(0.04, rel=1e-6)
    assert found["rg"] == pytest.approx(1.0, rel=1e-6)
    assert found["lg"] == pytest.approx(0.09, rel=1e-6)
    assert found["wiring"] == pytest.approx(0.04, rel=1e-6)
    # a device outside the core is not counted as m1
    assert found["rest"] == pytest.approx(0.01, rel=1e-6)
    assert found["m1_flicker"] == 0 and found["ls"] == 0


def test_shares_are_referred_to_290_k(tmp_path):
    found = noise.shares(write_plot(tmp_path / "plot.txt", sample_plot()), 85.0)
    assert found["rg"] == pytest.approx(358.15 / 290.0, rel=1e-6)
    total, source = noise.read_densities(tmp_path / "plot.txt")
    excess = 10 ** (noise.noise_figure_db(total, source, 85.0) / 10) - 1
    assert sum(found.values()) == pytest.approx(excess, rel=1e-6)


def test_a_missing_source_fails(tmp_path):
    entries = sample_plot()
    del entries["onoise_r.xlna.xlg.r1"]
    with pytest.raises(MeasurementError, match="add up"):
        noise.shares(write_plot(tmp_path / "plot.txt", entries), 27.0)


def test_garbled_or_missing_plot_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        noise.shares(tmp_path / "absent.txt", 27.0)
    entries = sample_plot()
    del entries["onoise_rsource"]
    with pytest.raises(MeasurementError, match="onoise_rsource"):
        noise.shares(write_plot(tmp_path / "plot.txt", entries), 27.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((tmp_path / "plot.txt").read_text() + "onoise_r.xlna.xls.r1 2e-10\n")
    with pytest.raises(MeasurementError, match="name = value"):
        noise.shares(garbled, 27.0)
    stranger = write_plot(tmp_path / "stranger.txt", sample_plot() | {"v(rfout)": 1e-9})
    with pytest.raises(MeasurementError, match="not a noise density"):
        noise.shares(stranger, 27.0)
