import os
import re
import shutil
import subprocess
import textwrap
import tomllib
from pathlib import Path

import pytest

from tools import number

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "tcl" / "meekap" / "switch_table.tcl"
LIMITS = ROOT / "signoff" / "meekap.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CELLS = ["sw_n", "sw_p", "tg"]
POINTS = 34
TOLERANCE = 0.02
TIMEOUT = 120
PROJECT_PARTS = [
    "tcl/switch_table.tcl",
    "benches/switch_table.sp",
    "signoff/meekap.limits.toml",
    *[f"build/netlist/{cell}.spice" for cell in CELLS],
]

# schematic gate charge at tt from doc/switch_benches.rst, in pC
DOC_QGATE = {"sw_p": 0.232, "tg": 0.285}


# the table as plain lines, read by tclsh itself
DUMP = """
source [lindex $argv 0]
dict for {cell sizes} [dict get $meekap::switch_table reference] {
    puts "reference $cell $sizes"
}
dict for {name corner} [dict get $meekap::switch_table corners] {
    dict for {key value} $corner {
        puts "corner $name $key $value"
    }
}
"""


def environment(**changes):
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1", **changes)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run(command, folder, env=None):
    return subprocess.run(
        command, cwd=folder, env=env or environment(), capture_output=True, text=True, timeout=TIMEOUT
    )


def copy_project(folder):
    for part in PROJECT_PARTS:
        target = folder / part
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, target)
    return folder


def generate(project, outfile, env=None):
    return run([tool("tclsh"), "tcl/switch_table.tcl", str(outfile)], project, env)


def parse_log(log, corner="tt"):
    return run([tool("tclsh"), "tcl/switch_table.tcl", "--parse", str(log), corner], ROOT)


def read_table(path, folder):
    script = folder / "dump.tcl"
    script.write_text(DUMP)
    result = run([tool("tclsh"), str(script), str(path)], folder)
    assert result.returncode == 0, result.stderr
    reference = {}
    corners = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "reference":
            reference[words[1]] = dict(zip(words[2::2], words[3::2]))
        else:
            corner = corners.setdefault(words[1], {})
            assert words[2] not in corner, f"{words[1]} holds {words[2]} twice"
            values = words[3:]
            if words[2] == "qgate":
                corner["qgate"] = {cell: number(value) for cell, value in zip(values[::2], values[1::2])}
            else:
                corner[words[2]] = [number(value) for value in values]
    return reference, corners


def limits_corners():
    return tomllib.loads(LIMITS.read_text())["corner"]


def run_ngspice(deck, folder):
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    result = run([tool("ngspice"), "-b", deck.name], folder)
    output = result.stdout + result.stderr
    errors = [line for line in output.splitlines() if re.search(r"\b(error|warning)\b", line, re.I)]
    assert result.returncode == 0 and not errors, f"ngspice failed on {deck.name}: {errors[:5]}\n{output[-2000:]}"
    return output


def printed(output, name):
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"expected one {name}, found {values}"
    return number(values[0])


def tt_corner():
    corner = next(corner for corner in limits_corners() if corner["name"] == "tt")
    # the hand decks hold mos_tt at 27 C
    assert corner["process"] == "tt" and corner["temp"] == 27
    return corner


def schematic_devices(cell):
    devices = []
    for match in re.finditer(r"\{name=\w+\n(.*?)\}", (ROOT / "xschem" / f"{cell}.sch").read_text(), re.S):
        attributes = dict(line.split("=", 1) for line in match[1].splitlines() if "=" in line)
        if attributes.get("model", "").startswith("sg13_hv_"):
            devices.append(attributes)
    return devices


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("project"))
    outfile = tmp_path_factory.mktemp("generated") / "switch_table.tcl"
    result = generate(project, outfile)
    assert result.returncode == 0, result.stderr
    return outfile


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return read_table(COMMITTED, tmp_path_factory.mktemp("dump"))


@pytest.fixture(scope="module")
def qgate_run(tmp_path_factory):
    corner = tt_corner()
    folder = tmp_path_factory.mktemp("qgate")
    # qgate.sp also measures the cells of the size table, so the netlist of
    # every cell that it places goes in
    body = (ROOT / "benches" / "qgate.sp").read_text().split("\n", 1)[1]
    placed = sorted(set(re.findall(r"^x\S+ .* (\w+)$", body, re.M)))
    netlists = "".join(f".include {ROOT / 'build' / 'netlist' / cell}.spice\n" for cell in placed)
    shutil.copy(ROOT / "benches" / "pick.sp", folder)
    deck = folder / "qgate.sp"
    deck.write_text(
        "gate charge of the schematic netlists\n"
        f".lib cornerMOShv.lib mos_{corner['process']}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"
        f"{netlists}{body}.end\n"
    )
    output = run_ngspice(deck, folder)
    return {cell: printed(output, f"qg_{cell}") for cell in CELLS}


