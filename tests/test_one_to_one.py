import functools
import math
import os
import re
from pathlib import Path

import pytest

import tools
from tools import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "one_to_one.sp"
DRIVER = ROOT / "tests" / "cases" / "size_cell.tcl"
CASES = ROOT / "tests" / "cases"
TIMEOUT = 60

F = 10e6
C = 100e-12
VIN = 3.3
DV = 0.1
TEDGE = 1e-11
BETAS = [0.1, 0.3, 1, 3, 10]
DUTIES = [0.5, 0.3, 0.8]

REQ_LIMIT = 0.05
REPEAT_LIMIT = 1e-3
CURRENTS = ["iout_last", "iout_before"]


def run(command, **options):
    return tools.run(command, TIMEOUT, **options)


def resistance(b):
    return 1 / (2 * F * b * C)


# the capacitor starts empty, 33 dv away from its steady state, and every
# cycle shrinks that error by exp(-2 b), so 10/b cycles bring it under 1e-7
# of dv. two more cycles are the pair that is compared
def cycles(b):
    return math.ceil(10 / b) + 2


# meekap::size::cell

def size_cell(*arguments):
    return run(["tclsh", str(DRIVER), *arguments], cwd=ROOT)


@functools.cache
def cell(f, c, r1, r2, *options):
    arguments = ["-f", repr(f), "-c", repr(c), "-r1", repr(r1), "-r2", repr(r2), *options]
    result = size_cell(*arguments)
    assert result.returncode == 0, f"meekap::size::cell {' '.join(arguments)} failed: {result.stdout}{result.stderr}"
    try:
        value = float(result.stdout.strip())
    except ValueError:
        pytest.fail(f"meekap::size::cell {' '.join(arguments)} returned {result.stdout!r}, not a number")
    assert math.isfinite(value) and value > 0, f"meekap::size::cell {' '.join(arguments)} returned {value}"
    return value


def formula(b, duty, scale=1):
    r = resistance(b)
    return cell(F, C, scale * r, r, "-duty", repr(duty))


# the bench

def read_currents(log):
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    currents = {}
    for name in CURRENTS:
        if name not in printed:
            raise SimulationError(f"one_to_one.sp printed no {name}\n{log[-3000:]}")
        try:
            currents[name] = float(printed[name])
        except ValueError:
            raise SimulationError(f"one_to_one.sp printed {name} = {printed[name]}, not a number") from None
        if not math.isfinite(currents[name]):
            raise SimulationError(f"one_to_one.sp printed {name} = {printed[name]}")
    return currents


def simulate(folder, deck=DECK, **values):
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise SimulationError(f"no deck {deck}") from None
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*\s){name}=\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{name}={value}", text)
        if count != 1:
            raise SimulationError(f"{deck.name} has {count} parameters {name}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "one_to_one.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = run(["ngspice", "-b", "one_to_one.sp"], cwd=folder, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice ended with code {result.returncode}\n{log[-3000:]}")
    return read_currents(log)


def simulate_cell(folder, b, duty, count=None, scale=1):
    r = resistance(b)
    values = {"f": repr(F), "c": repr(C), "r1": repr(scale * r), "r2": repr(r), "duty": repr(duty),
              "vin": repr(VIN), "dv": repr(DV), "tedge": repr(TEDGE), "cycles": count or cycles(b)}
    return simulate(folder, **values)


def repeat_miss(currents):
    last = currents["iout_last"]
    before = currents["iout_before"]
    if abs(last - before) > REPEAT_LIMIT * abs(last):
        return f"mean output current {last:.6g} A in the last cycle, {before:.6g} A in the one before"
    return ""


def req_miss(simulated, expected):
    if abs(simulated - expected) > REQ_LIMIT * expected:
        return f"Req {simulated:.6g} ohm simulated, {expected:.6g} ohm expected ({simulated / expected - 1:+.2%})"
    return ""


@pytest.fixture(scope="module")
def steady(tmp_path_factory):
    @functools.cache
    def result(b, duty):
        currents = simulate_cell(tmp_path_factory.mktemp(f"b{b}_d{duty}"), b, duty)
        assert not repeat_miss(currents), repeat_miss(currents)
        return DV / currents["iout_last"]

    return result


# equivalent resistance

@pytest.mark.parametrize("duty", DUTIES)
@pytest.mark.parametrize("b", BETAS)
def test_req_matches_formula(steady, b, duty):
    miss = req_miss(steady(b, duty), formula(b, duty))
    assert not miss, miss


@pytest.mark.parametrize("duty", DUTIES)
def test_complete_charge_limit(steady, duty):
    limit = 1 / (F * C)
    assert not req_miss(formula(10, duty), limit), req_miss(formula(10, duty), limit)
    assert not req_miss(steady(10, duty), limit), req_miss(steady(10, duty), limit)


@pytest.mark.parametrize("duty", DUTIES)
def test_incomplete_charge_limit(steady, duty):
    limit = resistance(0.1) / (duty * (1 - duty))
    assert not req_miss(formula(0.1, duty), limit), req_miss(formula(0.1, duty), limit)
    assert not req_miss(steady(0.1, duty), limit), req_miss(steady(0.1, duty), limit)


# the harness itself

@pytest.mark.parametrize("simulated, expected", [(1.051, 1), (0.949, 1), (1.051e3, 1e3), (0.949e3, 1e3)])
def test_req_just_past_limit_is_missed(simulated, expected):
    assert req_miss(simulated, expected)


@pytest.mark.parametrize("simulated, expected", [(1.049, 1), (0.951, 1)])
def test_req_just_inside_limit_passes(simulated, expected):
    assert not req_miss(simulated, expected)


@pytest.mark.parametrize("last, before", [(1.0011, 1), (1, 1.0011), (-1.0011e-4, -1e-4)])
def test_repeat_just_past_limit_is_missed(last, before):
    assert repeat_miss({"iout_last": last, "iout_before": before})


@pytest.mark.parametrize("last, before", [(1.0009, 1), (1, 1.0009)])
def test_repeat_just_inside_limit_passes(last, before):
    assert not repeat_miss({"iout_last": last, "iout_before": before})


# at b = 0.1 and duty 0.5 a tenth of R1 moves Req by about half as much, so
# 11% is just past the limit and 9% just inside it, either way
@pytest.mark.parametrize("scale, missed", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)])
def test_offset_r1_against_nominal_formula(tmp_path, scale, missed):
    currents = simulate_cell(tmp_path, 0.1, 0.5, scale=scale)
    assert not repeat_miss(currents), repeat_miss(currents)
    simulated = DV / currents["iout_last"]
    assert not req_miss(simulated, formula(0.1, 0.5, scale)), "the run misses its own formula"
    assert bool(req_miss(simulated, formula(0.1, 0.5))) == missed


