import subprocess
import sys
from pathlib import Path

import pytest

from tools import printed

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "deadtime.py"
LIMIT_NS = 0.001

VIN = 3.3
VDDL = 1.2
PERIOD = 20.0
FIRST = 10.0
RAMP = 0.2
AFTER = 15.0
PAIRS = ["a0", "l1", "h1", "l2", "h2", "l3", "h3"]


def gate_names():
    names = []
    for bit, pair in enumerate(PAIRS):
        if pair == "a0":
            names += [("gn_a0_low", bit, False, "n"), ("gp_a0_high", bit, True, "p")]
        else:
            for side, on_at_one in (("b", False), ("t", True)):
                names += [(f"gn_{pair}_{side}", bit, on_at_one, "n"), (f"gp_{pair}_{side}", bit, on_at_one, "p")]
    return names


def ramp(t, start, low, high, width):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


# waveforms in ns of a strip that loads codes[k] at the k-th rising edge of
# STEP from codes[0]; an off-going gate starts to move off[k] after its edge
# and an on-going one on[k] after it, each in RAMP. A stuck gate keeps its
# state at that step, a slow one moves over two periods, and a glitch lifts
# an off gate a fifth of the way on for 0.2 ns. The selects change 3 ns
# before their edge, or 1 ns after it for each (step, bit) in late, whose
# old value the strip keeps unless that step is in taken
def waves(codes, off, on, glitch=None, stuck=None, slow=None, end=None, late=(), taken=()):
    edges = [FIRST + k * PERIOD for k in range(len(codes) - 1)]
    end = edges[-1] + PERIOD if end is None else end
    times = [round(k * 0.01, 2) for k in range(int(round(end / 0.01)) + 1)]

    def step_level(t):
        for edge in edges:
            if edge <= t < edge + PERIOD / 2:
                return ramp(t, edge, 0.0, VDDL, 0.5)
            if edge + PERIOD / 2 <= t < edge + PERIOD:
                return ramp(t, edge + PERIOD / 2, VDDL, 0.0, 0.5)
        return 0.0

    def select_level(t, bit):
        level = int(codes[0][bit])
        for k, edge in enumerate(edges):
            if t >= edge + (1.0 if (k, bit) in late else -3.0):
                level = int(codes[k + 1][bit])
        return level * VDDL

    def gate_level(t, name, bit, on_at_one, kind):
        on_level, off_level = (VIN, 0.0) if kind == "n" else (0.0, VIN)
        state = (codes[0][bit] == "1") == on_at_one
        value = on_level if state else off_level
        for k, edge in enumerate(edges):
            loaded = codes[k][bit] if (k, bit) in late and k not in taken else codes[k + 1][bit]
            new = state if stuck == (name, k) else (loaded == "1") == on_at_one
            width = 2 * PERIOD if slow == (name, k) else RAMP
            if t > edge and new != state:
                start = edge + (on[k] if new else off[k])
                value = ramp(t, start, on_level if state else off_level, on_level if new else off_level, width)
            state = new
        if glitch and glitch[0] == name and glitch[1] <= t <= glitch[1] + 0.2:
            value = off_level + (on_level - off_level) * 0.2
        return value

    columns = ["v(vin)", "v(vddl)", "v(in0)"] + [f"v(in{bit + 1})" for bit in range(7)]
    columns += [f"v({name})" for name, *_ in gate_names()]
    rows = []
    for t in times:
        values = [VIN, VDDL, step_level(t)] + [select_level(t, bit) for bit in range(7)]
        values += [gate_level(t, *gate) for gate in gate_names()]
        rows.append(" ".join([f"{t * 1e-9:.6e}"] + [f"{value:.6e}" for value in values]))
    return "time " + " ".join(columns) + "\n" + "\n".join(rows) + "\n"


# every step turns some gates off and others on
CODES = ["0000000", "1100101", "0011010"]


def measure(tmp_path, text, steps=2):
    path = tmp_path / "deadtime.txt"
    path.write_text(text)
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--steps", str(steps), "--after", f"{AFTER}e-9"],
        capture_output=True, text=True, timeout=120,
    )
    return result, printed(result.stdout, r"dead_min_ns|dead_step|code_ok|gap_step\d+_ns|select_\w+_ok")


def expected_gap(off, on):
    return on - off - 0.8 * RAMP


def test_gap_is_read_from_the_last_off_to_the_first_on(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [3.0, 3.0]))
    assert result.returncode == 0, result.stderr
    assert found["dead_min_ns"] == pytest.approx(expected_gap(1.0, 3.0), abs=0.002)
    assert found["code_ok"] == 1


def test_a_gap_of_zero_fails_the_row(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [1.0 + 0.8 * RAMP] * 2))
    assert result.returncode == 0, result.stderr
    assert found["dead_min_ns"] < LIMIT_NS


def test_a_gap_just_above_the_limit_meets_it(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [1.0 + 0.8 * RAMP + 0.003] * 2))
    assert result.returncode == 0, result.stderr
    assert LIMIT_NS <= found["dead_min_ns"] < 0.005


