import functools
import itertools
import math
from pathlib import Path

import pytest

from test_cells import cell_ports, cell_uses, outcome, run_cases, written_cells
from tools import run

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 120
UNIT = "cu50"
DUMMY = "DUM"

# the line and via layers that strap the top (T) and bottom (B) plates of cu50
PLATES = {"T": ("metal7", "via6"), "B": ("metal4", "via4")}


# refused inputs

REFUSALS = [
    pytest.param("cap", ["-unit", "cu60", "-map", "A B", "-counts", "1 1"],
                 ['unknown unit "cu60"', "cu50, mosn, mosp"], id="unit_unknown"),
    pytest.param("cap", ["-unit", "cu50", "-map", "", "-counts", ""],
                 ["-map", "at least one capacitor"], id="map_empty"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B A", "-counts", "1 1 1"],
                 ["capacitor A", "named twice"], id="map_duplicate"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A 2B", "-counts", "1 1"],
                 ['"2B"', "start with a letter"], id="map_name_digit"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A C-1", "-counts", "1 1"],
                 ['"C-1"', "letters, digits and underscores"], id="map_name_hyphen"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A DUM", "-counts", "1 1"],
                 ["DUM", "dummy units"], id="map_reserved"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B C D E F G H", "-counts", "1 1 1 1 1 1 1 1"],
                 ["8 capacitors", "at most 7"], id="map_too_many"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B C D E F G", "-counts", "1 1 1 1 1 1 1", "-dummies", "1"],
                 ["at most 6 capacitors", "-dummies"], id="map_too_many_with_dummies"),
    pytest.param("cap", ["-unit", "cu50 cu50", "-map", "A B C", "-counts", "1 1 1"],
                 ["-unit", "3 capacitors", "not 2"], id="unit_list_short"),
    pytest.param("cap", ["-unit", "cu50 cu50 cu50", "-map", "A B", "-counts", "1 1"],
                 ["-unit", "2 capacitors", "not 3"], id="unit_list_long"),
    pytest.param("cap", ["-unit", "cu50 mosn", "-map", "A B", "-counts", "1 1"],
                 ["cu50 mosn", "mix MIM and MOS"], id="unit_mixed"),
    pytest.param("cap", ["-unit", "mosp cu50", "-map", "A B", "-counts", "1 1"],
                 ["mosp cu50", "mix MIM and MOS"], id="unit_mixed_reversed"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B C", "-counts", "1 1"],
                 ["-counts", "3 capacitors", "not 2"], id="counts_short"),
    pytest.param("cap", ["-unit", "mosn", "-map", "A B", "-counts", "1 1 1"],
                 ["-counts", "2 capacitors", "not 3"], id="mos_counts_long"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "0 1"],
                 ['count "0" of capacitor A', "at least 1"], id="count_zero"),
    pytest.param("cap", ["-unit", "mosp", "-map", "A B", "-counts", "2 -1"],
                 ['count "-1" of capacitor B', "at least 1"], id="mos_count_negative"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "1.5 2"],
                 ['count "1.5" of capacitor A', "whole number"], id="count_fraction"),
    # read as octal, 010 and 1 would fill the 3 by 3 array
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "010 1", "-columns", "3", "-rows", "3"],
                 ["add up to 11 units", "3 by 3 array of 9"], id="count_leading_zero"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "4 4", "-columns", "3", "-rows", "3"],
                 ["add up to 8 units", "3 by 3 array of 9"], id="counts_one_short"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "5 5", "-columns", "3", "-rows", "3"],
                 ["add up to 10 units", "3 by 3 array of 9"], id="counts_one_over"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "4 3", "-columns", "3"],
                 ["add up to 7 units", "rows of 3 columns"], id="counts_not_rows_of_columns"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "4 3", "-rows", "2"],
                 ["add up to 7 units", "2 rows"], id="rows_not_dividing"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-columns", "4"],
                 ["give -counts, or -columns and -rows", "none of the three"], id="shape_columns_only"),
    pytest.param("cap", ["-unit", "mosn", "-map", "A B", "-rows", "2"],
                 ["give -counts, or -columns and -rows", "none of the three"], id="mos_shape_rows_only"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-columns", "3", "-rows", "3"],
                 ["9 units", "3 by 3", "equally among 2 capacitors"], id="share_not_dividing"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-columns", "0", "-rows", "2"],
                 ["-columns", "at least 1"], id="columns_zero"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "1 1", "-dummies", "-1"],
                 ["-dummies", '"-1"'], id="dummies_negative"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "1 1", "-dummies", "0.5"],
                 ["-dummies", '"0.5"'], id="dummies_fraction"),
    pytest.param("cap", ["-map", "A B", "-counts", "1 1"],
                 ["-unit", "required"], id="unit_missing"),
    pytest.param("cap", ["-unit", "cu50", "-counts", "1 1"],
                 ["-map", "required"], id="map_missing"),
    pytest.param("cap", ["-unit", "cu50", "-map", "A B", "-counts", "1 1", "-pitch", "60"],
                 ['unknown option "-pitch"'], id="option_unknown"),
    pytest.param("1cap", ["-unit", "cu50", "-map", "A B", "-counts", "1 1"],
                 ['cell name "1cap"', "start with a letter"], id="cell_name_digit"),
    pytest.param("cu50", ["-unit", "cu50", "-map", "A B", "-counts", "1 1"],
                 ['"cu50"', "leaf cell"], id="cell_name_leaf"),
]


