import shutil
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import pytest

from test_cells import ROOT, RING_PIECES, outcome, run_cases, written_cells

CASES = ROOT / "tests" / "cases"
INPUTS = ["ring_guard", "ring_has_vss", "ring_empty", "ring_labels_only", "ring_garbled"]
# one lambda of the ihp-sg13g2 Magic technology is 10 nm
LAMBDA_NM = 10
RING_GAP_NM = 600
RING_NET = {"psub": ("VSS", "ground"), "nwell": ("VIN", "power")}


# paint, uses and labels of a .mag file, every coordinate in nm
def read_mag(path):
    unit = Fraction(LAMBDA_NM)
    layout = {"paint": {}, "uses": [], "labels": []}
    layer = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "magscale":
            unit = Fraction(LAMBDA_NM * int(fields[1]), int(fields[2]))
        elif fields[0] == "<<":
            layer = fields[1]
        elif fields[0] == "rect" and layer not in ("checkpaint", None):
            layout["paint"].setdefault(layer, []).append(tuple(int(v) * unit for v in fields[1:5]))
        elif fields[0] == "use":
            layout["uses"].append({"cell": fields[1]})
        elif fields[0] == "transform":
            a, b, c, d, e, f = (int(v) for v in fields[1:7])
            layout["uses"][-1]["transform"] = (a, b, c * unit, d, e, f * unit)
        elif fields[0] == "box" and layout["uses"]:
            layout["uses"][-1]["box"] = tuple(int(v) * unit for v in fields[1:5])
        elif fields[0] in ("rlabel", "flabel"):
            words = [word for word in fields if word != "s"]
            rect = tuple(int(v) * unit for v in words[2:6])
            layout["labels"].append({"text": words[-1], "layer": words[1], "rect": rect, "port": None})
        elif fields[0] == "port":
            layout["labels"][-1]["port"] = (int(fields[1]),) + tuple(fields[3:5])
    return layout


def fixed_box(leaf):
    for line in (ROOT / "mag" / f"{leaf}.mag").read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            return tuple(int(v) * LAMBDA_NM for v in line.split()[2:6])
    raise AssertionError(f"{leaf} has no FIXED_BBOX")


def placed(use, box):
    a, b, c, d, e, f = use["transform"]
    x1, y1, x2, y2 = box
    xs = [a * x + b * y + c for x in (x1, x2) for y in (y1, y2)]
    ys = [d * x + e * y + f for x in (x1, x2) for y in (y1, y2)]
    return (min(xs), min(ys), max(xs), max(ys))


def area(rect):
    return max(rect[2] - rect[0], 0) * max(rect[3] - rect[1], 0)


def overlap(first, second):
    return area((max(first[0], second[0]), max(first[1], second[1]),
                 min(first[2], second[2]), min(first[3], second[3])))


def covered(rects, target):
    # Magic stores one layer as tiles that never overlap
    return sum(overlap(rect, target) for rect in rects) == area(target)


# the ring pieces tile a closed frame, ring_gap clear of the guarded cell's
# use at the origin and centred on it
def check_ring(layout, kind, guarded):
    side, corner = RING_PIECES[kind]
    uses = [use for use in layout["uses"] if use["cell"] == guarded]
    assert len(uses) == 1, f"{len(uses)} uses of {guarded}"
    assert uses[0]["transform"] == (1, 0, 0, 0, 1, 0)
    inside = uses[0]["box"]

    pieces = [placed(use, fixed_box(use["cell"])) for use in layout["uses"] if use["cell"] in (side, corner)]
    assert sum(use["cell"] == corner for use in layout["uses"]) == 4
    width = fixed_box(side)[3] - fixed_box(side)[1]
    outer = (min(p[0] for p in pieces), min(p[1] for p in pieces), max(p[2] for p in pieces), max(p[3] for p in pieces))
    inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
    for first, second in combinations(pieces, 2):
        assert overlap(first, second) == 0, f"pieces {first} and {second} overlap"
    for piece in pieces:
        assert overlap(piece, inner) == 0, f"piece {piece} lies inside the ring"
    assert sum(area(piece) for piece in pieces) == area(outer) - area(inner), "the ring has a gap"

    step = fixed_box(side)[2] - fixed_box(side)[0]
    for low, high in ((0, 2), (1, 3)):
        assert inner[low] <= inside[low] - RING_GAP_NM and inner[high] >= inside[high] + RING_GAP_NM
        assert abs(inner[low] + inner[high] - inside[low] - inside[high]) <= 10, "ring not centred"
        assert inner[high] - inner[low] < inside[high] - inside[low] + 2 * RING_GAP_NM + step + 10
    return pieces, inner


