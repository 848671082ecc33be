import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRIVER = ROOT / "tests" / "cases" / "run_cases.tcl"
TIMEOUT = 300
RESULT = re.compile(r"^CASE (\S+) (REFUSED|BUILT): ?(.*)$")
LEAVES = ["hvn_finger", "hvp_finger", "psub_side", "psub_corner", "nwell_side", "nwell_corner"]
RING_PIECES = {"psub": ("psub_side", "psub_corner"), "nwell": ("nwell_side", "nwell_corner")}


def run_cases(cases, folder, project=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, command in cases:
        words = [name] + command
        lines.append(" ".join("{" + word + "}" for word in words))
    case_file = folder / "cases.txt"
    case_file.write_text("\n".join(lines) + "\n")
    result_file = folder / "results.txt"
    environment = dict(os.environ, MEEKAP_CASES=str(case_file), MEEKAP_RESULTS=str(result_file))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"

    try:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-T", "ihp-sg13g2", str(DRIVER)],
            cwd=project, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic did not finish within {TIMEOUT} s")
    (folder / "magic.log").write_text(run.stdout + run.stderr)

    text = result_file.read_text() if result_file.exists() else ""
    tail = (run.stdout + run.stderr)[-3000:]
    if run.returncode != 0 or "CASES DONE" not in text:
        pytest.fail(f"magic ended with code {run.returncode} before all cases ran\n{text}\n{tail}")

    results = {"package": None}
    for line in text.splitlines():
        if line.startswith("PACKAGE "):
            results["package"] = line.split(" ", 1)[1]
        match = RESULT.match(line)
        if match:
            results[match.group(1)] = (match.group(2), match.group(3))
    return results


def outcome(results, name):
    assert name in results, f"no result line for case {name}"
    return results[name]


def written_cells(folder):
    return sorted(path.name for path in folder.rglob("*.mag")) if folder.exists() else []


def cell_uses(path):
    counts = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "use":
            counts[fields[1]] = counts.get(fields[1], 0) + 1
    return counts


# uses counted through every level of the cells saved beside it
def all_uses(path):
    counts = {}
    for cell, count in cell_uses(path).items():
        counts[cell] = counts.get(cell, 0) + count
        child = path.parent / f"{cell}.mag"
        if child.exists():
            for leaf, inner in all_uses(child).items():
                counts[leaf] = counts.get(leaf, 0) + count * inner
    return counts


def cell_ports(path):
    ports = {}
    lines = path.read_text().splitlines()
    for line, following in zip(lines, lines[1:] + [""]):
        fields = line.split()
        if fields and fields[0] in ("rlabel", "flabel") and following.startswith("port "):
            ports.setdefault(fields[-1], []).append(fields[1])
    return ports


# refused inputs

REFUSALS = [
    pytest.param("switch", ["-type", "n", "-w", "22", "-nf", "4"],
                 ["-w 22 um", "nearest legal widths are 20 um and 40 um"], id="switch_width_between_rows"),
    pytest.param("switch", ["-type", "n", "-w", "3", "-nf", "1"],
                 ["-w 3 um", "least legal width is 5 um"], id="switch_width_below_row"),
    pytest.param("switch", ["-type", "p", "-w", "45", "-nf", "2"],
                 ["nearest legal widths are 40 um and 50 um"], id="switch_p_width_between_rows"),
    pytest.param("switch", ["-type", "n", "-w", "0", "-nf", "1"],
                 ["-w", "greater than zero"], id="switch_width_zero"),
    pytest.param("switch", ["-type", "n", "-w", "-20", "-nf", "4"],
                 ["-w", "greater than zero"], id="switch_width_negative"),
    pytest.param("switch", ["-type", "n", "-w", "abc", "-nf", "4"],
                 ["-w", "needs a number", '"abc"'], id="switch_width_not_number"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "0"],
                 ["-nf", "at least 1"], id="switch_nf_zero"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "-2"],
                 ["-nf", "at least 1"], id="switch_nf_negative"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "1.5"],
                 ["-nf", "whole number", '"1.5"'], id="switch_nf_fraction"),
    pytest.param("switch", ["-type", "x", "-w", "20", "-nf", "4"],
                 ["-type", "one of n, p", '"x"'], id="switch_type_unknown"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "4", "-ring", "x"],
                 ["-ring", "one of psub, nwell, none", '"x"'], id="switch_ring_unknown"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "4", "-ring", "nwell"],
                 ["n-type", "nwell ring", "-ring psub"], id="switch_n_in_nwell"),
    pytest.param("switch", ["-type", "p", "-w", "20", "-nf", "4", "-ring", "psub"],
                 ["p-type", "psub ring", "-ring nwell"], id="switch_p_in_psub"),
    pytest.param("switch", ["-type", "n", "-nf", "4", "-w"],
                 ["-w", "needs a value"], id="switch_value_missing"),
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "4", "-length", "1"],
                 ['unknown option "-length"'], id="switch_option_unknown"),
    pytest.param("switch", ["-w", "20", "-nf", "4"],
                 ["-type", "required"], id="switch_type_missing"),
    pytest.param("switch", ["-type", "n", "-nf", "4"],
                 ["-w", "required"], id="switch_width_missing"),
    pytest.param("switch", ["-type", "n", "-w", "20"],
                 ["-nf", "required"], id="switch_nf_missing"),
    pytest.param("tgate", ["-wn", "22", "-wp", "40", "-nf", "4"],
                 ["-wn 22 um", "nearest legal widths are 20 um and 40 um"], id="tgate_wn_between_rows"),
    pytest.param("tgate", ["-wn", "20", "-wp", "3", "-nf", "1"],
                 ["-wp 3 um", "least legal width is 5 um"], id="tgate_wp_below_row"),
    pytest.param("tgate", ["-wn", "20", "-wp", "45", "-nf", "2"],
                 ["-wp 45 um", "nearest legal widths are 40 um and 50 um"], id="tgate_wp_between_rows"),
    pytest.param("tgate", ["-wn", "abc", "-wp", "40", "-nf", "4"],
                 ["-wn", "needs a number", '"abc"'], id="tgate_wn_not_number"),
    pytest.param("tgate", ["-wn", "20", "-wp", "0", "-nf", "4"],
                 ["-wp", "greater than zero"], id="tgate_wp_zero"),
    pytest.param("tgate", ["-wn", "20", "-wp", "40", "-nf", "0"],
                 ["-nf", "at least 1"], id="tgate_nf_zero"),
    pytest.param("tgate", ["-wn", "20", "-wp", "40", "-nf", "-2"],
                 ["-nf", "at least 1"], id="tgate_nf_negative"),
    pytest.param("tgate", ["-wn", "20", "-wp", "40", "-nf", "1.5"],
                 ["-nf", "whole number"], id="tgate_nf_fraction"),
    pytest.param("tgate", ["-wn", "20", "-nf", "4", "-wp"],
                 ["-wp", "needs a value"], id="tgate_value_missing"),
    pytest.param("tgate", ["-wn", "20", "-wp", "40", "-nf", "4", "-type", "n"],
                 ['unknown option "-type"'], id="tgate_option_unknown"),
    pytest.param("tgate", ["-wn", "20", "-nf", "4"],
                 ["-wp", "required"], id="tgate_wp_missing"),
    pytest.param("tgate", ["-wp", "40", "-nf", "4"],
                 ["-wn", "required"], id="tgate_wn_missing"),
]

