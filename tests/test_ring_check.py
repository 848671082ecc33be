import os
import random
from pathlib import Path

import pytest

import tools

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "klayout" / "ring_check.py"
LAYOUTS = ROOT / "tests" / "cases" / "ring_layouts.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
TIMEOUT = 60


def run(*arguments):
    return tools.run([PYTHON, *map(str, arguments)], TIMEOUT, cwd=ROOT)


def layout(case, folder, suffix="gds"):
    path = folder / f"{case}.{suffix}"
    result = run(LAYOUTS, case, path)
    assert result.returncode == 0 and path.is_file(), f"ring_layouts.py {case} failed: {result.stderr}"
    return path


def check(gds, *rings):
    result = run(CHECK, gds, *rings)
    lines = result.stdout.splitlines()
    assert lines, f"ring_check.py printed nothing: {result.stderr}"
    return result, lines


def verdicts(lines):
    found = {}
    for line in lines[:-1]:
        words = line.split()
        assert words[0] == "ring", f"unexpected line {line!r}"
        found[words[1].rstrip(":")] = "PASS" if line.endswith(": PASS") else "FAIL"
    return found


def assert_passes(gds, *rings):
    result, lines = check(gds, *rings)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "ring check: PASS"
    assert verdicts(lines) == {ring: "PASS" for ring in rings}


def assert_fails(gds, ring, reason):
    result, lines = check(gds, ring)
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines[-1] == "ring check: FAIL"
    assert len(lines) == 2 and f": FAIL, {reason}" in lines[0], lines
    return lines[0].split(": FAIL, ")[1]


def assert_refused(arguments, message):
    result = run(CHECK, *arguments)
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    assert result.stdout.splitlines()[-1] == "ring check: FAIL"


# whole and broken rings

@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_whole_ring_passes(tmp_path, kind):
    assert_passes(layout(f"whole_{kind}", tmp_path), f"top:core:{kind}")


def test_whole_ring_prints_its_counts(tmp_path):
    _, lines = check(layout("whole_psub", tmp_path), "top:core:psub")
    assert lines == [
        "ring top:core:psub: tap 1 polygons 1 holes, metal 1 polygons 1 holes: PASS",
        "ring check: PASS",
    ]


@pytest.mark.parametrize("case, kind", [
    ("whole_psub", "nwell"),
    ("whole_nwell", "psub"),
    ("bare_ring", "psub"),
    ("bare_ring", "nwell"),
    ("nwell_under_psd", "nwell"),
])
def test_tap_of_another_kind_fails(tmp_path, case, kind):
    assert_fails(layout(case, tmp_path), f"top:core:{kind}", "tap has no closed loop around core")


def test_open_side_fails(tmp_path):
    assert_fails(layout("open_side", tmp_path), "top:core:psub", "tap has no closed loop around core")


@pytest.mark.parametrize("case", ["tap_gap_under", "tap_gap_over"])
def test_tap_gap_fails(tmp_path, case):
    reason = assert_fails(layout(case, tmp_path), "top:core:psub", "tap has no closed loop around core")
    assert "metal" not in reason


@pytest.mark.parametrize("case", ["metal_gap_under", "metal_gap_over"])
def test_metal_gap_fails(tmp_path, case):
    reason = assert_fails(layout(case, tmp_path), "top:core:psub", "metal has no closed loop around core")
    assert "tap" not in reason


def test_ring_beside_the_core_fails(tmp_path):
    assert_fails(layout("ring_beside", tmp_path), "top:core:psub", "tap has no closed loop around core")


def test_two_loops_fail(tmp_path):
    assert_fails(layout("two_loops", tmp_path), "top:core:psub", "tap has 2 closed loops around core")


# corners: sides that touch at a point, or meet along less than the width

@pytest.mark.parametrize("kind", ["psub", "nwell"])
def test_corner_without_tap_fails(tmp_path, kind):
    reason = assert_fails(layout(f"corner_without_tap_{kind}", tmp_path), f"top:core:{kind}",
                          "tap has no closed loop around core")
    assert "metal" not in reason