def test_generator_output_equals_committed(generated):
    assert generated.read_bytes() == COMMITTED.read_bytes()


def test_table_is_well_formed(table):
    corners = table[1]
    limits = limits_corners()
    assert list(corners) == [corner["name"] for corner in limits]
    for corner in limits:
        entry = corners[corner["name"]]
        assert set(entry) == {"temp", "node", *CELLS, "qgate"}
        assert entry["temp"] == [corner["temp"]]
        node = entry["node"]
        assert len(node) == POINTS
        assert all(b > a for a, b in zip(node, node[1:]))
        for k, level in enumerate(node):
            assert level == pytest.approx(k * corner["vdd"] / (POINTS - 1), abs=0.0005)
        for cell in CELLS:
            assert len(entry[cell]) == POINTS
            assert all(value > 0 for value in entry[cell])
        assert set(entry["qgate"]) == set(CELLS)
        assert all(value > 0 for value in entry["qgate"].values())


def test_reference_matches_schematics(table):
    reference = table[0]
    sizes = {}
    for cell in CELLS:
        for device in schematic_devices(cell):
            kind = "n" if device["model"] == "sg13_hv_nmos" else "p"
            suffix = kind if cell == "tg" else ""
            sizes.setdefault(cell, {})[f"w{suffix}"] = device["w"].removesuffix("u")
            sizes[cell][f"ng{suffix}"] = device["ng"]
    assert reference == sizes


def ron_op(cell, level, folder):
    # the other two cells sit where they conduct, so that none reads an open channel
    vdd = tt_corner()["vdd"]
    bias = {"sw_n": 0, "sw_p": vdd, "tg": vdd / 2, cell: level}
    deck = Path(shutil.copy(ROOT / "benches" / "hand" / "ron_op.sp", folder))
    levels = " ".join(f"at_{name}={bias[name]}" for name in CELLS)
    (folder / "bias.spice").write_text(f".param vdd={vdd} {levels}\n")
    return printed(run_ngspice(deck, folder), f"ron_{cell}")


# cell, node voltage, and whether the table is read at its nearest point or
# interpolated linearly between its two neighbours
HAND_CHECKS = [
    ("tg", 2.3, "nearest"),
    ("tg", 1.65, "interpolated"),
    ("sw_n", 0.0, "nearest"),
    ("sw_p", 3.3, "nearest"),
]


@pytest.mark.parametrize("cell, target, reading", HAND_CHECKS)
def test_ron_matches_device_op(cell, target, reading, table, tmp_path):
    entry = table[1]["tt"]
    node = entry["node"]
    values = entry[cell]
    if reading == "nearest":
        k = min(range(POINTS), key=lambda k: abs(node[k] - target))
        level, value = node[k], values[k]
    else:
        k = max(k for k in range(POINTS - 1) if node[k] <= target)
        fraction = (target - node[k]) / (node[k + 1] - node[k])
        level, value = target, values[k] + fraction * (values[k + 1] - values[k])
    hand = ron_op(cell, level, tmp_path)
    print(f"{cell} at {level} V: table {value:.4g} ohm, op {hand:.4g} ohm, ratio {hand / value:.4f}")
    assert abs(hand / value - 1) <= TOLERANCE


@pytest.mark.parametrize("cell", CELLS)
def test_qgate_matches_direct_run(cell, table, qgate_run):
    value = table[1]["tt"]["qgate"][cell] * 1e12
    print(f"qgate {cell}: table {value:.4g} pC, qgate.sp {qgate_run[cell]:.4g} pC")
    assert abs(qgate_run[cell] / value - 1) <= TOLERANCE


@pytest.mark.parametrize("cell", sorted(DOC_QGATE))
def test_qgate_matches_doc(cell, table):
    value = table[1]["tt"]["qgate"][cell] * 1e12
    assert abs(DOC_QGATE[cell] / value - 1) <= TOLERANCE


def test_missing_netlist_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "build" / "netlist" / "tg.spice").unlink()
    result = generate(project, tmp_path / "table.tcl")
    assert result.returncode == 1
    assert "no netlist build/netlist/tg.spice" in result.stderr
    assert not (tmp_path / "table.tcl").exists()


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: text.replace("temp = 125", "temp = hot"), "temp of corner ss_hot"),
        (lambda text: text.replace('process = "ss"', 'process = "zz"'), "no section mos_zz for corner ss_hot"),
        (lambda text: text.replace("[[corner]]", "[corners]"), "has no [[corner]] block"),
    ],
)
def test_bad_limits_fail(edit, message, tmp_path):
    project = copy_project(tmp_path / "project")
    limits = project / "signoff" / "meekap.limits.toml"
    limits.write_text(edit(limits.read_text()))
    result = generate(project, tmp_path / "table.tcl")
    assert result.returncode == 1
    assert message in result.stderr