LEAF_NAMES = [
    pytest.param("switch", leaf, ["-type", "n", "-w", "20", "-nf", "4"], id=f"switch_{leaf}")
    for leaf in LEAVES
] + [
    pytest.param("tgate", leaf, ["-wn", "20", "-wp", "40", "-nf", "4"], id=f"tgate_{leaf}")
    for leaf in ("hvn_finger", "nwell_corner")
]

# widths just past each legal step
STEPS = [
    pytest.param(4, "19.99", "least legal width is 20 um", id="nf4_19.99"),
    pytest.param(4, "19.995", "least legal width is 20 um", id="nf4_19.995"),
    pytest.param(4, "20.01", "nearest legal widths are 20 um and 40 um", id="nf4_20.01"),
    pytest.param(4, "20.005", "nearest legal widths are 20 um and 40 um", id="nf4_20.005"),
    pytest.param(4, "39.99", "nearest legal widths are 20 um and 40 um", id="nf4_39.99"),
    pytest.param(4, "40.01", "nearest legal widths are 40 um and 60 um", id="nf4_40.01"),
    pytest.param(1, "4.99", "least legal width is 5 um", id="nf1_4.99"),
    pytest.param(1, "5.01", "nearest legal widths are 5 um and 10 um", id="nf1_5.01"),
    pytest.param(1, "9.99", "nearest legal widths are 5 um and 10 um", id="nf1_9.99"),
    pytest.param(1, "10.01", "nearest legal widths are 10 um and 15 um", id="nf1_10.01"),
]


