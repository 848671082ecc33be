import os
import re
from pathlib import Path

import pytest

import tools
from tools import printed

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = ROOT / "benches" / "supply_monitor.sp"
TIMERS = ROOT / "benches" / "timers.sp"
CELLS = ROOT / "tests" / "cases" / "hold_leaves_cells.sp"
TIMEOUT = 60
VIN = 3.3
CELL_BENCHES = {"reset_vin": SUPPLY, "vddl_monitor": SUPPLY, "watchdog": TIMERS, "settle_timer": TIMERS}

# the stand-ins switch within a few mV of their threshold, and the timers
# see their threshold at the analog time points of a 0.5 ns largest step
VOLTS = 0.005
TRIP_US = 0.002
NS = 1.0


def stand_ins(**values):
    cells = CELLS.read_text()
    for name, value in values.items():
        cells, count = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value}", cells, flags=re.M)
        assert count == 1, name
    return cells


def run_bench(tmp_path, bench, cells):
    deck = tmp_path / bench.name
    deck.write_text(f"{bench.stem} on stand-in cells\n.param vdd={VIN} vddl=1.2\n" + cells
                    + bench.read_text().split("\n", 1)[1])
    run = tools.run(["ngspice", "-b", str(deck)], TIMEOUT, cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return run, printed(run.stdout, r"\w+_(?:v|na|ns|us)")


def errors(run):
    return re.findall(r"^.*error.*$", run.stdout + run.stderr, re.I | re.M)


# signoff judges every value printed under a name, so a name printed twice
# is read in full
def all_printed(run, name):
    return [tools.number(value) for value in re.findall(rf"^{name} = (\S+)$", run.stdout, re.M)]


@pytest.mark.parametrize("threshold, current", [(1.59, 99), (1.61, 101), (2.69, 101), (2.71, 99)])
def test_reset_threshold_is_the_release(tmp_path, threshold, current):
    run, found = run_bench(tmp_path, SUPPLY, stand_ins(reset_threshold=threshold, reset_leak=VIN / current * 1e9))
    assert not errors(run), errors(run)
    assert abs(found["reset_threshold_v"] - threshold) <= VOLTS, found
    assert abs(found["reset_fast_threshold_v"] - threshold) <= VOLTS, found
    assert found["reset_current_na"] == pytest.approx(current, rel=1e-3)


# a release below 1.2 V is taken for RESET still lagging VIN and skipped
@pytest.mark.parametrize("threshold", [5, 1.1])
def test_reset_that_does_not_release_gives_no_threshold(tmp_path, threshold):
    run, found = run_bench(tmp_path, SUPPLY, stand_ins(reset_threshold=threshold))
    assert "reset_threshold_v" not in found and "reset_fast_threshold_v" not in found, found
    assert errors(run)


@pytest.mark.xfail(strict=True, reason="the bench takes the first fall of RESET and never looks at RESET again, "
                   "so a reset that is asserted once more at 3 V passes both threshold rows")
def test_reset_that_returns_before_full_vin_fails(tmp_path):
    run, found = run_bench(tmp_path, SUPPLY, stand_ins(reset_threshold=2.2, reset_return=3.0))
    assert errors(run) or "reset_threshold_v" not in found, found


@pytest.mark.parametrize("threshold, low, high", [(0.49, 99, 101), (0.51, 101, 202), (0.94, 50, 99), (0.96, 20, 120)])
def test_vddl_threshold_and_currents(tmp_path, threshold, low, high):
    cells = stand_ins(vddl_threshold=threshold, monitor_leak=VIN / low * 1e9, monitor_bias=VIN / (high - low) * 1e9 - 1)
    run, found = run_bench(tmp_path, SUPPLY, cells)
    assert not errors(run), errors(run)
    assert abs(found["vddl_threshold_v"] - threshold) <= VOLTS, found
    assert found["monitor_current_low_na"] == pytest.approx(low, rel=1e-3)
    assert found["monitor_current_high_na"] == pytest.approx(high, rel=1e-3)


# one monitor never sees VDDL past its threshold, the other flags VDDL low
# at no level of VDDL
@pytest.mark.parametrize("threshold", [1.5, -0.1])
def test_monitor_that_does_not_switch_gives_no_threshold(tmp_path, threshold):
    run, found = run_bench(tmp_path, SUPPLY, stand_ins(vddl_threshold=threshold))
    assert "vddl_threshold_v" not in found, found
    assert errors(run)


@pytest.mark.parametrize("first, second", [(0.29, 0.31), (0.31, 0.29), (0.89, 0.91), (0.91, 0.89)])
def test_both_trip_times_are_printed(tmp_path, first, second):
    run, _ = run_bench(tmp_path, TIMERS, stand_ins(first_trip=f"{first}u", second_trip=f"{second}u"))
    assert not errors(run), errors(run)
    trips = all_printed(run, "trip_us")
    assert len(trips) == 2, run.stdout[-2000:]
    assert abs(trips[0] - first) <= TRIP_US and abs(trips[1] - second) <= TRIP_US, trips


# the second print then repeats the first trip time, and the run stands
# only because ngspice reports the failed measure
def test_watchdog_that_does_not_trip_again_fails(tmp_path):
    run, _ = run_bench(tmp_path, TIMERS, stand_ins(first_trip="0.6u", second_trip="1.05u"))
    assert any("trip_rise2" in line for line in errors(run)), run.stdout[-2000:]


@pytest.mark.parametrize("clear", [14, 16])
def test_trip_clear(tmp_path, clear):
    run, found = run_bench(tmp_path, TIMERS, stand_ins(trip_clear=f"{clear}n"))
    assert not errors(run), errors(run)
    assert abs(found["trip_clear_ns"] - clear) <= NS, found


def test_watchdog_that_stays_tripped_fails(tmp_path):
    run, found = run_bench(tmp_path, TIMERS, stand_ins(trip_clear="2u"))
    assert "trip_clear_ns" not in found, found
    assert errors(run)


@pytest.mark.parametrize("settle, restart", [(145, 155), (155, 145), (495, 505), (505, 495)])
def test_settle_and_restart(tmp_path, settle, restart):
    run, found = run_bench(tmp_path, TIMERS, stand_ins(settle_delay=f"{settle}n", restart_delay=f"{restart}n"))
    assert not errors(run), errors(run)
    assert abs(found["settle_ns"] - settle) <= NS, found
    assert abs(found["settle_restart_ns"] - restart) <= NS, found


def test_timer_currents(tmp_path):
    cells = stand_ins(watchdog_leak="330meg", watchdog_run="33meg", timer_leak="165meg", timer_run="11meg")
    run, found = run_bench(tmp_path, TIMERS, cells)
    assert not errors(run), errors(run)
    assert found["watchdog_current_running_na"] == pytest.approx(110, rel=1e-3)
    assert found["watchdog_current_tripped_na"] == pytest.approx(10, rel=1e-3)
    assert found["timer_current_idle_na"] == pytest.approx(20, rel=1e-3)
    assert found["timer_current_running_na"] == pytest.approx(320, rel=1e-2)


@pytest.mark.parametrize("cell", sorted(CELL_BENCHES))
def test_bench_fails_without_a_cell(tmp_path, cell):
    cells = CELLS.read_text()
    start = cells.index(f".subckt {cell} ")
    cells = cells[:start] + cells[cells.index(".ends", start) + len(".ends"):]
    run, found = run_bench(tmp_path, CELL_BENCHES[cell], cells)
    assert not found, found
    assert any("unknown subckt" in line and line.endswith(cell) for line in errors(run)), errors(run)


@pytest.mark.parametrize("cell", sorted(CELL_BENCHES))
def test_bench_fails_on_a_garbled_cell(tmp_path, cell):
    cells = CELLS.read_text()
    start = cells.index(f".subckt {cell} ")
    resistor = re.compile(r"^(r_\w+ \w+ \w+) \S+$", re.M).search(cells, start)
    cells = cells[:resistor.start()] + resistor[1] + " fifty" + cells[resistor.end():]
    run, found = run_bench(tmp_path, CELL_BENCHES[cell], cells)
    assert not found, found
    assert errors(run)
