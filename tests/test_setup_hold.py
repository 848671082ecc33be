import os
import re
from pathlib import Path

import pytest

import tools
from tools import fine_steps, printed, with_delays

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "benches" / "setup_hold.sp"
CHECK = ROOT / "benches" / "deadtime.sp"
CELLS = ROOT / "tests" / "cases" / "setup_hold_cells.sp"
DOC = ROOT / "doc" / "control.rst"
TIMEOUT = 120
FIGURES = ["setup_rise_ns", "setup_fall_ns", "hold_rise_ns", "hold_fall_ns"]

# the stand-in flip-flop finds the crossing of its inputs only at analog
# time points, so the decks run here with a largest step of 0.1 ns in place
# of their own, and a time is found within 0.25 ns
TOLERANCE = 0.25


def search(tmp_path, data_delay, clock_delay, cells=None):
    cells = with_delays(CELLS.read_text() if cells is None else cells, data_delay, clock_delay)
    body = fine_steps(SEARCH.read_text().split("\n", 1)[1])
    deck = tmp_path / "search.sp"
    deck.write_text("setup and hold search on stand-in cells\n.param vdd=3.3 vddl=1.2\n" + cells + body)
    run = tools.run(["ngspice", "-b", str(deck)], TIMEOUT, cwd=tmp_path,
                    env=dict(os.environ, OMP_NUM_THREADS="1"))
    return run, printed(run.stdout, r"\w+_ns")


def test_search_finds_the_offset_of_the_data_path(tmp_path):
    run, found = search(tmp_path, 2.0, 0.5)
    assert run.returncode == 0, run.stdout[-2000:]
    assert set(found) == set(FIGURES), run.stdout[-2000:]
    for name in FIGURES:
        wanted = 1.5 if name.startswith("setup") else -1.5
        assert abs(found[name] - wanted) <= TOLERANCE, (name, found[name])


def test_search_sees_the_clock_path_too(tmp_path):
    _, found = search(tmp_path, 0.5, 2.0)
    assert set(found) == set(FIGURES)
    for name in FIGURES:
        wanted = -1.5 if name.startswith("setup") else 1.5
        assert abs(found[name] - wanted) <= TOLERANCE, (name, found[name])


# the search brackets the instant between leads of -5 and 5 ns, and reads
# the hold time as the negative of the setup time
@pytest.mark.parametrize("offset, in_reach", [(4.6, True), (5.4, False), (-4.6, True), (-5.4, False)])
def test_search_bounds(tmp_path, offset, in_reach):
    data, clock = (offset + 0.5, 0.5) if offset > 0 else (0.5, 0.5 - offset)
    run, found = search(tmp_path, data, clock)
    if in_reach:
        assert set(found) == set(FIGURES), run.stdout[-2000:]
        assert abs(found["setup_rise_ns"] - offset) <= TOLERANCE
    else:
        assert not found, found
        assert run.stdout.count("is not taken") == 2


def test_search_fails_without_the_flip_flop(tmp_path):
    cells = CELLS.read_text()
    cells = cells[:cells.index(".subckt dffr_hv")]
    run, found = search(tmp_path, 2.0, 0.5, cells)
    assert not found
    assert re.search(r"error|unknown subckt|could not find", run.stdout + run.stderr, re.I)


def test_search_fails_on_a_garbled_cell(tmp_path):
    cells = CELLS.read_text().replace("rise_delay={data_delay}", "rise_delay=fifty")
    assert "fifty" in cells
    run, found = search(tmp_path, 2.0, 0.5, cells)
    assert not found


def datasheet():
    text = DOC.read_text()
    values = {}
    for name in ("setup", "hold"):
        match = re.search(rf"^\s+\* - Select {name} time against STEP\n\s+- ([\d.]+) ns$", text, re.M)
        assert match, f"doc/control.rst has no row for the {name} time"
        values[name] = float(match[1])
    return values


def test_check_bench_drives_the_datasheet_limits():
    text = CHECK.read_text()
    values = datasheet()
    assert re.search(rf"^\.param tsu = {values['setup']:g}n$", text, re.M)
    assert re.search(rf"^\.param th = {values['hold']:g}n$", text, re.M)


def test_rows_bound_the_search_by_the_datasheet():
    config = (ROOT / "signoff" / "meekap.toml").read_text()
    values = datasheet()
    for name in FIGURES:
        row = re.search(rf'figure = "setup_hold\.{name}"\nmax = ([\d.]+)', config)
        assert row, f"no row bounds {name}"
        assert float(row[1]) == values[name.split("_")[0]]