def refusal_cases():
    cases = []
    for param in REFUSALS:
        command, arguments, _ = param.values
        cases.append((f"refuse_{param.id}", command, arguments))
    for param in LEAF_NAMES:
        command, leaf, arguments = param.values
        cases.append((f"leaf_{param.id}", command, arguments, leaf))
    for param in STEPS:
        nf, width, _ = param.values
        cases.append((f"step_{param.id}", "switch", ["-type", "n", "-w", width, "-nf", str(nf)]))
        cases.append((f"step_tgate_{param.id}", "tgate", ["-wn", width, "-wp", width, "-nf", str(nf)]))
    return cases


@pytest.fixture(scope="module")
def refusals(tmp_path_factory):
    base = tmp_path_factory.mktemp("refusals")
    cases = []
    folders = {}
    for case in refusal_cases():
        name, command, arguments = case[:3]
        cell = case[3] if len(case) > 3 else f"cell_{len(cases)}"
        folder = base / name.replace(".", "_")
        folders[name] = folder
        cases.append((name, [f"meekap::{command}", cell, "-dir", str(folder)] + arguments))
    return run_cases(cases, base / "run"), folders


@pytest.mark.parametrize("command, arguments, words", REFUSALS)
def test_bad_input_refused(refusals, request, command, arguments, words):
    results, folders = refusals
    name = f"refuse_{request.node.callspec.id}"
    status, message = outcome(results, name)
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith(f"meekap::{command}:")
    for word in words:
        assert word in message
    assert written_cells(folders[name]) == []


@pytest.mark.parametrize("command, leaf, arguments", LEAF_NAMES)
def test_leaf_name_refused(refusals, request, command, leaf, arguments):
    results, folders = refusals
    name = f"leaf_{request.node.callspec.id}"
    status, message = outcome(results, name)
    assert status == "REFUSED", f"built: {message}"
    assert f'"{leaf}"' in message and "leaf cell" in message
    assert written_cells(folders[name]) == []


@pytest.mark.parametrize("nf, width, words", STEPS)
def test_width_past_step_refused(refusals, request, nf, width, words):
    results, folders = refusals
    for name in (f"step_{request.node.callspec.id}", f"step_tgate_{request.node.callspec.id}"):
        status, message = outcome(results, name)
        assert status == "REFUSED", f"{name} built: {message}"
        assert f"{width} um" in message and words in message
        assert written_cells(folders[name]) == []


# built cells

