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
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CONFIG = "signoff/meekap.toml"
CORNER = "tt"
TIMEOUT = 600
DELAYS = ["t_rise_ns", "t_fall_ns", "t_outb_rise_ns", "t_outb_fall_ns"]
TOLERANCE = 0.05

PROJECT_PARTS = [".magicrc", "signoff", "benches", "mag", "tcl", "xschem", "build/mag", "build/netlist"]

spec = importlib.util.spec_from_file_location("lshift_crossing", HAND / "lshift_crossing.py")
crossing_script = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossing_script)
read_wave = crossing_script.read_wave
crossing = crossing_script.crossing
delays = crossing_script.delays

HEADER = "time v(in) v(out) v(outb) v(vddl) v(vin)"


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


def write_wave(path, rows, header=HEADER):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))
    return path


# a channel of 1 V input and 3 V output: IN rises at 1 and falls at 5, OUT follows
# 0.5 later and OUTB 0.25 later, all in ns
def channel_rows():
    edges = {"in": [(1.0, 0.0, 1.0), (5.0, 1.0, 0.0)],
             "out": [(1.5, 0.0, 3.0), (5.5, 3.0, 0.0)],
             "outb": [(1.25, 3.0, 0.0), (5.25, 0.0, 3.0)]}

    def level(name, t):
        value = edges[name][0][1]
        for start, low, high in edges[name]:
            if t >= start + 0.1:
                value = high
            elif t > start:
                value = low + (high - low) * (t - start) / 0.1
        return value

    times = [k * 0.01 for k in range(801)]
    return [[t * 1e-9, level("in", t), level("out", t), level("outb", t), 1.0, 3.0] for t in times]


