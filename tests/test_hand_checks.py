import math
import os
import re
import shutil
import subprocess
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
CELLS = ["sw_n", "sw_p", "tg"]
RON_TOLERANCE = 0.15
QGATE_TOLERANCE = 0.20

PROJECT_PARTS = [".magicrc", "signoff", "benches", "mag", "tcl", "xschem", "build/mag", "build/netlist"]


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1")


def bench_figures(output, bench, corner, names):
    lines = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.M)
    if len(lines) != 1:
        raise ValueError(f"expected one figure line for {bench} {corner}, found {len(lines)}")
    figures = {}
    for pair in lines[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", pair)
        if not match:
            raise ValueError(f"garbled figure {pair!r} in {lines[0]!r}")
        figures[match[1]] = match[2]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} in {lines[0]!r}")
    return {name: number(figures[name]) for name in names}


def printed_vectors(output, names):
    vectors = {name: [] for name in names}
    for line in output.splitlines():
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (.*)", line.strip())
        if match and match[1] in vectors:
            vectors[match[1]].append(number(match[2].strip()))
    missing = [name for name, values in vectors.items() if not values]
    if missing:
        raise ValueError(f"ngspice printed no {', '.join(missing)}")
    return vectors


def trapezoid(x, y):
    if len(x) != len(y) or len(x) < 2:
        raise ValueError(f"cannot integrate {len(y)} values over {len(x)} points")
    if any(b <= a for a, b in zip(x, x[1:])):
        raise ValueError("integration points do not rise")
    return sum((x[i + 1] - x[i]) * (y[i] + y[i + 1]) / 2 for i in range(len(x) - 1))


def run_ngspice(deck, folder):
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        env=environment(),
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)

    # ngspice exits 0 after most errors in a control block and only warns of a missing
    # vector, so its log is read too and a warning fails as an error does
    errors = [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}): {errors[:5]}\n{output[-2000:]}")
    return output


def run_signoff(project, bench, *options):
    result = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", CORNER, *options],
        cwd=project,
        env=environment(),
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )
    output = result.stdout + result.stderr

    # a missed limit also exits 1, and judging limits is the sign-off's task, not this check's
    rows = re.findall(r"^row \S+, (\w+)", output, re.M)
    judged = rows and all(row in ("met", "missed") for row in rows)
    if not judged or result.returncode not in (0, 1) or (result.returncode == 1 and "missed" not in rows):
        raise RuntimeError(f"signoff sim {bench} failed (exit {result.returncode}):\n{output[-2000:]}")
    return output


def signoff_vdd(run_deck):
    values = re.findall(r"^\.param vdd=(\S+)$", run_deck.read_text(), re.M)
    if not values:
        raise ValueError(f"no vdd in {run_deck}")
    return number(values[0])


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    copy = tmp_path_factory.mktemp("project")
    for part in PROJECT_PARTS:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part)
        else:
            shutil.copy(source, copy / part)
    return copy


@pytest.fixture(scope="module")
def ron_bench(project):
    # the op deck holds plain devices, so the bench runs on the schematic netlists too,
    # because the extracted ones add the straps' resistance
    names = [f"ron_{cell}" for cell in CELLS] + [f"ron_{cell}_at" for cell in CELLS]
    figures = bench_figures(run_signoff(project, "ron", "--schematic"), "ron", CORNER, names)
    figures["vdd"] = signoff_vdd(project / f"build/signoff/meekap.sim.ron/spec/ron/{CORNER}/run.sp")
    return figures


@pytest.fixture(scope="module")
def ron_hand(ron_bench, tmp_path_factory):
    folder = tmp_path_factory.mktemp("ron_op")
    deck = shutil.copy(HAND / "ron_op.sp", folder)
    levels = " ".join(f"at_{cell}={ron_bench[f'ron_{cell}_at']}" for cell in CELLS)
    (folder / "bias.spice").write_text(f".param vdd={ron_bench['vdd']} {levels}\n")
    vectors = printed_vectors(run_ngspice(Path(deck), folder), [f"ron_{cell}" for cell in CELLS])
    if any(len(values) != 1 for values in vectors.values()):
        raise ValueError(f"expected one value of each on-resistance, got {vectors}")
    return {name: values[0] for name, values in vectors.items()}


@pytest.fixture(scope="module")
def qgate_bench(project):
    names = [f"qg_{cell}" for cell in CELLS] + ["qg_tg_at"]
    figures = bench_figures(run_signoff(project, "qgate"), "qgate", CORNER, names)
    figures["folder"] = project / f"build/signoff/meekap.sim.qgate/spec/qgate/{CORNER}"
    figures["vdd"] = signoff_vdd(figures["folder"] / "run.sp")
    return figures