BUILDS = [
    pytest.param("switch", ["-type", "n", "-w", "20", "-nf", "4"], {"hvn_finger": 4}, ["psub"],
                 {"D", "G", "S", "B"}, id="n_20_nf4"),
    pytest.param("switch", ["-type", "n", "-w", "40", "-nf", "4"], {"hvn_finger": 8}, ["psub"],
                 {"D", "G", "S", "B"}, id="n_40_nf4"),
    pytest.param("switch", ["-type", "n", "-w", "5", "-nf", "1"], {"hvn_finger": 1}, ["psub"],
                 {"D", "G", "S", "B"}, id="n_5_nf1"),
    pytest.param("switch", ["-type", "n", "-w", "30", "-nf", "2", "-ring", "psub"], {"hvn_finger": 6}, ["psub"],
                 {"D", "G", "S", "B"}, id="n_30_nf2_psub"),
    pytest.param("switch", ["-type", "n", "-w", "30", "-nf", "3", "-ring", "none"], {"hvn_finger": 6}, [],
                 {"D", "G", "S"}, id="n_30_nf3_none"),
    pytest.param("switch", ["-type", "p", "-w", "40", "-nf", "4"], {"hvp_finger": 8}, ["nwell"],
                 {"D", "G", "S", "B"}, id="p_40_nf4"),
    pytest.param("switch", ["-type", "p", "-w", "15", "-nf", "3", "-ring", "nwell"], {"hvp_finger": 3}, ["nwell"],
                 {"D", "G", "S", "B"}, id="p_15_nf3_nwell"),
    pytest.param("switch", ["-type", "p", "-w", "10", "-nf", "1", "-ring", "none"], {"hvp_finger": 2}, [],
                 {"D", "G", "S"}, id="p_10_nf1_none"),
    pytest.param("switch", ["-type", "p", "-w", "120", "-nf", "6"], {"hvp_finger": 24}, ["nwell"],
                 {"D", "G", "S", "B"}, id="p_120_nf6"),
    pytest.param("tgate", ["-wn", "20", "-wp", "40", "-nf", "4"], {"hvn_finger": 4, "hvp_finger": 8},
                 ["psub", "nwell"], {"A", "B", "GN", "GP", "VSS", "VIN"}, id="tgate_20_40_nf4"),
    pytest.param("tgate", ["-wn", "5", "-wp", "10", "-nf", "1"], {"hvn_finger": 1, "hvp_finger": 2},
                 ["psub", "nwell"], {"A", "B", "GN", "GP", "VSS", "VIN"}, id="tgate_5_10_nf1"),
    pytest.param("tgate", ["-wn", "30", "-wp", "15", "-nf", "3"], {"hvn_finger": 6, "hvp_finger": 3},
                 ["psub", "nwell"], {"A", "B", "GN", "GP", "VSS", "VIN"}, id="tgate_30_15_nf3"),
]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    base = tmp_path_factory.mktemp("builds")
    cases = []
    folders = {}
    for param in BUILDS:
        command, arguments = param.values[:2]
        name = param.id
        folders[name] = base / name
        cases.append((name, [f"meekap::{command}", name, "-dir", str(folders[name])] + arguments))
    return run_cases(cases, base / "run"), folders


# a ringed switch is its bare array in NAME_core with the ring around it in NAME
def built_cell(builds, name, command, rings):
    results, folders = builds
    status, message = outcome(results, name)
    assert status == "BUILT", f"refused: {message}"
    path = folders[name] / f"{name}.mag"
    assert Path(message) == path
    expected = [path.name]
    if command == "switch" and rings:
        expected.append(f"{name}_core.mag")
    assert written_cells(folders[name]) == sorted(expected)
    return path


@pytest.mark.parametrize("command, arguments, fingers, rings, ports", BUILDS)
def test_finger_count(builds, request, command, arguments, fingers, rings, ports):
    uses = all_uses(built_cell(builds, request.node.callspec.id, command, rings))
    for leaf in ("hvn_finger", "hvp_finger"):
        assert uses.get(leaf, 0) == fingers.get(leaf, 0), leaf


