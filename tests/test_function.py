import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "function.sp"

# the bench's settling section, from the load edge to the end of its control block
SECTION_START = "* the frame's load edge"
SECTION_END = ".endc"

# the tester's frame: load edge at 525 ns, sload high from 502 to 550 ns
SCLK = "pwl(0 0 499n 1.8 501n 0 524n 0 526n 1.8 549n 1.8 551n 0)"
SLOAD_HIGH = "pwl(0 0 500n 0 502n 1.8 550n 1.8 552n 0)"
SLOAD_LOW = "0"

RIPPLE = "1m*sin(2*pi*2.44e9*time)"
STEADY_SUPPLY = f"10m + {RIPPLE}"
STEADY_VG = "0.8"


def step(base, height, start_ns, tau_ns):
    return f"{base} + {height}*u(time - {start_ns}n)*(1 - exp(-(time - {start_ns}n)/{tau_ns}n))"


def settling_section():
    text = DECK.read_text()
    start = text.index(SECTION_START)
    return text[start : text.index(SECTION_END, start)]


def run_section(tmp_path, supply, vg, sload=SLOAD_HIGH):
    """Figures printed by the bench's settling section on a stub with the given waves."""
    deck = f"""* settling after a code change on known waves
.param vdd=1.8 f0=2.44e9 stop=1.1u
.csparam f0_hz={{f0}} stop_s={{stop}} vdd_v={{vdd}}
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
SUPPLY_LATE = step(STEADY_SUPPLY, "1m", 700, 50)
SUPPLY_EARLY = step(STEADY_SUPPLY, "1m", 600, 50)
VG_LATE = step(STEADY_VG, 0.1, 700, 40)
VG_EARLY = step(STEADY_VG, 0.1, 600, 40)

# 1 mA to within 2 % of 11 mA: 50 ln(1/0.22) = 75.7 ns; 0.1 V to within 2 % of 0.9 V: 40 ln(0.1/0.018) = 68.6 ns
SUPPLY_LATE_NS = 700 + 75.7 + 2 - 525
SUPPLY_EARLY_NS = 600 + 75.7 + 2 - 525
VG_LATE_NS = 700 + 68.6 + 2 - 525
VG_EARLY_NS = 600 + 68.6 + 2 - 525


@pytest.mark.parametrize("supply, vg, supply_ns, vg_ns", [
    (SUPPLY_LATE, VG_EARLY, SUPPLY_LATE_NS, VG_EARLY_NS),
    (SUPPLY_EARLY, VG_LATE, SUPPLY_EARLY_NS, VG_LATE_NS),
])
def test_later_of_supply_and_vg(tmp_path, supply, vg, supply_ns, vg_ns):
    figures, log = run_section(tmp_path, supply, vg)
    assert figures["load_edge_ns"] == pytest.approx(525, abs=0.5), log
    assert figures["supply_code_ns"] == pytest.approx(supply_ns, abs=3)
    assert figures["vg_code_ns"] == pytest.approx(vg_ns, abs=3)
    assert figures["settle_code_ns"] == pytest.approx(max(supply_ns, vg_ns), abs=3)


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
