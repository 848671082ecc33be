import re
from pathlib import Path

import pytest

import tools
from test_cells import cell_uses, outcome, run_cases, written_cells

ROOT = Path(__file__).resolve().parent.parent
PAIRS = ["A0", "L1", "H1", "L2", "H2", "L3", "H3"]


def strip_pins():
    pins = ["STEP"] + PAIRS + ["SOFT", "CLR", "RUN", "GN_A0_LOW", "GP_A0_HIGH"]
    for pair in PAIRS[1:]:
        pins += [f"GN_{pair}_B", f"GP_{pair}_B", f"GN_{pair}_T", f"GP_{pair}_T"]
    return pins + ["SOFTQ", "VDDL", "VIN", "VSS"]


REFUSALS = [
    pytest.param("strip", ["-rows", "2"], ['unknown option "-rows"', "-dir"], id="unknown_option"),
    pytest.param("nog", [], ['"nog" is a leaf cell'], id="leaf_name_nog"),
    pytest.param("gate_pair", [], ['"gate_pair" is a leaf cell'], id="leaf_name_gate_pair"),
    pytest.param("9strip", [], ["must start with a letter"], id="bad_name"),
    pytest.param("strip", ["-dir"], ["-dir needs a value"], id="dir_no_value"),
]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    base = tmp_path_factory.mktemp("strip")
    cases = [("strip", ["meekap::control_strip", "strip", "-dir", str(base / "cells")])]
    for param in REFUSALS:
        cell, arguments, _ = param.values
        cases.append((param.id, ["meekap::control_strip", cell, "-dir", str(base / param.id)] + arguments))
    return run_cases(cases, base / "run"), base


@pytest.mark.parametrize("cell, arguments, words", REFUSALS)
def test_bad_input_refused(built, request, cell, arguments, words):
    results, base = built
    name = request.node.callspec.id
    status, message = outcome(results, name)
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith("meekap::control_strip:")
    for word in words:
        assert word in message, message
    assert written_cells(base / name) == []


def test_strip_holds_its_leaves_in_three_rings(built):
    results, base = built
    status, message = outcome(results, "strip")
    assert status == "BUILT", message
    uses = cell_uses(base / "cells" / "strip.mag")
    assert {cell: uses.get(cell) for cell in ("lshift", "dffr_hv", "nog", "gate_pair", "psub_corner")} == {
        "lshift": 9, "dffr_hv": 8, "nog": 1, "gate_pair": 7, "psub_corner": 12}


def layout_pins(path):
    lines = path.read_text().splitlines()
    pins = []
    for line, following in zip(lines, lines[1:] + [""]):
        if line.split()[:1] in (["rlabel"], ["flabel"]) and following.startswith("port "):
            pins.append((int(following.split()[1]), line.split()[-1]))
    return [name for _, name in sorted(pins)]


def schematic_pins():
    text = (ROOT / "build" / "netlist" / "control_strip.spice").read_text()
    match = re.search(r"^\.subckt control_strip (.*?)\n(?!\+)", text, re.M | re.S)
    assert match, "no .subckt control_strip in the netlist"
    return match[1].replace("\n+", " ").split()


def bench_nodes():
    text = (ROOT / "benches" / "deadtime.sp").read_text()
    match = re.search(r"^xstrip (.*?) control_strip$", text, re.M | re.S)
    assert match, "no xstrip line in benches/deadtime.sp"
    return match[1].replace("\n+", " ").split()


# the bench connects by position, so the layout's port order, the
# schematic's and the bench's must be one
def test_pins_keep_one_order(built):
    results, base = built
    assert outcome(results, "strip")[0] == "BUILT"
    assert layout_pins(base / "cells" / "strip.mag") == strip_pins()
    assert schematic_pins() == strip_pins()
    inputs = {"STEP": "in0", **{pair: f"in{i + 1}" for i, pair in enumerate(PAIRS)}}
    assert bench_nodes() == [inputs.get(pin, pin.lower()) for pin in strip_pins()]


def wire_check(tmp_path, body):
    script = tmp_path / "wires.tcl"
    script.write_text("\n".join([
        f"source {ROOT / 'tcl/meekap/options.tcl'}",
        f"source {ROOT / 'tcl/meekap/exact.tcl'}",
        "namespace eval meekap { variable leaf_cells {} }",
        f"source {ROOT / 'tcl/meekap/strip.tcl'}",
        "if {[catch {" + body + "} message]} { puts \"ERROR $message\" } else { puts \"OK $message\" }",
        "",
    ]))
    result = tools.run(["tclsh", str(script)], 60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


# two risers of different nets must stay a wire width and a space apart
@pytest.mark.parametrize("distance, touches", [(0.89, True), (0.91, False)])
def test_wire_check_at_its_spacing(tmp_path, distance, touches):
    for first, second in (("A", "B"), ("B", "A")):
        body = (f"set w [meekap::Wires]; meekap::Riser w {first} 0 0 5; meekap::Riser w {second} {distance} 2 8; "
                "meekap::CheckWires test $w")
        answer = wire_check(tmp_path, body)
        assert answer.startswith("ERROR" if touches else "OK"), answer


def test_wire_check_lets_one_net_touch(tmp_path):
    body = "set w [meekap::Wires]; meekap::Riser w A 0 0 5; meekap::Riser w A 0.2 2 8; meekap::CheckWires test $w"
    assert wire_check(tmp_path, body).startswith("OK")


# a riser from below at the x of a riser from above must end on a lower track
@pytest.mark.parametrize("order", [["UP", "DOWN"], ["DOWN", "UP"]])
def test_channel_puts_the_rising_net_below(tmp_path, order):
    nets = {"UP": "{1.0 -2 up} {5.0 -2 up}", "DOWN": "{1.2 9 down} {7.0 9 down}"}
    listed = " ".join("{" + name + " {" + nets[name] + "}}" for name in order)
    body = f"set w [meekap::Wires]; set lines [meekap::Channel w [list {listed}] 2.0]; meekap::CheckWires test $w; set lines"
    answer = wire_check(tmp_path, body)
    assert answer.startswith("OK"), answer
    boxes = dict(re.findall(r"(UP|DOWN) \{([^}]*)\}", answer))
    assert float(boxes["UP"].split()[1]) < float(boxes["DOWN"].split()[1])


def test_channel_refuses_crossed_constraints(tmp_path):
    nets = "{A {{1.0 -2 up} {6.0 9 down}}} {B {{1.2 9 down} {6.2 -2 up}}}"
    answer = wire_check(tmp_path, f"set w [meekap::Wires]; meekap::Channel w [list {nets}] 2.0")
    assert answer.startswith("ERROR") and "no track order" in answer, answer