@pytest.mark.parametrize("command, arguments, fingers, rings, ports", BUILDS)
def test_ring_pieces(builds, request, command, arguments, fingers, rings, ports):
    uses = cell_uses(built_cell(builds, request.node.callspec.id, command, rings))
    for ring, (side, corner) in RING_PIECES.items():
        if ring in rings:
            assert uses.get(corner, 0) == 4, corner
            assert uses.get(side, 0) >= 4, side
        else:
            assert uses.get(corner, 0) == 0 and uses.get(side, 0) == 0, ring


@pytest.mark.parametrize("command, arguments, fingers, rings, ports", BUILDS)
def test_port_labels(builds, request, command, arguments, fingers, rings, ports):
    found = cell_ports(built_cell(builds, request.node.callspec.id, command, rings))
    assert set(found) == ports
    for port, layers in found.items():
        assert len(layers) == 1, port
        assert re.fullmatch(r"metal\d", layers[0]), f"{port} on {layers[0]}"


def test_nothing_written_in_project(builds, refusals):
    names = {param.id for param in BUILDS} | {f"{param.id}_core" for param in BUILDS}
    names |= {f"cell_{index}" for index in range(len(refusal_cases()))}
    for folder in (ROOT, ROOT / "mag", ROOT / "tests", ROOT / "tests" / "cases"):
        assert not [path for path in folder.glob("*.mag") if path.stem in names]


# broken leaf cells

FAULTS = [
    pytest.param("hvn_finger", "missing", ["-type", "n", "-w", "20", "-nf", "4"], id="hvn_finger_missing"),
    pytest.param("hvp_finger", "missing", ["-type", "p", "-w", "20", "-nf", "4"], id="hvp_finger_missing"),
    pytest.param("psub_corner", "missing", ["-type", "n", "-w", "20", "-nf", "4"], id="psub_corner_missing"),
    pytest.param("nwell_side", "missing", ["-type", "p", "-w", "20", "-nf", "4"], id="nwell_side_missing"),
    pytest.param("hvn_finger", "garbled", ["-type", "n", "-w", "20", "-nf", "4"], id="hvn_finger_garbled"),
    pytest.param("hvn_finger", "unboxed", ["-type", "n", "-w", "20", "-nf", "4"], id="hvn_finger_unboxed"),
]


@pytest.mark.parametrize("leaf, fault, arguments", FAULTS)
def test_broken_leaf_refused(tmp_path, leaf, fault, arguments):
    project = tmp_path / "project"
    project.mkdir()
    shutil.copy(ROOT / ".magicrc", project)
    shutil.copytree(ROOT / "tcl", project / "tcl")
    shutil.copytree(ROOT / "mag", project / "mag")
    leaf_file = project / "mag" / f"{leaf}.mag"
    if fault == "missing":
        leaf_file.unlink()
    elif fault == "garbled":
        leaf_file.write_text("this is no layout\n<< metal1 >>\nrect 0 0\n")
    else:
        leaf_file.write_text("".join(
            line for line in leaf_file.read_text().splitlines(keepends=True) if "FIXED_BBOX" not in line))
    before = leaf_file.read_bytes() if leaf_file.exists() else None

    out = tmp_path / "out"
    cases = [
        ("switch", ["meekap::switch", "broken", "-dir", str(out)] + arguments),
        ("tgate", ["meekap::tgate", "broken_tg", "-dir", str(out), "-wn", "20", "-wp", "40", "-nf", "4"]),
    ]
    results = run_cases(cases, tmp_path / "run", project=project)

    # a package found outside the copy would make this test prove nothing
    assert results["package"] == str(project / "tcl" / "meekap")
    for name, _ in cases:
        status, message = outcome(results, name)
        assert status == "REFUSED", f"{name} built: {message}"
        assert leaf in message
    assert written_cells(out) == []
    assert (leaf_file.read_bytes() if leaf_file.exists() else None) == before
