import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "function.sp"

# the bench's settling section, from the load edge to the end of its control block
SECTION_START = "* the frame's load edge"
SECTION_END = ".endc"

# the tester's first frame: load edge at 925 ns, sload high from 902 to 950 ns
LOAD_NS = 925
SCLK = "pwl(0 0 899n 1.8 901n 0 924n 0 926n 1.8 949n 1.8 951n 0)"
SLOAD_HIGH = "pwl(0 0 900n 0 902n 1.8 950n 1.8 952n 0)"
SLOAD_LOW = "0"

# the wake frame's load edge, for the sleep and wake case
WAKE_NS = 1100

RIPPLE = "1m*sin(2*pi*2.44e9*time)"
STEADY_SUPPLY = f"10m + {RIPPLE}"
STEADY_VG = "0.8"


def step(base, height, start_ns, tau_ns):
    return f"{base} + {height}*u(time - {start_ns}n)*(1 - exp(-(time - {start_ns}n)/{tau_ns}n))"


def settling_section():
    text = DECK.read_text()
    start = text.index(SECTION_START)
    return text[start : text.index(SECTION_END, start)]


def run_section(tmp_path, supply, vg, sload=SLOAD_HIGH, sleep_wake=0):
    """Figures printed by the bench's settling section on a stub with the given waves."""
    deck = f"""* settling after a code change on known waves
.param vdd=1.8 f0=2.44e9 stop=1.5u
.csparam f0_hz={{f0}} stop_s={{stop}} vdd_v={{vdd}} sleep_wake={sleep_wake} load2_s={WAKE_NS}e-9
vdd vdd 0 {{vdd}}
bsupply vdd 0 i = {supply}
.subckt stub ground
bvg vg ground v = {vg}
vvcas vcas ground 1.1
.ends stub
xlna 0 stub
vsclk sclk 0 {SCLK}
vsload sload 0 {sload}
.tran 20p {{stop}} uic 0 20p
.control
run
let half = vdd_v/2
{settling_section()}.endc
.end
"""
    (tmp_path / "settling.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "settling.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return figures, log


# a step of supply current and one of vg after the load edge, each settling
# exponentially. the smoothing window of ten periods lags by half its width, 2 ns
SUPPLY_LATE = step(STEADY_SUPPLY, "1m", 1100, 50)
SUPPLY_EARLY = step(STEADY_SUPPLY, "1m", 1000, 50)
VG_LATE = step(STEADY_VG, 0.1, 1100, 40)
VG_EARLY = step(STEADY_VG, 0.1, 1000, 40)

# 1 mA to within 2 % of 11 mA: 50 ln(1/0.22) = 75.7 ns; 0.1 V to within 2 % of 0.9 V: 40 ln(0.1/0.018) = 68.6 ns
SUPPLY_LATE_NS = 1100 + 75.7 + 2 - LOAD_NS
SUPPLY_EARLY_NS = 1000 + 75.7 + 2 - LOAD_NS
VG_LATE_NS = 1100 + 68.6 + 2 - LOAD_NS
VG_EARLY_NS = 1000 + 68.6 + 2 - LOAD_NS


@pytest.mark.parametrize("supply, vg, supply_ns, vg_ns", [
    (SUPPLY_LATE, VG_EARLY, SUPPLY_LATE_NS, VG_EARLY_NS),
    (SUPPLY_EARLY, VG_LATE, SUPPLY_EARLY_NS, VG_LATE_NS),
])
def test_later_of_supply_and_vg(tmp_path, supply, vg, supply_ns, vg_ns):
    figures, log = run_section(tmp_path, supply, vg)
    assert figures["load_edge_ns"] == pytest.approx(LOAD_NS, abs=0.5), log
    assert figures["supply_code_ns"] == pytest.approx(supply_ns, abs=3)
    assert figures["vg_code_ns"] == pytest.approx(vg_ns, abs=3)
    assert figures["settle_code_ns"] == pytest.approx(max(supply_ns, vg_ns), abs=3)


def test_wake_read_from_the_wake_frame(tmp_path):
    # supply and vg step back after the wake frame's load edge
    supply = step(STEADY_SUPPLY, "1m", WAKE_NS + 30, 50)
    vg = step(STEADY_VG, 0.1, WAKE_NS + 10, 40)
    figures, log = run_section(tmp_path, supply, vg, sleep_wake=1)
    assert figures["supply_wake_ns"] == pytest.approx(30 + 75.7 + 2, abs=3), log
    assert figures["vg_wake_ns"] == pytest.approx(10 + 68.6 + 2, abs=3)
    assert figures["settle_wake_ns"] == pytest.approx(30 + 75.7 + 2, abs=3)


def test_no_wake_figures_without_the_case(tmp_path):
    figures, log = run_section(tmp_path, SUPPLY_LATE, VG_EARLY)
    assert "settle_wake_ns" not in figures, log


def test_no_move_after_the_edge_reads_zero(tmp_path):
    # start-up settling ends before the edge, which earlier read as a negative figure
    figures, log = run_section(tmp_path, step(STEADY_SUPPLY, "1m", 100, 20), STEADY_VG)
    assert figures["settle_code_ns"] == 0, log


def test_wave_that_never_settles_reads_above_the_limit(tmp_path):
    figures, log = run_section(tmp_path, f"{STEADY_SUPPLY} + 1m*sin(2*pi*5e6*time)", STEADY_VG)
    assert figures["settle_code_ns"] > 500, log


def test_frame_without_load_edge_fails(tmp_path):
    figures, log = run_section(tmp_path, SUPPLY_LATE, VG_EARLY, sload=SLOAD_LOW)
    assert "settle_code_ns" not in figures
    assert "load_edge_ns" not in figures
    assert re.search(r"measure\s+load_edge_s.*failed|load_edge_s.*out of interval", log), log


# the sleep and wake section, on a stub whose supply current sleeps between the two load edges
SLEEP_START = "* sleep and wake, when the tester sends them"
SLEEP_END = "* the frame's load edge"
SLEEP_LOAD_NS = 400
WAKE_LOAD_NS = 900


def run_sleep_section(tmp_path, supply, output):
    text = DECK.read_text()
    start = text.index(SLEEP_START)
    section = text[start : text.index(SLEEP_END, start)]
    deck = f"""* sleep current and wake gain on known waves
.param vdd=1.8 f0=2.44e9 stop=1.2u
.csparam f0_hz={{f0}} stop_s={{stop}} vdd_v={{vdd}} emf_v=0.02 sleep_wake=1
.csparam load1_s={SLEEP_LOAD_NS}e-9 load2_s={WAKE_LOAD_NS}e-9
vdd vdd 0 {{vdd}}
bsupply vdd 0 i = {supply}
brfout rfout 0 v = {output}
.tran 20p {{stop}} uic 0 20p
.control
run
let supply = -i(vdd)*1e3
meas tran out_pp pp v(rfout) from=1.18u to=1.2u
let gain_db = 20*log10(out_pp/emf_v)
meas tran early_pp pp v(rfout) from={SLEEP_LOAD_NS - 45}n to={SLEEP_LOAD_NS - 25}n
{section}.endc
.end
"""
    (tmp_path / "sleep.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "sleep.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}, log


def asleep(awake, sleeping):
    return f"({awake})*(1 - u(time - {SLEEP_LOAD_NS + 50}n)*u({WAKE_LOAD_NS}n - time)) + ({sleeping})*u(time - {SLEEP_LOAD_NS + 50}n)*u({WAKE_LOAD_NS}n - time)"


def test_sleep_current_cancels_the_ripple(tmp_path):
    # 0.1 uA under 27 uA peak to peak of tone ripple
    supply = asleep("8m", "0.1u + 13.5u*sin(2*pi*2.44e9*time)")
    figures, log = run_sleep_section(tmp_path, supply, "0.05*sin(2*pi*2.44e9*time)")
    assert figures["sleep_supply_ua"] == pytest.approx(0.1, abs=0.01), log


def test_wake_gain_against_the_gain_before_sleep(tmp_path):
    # 0.3 dB less output after wake than before sleep
    output = f"0.05*sin(2*pi*2.44e9*time)*(1 - u(time - {WAKE_LOAD_NS}n)*(1 - pow(10, -0.3/20)))"
    figures, log = run_sleep_section(tmp_path, asleep("8m", "0.1u"), output)
    assert figures["wake_gain_change_db"] == pytest.approx(-0.3, abs=0.01), log
    assert figures["gain_awake_db"] == pytest.approx(20 * math.log10(0.1 / 0.02), abs=0.01)