def ports(layout):
    return {(label["text"], label["layer"], label["rect"], label["port"])
            for label in layout["labels"] if label["port"] is not None}


# the guarded cell's ports painted and labelled again, and the ring net as
# the last port on Metal1
def check_ports(layout, guarded_layout, kind, net):
    carried = ports(guarded_layout)
    found = ports(layout)
    assert carried <= found
    for text, layer, rect, _ in carried:
        assert covered(layout["paint"].get(layer, []), rect), f"{text} is not painted on {layer}"
    rest = found - carried
    assert len(rest) == 1, rest
    text, layer, rect, port = rest.pop()
    assert (text, layer) == (net, "metal1")
    assert port[0] == max((port[0] for *_, port in carried), default=0) + 1
    assert port[1] == RING_NET[kind][1]
    return rect


# refused inputs

SETUPS = {
    "ghost": ["eval", "cellname create ghost"],
    "sketch": ["eval", "cellname create sketch; load sketch; box 0 0 1 1; paint metal1"],
    "wrapped": ["meekap::ring", "wrapped", "-around", "ring_guard", "-kind", "psub"],
}

REFUSALS = [
    pytest.param(None, ["-around", "ring_guard", "-kind", "psub"],
                 ["first argument must be the name of the new cell"], id="name_missing"),
    pytest.param("psub_side", ["-around", "ring_guard", "-kind", "psub"],
                 ['"psub_side"', "leaf cell"], id="name_leaf"),
    pytest.param("ring_guard", ["-around", "ring_guard", "-kind", "psub"],
                 ["names the new cell ring_guard itself"], id="around_self"),
    pytest.param("ring_a", ["-around", "nosuch", "-kind", "psub"],
                 ["cell nosuch does not exist", "no nosuch.mag in", "search path"], id="around_missing_cell"),
    pytest.param("ring_b", ["-around", "ring_empty", "-kind", "psub"],
                 ["ring_empty is empty", "no layout to ring"], id="around_empty"),
    pytest.param("ring_c", ["-around", "ring_labels_only", "-kind", "nwell"],
                 ["ring_labels_only is empty", "no layout to ring"], id="around_labels_only"),
    pytest.param("ring_d", ["-around", "ghost", "-kind", "psub"],
                 ["ghost is empty", "no layout to ring"], id="around_not_placed"),
    pytest.param("ring_e", ["-around", "sketch", "-kind", "psub"],
                 ["sketch is loaded but not saved", "save it first"], id="around_unsaved"),
    pytest.param("ring_f", ["-around", "ring_guard", "-kind", "pwell"],
                 ["-kind", "one of psub, nwell", '"pwell"'], id="kind_unknown"),
    pytest.param("ring_g", ["-around", "ring_guard", "-kind", "psub", "-gap", "1"],
                 ['unknown option "-gap"', "-around, -kind, -net, -dir"], id="option_unknown"),
    pytest.param("ring_h", ["-kind", "psub"], ["-around", "required"], id="around_not_given"),
    pytest.param("ring_i", ["-around", "ring_guard"], ["-kind", "required"], id="kind_not_given"),
    pytest.param("ring_j", ["-around", "ring_guard", "-kind"], ["-kind", "needs a value"], id="kind_value_missing"),
    pytest.param("ring_k", ["-around", "ring_has_vss", "-kind", "psub"],
                 ["ring_has_vss already has a port named VSS", "-net", "(VSS)"], id="net_taken_by_default"),
    pytest.param("ring_l", ["-around", "ring_guard", "-kind", "nwell", "-net", "Q"],
                 ["ring_guard already has a port named Q", "(P, Q)"], id="net_taken_as_given"),
    pytest.param("ring_m", ["-around", "ring-guard", "-kind", "psub"],
                 ['-around "ring-guard"', "must start with a letter"], id="around_bad_name"),
    pytest.param("ring_n", ["-around", "ring_guard", "-kind", "psub", "-net", "1V"],
                 ['-net "1V"', "must start with a letter"], id="net_bad_name"),
    pytest.param("ring_guard", ["-around", "wrapped", "-kind", "psub"],
                 ["wrapped holds a use of ring_guard"], id="around_holds_name"),
    pytest.param("ring_o", ["-around", "ring_garbled", "-kind", "psub"],
                 ["ring_garbled.mag has the unreadable label line", "two"], id="around_garbled_label"),
]


