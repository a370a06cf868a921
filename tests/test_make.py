import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
TOOLS = ("signoff", "ngspice", "python3", "magic", "klayout", "netgen")


def stubbed_project(tmp_path, tools):
    """A copy of the Makefile and the files its checks read, with the named tools replaced by stubs."""
    copy = tmp_path / "project"
    (copy / "signoff").mkdir(parents=True)
    (copy / "layout").mkdir()
    for name in ("Makefile", "pyproject.toml", "signoff/lna.limits.toml"):
        shutil.copy(ROOT / name, copy / name)
    (copy / "layout" / "lna_core.py").write_text("")

    # a stub signoff copies the file named by REPORT into the folder given by --out, then runs SCRIPT
    stubs = tmp_path / "bin"
    stubs.mkdir()
    started = tmp_path / "started"
    for tool in tools:
        stub = stubs / tool
        text = f'#!/bin/sh\necho "{tool} $* PYTHONPATH=$PYTHONPATH" >> {started}\n'
        if tool == "signoff":
            text += (
                'out=""\nwhile [ $# -gt 0 ]; do [ "$1" = --out ] && out="$2"; shift; done\n'
                'if [ -n "$out" ] && [ -n "$REPORT" ]; then mkdir -p "$out" && cp "$REPORT" "$out/report.json"; fi\n'
                'if [ -n "$SCRIPT" ]; then . "$SCRIPT"; fi\n'
            )
        stub.write_text(text)
        stub.chmod(0o755)

    kit = tmp_path / "kit"
    (kit / "sky130A").mkdir(parents=True)
    home = tmp_path / "home"
    home.mkdir()
    # a fresh environment, so that no MAKEFLAGS of an outer make reach the copy
    environment = {"PATH": f"{stubs}:{os.environ['PATH']}", "HOME": str(home), "PDK_ROOT": str(kit), "LC_ALL": "C"}
    return copy, environment, started


@pytest.fixture
def project(tmp_path):
    return stubbed_project(tmp_path, TOOLS)


# python3 stays real here, so that the verdict of a stub report is read
@pytest.fixture
def checked(tmp_path):
    return stubbed_project(tmp_path, [tool for tool in TOOLS if tool != "python3"])


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "SIGNOFF PARTIAL", "checks": checks}))
    return str(path)


def make(project, *arguments, **settings):
    copy, environment, _ = project
    environment = dict(environment)
    for name, value in settings.items():
        if value is None:
            environment.pop(name, None)
        else:
            environment[name] = value
    return subprocess.run(["make", "-s", *arguments], cwd=copy, env=environment, capture_output=True, text=True, timeout=30)


def one_line(done):
    lines = (done.stdout + done.stderr).splitlines()
    assert len(lines) == 1, lines
    return lines[0]


# a failed recipe adds make's own line, which names the goal
def verdict(done):
    lines = [line for line in (done.stdout + done.stderr).splitlines() if not line.startswith("make: *** ")]
    assert len(lines) == 1, lines
    return lines[0]


def nothing_started(project):
    return not project[2].exists()


# corner

def test_empty_corner(project):
    done = make(project, "sparams", "CORNER=")
    assert done.returncode != 0
    line = one_line(done)
    assert "CORNER is empty" in line
    assert "signoff/lna.limits.toml (tt ss ss_cold ff)" in line
    assert nothing_started(project)


def test_unknown_corner(project):
    done = make(project, "sparams", "CORNER=nokit")
    assert done.returncode != 0
    assert "CORNER=nokit is not a corner of signoff/lna.limits.toml (tt ss ss_cold ff)" in one_line(done)
    assert nothing_started(project)


@pytest.mark.parametrize("corner", ["tt ss", "%", "TT"])
def test_garbled_corner(project, corner):
    done = make(project, "trim", f"CORNER={corner}")
    assert done.returncode != 0
    assert f"CORNER={corner} is not a corner" in one_line(done)
    assert nothing_started(project)