def test_short_run_does_not_repeat(tmp_path):
    assert repeat_miss(simulate_cell(tmp_path, 0.1, 0.5, count=4))


def test_printed_currents_are_read():
    currents = read_currents((CASES / "one_to_one_good.out").read_text())
    assert currents == {"iout_last": 4.62114037e-05, "iout_before": 4.621180871e-05}


@pytest.mark.parametrize("name, message", [
    ("missing", "printed no iout_last"),
    ("garbled", "printed iout_before = 4.62118O871e-05, not a number"),
    ("nan", "printed iout_last = nan"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(SimulationError, match=re.escape(message)):
        read_currents((CASES / f"one_to_one_{name}.out").read_text())


def test_deck_without_print_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text(DECK.read_text().replace("print iout_last iout_before", "print iout_before"))
    with pytest.raises(SimulationError, match="printed no iout_last"):
        simulate(tmp_path / "run", deck=deck, cycles=3)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError, match="no deck"):
        simulate(tmp_path, deck=tmp_path / "absent.sp", cycles=3)


# meekap::size::cell input checks

def test_cell_defaults():
    r = resistance(1)
    assert cell(F, C, r, r) == cell(F, C, r, r, "-duty", "0.5", "-tdead", "0")


def test_dead_time_inside_both_phases_is_accepted():
    r = resistance(1)
    for duty in (0.3, 0.8):
        shortest = min(duty, 1 - duty) / F
        assert cell(F, C, r, r, "-duty", repr(duty), "-tdead", repr(0.95 * shortest)) > formula(1, duty)


NOMINAL = {"-f": repr(F), "-c": repr(C), "-r1": repr(resistance(1)), "-r2": repr(resistance(1))}


# the dead times are 5% longer than the 30 ns charge phase at duty 0.3 and
# the 20 ns discharge phase at duty 0.8, and each is shorter than the other phase
@pytest.mark.parametrize("changes", [
    {"-f": "0"}, {"-f": repr(-F)},
    {"-c": "0"}, {"-c": repr(-C)},
    {"-r1": "0"}, {"-r1": "-500.0"},
    {"-r2": "0"}, {"-r2": "-500.0"},
    {"-duty": "0"}, {"-duty": "1"}, {"-duty": "-0.2"}, {"-duty": "1.2"},
    {"-duty": "0.3", "-tdead": "3.15e-08"},
    {"-duty": "0.8", "-tdead": "2.1e-08"},
], ids=lambda changes: " ".join(f"{option} {value}" for option, value in changes.items()))
def test_cell_refuses_bad_input(changes):
    options = dict(NOMINAL, **changes)
    result = size_cell(*(word for pair in options.items() for word in pair))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("ERROR: meekap::size::cell"), result.stdout
