import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from lna import detector
from lna.procedure import DETECTOR_CONSTANT, RUN_NS, TONE_DBM, TONE_OFF_READ_NS, TONE_ON_READ_NS, TONE_START_NS

ROOT = Path(__file__).parent.parent


def write_run(folder, read_peak_v, rfout_peak_v, supply_vv=0.033):
    shift = detector.shift(read_peak_v, DETECTOR_CONSTANT, 27)
    (folder / "detect.txt").write_text(f"tone_off = 4.0e-01\ntone_on = {0.4 + shift!r}\nrfout_pp = {2 * rfout_peak_v!r}\n")
    (folder / "supply.txt").write_text(f"vdet_v = 4.0e-01\nvdet_supply_vv = {supply_vv!r}\n")


def run_post(folder):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": "27", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "benches/detect.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done, figures


def test_known_gain(tmp_path):
    write_run(tmp_path, 0.05, 0.05)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.05 / detector.incident_peak(TONE_DBM)), abs=1e-3)
    assert figures["s21_db"] == pytest.approx(13.979, abs=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-3)
    assert figures["constant_fit"] == pytest.approx(DETECTOR_CONSTANT, rel=1e-4)
    assert figures["rfout_peak_mv"] == pytest.approx(50, rel=1e-4)
    assert figures["vdet_supply_vv"] == pytest.approx(0.033)


@pytest.mark.parametrize("read_peak, rfout_peak, error_db", [(0.05, 0.1, -6.0206), (0.1, 0.05, 6.0206)])
def test_read_off_by_two(tmp_path, read_peak, rfout_peak, error_db):
    write_run(tmp_path, read_peak, rfout_peak)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["gain_error_db"] == pytest.approx(error_db, abs=1e-3)
    assert figures["constant_fit"] == pytest.approx(DETECTOR_CONSTANT * read_peak / rfout_peak, rel=1e-4)


def test_negative_sensitivity_keeps_its_sign(tmp_path):
    write_run(tmp_path, 0.05, 0.05, supply_vv=-0.02)
    done, figures = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["vdet_supply_vv"] == pytest.approx(-0.02)


def test_missing_supply_file_fails(tmp_path):
    write_run(tmp_path, 0.05, 0.05)
    (tmp_path / "supply.txt").unlink()
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert "supply.txt" in done.stderr
    assert not figures


@pytest.mark.parametrize("value", ["nan(ind)", "nan", "inf"])
def test_garbled_supply_file_fails(tmp_path, value):
    write_run(tmp_path, 0.05, 0.05)
    (tmp_path / "supply.txt").write_text(f"vdet_v = 4.0e-01\nvdet_supply_vv = {value}\n")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert not figures


def test_tone_on_below_tone_off_fails(tmp_path):
    (tmp_path / "detect.txt").write_text("tone_off = 4.0e-01\ntone_on = 3.9e-01\nrfout_pp = 1.0e-01\n")
    (tmp_path / "supply.txt").write_text("vdet_v = 4.0e-01\nvdet_supply_vv = 3.3e-02\n")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert not figures


def test_no_tone_at_rfout_fails(tmp_path):
    write_run(tmp_path, 0.05, 0.05)
    (tmp_path / "detect.txt").write_text("tone_off = 4.0e-01\ntone_on = 4.07e-01\nrfout_pp = 0.0e+00\n")
    done, figures = run_post(tmp_path)
    assert done.returncode != 0
    assert "rfout" in done.stderr
    assert not figures


def test_deck_reads_in_the_procedure_windows():
    deck = (ROOT / "benches" / "detect.sp").read_text()
    on_from, on_to = TONE_ON_READ_NS
    assert f"sin(0 {{emf}} {{f0}} {TONE_START_NS}n)" in deck
    assert f".tran 20p {RUN_NS}n 0 20p" in deck
    assert f"meas tran tone_off avg v(atest) from={TONE_OFF_READ_NS[0]}n to={TONE_OFF_READ_NS[1]}n" in deck
    assert f"meas tran tone_on avg v(atest) from={on_from}n to={on_to}n" in deck
    assert f"meas tran rfout_pp pp v(rfout) from={on_from}n to={on_to}n" in deck
