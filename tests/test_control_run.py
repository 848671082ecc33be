import os
import re
from pathlib import Path

import pytest

import tools
from tools import fine_steps, printed, with_delays

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "control_run.sp"
CASES = ROOT / "tests" / "cases"
TIMEOUT = 120
EDGES = 20
BITS = 8


# the stand-in register takes its data data_delay and its clock clock_delay
# after the shifters, and sees them only at analog time points, so the deck
# runs with a largest step of 0.1 ns; the selects change 50 ns before each
# rising edge of STEP and 50 ns after it
def run_deck(tmp_path, data_delay, clock_delay, cells=None, body=None):
    text = with_delays((CASES / "setup_hold_cells.sp").read_text() if cells is None else cells, data_delay, clock_delay)
    (tmp_path / "setup_hold_cells.sp").write_text(text)
    (tmp_path / "select_check_cells.sp").write_text((CASES / "select_check_cells.sp").read_text())
    body = fine_steps(DECK.read_text().split("\n", 1)[1] if body is None else body)
    deck = tmp_path / "control_run.sp"
    deck.write_text("long run on stand-in cells\n.param vdd=3.3 vddl=1.2\n.include select_check_cells.sp\n" + body)
    run = tools.run(["ngspice", "-b", str(deck)], TIMEOUT, cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return run, printed(run.stdout, "code_ok|bits_checked")


def test_register_that_follows_passes(tmp_path):
    run, found = run_deck(tmp_path, 0.5, 0.5)
    assert found == {"code_ok": 1, "bits_checked": EDGES * BITS}, run.stdout[-3000:]


# a data path 49 ns longer than the clock path still takes each new select,
# and one 51 ns longer takes the old one. A clock path 33.5 ns long gives Q
# before the read 40 ns after the edge, and one of 35.5 ns does not
@pytest.mark.parametrize("data, clock, code_ok", [
    (49.5, 0.5, 1), (51.5, 0.5, 0), (0.5, 33.5, 1), (0.5, 35.5, 0),
])
def test_register_just_past_a_limit_fails(tmp_path, data, clock, code_ok):
    run, found = run_deck(tmp_path, data, clock)
    assert found == {"code_ok": code_ok, "bits_checked": EDGES * BITS}, run.stdout[-3000:]


def test_run_that_ends_early_fails(tmp_path):
    body = DECK.read_text().split("\n", 1)[1]
    short = re.sub(r"^tran (\S+) 2u ", r"tran \1 1u ", body, flags=re.M)
    assert short != body
    run, found = run_deck(tmp_path, 0.5, 0.5, body=short)
    assert found == {"code_ok": 0, "bits_checked": EDGES * BITS / 2}, run.stdout[-3000:]


def test_missing_register_fails(tmp_path):
    (tmp_path / "setup_hold_cells.sp").write_text((CASES / "setup_hold_cells.sp").read_text())
    text = (CASES / "select_check_cells.sp").read_text()
    body = DECK.read_text().split("\n", 1)[1]
    deck = tmp_path / "control_run.sp"
    deck.write_text("long run without a register\n.param vdd=3.3 vddl=1.2\n"
                    + text[:text.index(".subckt select_reg")] + body)
    run = tools.run(["ngspice", "-b", str(deck)], TIMEOUT, cwd=tmp_path, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert "code_ok =" not in run.stdout


def test_garbled_cell_fails(tmp_path):
    cells = (CASES / "setup_hold_cells.sp").read_text().replace("rise_delay={data_delay}", "rise_delay=fifty")
    assert "fifty" in cells
    run, found = run_deck(tmp_path, 0.5, 0.5, cells=cells)
    assert "code_ok" not in found
