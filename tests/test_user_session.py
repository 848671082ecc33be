import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 300
# the README's session, typed into one Magic in a clean copy of the project
START = "magic -dnull -noconsole -T ihp-sg13g2"
SESSION = [
    "package require meekap",
    "meekap::switch sw1 -type n -w 20 -nf 4 -ring psub",
    "meekap::tgate tg1 -wn 20 -wp 40 -nf 4",
    "meekap::caparray cfly -unit cu50 -map {A B C} -dummies 1",
    "meekap::ring g1 -around cfly -kind nwell",
    "meekap::lshift ls12to33",
    "meekap::exb 3 3/8",
    "meekap::converter exb3 -cfly 100p -cout 200p",
]
# the one line of make targets that the README gives, and what each runs
TARGETS = "drc lvs pex resim views ci"
TARGET_COMMANDS = [
    "signoff run signoff/meekap.toml --only drc",
    "signoff run signoff/meekap.toml --only lvs",
    "signoff run signoff/meekap.toml --only pex",
    "signoff run signoff/meekap.toml --only spec",
    "build/generated/exb3_seq.v is the host sequencer",
    ".ci/run",
]
CONVERTER_MISS = "meekap::converter is not built yet; signoff/pending holds it as cell:exb3"


# cells that a session in the project's root wrote there are left out too
def left_out(folder, names):
    skipped = {"build", ".git", "__pycache__", ".pytest_cache"} & set(names)
    if Path(folder) == ROOT:
        skipped |= {name for name in names if name.endswith(".mag")}
    return skipped


def clean_copy(folder):
    shutil.copytree(ROOT, folder, ignore=left_out, symlinks=True)
    return folder


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    project = clean_copy(tmp_path_factory.mktemp("session") / "project")
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    try:
        run = subprocess.run(
            START.split(), cwd=project, env=environment, input="\n".join(SESSION) + "\n",
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except FileNotFoundError:
        pytest.fail("magic is not installed")
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic did not finish the session within {TIMEOUT} s")
    output = run.stdout + run.stderr
    (project / "session.log").write_text(output)
    assert run.returncode == 0, f"magic ended with code {run.returncode}\n{output[-3000:]}"
    return project, output


def uses(path):
    found = {}
    for cell in re.findall(r"^use (\w+) ", path.read_text(), re.M):
        found[cell] = found.get(cell, 0) + 1
    return found


# an error of a meekap command starts with the command's name and a colon,
# and an unknown command is named by Tcl
def refused(output, command):
    return [line for line in output.splitlines()
            if line.startswith(command + ":") or line.startswith(f'invalid command name "{command}"')]


def written(project, output, command, cell):
    path = project / f"{cell}.mag"
    assert not refused(output, command), "\n".join(refused(output, command))
    assert path.is_file(), f"{command} wrote no {cell}.mag\n{output[-3000:]}"
    return uses(path)


def test_package_loads(session):
    project, output = session
    assert "can't find package meekap" not in output
    assert not [line for line in output.splitlines() if line.startswith("invalid command name")
                and "meekap::converter" not in line]


def test_switch_line(session):
    project, output = session
    found = written(project, output, "meekap::switch", "sw1")
    assert found.get("sw1_core") == 1 and found.get("psub_corner") == 4, found
    assert "hvn_finger" in uses(project / "sw1_core.mag")


def test_tgate_line(session):
    project, output = session
    found = written(project, output, "meekap::tgate", "tg1")
    assert found.get("hvn_finger", 0) > 0 and found.get("hvp_finger", 0) > 0, found


# one unit of each capacitor in a row, and a ring of dummy units: 5 by 3
def test_caparray_line(session):
    project, output = session
    assert written(project, output, "meekap::caparray", "cfly") == {"cu50": 15}


def test_ring_line(session):
    project, output = session
    found = written(project, output, "meekap::ring", "g1")
    assert found.get("cfly") == 1 and found.get("nwell_corner") == 4 and found.get("nwell_side", 0) > 0, found


def test_lshift_line(session):
    project, output = session
    assert written(project, output, "meekap::lshift", "ls12to33").get("lshift") == 1


def test_exb_line(session):
    project, output = session
    assert not refused(output, "meekap::exb")
    assert "meekap::exb 3 3/8: 5 codes, capacitors C1 C2 C3 used" in output
    assert "frame of 8 steps: c1 c3 c4 c3 c1 c5 c2 c5" in output


@pytest.mark.xfail(strict=True, reason=CONVERTER_MISS)
def test_converter_line(session):
    project, output = session
    written(project, output, "meekap::converter", "exb3")


# build.tcl builds cap_default and cap_default_ring with the options of the
# session's caparray and ring lines, and those are the cells that the drc
# test and make ring check; the session's cells must be the same layouts
def normalized(path, names):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("timestamp "):
            continue
        words = line.split()
        if words and words[0] == "use":
            line = " ".join(words[:3])
        for old, new in names:
            line = line.replace(old, new)
        lines.append(line)
    return lines


@pytest.mark.parametrize("cell, built", [("cfly", "cap_default"), ("g1", "cap_default_ring")])
def test_session_cells_are_the_checked_cells(session, cell, built):
    project, _ = session
    path = ROOT / "build" / "mag" / f"{built}.mag"
    assert path.is_file(), f"build.tcl did not build {built}"
    names = [("cap_default_ring", "g1"), ("cap_default", "cfly")]
    assert normalized(project / f"{cell}.mag", []) == normalized(path, names)


def test_readme_shows_the_session():
    text = (ROOT / "README.md").read_text()
    use = re.search(r"^## Use\n(.*?)^## ", text, re.M | re.S)
    assert use, "the README has no Use section"
    lines = [line.strip() for line in use[1].splitlines() if line.startswith("    ")]
    assert START in lines
    start = lines.index(START)
    assert lines[start + 1:start + 1 + len(SESSION)] == SESSION
    assert f"make {TARGETS}" in lines


# make -n prints what each target runs without running it, in a clean copy
def test_one_line_of_targets_runs_each_in_turn(tmp_path):
    project = clean_copy(tmp_path / "project")
    run = subprocess.run(["make", "-n"] + TARGETS.split(), cwd=project, capture_output=True, text=True,
                         timeout=60, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    places = []
    for command in TARGET_COMMANDS:
        found = [index for index, line in enumerate(lines) if command in line]
        assert len(found) == 1, f"{command!r} appears {len(found)} times in make -n {TARGETS}"
        places += found
    assert places == sorted(places), f"the targets run out of order: {places}"
