import os
import re
from pathlib import Path

import pytest

from tools import number, run

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TIMEOUT = 60
REFUSAL = "Error: pick.sp needs finite pick_values, pick_places of the same length and a pick_sign of 1 or -1"

# each deck picks the least and the greatest of its own vectors, given here
# as value and place
PICKS = {
    "pick_first.sp": {"least": (1, 0.3), "greatest": (4, 0.3)},
    "pick_last.sp": {"least": (1, 1.2), "greatest": (4, 1.2)},
    "pick_middle.sp": {"least": (-0.5, 1.65), "greatest": (-1, 1.65)},
    "pick_tied.sp": {"least": (1, 0.6), "greatest": (3, 0.6)},
    "pick_equal.sp": {"least": (2, 1), "greatest": (2, 1)},
    "pick_single.sp": {"least": (0.25, 3.3), "greatest": (0.25, 3.3)},
}

# decks whose every pick must be refused, with the figures those picks feed
REFUSED = {
    "pick_empty.sp": ["least", "greatest"],
    "pick_unequal.sp": ["least", "greatest"],
    "pick_nan.sp": ["least", "greatest"],
    "pick_sign.sp": ["zero", "two"],
}


def simulate(case, folder):
    # an empty start-up folder keeps a user's .spiceinit out of the run
    env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = run(["ngspice", "-b", str(CASES / case)], TIMEOUT, cwd=folder, env=env)
    output = result.stdout + result.stderr
    problems = [f"exit code {result.returncode}"] * (result.returncode != 0)
    problems += [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        figures.setdefault(name, []).append(number(value))
    return figures, problems


@pytest.mark.parametrize("case", PICKS)
def test_picks_worst_value_and_place(case, tmp_path):
    figures, problems = simulate(case, tmp_path)
    assert not problems, problems
    for name, (value, place) in PICKS[case].items():
        assert figures.get(name) == pytest.approx([value]), name
        assert figures.get(f"{name}_at") == pytest.approx([place]), name


@pytest.mark.parametrize("case", REFUSED)
def test_bad_input_is_refused(case, tmp_path):
    figures, problems = simulate(case, tmp_path)
    assert problems.count(REFUSAL) == len(REFUSED[case]), problems
    for name in REFUSED[case]:
        assert name not in figures and f"{name}_at" not in figures, figures


def test_refused_pick_leaves_no_earlier_figure(tmp_path):
    figures, problems = simulate("pick_stale.sp", tmp_path)
    assert figures.get("first") == pytest.approx([1])
    assert figures.get("first_at") == pytest.approx([1.2])
    assert problems.count(REFUSAL) == 1, problems
    assert "second" not in figures and "second_at" not in figures, figures


@pytest.mark.parametrize("bench, sign, count", [("ron.sp", 1, 1), ("qgate.sp", -1, 2)])
def test_benches_use_the_picker(bench, sign, count):
    text = (ROOT / "benches" / bench).read_text()
    assert len(re.findall(r"^\s*\.include pick\.sp$", text, re.M)) == count
    assert len(re.findall(rf"^\s*let pick_sign = {sign}$", text, re.M)) == count