def test_corner_without_process_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    shutil.copy(CASES / "switch_table_no_process.toml", project / "signoff" / "meekap.limits.toml")
    result = generate(project, tmp_path / "table.tcl")
    assert result.returncode == 1
    assert "corner ss_hot in" in result.stderr and "has no process" in result.stderr


def test_missing_ngspice_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = generate(project, tmp_path / "table.tcl", environment(PATH=str(empty)))
    assert result.returncode == 1
    assert "ngspice is not on PATH" in result.stderr


def test_failed_run_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    netlist = project / "build" / "netlist" / "sw_n.spice"
    netlist.write_text(netlist.read_text().replace(".ends", "xbroken D S no_such_cell\n.ends"))
    result = generate(project, tmp_path / "table.tcl")
    assert result.returncode == 1
    assert "ngspice failed at corner tt" in result.stderr
    assert not (tmp_path / "table.tcl").exists()


def test_saved_log_parses_to_committed_block():
    result = parse_log(CASES / "switch_table_tt.out")
    assert result.returncode == 0, result.stderr
    text = COMMITTED.read_text()
    block = re.search(r"^            tt \{\n.*?^            \}\n", text, re.M | re.S)[0]
    assert result.stdout == textwrap.dedent(block)


@pytest.mark.parametrize(
    "case, message",
    [
        ("switch_table_garbled.out", "not a number: '191.9x1'"),
        ("switch_table_missing.out", "no value of ron sw_p 12"),
        ("switch_table_negative.out", "sw_n at node 30 (3.000 V) reads -1.48823e+14 ohm, a non-positive conductance"),
    ],
)
def test_bad_log_fails(case, message):
    result = parse_log(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr


# one edit each of the saved tt log: pattern, replacement, message
LOG_FAULTS = {
    "zero resistance": (r"^table ron tg 23 \S+$", "table ron tg 23 0", "a non-positive conductance"),
    "value printed twice": (r"^(table ron tg 23 \S+)$", r"\1\n\1", "ron tg 23 is printed twice"),
    "point past the sweep": (r"^(table ron tg 23 \S+)$", r"\1\ntable ron tg 34 191.961", "unexpected value ron tg 34"),
    "ngspice error": (r"^(table node 0 0)$", r"Error: argument out of range for divide\n\1", "ngspice reported"),
    "node off its step": (r"^table node 23 2.3$", "table node 23 2.31", "node 23 is at 2.31 V"),
    "overflow": (r"^table ron tg 23 \S+$", "table ron tg 23 1E+400", "not a finite number"),
    "nan": (r"^table ron tg 23 \S+$", "table ron tg 23 nan", "not a number"),
    "negative gate charge": (r"^table qgate sw_n (\S+)$", r"table qgate sw_n -\1", "gate charge of sw_n"),
    "garbled tag": (r"^table qgate tg 2 (\S+)$", r"table qgate tg2 \1", "garbled line"),
}


@pytest.mark.parametrize("fault", LOG_FAULTS)
def test_log_fault_fails(fault, tmp_path):
    pattern, replacement, message = LOG_FAULTS[fault]
    text, count = re.subn(pattern, replacement, (CASES / "switch_table_tt.out").read_text(), flags=re.M)
    assert count == 1
    log = tmp_path / "run.log"
    log.write_text(text)
    result = parse_log(log)
    assert result.returncode == 1
    assert message in result.stderr


def block_values(output, key):
    lines = [line.strip() for line in output.splitlines() if line.startswith(f"    {key} ")]
    assert len(lines) == 1, output
    return lines[0].removeprefix(f"{key} {{").removesuffix("}").split()


def test_least_positive_resistance_passes(tmp_path):
    text = (CASES / "switch_table_tt.out").read_text()
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"^table ron tg 23 \S+$", "table ron tg 23 1E-30", text, flags=re.M))
    result = parse_log(log)
    assert result.returncode == 0, result.stderr
    assert block_values(result.stdout, "tg")[23] == "1.000e-30"


@pytest.mark.parametrize(
    "level, charge, expected",
    [(None, None, "2.851e-13"), (0, "3.1E-13", "3.100e-13"), (2, "3.1E-13", "3.100e-13")],
)
def test_tg_gate_charge_takes_worst_level(level, charge, expected, tmp_path):
    # the saved log has its largest charge at level 4, the edits put it at level 0 or 2
    text = (CASES / "switch_table_tt.out").read_text()
    if level is not None:
        text, count = re.subn(rf"^table qgate tg {level} \S+$", f"table qgate tg {level} {charge}", text, flags=re.M)
        assert count == 1
    log = tmp_path / "run.log"
    log.write_text(text)
    result = parse_log(log)
    assert result.returncode == 0, result.stderr
    charges = block_values(result.stdout, "qgate")
    assert dict(zip(charges[::2], charges[1::2]))["tg"] == expected