def test_corner_drawn_at_the_width_passes(tmp_path):
    assert_passes(layout("corner_drawn_full", tmp_path), "top:core:psub")


def test_corner_tap_one_unit_short_fails(tmp_path):
    reason = assert_fails(layout("corner_tap_short", tmp_path), "top:core:psub", "tap has no closed loop around core")
    assert "metal" not in reason


def test_corner_metal_one_unit_short_fails(tmp_path):
    reason = assert_fails(layout("corner_metal_short", tmp_path), "top:core:psub",
                          "metal has no closed loop around core")
    assert "tap" not in reason


# several rings in one run

RINGS = ["top:core_n:psub", "top:core_p:nwell"]


@pytest.mark.parametrize("rings", [RINGS, RINGS[::-1]])
def test_two_whole_rings_pass(tmp_path, rings):
    assert_passes(layout("two_rings_whole", tmp_path), *rings)


@pytest.mark.parametrize("rings", [RINGS, RINGS[::-1]])
@pytest.mark.parametrize("broken", ["psub", "nwell"])
def test_one_broken_ring_fails_the_run(tmp_path, rings, broken):
    result, lines = check(layout(f"two_rings_broken_{broken}", tmp_path), *rings)
    assert result.returncode == 1, result.stdout + result.stderr
    assert lines[-1] == "ring check: FAIL"
    assert verdicts(lines) == {ring: "FAIL" if ring.endswith(broken) else "PASS" for ring in rings}


# inputs that cannot be checked

def test_missing_gds_is_refused(tmp_path):
    assert_refused([tmp_path / "none.gds", "top:core:psub"], "no GDS file")


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"])
def test_garbled_gds_is_refused(tmp_path, header):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(header + random.Random(3).randbytes(4000))
    assert_refused([gds, "top:core:psub"], "garbled.gds is not a")


# klayout.db reads OASIS as well, whatever the file is called
def test_oasis_file_is_refused(tmp_path):
    oasis = layout("whole_psub", tmp_path, "oas")
    gds = tmp_path / "whole_psub.gds"
    gds.write_bytes(oasis.read_bytes())
    assert_refused([gds, "top:core:psub"], "whole_psub.gds is not a GDS file")


def test_cut_gds_is_refused(tmp_path):
    whole = layout("whole_psub", tmp_path)
    gds = tmp_path / "cut.gds"
    gds.write_bytes(whole.read_bytes()[:300])
    assert_refused([gds, "top:core:psub"], "cut.gds is not a readable GDS file")


def test_missing_top_is_refused(tmp_path):
    assert_refused([layout("whole_psub", tmp_path), "nothing:core:psub"], "no cell nothing in the GDS")


def test_unplaced_guarded_cell_is_refused(tmp_path):
    assert_refused([layout("core_unplaced", tmp_path), "top:spare:psub"], "spare has no instance under top")


def test_unknown_guarded_cell_is_refused(tmp_path):
    assert_refused([layout("whole_psub", tmp_path), "top:nothing:psub"], "no cell nothing in the GDS")


@pytest.mark.parametrize("ring", ["top:core", "top:core:psub:x", "top::psub", "top:core:"])
def test_unparsed_ring_is_refused(tmp_path, ring):
    assert_refused([layout("whole_psub", tmp_path), ring], "is not TOP:GUARDED:KIND")


def test_unknown_kind_is_refused(tmp_path):
    assert_refused([layout("whole_psub", tmp_path), "top:core:pwell"], "unknown kind 'pwell'")


def test_bad_ring_after_good_one_is_refused(tmp_path):
    assert_refused([layout("whole_psub", tmp_path), "top:core:psub", "top:core:pwell"], "unknown kind")


def test_no_ring_is_refused(tmp_path):
    assert_refused([layout("whole_psub", tmp_path)], "no ring given")
