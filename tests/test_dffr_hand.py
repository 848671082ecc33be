import os
import re
import shutil
from pathlib import Path

import pytest

import tools

ROOT = Path(__file__).resolve().parent.parent
HAND = ROOT / "benches" / "hand"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CONFIG = "signoff/meekap.toml"
TIMEOUT = 300
CORNER = ".lib cornerMOShv.lib mos_tt\n.temp 27\n"
TIMING = ["tcq_rise_ps", "tcq_fall_ps", "setup_rise_ps", "setup_fall_ps", "hold_rise_ps", "hold_fall_ps"]
CLEAR = ["tclrq_ps", "q_held_mv", "q_released_mv"]

# the bisection stops within 10 ps, and the setup and the hold of one direction of D
# find the same instant from both sides
RESOLUTION_PS = 10


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


def run_deck(deck, folder, netlist, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "corner.spice").write_text(CORNER)
    (folder / deck).write_text(text if text is not None else (HAND / deck).read_text())
    if netlist is not None:
        shutil.copy(netlist, folder / "dffr_hv.spice")
    result = tools.run(["ngspice", "-b", deck], TIMEOUT, cwd=folder, env=environment())
    return result.returncode, result.stdout + result.stderr


def figures(output, names):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise ValueError(f"{match[1]} printed twice")
            found[match[1]] = tools.number(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return found


def passed(code, output):
    errors = [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    assert code == 0 and not errors, f"exit {code}, {errors[:5]}\n{output[-2000:]}"


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    result = tools.run(["signoff", "extract", CONFIG, "dffr_hv", "--to", str(folder)], TIMEOUT, cwd=ROOT)
    netlist = folder / "dffr_hv.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    return netlist


def test_timing(extracted, tmp_path):
    code, output = run_deck("dffr_timing.sp", tmp_path, extracted)
    passed(code, output)
    values = figures(output, TIMING)
    print(values)
    assert values["tcq_rise_ps"] > 0 and values["tcq_fall_ps"] > 0
    assert abs(values["setup_rise_ps"] + values["hold_rise_ps"]) <= 2 * RESOLUTION_PS
    assert abs(values["setup_fall_ps"] + values["hold_fall_ps"]) <= 2 * RESOLUTION_PS


def test_clear(extracted, tmp_path):
    code, output = run_deck("dffr_clear.sp", tmp_path, extracted)
    passed(code, output)
    values = figures(output, CLEAR)
    print(values)
    assert values["tclrq_ps"] > 0
    assert values["q_held_mv"] < 330 and values["q_released_mv"] < 330


@pytest.mark.parametrize("deck", ["dffr_timing.sp", "dffr_clear.sp"])
def test_missing_netlist_fails(deck, tmp_path):
    code, output = run_deck(deck, tmp_path, None)
    assert code != 0, output[-2000:]


@pytest.mark.parametrize("deck", ["dffr_timing.sp", "dffr_clear.sp"])
def test_garbled_register_fails(deck, tmp_path):
    code, output = run_deck(deck, tmp_path, CASES / "dffr_garbled.spice")
    assert code == 1 and re.search(r"^error: ", output, re.M), output[-2000:]


def test_register_without_clear_on_q_fails(extracted, tmp_path):
    lines = extracted.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not re.match(r"X\S+ (VSS CLR Q|Q CLR VSS) VSS sg13_hv_nmos ", line)]
    assert len(kept) == len(lines) - 1
    netlist = tmp_path / "without_clear.spice"
    netlist.write_text("".join(kept))
    code, output = run_deck("dffr_clear.sp", tmp_path / "run", netlist)
    assert code == 1 and "error: Q rose above a tenth of VIN" in output, output[-2000:]


# a bracket end just on the wrong side of the clock edge must stop the search
@pytest.mark.parametrize(
    "line, wrong",
    [("let make = 2n", "let make = -0.2n"), ("let miss = -1.5n", "let miss = 0.2n")],
)
def test_wrong_bracket_fails(line, wrong, extracted, tmp_path):
    text = (HAND / "dffr_timing.sp").read_text()
    assert text.count(line + "\n") == 1
    code, output = run_deck("dffr_timing.sp", tmp_path, extracted, text.replace(line + "\n", wrong + "\n"))
    assert code == 1 and "which every corner must" in output, output[-2000:]


@pytest.mark.parametrize(
    "output",
    [
        "",
        "tcq_fall_ps = 3.9e+02\n",
        "tcq_rise_ps = nan\n",
        "tcq_rise_ps = 5.1e+02\ntcq_rise_ps = 5.1e+02\n",
        "tcq_rise_ps = 5.1e+02 ps\n",
    ],
)
def test_bad_figures_raise(output):
    with pytest.raises(ValueError):
        figures(output, ["tcq_rise_ps"])


def test_figures_parse():
    output = "tran1.tclrq_ps = 1.278834e+02\nconst.q_after = 3.3e+00\nhold_fall_ps = -3.71094e+01\n"
    assert figures(output, ["tclrq_ps", "hold_fall_ps"]) == {"tclrq_ps": 127.8834, "hold_fall_ps": -37.1094}
