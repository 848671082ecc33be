import pytest

from test_cells import cell_ports, cell_uses, outcome, run_cases, written_cells

REFUSALS = [
    pytest.param("meekap::lshift", "ls", ["-bits", "0"], ["-bits", "at least 1"], id="lshift_bits_zero"),
    pytest.param("meekap::lshift", "ls", ["-bits", "-2"], ["-bits", "at least 1"], id="lshift_bits_negative"),
    pytest.param("meekap::lshift", "ls", ["-bits", "two"], ["-bits", "whole number", '"two"'], id="lshift_bits_word"),
    pytest.param("meekap::lshift", "ls", ["-bits", "1.5"], ["-bits", "whole number"], id="lshift_bits_fraction"),
    pytest.param("meekap::lshift", "ls", ["-bits"], ["-bits needs a value"], id="lshift_bits_no_value"),
    pytest.param("meekap::lshift", "ls", ["-width", "3"], ['unknown option "-width"', "-bits, -dir"],
                 id="lshift_unknown_option"),
    pytest.param("meekap::lshift", "lshift", [], ['"lshift" is a leaf cell'], id="lshift_leaf_name"),
    pytest.param("meekap::lshift", "9ls", [], ["must start with a letter"], id="lshift_bad_name"),
    pytest.param("meekap::lshift", "-bits", ["2"], ["first argument must be the name"], id="lshift_no_name"),
    pytest.param("meekap::register_row", "reg", ["-bits", "0"], ["-bits", "at least 1"], id="row_bits_zero"),
    pytest.param("meekap::register_row", "reg", ["-bits", "x"], ["-bits", "whole number"], id="row_bits_word"),
    pytest.param("meekap::register_row", "reg", ["-clock", "1"], ['unknown option "-clock"'],
                 id="row_unknown_option"),
    pytest.param("meekap::register_row", "dffr_hv", [], ['"dffr_hv" is a leaf cell'], id="row_leaf_name"),
]


@pytest.fixture(scope="module")
def refusals(tmp_path_factory):
    base = tmp_path_factory.mktemp("refusals")
    cases = []
    folders = {}
    for param in REFUSALS:
        command, cell, arguments, _ = param.values
        folders[param.id] = base / param.id
        cases.append((param.id, [command, cell, "-dir", str(folders[param.id])] + arguments))
    return run_cases(cases, base / "run"), folders


@pytest.mark.parametrize("command, cell, arguments, words", REFUSALS)
def test_bad_input_refused(refusals, request, command, cell, arguments, words):
    results, folders = refusals
    name = request.node.callspec.id
    status, message = outcome(results, name)
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith(f"{command}:")
    for word in words:
        assert word in message, message
    assert written_cells(folders[name]) == []


BUILDS = [
    ("one", ["meekap::lshift", "one"]),
    ("nine", ["meekap::lshift", "nine", "-bits", "9"]),
    ("ten", ["meekap::lshift", "ten", "-bits", "010"]),
    ("register", ["meekap::register_row", "register"]),
    ("three", ["meekap::register_row", "three", "-bits", "3"]),
]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    base = tmp_path_factory.mktemp("builds")
    cases = [(name, command + ["-dir", str(base / "cells")]) for name, command in BUILDS]
    return run_cases(cases, base / "run"), base / "cells"


@pytest.mark.parametrize("name, leaf, count", [("one", "lshift", 1), ("nine", "lshift", 9), ("ten", "lshift", 10),
                                               ("register", "dffr_hv", 8), ("three", "dffr_hv", 3)])
def test_row_holds_its_channels_and_a_ring(builds, name, leaf, count):
    results, folder = builds
    status, message = outcome(results, name)
    assert status == "BUILT", message
    uses = cell_uses(folder / f"{name}.mag")
    assert uses.pop(leaf) == count
    assert set(uses) == {"psub_side", "psub_corner"}
    assert uses["psub_corner"] == 4


def test_single_channel_keeps_plain_port_names(builds):
    _, folder = builds
    assert set(cell_ports(folder / "one.mag")) == {"IN", "OUT", "OUTB", "VDDL", "VIN", "VSS"}


def test_channels_are_indexed(builds):
    _, folder = builds
    ports = set(cell_ports(folder / "nine.mag"))
    wanted = {f"{port}[{i}]" for port in ("IN", "OUT", "OUTB") for i in range(9)} | {"VDDL", "VIN", "VSS"}
    assert ports == wanted


def test_register_row_shares_clock_and_clear(builds):
    _, folder = builds
    ports = cell_ports(folder / "register.mag")
    wanted = {f"{port}[{i}]" for port in ("D", "Q") for i in range(8)} | {"CLK", "CLR", "VIN", "VSS"}
    assert set(ports) == wanted
    assert ports["CLK"] == ["metal4"] and ports["CLR"] == ["metal4"]
    text = (folder / "register.mag").read_text()
    assert text.count("<< via3 >>") == 1
    via3 = text.split("<< via3 >>")[1].split("<<")[0].strip().splitlines()
    assert len(via3) == 2 * 8