def test_an_overlap_reads_negative(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [2.0, 2.0], [1.0, 1.0]))
    assert result.returncode == 0, result.stderr
    assert found["dead_min_ns"] == pytest.approx(expected_gap(2.0, 1.0), abs=0.002)


@pytest.mark.parametrize("on, least_step", [([2.0, 3.0], 1), ([3.0, 2.0], 2)])
def test_the_least_gap_is_taken_in_either_order(tmp_path, on, least_step):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], on))
    assert result.returncode == 0, result.stderr
    assert found["dead_min_ns"] == pytest.approx(expected_gap(1.0, 2.0), abs=0.002)
    assert found["dead_step"] == least_step
    assert found[f"gap_step{3 - least_step}_ns"] == pytest.approx(expected_gap(1.0, 3.0), abs=0.002)


# a gate that stays off but leaves its band conducts as if it went on
def test_a_glitch_of_a_gate_that_stays_off_counts(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [3.0, 3.0], glitch=("gn_l2_t", FIRST + 1.5)))
    assert result.returncode == 0, result.stderr
    assert found["dead_min_ns"] == pytest.approx(1.5 - 1.0 - 0.9 * RAMP, abs=0.01)


def test_a_gate_left_in_its_old_state_fails_the_code(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [3.0, 3.0], stuck=("gp_h3_t", 1)))
    assert result.returncode == 0, result.stderr
    assert found["code_ok"] == 0


# the selects of the first step move at the setup limit, both ways
def test_changes_at_the_setup_limit_are_read(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [3.0, 3.0]))
    assert result.returncode == 0, result.stderr
    assert found["select_setup_ok"] == 1
    assert found["select_hold_ok"] == 0


def test_a_stuck_gate_at_a_setup_step_fails_the_setup_figure(tmp_path):
    result, found = measure(tmp_path, waves(CODES, [1.0, 1.0], [3.0, 3.0], stuck=("gn_l1_b", 0)))
    assert result.returncode == 0, result.stderr
    assert found["select_setup_ok"] == 0


# bit 0 falls and bit 2 rises 1 ns after the second edge
HOLD_CODES = ["0000000", "1000101", "0010010", "1101011"]


def test_changes_at_the_hold_limit_keep_the_old_code(tmp_path):
    result, found = measure(tmp_path, waves(HOLD_CODES, [1.0] * 3, [3.0] * 3, late={(1, 0), (1, 2)}), steps=3)
    assert result.returncode == 0, result.stderr
    assert found["select_hold_ok"] == 1
    assert found["code_ok"] == 1


def test_a_strip_that_takes_a_late_select_fails_the_hold_figure(tmp_path):
    result, found = measure(tmp_path, waves(HOLD_CODES, [1.0] * 3, [3.0] * 3, late={(1, 0), (1, 2)}, taken={1}), steps=3)
    assert result.returncode == 0, result.stderr
    assert found["select_hold_ok"] == 0


def drop_column(text, name):
    lines = text.splitlines()
    index = lines[0].split().index(name)
    return "\n".join(" ".join(field for i, field in enumerate(line.split()) if i != index) for line in lines) + "\n"


def replace_field(text, row, column, value):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


GOOD = None


def good():
    global GOOD
    if GOOD is None:
        GOOD = waves(CODES, [1.0, 1.0], [3.0, 3.0])
    return GOOD


@pytest.mark.parametrize("case", [
    "missing_file", "empty", "no_header", "missing_gate", "missing_step", "garbled", "nan",
    "short_row", "time_back", "fewer_edges", "ends_early", "between_levels",
])
def test_a_bad_waveform_prints_no_figure(tmp_path, case):
    text = good()
    steps = 2
    if case == "empty":
        text = ""
    elif case == "no_header":
        text = "\n".join(text.splitlines()[1:]) + "\n"
    elif case == "missing_gate":
        text = drop_column(text, "v(gp_h3_t)")
    elif case == "missing_step":
        text = drop_column(text, "v(in0)")
    elif case == "garbled":
        text = replace_field(text, 500, 5, "1.2e-0x")
    elif case == "nan":
        text = replace_field(text, 500, 12, "nan")
    elif case == "short_row":
        text = replace_field(text, 500, 12, "")
    elif case == "time_back":
        text = replace_field(text, 500, 0, "1e-12")
    elif case == "fewer_edges":
        steps = 3
    elif case == "ends_early":
        text = waves(CODES, [1.0, 1.0], [3.0, 3.0], end=FIRST + PERIOD + AFTER - 0.1)
    elif case == "between_levels":
        text = waves(CODES, [1.0, 1.0], [3.0, 3.0], slow=("gn_l1_t", 1))
    if case == "missing_file":
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(tmp_path / "none.txt"), "--steps", "2", "--after", f"{AFTER}e-9"],
            capture_output=True, text=True, timeout=120,
        )
        found = printed(result.stdout, r"dead_min_ns|code_ok")
    else:
        result, found = measure(tmp_path, text, steps=steps)
    assert result.returncode != 0
    assert "dead_min_ns" not in found and "code_ok" not in found
    assert result.stderr.startswith("deadtime: ")
