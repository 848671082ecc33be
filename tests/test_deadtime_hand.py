import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tools import number

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "benches" / "hand"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CONFIG = "signoff/meekap.toml"
CORNER = "tt"
TIMEOUT = 900
PROJECT_PARTS = [".magicrc", "signoff", "benches", "mag", "tcl", "xschem", "build/mag", "build/netlist"]

# a swapped edge moves a reading by a gate's whole 10 to 90% edge, some 0.2 ns
AGREEMENT_NS = 0.005

spec = importlib.util.spec_from_file_location("deadtime_crossing", HAND / "deadtime_crossing.py")
crossing_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_script)


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


def test_first_crossing_looks_past_its_start():
    times = [0, 1, 2, 3, 4]
    wave = [0, 2, 0, 2, 0]
    assert crossing_script.first_crossing(times, wave, 1, True, 0) == pytest.approx(0.5)
    assert crossing_script.first_crossing(times, wave, 1, True, 0.5) == pytest.approx(2.5)
    assert crossing_script.first_crossing(times, wave, 1, False, 0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        crossing_script.first_crossing(times, wave, 3, True, 0)


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    project = tmp_path_factory.mktemp("project")
    for part in PROJECT_PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, project / part)
        else:
            shutil.copy(source, project / part)
    result = subprocess.run(
        ["signoff", "sim", CONFIG, "deadtime", "--corner", CORNER, "--samples", "0"],
        cwd=project, env=environment(), capture_output=True, text=True, timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr
    rows = re.findall(r"^row \S+, (\w+)", output, re.M)
    if result.returncode != 0 and not (result.returncode == 1 and "missed" in rows):
        raise RuntimeError(f"signoff sim deadtime failed (exit {result.returncode}):\n{output[-2000:]}")
    lines = re.findall(rf"^deadtime {CORNER}: (.*)$", output, re.M)
    if len(lines) != 1:
        raise RuntimeError(f"expected one figure line for deadtime {CORNER}, found {len(lines)}:\n{output[-2000:]}")
    figures = dict(pair.split("=", 1) for pair in lines[0].split(", "))
    return figures, project / f"build/signoff/meekap.sim.deadtime/spec/deadtime/{CORNER}"


# the same step read by a plain threshold crossing of hand-listed gates
def test_hand_reading_of_step_four_agrees(bench_run):
    figures, folder = bench_run
    waves = crossing_script.read_wave(folder / "deadtime.txt")
    hand = crossing_script.gap(waves) * 1e9
    assert number(figures["gap_step4_ns"]) == pytest.approx(hand, abs=AGREEMENT_NS)


def test_hand_script_prints_the_gap(bench_run):
    folder = bench_run[1]
    result = subprocess.run(
        [sys.executable, str(HAND / "deadtime_crossing.py"), str(folder / "deadtime.txt")],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    assert re.fullmatch(r"gap_step4_ns = -?\d+\.\d{4}\n", result.stdout)