@pytest.fixture(scope="module")
def refusals(tmp_path_factory):
    base = tmp_path_factory.mktemp("ring_refusals")
    inputs = base / "inputs"
    inputs.mkdir()
    for cell in INPUTS:
        shutil.copy(CASES / f"{cell}.mag", inputs)
    before = {path.name: path.read_bytes() for path in inputs.iterdir()}

    cases = []
    for param in REFUSALS:
        name, arguments, _ = param.values
        for word, setup in SETUPS.items():
            if word in arguments:
                cases.append((f"setup_{param.id}", setup + (["-dir", str(inputs)] if setup[0] == "meekap::ring" else [])))
        cases.append((param.id, ["meekap::ring"] + ([name] if name else []) + ["-dir", str(inputs)] + arguments))
    return run_cases(cases, base / "run"), inputs, before


@pytest.mark.parametrize("name, arguments, words", REFUSALS)
def test_bad_input_refused(refusals, request, name, arguments, words):
    results, inputs, before = refusals
    case = request.node.callspec.id
    setup = f"setup_{case}"
    if setup in results:
        assert outcome(results, setup)[0] == "BUILT", outcome(results, setup)
    status, message = outcome(results, case)
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith("meekap::ring:")
    for word in words:
        assert word in message
    written = {path.name for path in inputs.iterdir()} - set(before) - {"wrapped.mag"}
    assert written == set()
    for file, text in before.items():
        assert (inputs / file).read_bytes() == text, f"{file} was changed"


# built cells

@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    base = tmp_path_factory.mktemp("ring_builds")
    folders = {}
    cases = []

    def case(name, words, folder=None, inputs=()):
        folder = folder or base / name
        folder.mkdir(exist_ok=True)
        for cell in inputs:
            shutil.copy(CASES / f"{cell}.mag", folder)
        folders[name] = folder
        cases.append((name, words + ["-dir", str(folder)]))

    case("ring_psub", ["meekap::ring", "ring_psub", "-around", "ring_guard", "-kind", "psub"], inputs=["ring_guard"])
    case("ring_nwell", ["meekap::ring", "ring_nwell", "-around", "ring_guard", "-kind", "nwell"], inputs=["ring_guard"])
    case("ring_net", ["meekap::ring", "ring_net", "-around", "ring_guard", "-kind", "psub", "-net", "SUB"],
         inputs=["ring_guard"])
    case("ring_leaf", ["meekap::ring", "ring_leaf", "-around", "hvn_finger", "-kind", "psub"])
    case("sw_n", ["meekap::switch", "sw_n", "-type", "n", "-w", "20", "-nf", "4", "-ring", "psub"])
    case("sw_p", ["meekap::switch", "sw_p", "-type", "p", "-w", "40", "-nf", "4"])
    case("sw_none", ["meekap::switch", "sw_none", "-type", "n", "-w", "10", "-nf", "2", "-ring", "none"])
    case("sw_again_first", ["meekap::switch", "sw_again", "-type", "n", "-w", "10", "-nf", "2"],
         folder=base / "sw_again_first")
    case("sw_again", ["meekap::switch", "sw_again", "-type", "n", "-w", "10", "-nf", "2"])
    return run_cases(cases, base / "run"), folders