@pytest.mark.parametrize("corner", ["tt", "ss", "ss_cold", "ff"])
def test_every_corner_passes_the_checks(project, corner):
    done = make(project, "-n", "sparams", f"CORNER={corner}")
    assert done.returncode == 0, done.stderr
    assert f"signoff sim signoff/lna.toml sparams --corner {corner}" in done.stdout
    assert nothing_started(project)


def test_corner_of_the_environment(project):
    done = make(project, "detect", CORNER="nokit")
    assert done.returncode != 0
    assert "CORNER=nokit is not a corner" in one_line(done)


# kit

def test_kit_folder_without_sky130a(project, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    done = make(project, "sparams", PDK_ROOT=str(empty))
    assert done.returncode != 0
    assert f"PDK_ROOT={empty} has no sky130A" in one_line(done)
    assert nothing_started(project)


def test_kit_not_set(project):
    done = make(project, "drc", PDK_ROOT=None)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in one_line(done)
    assert nothing_started(project)


@pytest.mark.parametrize("goal", ["extract", "drc", "test", "flow"])
def test_kit_checked_before_other_goals(project, tmp_path, goal):
    done = make(project, goal, PDK_ROOT=str(tmp_path))
    assert done.returncode != 0
    assert "has no sky130A" in one_line(done)
    assert nothing_started(project)


def test_layout_needs_no_kit(project, tmp_path):
    done = make(project, "-n", "layout", "CORNER=nokit", PDK_ROOT=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "layout/lna_core.py" in done.stdout


# datasheet

def test_datasheet_without_a_run(project):
    done = make(project, "datasheet")
    assert done.returncode != 0
    assert "run make test first" in one_line(done)
    assert nothing_started(project)


def test_datasheet_with_one_configuration_run(project):
    spec = project[0] / "build" / "signoff" / "lna" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value\n")
    done = make(project, "datasheet")
    assert done.returncode != 0
    assert "run make test first" in one_line(done)


def test_datasheet_with_both_runs(project):
    for name in ("lna", "lna_core"):
        spec = project[0] / "build" / "signoff" / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("row,where,value\n")
    (project[0] / "build" / "setup.stamp").touch()
    done = make(project, "datasheet")
    assert done.returncode == 0, done.stderr
    assert "python3 -m lna.datasheet" in project[2].read_text()


# package path

def test_benches_import_this_checkout(project):
    done = make(project, "layout", PYTHONPATH="/elsewhere")
    assert done.returncode == 0, done.stderr
    assert project[2].read_text() == f"python3 layout/lna_core.py PYTHONPATH={project[0]}\n"


# drc and lvs verdicts

def test_drc_pass(checked, tmp_path):
    passed = {"drc": {"status": "pass", "items": [{"name": "lna_core", "status": "pass", "text": "no violation"}]}}
    done = make(checked, "drc", REPORT=report(tmp_path, passed))
    assert done.returncode == 0, done.stderr
    assert verdict(done) == "drc on lna_core: pass (no violation)"
    assert "signoff run signoff/lna_core.toml --only drc --out build/check/drc" in checked[2].read_text()


def test_drc_fail(checked, tmp_path):
    items = [{"name": "lna_core", "status": "fail", "text": "2 of m1.2"}, {"name": "lna_core", "status": "fail", "text": "1 of li.3"}]
    done = make(checked, "drc", REPORT=report(tmp_path, {"drc": {"status": "fail", "items": items}}))
    assert done.returncode != 0
    assert verdict(done) == "drc on lna_core: fail (2 of m1.2; 1 of li.3)"


def test_lvs_fail(checked, tmp_path):
    checks = {
        "pex": {"status": "pass", "items": []},
        "lvs": {"status": "fail", "items": [{"name": "lna_core", "status": "fail", "text": "177 devices against 178"}]},
    }
    done = make(checked, "extract", REPORT=report(tmp_path, checks))
    assert done.returncode != 0
    assert verdict(done) == "lvs on lna_core: fail (177 devices against 178)"
    started = checked[2].read_text()
    assert "signoff extract signoff/lna_core.toml" in started
    assert "--only lvs,pex --out build/check/lvs" in started


def test_lvs_pass(checked, tmp_path):
    checks = {"lvs": {"status": "pass", "items": [{"name": "lna_core", "status": "pass", "text": "178 devices and 17 ports match"}]}}
    done = make(checked, "extract", REPORT=report(tmp_path, checks))
    assert done.returncode == 0, done.stderr
    assert verdict(done) == "lvs on lna_core: pass (178 devices and 17 ports match)"


def test_check_missing_from_report(checked, tmp_path):
    done = make(checked, "extract", REPORT=report(tmp_path, {"pex": {"status": "pass", "items": []}}))
    assert done.returncode != 0
    assert verdict(done) == "lvs on lna_core: not run"


def test_no_report(checked):
    done = make(checked, "drc")
    assert done.returncode != 0
    assert "no readable report in build/check/drc" in verdict(done)


@pytest.mark.parametrize("text", ["{not json", '{"checks": {"drc": {"status": "pass"}}}', '{"checks": ["drc"]}'])
def test_garbled_report(checked, tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    done = make(checked, "drc", REPORT=str(path))
    assert done.returncode != 0
    assert "no readable report in build/check/drc" in verdict(done)


# trim's table

TRIM_SCRIPT = """mkdir -p build/signoff/lna.sim.trim/spec/trim/tt
cat > build/signoff/lna.sim.trim/spec/trim/tt/command.log <<END
code  shift (mV)  read gain (dB)
   0      4.7978         12.2195
   8      7.2063         14.0840  picked
picked code 8, read gain 14.0840 dB, -0.0680 dB from G_typ 14.152 dB
procedure_points = 268242
read_gain_code0_db = 12.2195
END
echo "trim tt: procedure_points=2.6824e+05, read_gain_code0_db=12.22"
echo "row trim_read_error, met on the schematic: -0.0684 dB (at least -0.5, at most 0.5) at tt"
exit STATUS
"""


@pytest.mark.parametrize("status", [0, 1])
def test_trim_prints_the_table(project, tmp_path, status):
    script = tmp_path / "trim.sh"
    script.write_text(TRIM_SCRIPT.replace("STATUS", str(status)))
    (project[0] / "build").mkdir()
    (project[0] / "build" / "setup.stamp").touch()
    done = make(project, "trim", SCRIPT=str(script))
    assert (done.returncode == 0) == (status == 0)
    lines = done.stdout.splitlines()
    assert lines[0].startswith("trim procedure at tt: 16 codes")
    assert lines[1:5] == [
        "code  shift (mV)  read gain (dB)",
        "   0      4.7978         12.2195",
        "   8      7.2063         14.0840  picked",
        "picked code 8, read gain 14.0840 dB, -0.0680 dB from G_typ 14.152 dB",
    ]
    assert lines[5:] == ["row trim_read_error, met on the schematic: -0.0684 dB (at least -0.5, at most 0.5) at tt"]


def test_trim_leaves_no_old_table(project, tmp_path):
    old = project[0] / "build" / "signoff" / "lna.sim.trim" / "spec" / "trim" / "tt"
    old.mkdir(parents=True)
    (old / "command.log").write_text("code  shift (mV)  read gain (dB)\n   8      7.0000         13.9000  picked\n")
    (project[0] / "build" / "setup.stamp").touch()
    script = tmp_path / "broken.sh"
    script.write_text('echo "signoff: signoff/lna.toml cannot be read"\nexit 2\n')
    done = make(project, "trim", SCRIPT=str(script))
    assert done.returncode != 0
    assert "13.9000" not in done.stdout
    assert "cannot be read" in done.stdout