def test_channel_delays(tmp_path):
    result = delays(read_wave(write_wave(tmp_path / "wave.txt", channel_rows())))
    assert result["t_rise_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["t_fall_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["t_outb_fall_ns"] == pytest.approx(0.25, abs=1e-6)
    assert result["t_outb_rise_ns"] == pytest.approx(0.25, abs=1e-6)


def test_crossing_interpolates():
    assert crossing([0, 1, 2], [0, 1, 3], 2, "rise", 0) == pytest.approx(1.5)
    assert crossing([0, 1, 2], [3, 1, 0], 2, "fall", 0) == pytest.approx(0.5)


def test_crossing_takes_the_first_after_the_cause():
    times = [0, 1, 2, 3, 4, 5]
    pulses = [0, 2, 0, 0, 2, 0]
    assert crossing(times, pulses, 1, "rise", 0) == pytest.approx(0.5)
    assert crossing(times, pulses, 1, "rise", 0.6) == pytest.approx(3.5)
    assert crossing(times, pulses, 1, "fall", 0) == pytest.approx(1.5)
    assert crossing(times, pulses, 1, "fall", 2) == pytest.approx(4.5)


def test_crossing_within_the_cause_segment():
    assert crossing([0, 2], [0, 2], 1, "rise", 0.9) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        crossing([0, 2], [0, 2], 1, "rise", 1.1)


def test_level_just_past_the_swing_raises():
    assert crossing([0, 1], [0, 3], 3, "rise", 0) == pytest.approx(1)
    with pytest.raises(ValueError):
        crossing([0, 1], [0, 3], 3.0001, "rise", 0)
    with pytest.raises(ValueError):
        crossing([0, 1], [3, 0], -0.0001, "fall", 0)


def test_wrong_direction_raises():
    with pytest.raises(ValueError):
        crossing([0, 1], [0, 3], 1, "fall", 0)
    with pytest.raises(ValueError):
        crossing([0, 1], [0, 3], 1, "up", 0)


def test_output_that_never_switches_raises(tmp_path):
    rows = [row[:2] + [0.0] + row[3:] for row in channel_rows()]
    with pytest.raises(ValueError):
        delays(read_wave(write_wave(tmp_path / "wave.txt", rows)))


# OUT read as OUTB has no falling edge after IN falls
def test_swapped_outputs_raise(tmp_path):
    rows = [[row[0], row[1], row[3], row[2], row[4], row[5]] for row in channel_rows()]
    with pytest.raises(ValueError):
        delays(read_wave(write_wave(tmp_path / "wave.txt", rows)))


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time v(in) v(out) v(outb) v(vin)\n0 0 0 3 3\n1e-9 1 3 0 3\n",
        HEADER + "\n0 0 0 3 1 3\n",
        HEADER + "\n0 0 0 3 1 3\n1e-9 1 3 0 1\n",
        HEADER + "\n0 0 0 3 1 3\n1e-9 1 3 0 1 3z\n",
        HEADER + "\n0 0 0 3 1 3\n1e-9 1 nan 0 1 3\n",
        HEADER + "\n0 0 0 3 1 3\n0 1 3 0 1 3\n",
        HEADER + "\n1e-9 0 0 3 1 3\n0 1 3 0 1 3\n",
    ],
    ids=["empty", "no_vddl", "one_point", "short_line", "garbled", "nan", "time_stands", "time_falls"],
)
def test_bad_wave_raises(text, tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wave(path)


def test_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run(
        [sys.executable, str(HAND / "lshift_crossing.py"), str(tmp_path / "missing.txt")],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode != 0
    assert "lshift_crossing:" in result.stderr


def test_script_prints_the_delays(tmp_path):
    path = write_wave(tmp_path / "wave.txt", channel_rows())
    result = subprocess.run(
        [sys.executable, str(HAND / "lshift_crossing.py"), str(path)], capture_output=True, text=True, timeout=60
    )
    assert result.returncode == 0, result.stderr
    printed = dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in result.stdout.splitlines())
    assert sorted(printed) == sorted(DELAYS)
    assert number(printed["t_outb_rise_ns"]) == pytest.approx(0.25, abs=1e-5)


def bench_figures(output, names):
    lines = re.findall(rf"^lshift {CORNER}: (.*)$", output, re.M)
    if len(lines) != 1:
        raise ValueError(f"expected one figure line for lshift {CORNER}, found {len(lines)}")
    figures = dict(pair.split("=", 1) for pair in lines[0].split(", "))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in {lines[0]!r}")
    return {name: number(figures[name]) for name in names}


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
        ["signoff", "sim", CONFIG, "lshift", "--corner", CORNER, "--samples", "0"],
        cwd=project, env=environment(), capture_output=True, text=True, timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr

    # a single run judges no row of 30 samples, and judging limits is the sign-off's task
    rows = re.findall(r"^row \S+, (\w+)", output, re.M)
    if result.returncode != 0 and not (result.returncode == 1 and "missed" in rows):
        raise RuntimeError(f"signoff sim lshift failed (exit {result.returncode}):\n{output[-2000:]}")
    return bench_figures(output, DELAYS), project / f"build/signoff/meekap.sim.lshift/spec/lshift/{CORNER}"


@pytest.fixture(scope="module")
def hand_run(bench_run, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lshift_wave")
    run_folder = bench_run[1]
    shutil.copy(run_folder / "cells.spice", folder)
    shutil.copy(HAND / "lshift_wave.sp", folder)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = (run_folder / "run.sp").read_text()
    levels = {name: re.findall(rf"^\.param {name}=(\S+)$", deck, re.M) for name in ("vdd", "vddl")}
    if any(not values for values in levels.values()):
        raise ValueError(f"no vdd or vddl in {run_folder / 'run.sp'}")
    (folder / "bias.spice").write_text(f".param vdd={levels['vdd'][0]} vddl={levels['vddl'][0]}\n")

    result = subprocess.run(
        ["ngspice", "-b", "lshift_wave.sp"], cwd=folder, env=environment(), capture_output=True, text=True,
        timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    if result.returncode != 0 or errors or not (folder / "lshift_wave.txt").exists():
        raise RuntimeError(f"ngspice failed on lshift_wave.sp (exit {result.returncode}): {errors[:5]}")
    return delays(read_wave(folder / "lshift_wave.txt"))


@pytest.mark.parametrize("name", DELAYS)
def test_delay_matches_waveform_crossing(name, bench_run, hand_run):
    bench = bench_run[0][name]
    hand = hand_run[name]
    print(f"{name}: bench {bench:.4g} ns, waveform {hand:.4g} ns, ratio {hand / bench:.4f}")
    assert bench > 0 and hand > 0
    assert abs(hand / bench - 1) <= TOLERANCE