@pytest.fixture(scope="module")
def refusals(tmp_path_factory):
    base = tmp_path_factory.mktemp("refusals")
    cases = []
    folders = {}
    for param in REFUSALS:
        cell, arguments, _ = param.values
        folders[param.id] = base / param.id
        cases.append((param.id, ["meekap::caparray", cell, "-dir", str(folders[param.id])] + arguments))
    return run_cases(cases, base / "run"), folders


@pytest.mark.parametrize("cell, arguments, words", REFUSALS)
def test_bad_input_refused(refusals, request, cell, arguments, words):
    results, folders = refusals
    name = request.node.callspec.id
    status, message = outcome(results, name)
    assert status == "REFUSED", f"built: {message}"
    assert message.startswith("meekap::caparray:")
    for word in words:
        assert word in message
    assert written_cells(folders[name]) == []


# unit assignment, straight from meekap::Interleave in tclsh

ASSIGNMENTS = [
    pytest.param("A B C", "5 3 1", id="5_3_1"),
    pytest.param("C B A", "1 3 5", id="1_3_5"),
    pytest.param("A B", "1 8", id="1_8"),
    pytest.param("B A", "8 1", id="8_1"),
    pytest.param("A B C", "4 4 1", id="4_4_1"),
    pytest.param("A B C", "3 3 3", id="3_3_3"),
]
BUILT_ASSIGNMENTS = ASSIGNMENTS[:4]

LONE_EDGE = pytest.mark.xfail(strict=True, reason="Interleave passes over B at the second unit and puts the lone "
                                                  "unit of 1 and 8 on an edge instead of the centre, which gives "
                                                  "9 like pairs instead of 8 and moves its mean position a whole "
                                                  "pitch off the centre")
LAST_ROW = pytest.mark.xfail(strict=True, reason="Interleave reaches the middle of the last row with only A and "
                                                 "C left, both beside their own units, and sets A under another "
                                                 "A, where a Latin square has no like pairs")
SPREAD_MISSES = {"1_8": LONE_EDGE, "8_1": LONE_EDGE, "3_3_3": LAST_ROW}

SPREAD = [pytest.param(*param.values, id=param.id, marks=SPREAD_MISSES.get(param.id, ())) for param in ASSIGNMENTS]


def grid_of(text):
    return {(r, c): name for r, row in enumerate(text.split("|")) for c, name in enumerate(row.split())}