@pytest.fixture(scope="module")
def qgate_hand(qgate_bench, tmp_path_factory):
    # both methods run on the extracted netlists, which the cgg deck takes from the qgate run
    folder = tmp_path_factory.mktemp("cgg")
    deck = shutil.copy(HAND / "cgg.sp", folder)
    shutil.copy(qgate_bench["folder"] / "cells.spice", folder)
    (folder / "bias.spice").write_text(f".param vdd={qgate_bench['vdd']} at_tg={qgate_bench['qg_tg_at']}\n")
    vectors = printed_vectors(
        run_ngspice(Path(deck), folder), ["vg", "cgg_sw_n", "cgg_sw_p", "cgg_tg_gn", "cgg_tg_gp"]
    )

    gate = vectors.pop("vg")
    if gate[0] != 0 or not math.isclose(gate[-1], qgate_bench["vdd"], rel_tol=1e-6):
        raise ValueError(f"gate sweep runs from {gate[0]} to {gate[-1]} V")
    charge = {name: trapezoid(gate, values) * 1e12 for name, values in vectors.items()}
    return {
        "sw_n": charge["cgg_sw_n"],
        "sw_p": charge["cgg_sw_p"],
        "tg": charge["cgg_tg_gn"] + charge["cgg_tg_gp"],
    }


@pytest.mark.parametrize("cell", CELLS)
def test_ron_matches_device_op(cell, ron_bench, ron_hand):
    bench = ron_bench[f"ron_{cell}"]
    hand = ron_hand[f"ron_{cell}"]
    print(f"ron_{cell}: bench {bench:.4g} ohm at {ron_bench[f'ron_{cell}_at']} V, op {hand:.4g} ohm, ratio {hand / bench:.4f}")
    assert bench > 0 and hand > 0
    assert abs(hand / bench - 1) <= RON_TOLERANCE


@pytest.mark.parametrize("cell", CELLS)
def test_qgate_matches_integrated_cgg(cell, qgate_bench, qgate_hand):
    bench = qgate_bench[f"qg_{cell}"]
    hand = qgate_hand[cell]
    print(f"qg_{cell}: bench {bench:.4g} pC, integrated cgg {hand:.4g} pC, ratio {hand / bench:.4f}")
    assert bench > 0 and hand > 0
    assert abs(hand / bench - 1) <= QGATE_TOLERANCE


def test_figure_line_parses():
    output = "ron tt: ron_sw_n=76.822, ron_sw_n_at=0.33, ron_tg=1.9209e+02\nrow ron_tg, met: 192.09 ohm\n"
    assert bench_figures(output, "ron", "tt", ["ron_sw_n", "ron_tg"]) == {"ron_sw_n": 76.822, "ron_tg": 192.09}


def test_range_figure_is_left_alone():
    output = "qgate tt: charge=0.17818..0.23117, qg_tg=0.23117, qg_tg_at=3.3\n"
    assert bench_figures(output, "qgate", "tt", ["qg_tg"]) == {"qg_tg": 0.23117}
    with pytest.raises(ValueError):
        bench_figures(output, "qgate", "tt", ["charge"])


@pytest.mark.parametrize(
    "output",
    [
        "",
        "ron ss_hot: ron_tg=192.09\n",
        "ron tt: ron_sw_n=76.822\n",
        "ron tt: ron_tg=\n",
        "ron tt: ron_tg=19z.09\n",
        "ron tt: ron_tg=nan\n",
        "ron tt: ron_tg = 192.09\n",
        "ron tt: ron_tg=192.09 ron_sw_n=76.822\n",
        "ron tt: ngspice: Error: unknown subckt: xtg high_tg low_tg vin vss vss vin tgx, Simulation interrupted\n",
        "ron tt: ron_tg=192.09\nron tt: ron_tg=192.09\n",
    ],
)
def test_bad_figure_line_raises(output):
    with pytest.raises(ValueError):
        bench_figures(output, "ron", "tt", ["ron_tg"])


def test_printed_vectors_parse():
    output = "const.vg = 0.000000e+00\nac1.cgg_sw_n = 2.2e-14\nconst.vg = 5.0e-02\nac2.cgg_sw_n = 2.1e-14\n"
    assert printed_vectors(output, ["vg", "cgg_sw_n"]) == {"vg": [0.0, 0.05], "cgg_sw_n": [2.2e-14, 2.1e-14]}


@pytest.mark.parametrize(
    "output",
    [
        "",
        "ron_sw_n = 7.681700e+01\n",
        "ron_tg = nan\n",
        "ron_tg = -inf\n",
        "ron_tg = 1.92e+02,\n",
        "ron_tg = 1.920152e+02 ohm\n",
        "ron_tg =\n",
    ],
)
def test_bad_printed_vector_raises(output):
    with pytest.raises(ValueError):
        printed_vectors(output, ["ron_tg"])


def test_trapezoid():
    assert trapezoid([0, 1, 3], [0, 2, 6]) == pytest.approx(9)
    with pytest.raises(ValueError):
        trapezoid([0, 2, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        trapezoid([0, 1], [1])


@pytest.mark.parametrize(
    "body",
    [
        "vin vin 0 1\nxmissing vin 0 no_such_cell\n.control\nop\nprint v(vin)\n.endc\n",
        "vin vin 0 1\nrload vin 0 1k\n.control\nop\nprint v(no_such_node)\n.endc\n",
        "vin vin 0 1\nrload vin 0 1k\n.control\nop\nlet ron = 1/@n.xmissing.nsg13_hv_nmos[gds]\nprint ron\n.endc\n",
    ],
)
def test_failing_deck_raises(body, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\n.lib cornerMOShv.lib mos_tt\n" + body + ".end\n")
    with pytest.raises(RuntimeError):
        run_ngspice(deck, tmp_path)
