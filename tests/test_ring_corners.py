import os
import shutil
from pathlib import Path

import pytest

import tools
from test_cells import ROOT, outcome, run_cases

CASES = ROOT / "tests" / "cases"
CHECK = ROOT / "klayout" / "ring_check.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
TIMEOUT = 60

# a ringed switch of each kind, and a level-shifter row ringed by the planner
# that meekap::lshift and meekap::register_row share
BUILDS = {
    "psub": [("sw", ["meekap::switch", "ring_n", "-type", "n", "-w", "20", "-nf", "4", "-ring", "psub"], "ring_n:ring_n_core:psub"),
             ("row", ["meekap::lshift", "ring_row", "-bits", "2"], "ring_row:lshift:psub")],
    "nwell": [("sw", ["meekap::switch", "ring_p", "-type", "p", "-w", "20", "-nf", "4", "-ring", "nwell"], "ring_p:ring_p_core:nwell")],
}

# the tap diffusion of a corner piece taken away, which leaves the sides
# touching at a point, and a tap one grid step narrower than the sides
MUTANTS = [
    ("psub_corner_no_tap", "psub_corner", "psub"),
    ("nwell_corner_no_tap", "nwell_corner", "nwell"),
    ("psub_corner_short_tap", "psub_corner", "psub"),
]


def ring_verdicts(tmp_path, kind, piece=None, mutant=None):
    project = tmp_path / "project"
    project.mkdir()
    shutil.copy(ROOT / ".magicrc", project)
    shutil.copytree(ROOT / "tcl", project / "tcl")
    shutil.copytree(ROOT / "mag", project / "mag")
    if mutant:
        shutil.copy(CASES / f"{mutant}.mag", project / "mag" / f"{piece}.mag")

    out = tmp_path / "out"
    cases = []
    for name, command, ring in BUILDS[kind]:
        cell = ring.split(":")[0]
        cases += [(name, command + ["-dir", str(out)]), (f"{name}_load", ["load", cell]),
                  (f"{name}_gds", ["gds", "write", str(out / f"{cell}.gds")])]
    results = run_cases(cases, tmp_path / "run", project=project)
    assert results["package"] == str(project / "tcl" / "meekap")

    verdicts = {}
    for name, _, ring in BUILDS[kind]:
        for step in (name, f"{name}_load", f"{name}_gds"):
            status, message = outcome(results, step)
            assert status == "BUILT", f"{step} refused: {message}"
        result = tools.run([PYTHON, str(CHECK), str(out / f"{ring.split(':')[0]}.gds"), ring], TIMEOUT)
        lines = result.stdout.splitlines()
        assert lines and lines[-1] in ("ring check: PASS", "ring check: FAIL"), result.stdout + result.stderr
        verdicts[ring] = (result.returncode, lines[0])
    return verdicts


@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_drawn_corners_pass(tmp_path, kind):
    for ring, (code, line) in ring_verdicts(tmp_path, kind).items():
        assert code == 0 and line.endswith(": PASS"), line


@pytest.mark.parametrize("mutant, piece, kind", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_corner_mutant_fails(tmp_path, mutant, piece, kind):
    for ring, (code, line) in ring_verdicts(tmp_path, kind, piece, mutant).items():
        assert code == 1, line
        assert line.endswith(f"FAIL, tap has no closed loop around {ring.split(':')[1]}"), line