@pytest.fixture(scope="module")
def interleaved(tmp_path_factory):
    script = tmp_path_factory.mktemp("interleave") / "interleave.tcl"
    lines = [f"lappend auto_path {{{ROOT / 'tcl'}}}", "package require meekap"]
    for param in ASSIGNMENTS:
        names, counts = param.values
        lines.append(f"puts [join [meekap::Interleave {{{names}}} {{{counts}}} 3 3] |]")
    script.write_text("\n".join(lines) + "\n")
    result = run(["tclsh", str(script)], TIMEOUT, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    grids = result.stdout.splitlines()
    assert len(grids) == len(ASSIGNMENTS)
    return {param.values: grid_of(text) for param, text in zip(ASSIGNMENTS, grids)}


def like_pairs(grid):
    return sum(grid[r, c] == grid.get(neighbour) for r, c in grid for neighbour in ((r, c + 1), (r + 1, c)))


# distance in pitches from the array centre to the mean position of the
# capacitor furthest from it; a linear gradient moves each capacitor in
# proportion to this distance
def worst_offset(grid):
    rows = 1 + max(r for r, _ in grid)
    columns = 1 + max(c for _, c in grid)
    worst = 0
    for name in set(grid.values()):
        places = [place for place, held in grid.items() if held == name]
        row = sum(r for r, _ in places) / len(places)
        column = sum(c for _, c in places) / len(places)
        worst = max(worst, math.hypot(row - (rows - 1) / 2, column - (columns - 1) / 2))
    return worst


def arrangements(names, counts, places):
    if not names:
        yield {}
        return
    for chosen in itertools.combinations(places, counts[0]):
        rest = [place for place in places if place not in chosen]
        for other in arrangements(names[1:], counts[1:], rest):
            yield {**other, **dict.fromkeys(chosen, names[0])}


def all_arrangements(names, counts):
    places = [(r, c) for r in range(3) for c in range(3)]
    return list(arrangements(names.split(), [int(count) for count in counts.split()], places))


@pytest.mark.parametrize("names, counts", ASSIGNMENTS)
def test_assignment_counts(interleaved, names, counts):
    grid = interleaved[names, counts]
    assert sorted(grid) == [(r, c) for r in range(3) for c in range(3)]
    for name, count in zip(names.split(), counts.split()):
        assert list(grid.values()).count(name) == int(count), name


# no arrangement of the same counts has fewer pairs of side-by-side units
# of one capacitor, and none with as few pairs puts its worst capacitor
# nearer the centre
@pytest.mark.parametrize("names, counts", SPREAD)
def test_assignment_spread(interleaved, names, counts):
    grid = interleaved[names, counts]
    others = all_arrangements(names, counts)
    fewest = min(like_pairs(other) for other in others)
    nearest = min(worst_offset(other) for other in others if like_pairs(other) == fewest)
    assert like_pairs(grid) == fewest
    assert worst_offset(grid) <= nearest + 1e-9


# built arrays

BUILDS = [
    pytest.param(["-map", "C1 C2 C3", "-counts", "23 23 23"], (23, 3), {"C1": 23, "C2": 23, "C3": 23},
                 id="exb3_flying"),
    pytest.param(["-map", "A B C", "-counts", "5 3 1", "-columns", "3", "-rows", "3"], (3, 3),
                 {"A": 5, "B": 3, "C": 1}, id="uneven_5_3_1"),
    pytest.param(["-map", "C B A", "-counts", "1 3 5", "-columns", "3", "-rows", "3"], (3, 3),
                 {"A": 5, "B": 3, "C": 1}, id="uneven_1_3_5"),
    pytest.param(["-map", "A B", "-counts", "1 8", "-columns", "3", "-rows", "3"], (3, 3), {"A": 1, "B": 8},
                 id="uneven_1_8"),
    pytest.param(["-map", "B A", "-counts", "8 1", "-columns", "3", "-rows", "3"], (3, 3), {"A": 1, "B": 8},
                 id="uneven_8_1"),
    pytest.param(["-map", "A B", "-counts", "1 1", "-dummies", "1"], (4, 3), {"A": 1, "B": 1, DUMMY: 10},
                 id="ring"),
    pytest.param(["-map", "A B", "-counts", "1 1", "-dummies", "2"], (6, 5), {"A": 1, "B": 1, DUMMY: 28},
                 id="ring_2"),
    pytest.param(["-map", "A B C D E F", "-columns", "3", "-rows", "2", "-dummies", "1"], (5, 4),
                 {"A": 1, "B": 1, "C": 1, "D": 1, "E": 1, "F": 1, DUMMY: 14}, id="six_with_ring"),
    pytest.param(["-map", "A B C D E F G", "-counts", "1 1 1 1 1 1 1"], (7, 1),
                 {name: 1 for name in "ABCDEFG"}, id="seven"),
    pytest.param(["-map", "A B", "-columns", "2", "-rows", "2"], (2, 2), {"A": 2, "B": 2}, id="equal_share"),
    # without -counts, -columns and -rows each capacitor has one unit
    pytest.param(["-map", "A B"], (2, 1), {"A": 1, "B": 1}, id="default_two"),
    pytest.param(["-map", "A B C D"], (2, 2), {name: 1 for name in "ABCD"}, id="default_four"),
    pytest.param(["-map", "A B C", "-dummies", "1"], (5, 3), {"A": 1, "B": 1, "C": 1, DUMMY: 12},
                 id="default_ring"),
    pytest.param(["-unit", "cu50 cu50", "-map", "A B", "-counts", "3 3", "-columns", "2"], (2, 3),
                 {"A": 3, "B": 3}, id="columns_only"),
    pytest.param(["-map", "A B", "-counts", "3 3", "-rows", "2"], (3, 2), {"A": 3, "B": 3}, id="rows_only"),
]


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    base = tmp_path_factory.mktemp("builds")
    cases = []
    folders = {}
    for param in BUILDS:
        name = param.id
        arguments = param.values[0]
        if "-unit" not in arguments:
            arguments = ["-unit", UNIT] + arguments
        folders[name] = base / name
        cases.append((name, ["meekap::caparray", name, "-dir", str(folders[name])] + arguments))
    return run_cases(cases, base / "run"), folders


def built_cell(builds, name):
    results, folders = builds
    status, message = outcome(results, name)
    assert status == "BUILT", f"refused: {message}"
    path = folders[name] / f"{name}.mag"
    assert Path(message) == path
    assert written_cells(folders[name]) == [path.name]
    return path


def unit_pitch():
    for line in (ROOT / "mag" / f"{UNIT}.mag").read_text().splitlines():
        if line.startswith("string FIXED_BBOX "):
            x1, y1, x2, y2 = (int(value) for value in line.split()[2:])
            return x2 - x1, y2 - y1
    pytest.fail(f"{UNIT}.mag has no FIXED_BBOX")


def read_layout(path):
    rects = {}
    origins = []
    labels = {}
    layer = None
    in_unit = False
    lines = path.read_text().splitlines()
    for line, following in zip(lines, lines[1:] + [""]):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "<<":
            layer = fields[1]
        elif fields[0] == "rect":
            rects.setdefault(layer, []).append(tuple(int(value) for value in fields[1:5]))
        elif fields[0] == "use":
            in_unit = fields[1] == UNIT
        elif fields[0] == "transform" and in_unit:
            assert fields[1:3] + fields[4:6] == ["1", "0", "0", "1"], f"{UNIT} placed turned: {line}"
            origins.append((int(fields[3]), int(fields[6])))
        elif fields[0] == "rlabel" and following.startswith("port "):
            labels[fields[-1]] = tuple(int(value) for value in fields[2:6])
    return rects, origins, labels


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def touching(a, b):
    overlap_x = min(a[2], b[2]) - max(a[0], b[0])
    overlap_y = min(a[3], b[3]) - max(a[1], b[1])
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


# groups of line and via pieces that touch, as Magic splits a line at each via
def pieces_joined(pieces):
    group = list(range(len(pieces)))

    def root(i):
        while group[i] != i:
            group[i] = group[group[i]]
            i = group[i]
        return i

    order = sorted(range(len(pieces)), key=lambda i: pieces[i][0])
    for k, i in enumerate(order):
        for j in order[k + 1:]:
            if pieces[j][0] > pieces[i][2]:
                break
            if touching(pieces[i], pieces[j]):
                group[root(j)] = root(i)
    return [root(i) for i in range(len(pieces))]


# the capacitor of each unit, traced from the vias over it along its plate
# lines to the labelled buses of both plates
@functools.cache
def traced_grid(path):
    rects, origins, labels = read_layout(path)
    pitch_x, pitch_y = unit_pitch()
    tiles = {}
    for x, y in origins:
        assert x % pitch_x == 0 and y % pitch_y == 0, f"{UNIT} off the grid at {x} {y}"
        assert (y // pitch_y, x // pitch_x) not in tiles, f"two units at {x} {y}"
        tiles[y // pitch_y, x // pitch_x] = (x, y, x + pitch_x, y + pitch_y)

    plates = {}
    for suffix, (line, via) in PLATES.items():
        vias = rects.get(via, [])
        groups = pieces_joined(vias + rects.get(line, []))
        net_of = {}
        for name, box in labels.items():
            if name.endswith(suffix):
                for index, piece in enumerate(vias):
                    if inside(piece, box):
                        net = net_of.setdefault(groups[index], name[:-1])
                        assert net == name[:-1], f"plate lines join {net} and {name[:-1]}"
        for place, tile in tiles.items():
            nets = {net_of.get(groups[index]) for index, piece in enumerate(vias) if inside(piece, tile)}
            assert len(nets) == 1 and None not in nets, f"unit {place} plate {suffix} reaches {nets}"
            plates.setdefault(place, {})[suffix] = nets.pop()

    grid = {}
    for place, nets in plates.items():
        assert nets["T"] == nets["B"], f"unit {place} has its plates on {nets}"
        grid[place] = nets["T"]
    return grid


def grid_built(builds, name):
    return traced_grid(built_cell(builds, name))


@pytest.mark.parametrize("arguments, shape, counts", BUILDS)
def test_units_fill_grid(builds, request, arguments, shape, counts):
    path = built_cell(builds, request.node.callspec.id)
    columns, rows = shape
    assert cell_uses(path) == {UNIT: columns * rows}
    _, origins, _ = read_layout(path)
    pitch_x, pitch_y = unit_pitch()
    assert sorted(origins) == sorted((c * pitch_x, r * pitch_y) for r in range(rows) for c in range(columns))


@pytest.mark.parametrize("arguments, shape, counts", BUILDS)
def test_unit_counts(builds, request, arguments, shape, counts):
    grid = grid_built(builds, request.node.callspec.id)
    found = {}
    for name in grid.values():
        found[name] = found.get(name, 0) + 1
    assert found == counts


@pytest.mark.parametrize("arguments, shape, counts", BUILDS)
def test_port_labels(builds, request, arguments, shape, counts):
    found = cell_ports(built_cell(builds, request.node.callspec.id))
    assert set(found) == {name + plate for name in counts for plate in "TB"}
    for port, layers in found.items():
        assert len(layers) == 1, port


@pytest.mark.parametrize("name", ["exb3_flying", "equal_share", "default_four"])
def test_no_like_neighbours(builds, name):
    grid = grid_built(builds, name)
    for (r, c), held in grid.items():
        assert grid.get((r, c + 1)) != held, f"{held} twice in row {r} at column {c}"
        assert grid.get((r + 1, c)) != held, f"{held} twice in column {c} at row {r}"


@pytest.mark.parametrize("names, counts", BUILT_ASSIGNMENTS)
def test_built_units_follow_interleave(builds, interleaved, names, counts):
    assert grid_built(builds, "uneven_" + "_".join(counts.split())) == interleaved[names, counts]


@pytest.mark.parametrize("name, width", [("ring", 1), ("ring_2", 2), ("six_with_ring", 1), ("default_ring", 1)])
def test_dummy_ring(builds, name, width):
    grid = grid_built(builds, name)
    rows = 1 + max(r for r, _ in grid)
    columns = 1 + max(c for _, c in grid)
    for (r, c), held in grid.items():
        outer = min(r, c, rows - 1 - r, columns - 1 - c) < width
        assert (held == DUMMY) == outer, f"unit {r} {c} is {held}"


def test_nothing_written_in_project(builds, refusals):
    names = {param.id for param in BUILDS} | {param.values[0] for param in REFUSALS}
    for folder in (ROOT, ROOT / "mag", ROOT / "tests", ROOT / "tests" / "cases"):
        assert not [path for path in folder.glob("*.mag") if path.stem in names and path.stem != UNIT]