def built(builds, case, cells):
    results, folders = builds
    status, message = outcome(results, case)
    assert status == "BUILT", f"refused: {message}"
    path = folders[case] / f"{cells[0]}.mag"
    assert Path(message) == path
    assert written_cells(folders[case]) == sorted(f"{cell}.mag" for cell in cells)
    return read_mag(path)


@pytest.mark.parametrize("name, kind, net", [
    ("ring_psub", "psub", "VSS"), ("ring_nwell", "nwell", "VIN"), ("ring_net", "psub", "SUB")])
def test_ring_around_cell(builds, name, kind, net):
    layout = built(builds, name, [name, "ring_guard"])
    guard = read_mag(CASES / "ring_guard.mag")
    pieces, inner = check_ring(layout, kind, "ring_guard")
    assert {use["cell"] for use in layout["uses"]} == {"ring_guard", *RING_PIECES[kind]}

    pin = check_ports(layout, guard, kind, net)
    assert any(overlap(piece, pin) == area(pin) for piece in pieces), "the ring net label is off the ring"
    if kind == "nwell":
        assert covered(layout["paint"].get("nwell", []), inner)
    else:
        assert "nwell" not in layout["paint"]


# a cell that is not in the folder is taken from Magic's search path
def test_ring_around_leaf_on_search_path(builds):
    layout = built(builds, "ring_leaf", ["ring_leaf"])
    pieces, _ = check_ring(layout, "psub", "hvn_finger")
    assert {use["cell"] for use in layout["uses"]} == {"hvn_finger", *RING_PIECES["psub"]}
    pin = check_ports(layout, read_mag(ROOT / "mag" / "hvn_finger.mag"), "psub", "VSS")
    assert any(overlap(piece, pin) == area(pin) for piece in pieces)


@pytest.mark.parametrize("name, kind, finger", [("sw_n", "psub", "hvn_finger"), ("sw_p", "nwell", "hvp_finger")])
def test_switch_ring_from_ring(builds, name, kind, finger):
    layout = built(builds, name, [name, f"{name}_core"])
    core = read_mag(builds[1][name] / f"{name}_core.mag")
    check_ring(layout, kind, f"{name}_core")
    assert {use["cell"] for use in layout["uses"]} == {f"{name}_core", *RING_PIECES[kind]}
    assert {use["cell"] for use in core["uses"]} == {finger}
    assert {label["text"] for label in core["labels"] if label["port"]} == {"D", "G", "S"}

    check_ports(layout, core, kind, "B")
    order = sorted((label["port"][0], label["text"]) for label in layout["labels"] if label["port"])
    assert [text for _, text in order] == ["D", "G", "S", "B"]


def test_switch_without_ring_is_one_cell(builds):
    layout = built(builds, "sw_none", ["sw_none"])
    assert {use["cell"] for use in layout["uses"]} == {"hvn_finger"}
    assert {label["text"] for label in layout["labels"] if label["port"]} == {"D", "G", "S"}


def test_switch_built_twice_in_one_session(builds):
    first = built(builds, "sw_again_first", ["sw_again", "sw_again_core"])
    again = built(builds, "sw_again", ["sw_again", "sw_again_core"])
    assert again == first
    folders = builds[1]
    assert read_mag(folders["sw_again"] / "sw_again_core.mag") == read_mag(folders["sw_again_first"] / "sw_again_core.mag")


def test_switch_core_name_of_leaf_refused(tmp_path):
    folder = tmp_path / "out"
    cases = [
        ("leaf", ["lappend", "meekap::leaf_cells", "probe_core"]),
        ("switch", ["meekap::switch", "probe", "-type", "n", "-w", "20", "-nf", "4", "-dir", str(folder)]),
    ]
    results = run_cases(cases, tmp_path / "run")
    status, message = outcome(results, "switch")
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith("meekap::switch:")
    assert '"probe_core"' in message and "leaf cell" in message
    assert written_cells(folder) == []
