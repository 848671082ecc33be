import functools
import itertools
import json
import math
import os
import re
import subprocess
import warnings
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRIVER = ROOT / "tests" / "cases" / "exb_json.tcl"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TIMEOUT = 120
VIN = 3.3
RATIOS = [(n, k) for n in (1, 2, 3) for k in range(1, 2**n)]
LOAD = {"-iload": "1m", "-rloop": "10", "-fstep": "1meg", "-cfly": "100n", "-cout": "1u"}
SELECT_BITS = {"+1": [0, 1], "-1": [1, 0], "B": [0, 0], "T": [1, 1]}

# n = 3: codes in ascending digit order with their charge weights in eighths, and the used capacitors
TABLE = {
    1: [("0 0 0 1", 4), ("0 0 1 -1", 2), ("0 1 -1 -1", 1), ("1 -1 -1 -1", 1)],
    2: [("0 0 1 0", 4), ("0 1 -1 0", 2), ("1 -1 -1 0", 2)],
    3: [("0 0 1 1", 2), ("0 1 -1 1", 1), ("0 1 0 -1", 2), ("1 -1 -1 1", 1), ("1 -1 0 -1", 2)],
    4: [("0 1 0 0", 4), ("1 -1 0 0", 4)],
    5: [("0 1 0 1", 2), ("0 1 1 -1", 1), ("1 -1 0 1", 2), ("1 -1 1 -1", 1), ("1 0 -1 -1", 2)],
    6: [("0 1 1 0", 2), ("1 -1 1 0", 2), ("1 0 -1 0", 4)],
    7: [("0 1 1 1", 1), ("1 -1 1 1", 1), ("1 0 -1 1", 2), ("1 0 0 -1", 4)],
}
USED = {1: [1, 2, 3], 2: [1, 2], 3: [1, 2, 3], 4: [1], 5: [1, 2, 3], 6: [1, 2], 7: [1, 2, 3]}


def ratio_id(ratio):
    n, k = ratio
    return f"{k}/{2**n}"


def run(command, **options):
    try:
        return subprocess.run(
            command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT, **options
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} did not finish within {TIMEOUT} s")


def driver(*args):
    return run(["tclsh", str(DRIVER), *args], cwd=ROOT)


@functools.cache
def exb(n, k, *options):
    result = driver(str(n), f"{k}/{2**n}", *options)
    assert result.returncode == 0, f"exb {n} {k}/{2**n} failed: {result.stdout}{result.stderr}"
    return json.loads(result.stdout)


def load(drop=(), **values):
    options = dict(LOAD, **{f"-{name}": value for name, value in values.items()})
    return tuple(word for option, value in options.items() if option[1:] not in drop for word in (option, value))


def tcl(tmp_path, body):
    script = tmp_path / "exb_run.tcl"
    script.write_text(f"lappend auto_path {{{ROOT / 'tcl'}}}\npackage require meekap\n{body}\n")
    return run(["tclsh", str(script)], cwd=ROOT)


def refusal(tmp_path, command):
    result = tcl(tmp_path, f"if {{[catch {{{command}}} message]}} {{puts $message; exit 1}}")
    assert result.returncode == 1, f"{command} was accepted: {result.stdout}{result.stderr}"
    return result.stdout


def exact(text):
    assert re.fullmatch(r"-?\d+(/\d+)?", str(text)), f"not an exact fraction: {text!r}"
    return Fraction(str(text))


def codes_of(result):
    return [tuple(int(digit) for digit in code) for code in result["codes"]]


def voltages_of(result):
    return {name: exact(value) for name, value in result["voltages"].items()}


def plate_of(entry):
    return {"1": "+1", "+1": "+1", "-1": "-1", "B": "B", "T": "T"}[str(entry)]


def parse(code):
    return tuple(int(digit) for digit in code.split())


# independent model

def code_value(code):
    return code[0] + sum(Fraction(digit, 2**j) for j, digit in enumerate(code) if j)


def all_codes(n, k):
    digits = itertools.product((0, 1), *[(-1, 0, 1)] * n)
    return {code for code in digits if code_value(code) == Fraction(k, 2**n)}


def resolution(n, k):
    return Fraction(k, 2**n).denominator.bit_length() - 1


def used_capacitors(codes):
    return [j for j in range(1, len(codes[0])) if any(code[j] for code in codes)]


def reduce_rows(rows):
    rows = [[Fraction(x) for x in row] for row in rows]
    pivots = []
    for column in range(len(rows[0]) if rows else 0):
        pivot = next((i for i in range(len(pivots), len(rows)) if rows[i][column]), None)
        if pivot is None:
            continue
        r = len(pivots)
        rows[r], rows[pivot] = rows[pivot], rows[r]
        rows[r] = [x / rows[r][column] for x in rows[r]]
        for i in range(len(rows)):
            if i != r and rows[i][column]:
                rows[i] = [x - rows[i][column] * y for x, y in zip(rows[i], rows[r])]
        pivots.append(column)
    return rows[: len(pivots)], pivots


def rank(rows):
    return len(reduce_rows(rows)[1])


# particular solution and null-space basis, or None when inconsistent
def solve(matrix, rhs):
    columns = len(matrix[0])
    rows, pivots = reduce_rows([row + [value] for row, value in zip(matrix, rhs)])
    if columns in pivots:
        return None
    particular = [Fraction(0)] * columns
    for row, p in zip(rows, pivots):
        particular[p] = row[-1]
    basis = []
    for free in (c for c in range(columns) if c not in pivots):
        vector = [Fraction(0)] * columns
        vector[free] = Fraction(1)
        for row, p in zip(rows, pivots):
            vector[p] = -row[free]
        basis.append(vector)
    return particular, basis


def dot(u, v):
    return sum(x * y for x, y in zip(u, v))


def least_norm(particular, basis):
    if not basis:
        return particular
    gram = [[dot(u, v) for v in basis] + [dot(u, particular)] for u in basis]
    coefficients = [row[-1] for row in reduce_rows(gram)[0]]
    return [p - sum(c * v[i] for c, v in zip(coefficients, basis)) for i, p in enumerate(particular)]


def voltage_system(codes, used):
    return [[code[j] for j in used] + [-1] for code in codes], [-code[0] for code in codes]


def direction_changes(digits):
    moves = [digit for digit in digits if digit]
    return sum(a != b for a, b in zip(moves, moves[1:] + moves[:1]))


# reference examples

def test_reference_3_8_voltages():
    # Switched Capacitors Converters, slides 93 to 96
    assert voltages_of(exb(3, 3)) == {
        "C1": Fraction(1, 2), "C2": Fraction(1, 4), "C3": Fraction(1, 8), "VOUT": Fraction(3, 8)
    }


def test_reference_5_8_codes():
    # Switched Capacitors Converters, slides 83 and 84
    expected = {"0 1 0 1", "0 1 1 -1", "1 0 -1 -1", "1 -1 1 -1", "1 -1 0 1"}
    assert set(codes_of(exb(3, 5))) == {parse(code) for code in expected}


def test_dither(tmp_path):
    # Switched Capacitors Converters, slide 108
    result = tcl(tmp_path, "puts [meekap::exb::dither {3/8 4 4/8 1}]")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "2/5"


@pytest.mark.parametrize("pairs", ["{3/8 0 4/8 1}", "{3/8 x}", "{3/9 1}", "{0/8 1}", "{}"])
def test_dither_refused(tmp_path, pairs):
    assert refusal(tmp_path, f"meekap::exb::dither {pairs}").startswith("meekap::exb")


# against the brute-force enumeration

@pytest.mark.parametrize("n,k", RATIOS, ids=map(ratio_id, RATIOS))
def test_code_count(n, k):
    codes = codes_of(exb(n, k))
    assert len(codes) == len(set(codes)), f"repeated codes in {codes}"
    assert set(codes) == all_codes(n, k)
    assert len(codes) >= resolution(n, k) + 1


@pytest.mark.parametrize("n,k", RATIOS, ids=map(ratio_id, RATIOS))
def test_rank_and_voltages(n, k):
    result = exb(n, k)
    codes = codes_of(result)
    used = used_capacitors(codes)
    assert [int(j) for j in result["used"]] == used

    matrix, rhs = voltage_system(codes, used)
    unknowns = len(used) + 1
    assert rank(matrix) == unknowns
    assert rank([row + [value] for row, value in zip(matrix, rhs)]) == unknowns
    solution, basis = solve(matrix, rhs)
    expected = {f"C{j}": Fraction(1, 2**j) for j in range(1, n + 1)}
    expected.update({f"C{j}": value for j, value in zip(used, solution)})
    expected["VOUT"] = solution[-1]
    assert voltages_of(result) == expected


@pytest.mark.parametrize("n,k", RATIOS, ids=map(ratio_id, RATIOS))
def test_charge_balance(n, k):
    result = exb(n, k)
    codes = codes_of(result)
    weights = [exact(weight) for weight in result["weights"]]
    used = used_capacitors(codes)
    assert len(weights) == len(codes)
    for j in used:
        assert sum(code[j] * q for code, q in zip(codes, weights)) == 0, f"C{j} does not balance"
    assert sum(weights) == 1
    assert min(weights) >= 0

    balance = [[code[j] for code in codes] for j in used] + [[1] * len(codes)]
    particular, basis = solve(balance, [0] * len(used) + [1])
    assert weights == least_norm(particular, basis)
    assert int(result["least_squares"]) == (1 if basis else 0)
    assert sum(q for code, q in zip(codes, weights) if code[0] == 1) == Fraction(k, 2**n)


@pytest.mark.parametrize("k", TABLE)
def test_code_order(k):
    codes = codes_of(exb(3, k))
    assert codes == [parse(code) for code, _ in TABLE[k]]
    assert codes == sorted(codes)
    assert codes[0] == tuple([0] + [(k >> (3 - j)) & 1 for j in range(1, 4)])


@pytest.mark.parametrize("k", TABLE)
def test_table(k):
    result = exb(3, k)
    codes = codes_of(result)
    assert len(codes) == len(TABLE[k])
    assert [int(j) for j in result["used"]] == USED[k]
    weights = {code: exact(weight) * 8 for code, weight in zip(codes, result["weights"])}
    assert weights == {parse(code): eighths for code, eighths in TABLE[k]}


# nodes and plates

@pytest.mark.parametrize("n,k", RATIOS, ids=map(ratio_id, RATIOS))
def test_nodes_and_plates(n, k):
    result = exb(n, k)
    volts = voltages_of(result)
    rows = zip(codes_of(result), result["nodes"], result["plates"], result["selects"])
    for code, nodes, plates, selects in rows:
        nodes = [exact(node) for node in nodes]
        plates = [plate_of(plate) for plate in plates]
        expected = [Fraction(code[0])]
        for j in range(1, n + 1):
            expected.append(expected[-1] + code[j] * volts[f"C{j}"])
        assert nodes == expected, f"nodes of {code}"
        assert nodes[-1] == volts["VOUT"]
        assert all(0 <= node <= 1 for node in nodes), f"{code} leaves the rails: {nodes}"

        bits = [code[0]]
        for j, plate in enumerate(plates, 1):
            if code[j]:
                assert plate == ("+1" if code[j] > 0 else "-1"), f"C{j} of {code}"
            else:
                top, bottom = nodes[j] + volts[f"C{j}"], nodes[j] - volts[f"C{j}"]
                assert plate == ("B" if top <= 1 else "T"), f"parked C{j} of {code}"
                assert 0 <= (top if plate == "B" else bottom) <= 1, f"floating plate of C{j} of {code}"
            bits += SELECT_BITS[plate]
        assert [int(bit) for bit in selects] == bits, f"selects of {code}"


def test_all_codes_within_rails():
    checked = 0
    for k in range(1, 8):
        codes = sorted(all_codes(3, k))
        used = used_capacitors(codes)
        solution, _ = solve(*voltage_system(codes, used))
        volts = {j: Fraction(1, 2**j) for j in range(1, 4)} | dict(zip(used, solution))
        for code in codes:
            node = Fraction(code[0])
            for j in range(1, 4):
                if code[j]:
                    node += code[j] * volts[j]
                    assert 0 <= node <= 1, f"{code} of {k}/8 puts n{j} at {node}"
                else:
                    assert node + volts[j] <= 1 or node - volts[j] >= 0, f"{code} of {k}/8 cannot park C{j}"
            checked += 1
    assert checked == 26
    assert sum(len(exb(3, k)["codes"]) for k in range(1, 8)) == checked


# frame

@pytest.mark.parametrize("n,k", RATIOS, ids=map(ratio_id, RATIOS))
def test_frame(n, k):
    result = exb(n, k)
    codes = codes_of(result)
    weights = [exact(weight) for weight in result["weights"]]
    frame = [int(step) for step in result["frame"]]
    length = math.lcm(*(weight.denominator for weight in weights))
    assert len(frame) == length <= 8
    for index, weight in enumerate(weights):
        assert frame.count(index) == weight * length, f"steps of {codes[index]}"

    misses = []
    for j, (achieved, most) in enumerate(result["changes"], 1):
        digits = [codes[step][j] for step in frame]
        assert int(achieved) == direction_changes(digits), f"C{j}"
        assert int(most) == 2 * min(digits.count(1), digits.count(-1)), f"C{j}"
        if int(achieved) < int(most):
            misses.append(f"{k}/{2**n} C{j}: {achieved} of {most}")
    if misses:
        print("direction changes short of the most:", *misses, sep="\n  ")
        warnings.warn(f"direction changes short of the most: {'; '.join(misses)}")


# bad input

def named(token):
    return re.compile(rf"(?<![\w/.-]){re.escape(token)}(?![\w/.])")


REFUSED = [
    (["3", "0/8"], "0/8"),
    (["3", "8/8"], "8/8"),
    (["3", "9/8"], "9/8"),
    (["0", "1/1"], "0"),
    (["4", "1/16"], "4"),
    (["x", "1/8"], "x"),
    (["3", "3/x"], "3/x"),
    (["3", "x/8"], "x/8"),
    (["3", "3"], "3"),
    (["3", "3/8/1"], "3/8/1"),
    (["3", ""], '""'),
    (["3", "-3/8"], "-3/8"),
    (["3", "3.0/8"], "3.0/8"),
    (["3", "03/8"], "03/8"),
    (["3", "3/4"], "3/4"),
    (["3", "1/6"], "1/6"),
    (["3", "3/8", "-bogus", "1"], "-bogus"),
    (["3", "3/8", "-vin"], "-vin"),
    (["3", "3/8", "-iload", "1m"], "-rloop"),
    (["3", "3/8", *load(drop=["rloop"])], "-rloop"),
    (["3", "3/8", *load(iload="-1m")], "-iload"),
    (["3", "3/8", *load(tdead="1u")], "-tdead"),
    (["3", "3/8", *load(tdead="2u")], "-tdead"),
] + [
    (["3", "3/8", *load(**{option: value})], f"-{option}")
    for option in ("fstep", "cfly", "cout", "rloop")
    for value in ("0", "-1")
]


@pytest.mark.parametrize("args,token", REFUSED, ids=[" ".join(arg or '""' for arg in args) for args, _ in REFUSED])
def test_refused(args, token):
    result = driver(*args)
    output = result.stdout + result.stderr
    assert result.returncode == 1, output
    assert "ERROR: meekap::exb:" in output
    assert named(token).search(output), f"the message does not name {token}: {output}"


# the driver adds -quiet, so these two are called in tcl directly
def test_option_without_value_refused(tmp_path):
    message = refusal(tmp_path, "meekap::exb 3 3/8 -vin")
    assert message.startswith("meekap::exb:") and named("-vin").search(message), message
    assert "-quiet" not in message, message


def test_missing_fraction_refused(tmp_path):
    message = refusal(tmp_path, "meekap::exb 3")
    assert message.startswith("meekap::exb:"), message


def test_tdead_just_under_step_accepted():
    assert "steady" in exb(3, 3, *load(tdead="0.999u"))


# loaded steady state

@pytest.mark.parametrize("k", range(1, 8))
def test_unloaded_steady_state(k):
    result = exb(3, k, *load(iload="0"))
    start = result["steady"]["start"]
    volts = voltages_of(result)
    assert set(start) == {f"C{j}" for j in result["used"]} | {"VOUT"}
    for name, value in start.items():
        assert abs(float(value) - float(volts[name]) * VIN) < 1e-9, name


@pytest.mark.parametrize("first,second", [("5", "20"), ("20", "5")])
def test_rout_grows_with_rloop(first, second):
    routs = [float(exb(3, 3, *load(rloop=r))["steady"]["rout"]) for r in (first, second)]
    assert min(routs) > 0, routs
    assert (routs[0] < routs[1]) == (float(first) < float(second)), routs


@pytest.mark.parametrize("k", range(1, 8))
def test_loaded_vout_start_below_ideal(k):
    start = exb(3, k, *load())["steady"]["start"]
    assert float(start["VOUT"]) < k / 8 * VIN


# in magic

def tcl_dict(text):
    words = text.split()
    return dict(zip(words[::2], words[1::2]))


def test_magic_matches_tclsh(tmp_path):
    output = tmp_path / "voltages.txt"
    script = tmp_path / "exb_magic.tcl"
    script.write_text(
        "package require meekap\n"
        "set result [meekap::exb 3 3/8 -quiet]\n"
        f"set handle [open {{{output}}} w]\n"
        "puts $handle [dict get $result voltages]\n"
        "close $handle\n"
        "quit -noprompt\n"
    )
    environment = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    result = run(["magic", "-dnull", "-noconsole", "-T", "ihp-sg13g2", str(script)], cwd=ROOT, env=environment)
    assert output.exists(), f"magic wrote no voltages: {result.stdout[-2000:]}{result.stderr[-2000:]}"
    in_magic = {name: exact(value) for name, value in tcl_dict(output.read_text()).items()}
    assert in_magic == voltages_of(exb(3, 3))


# inner steps, each in both orders or just past its limit

def tcl_lines(tmp_path, body):
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


@pytest.mark.parametrize("k", [3, 5])
def test_frame_search_ignores_code_order(tmp_path, k):
    lines = tcl_lines(tmp_path, f"""
        set result [meekap::exb 3 {k}/8 -quiet]
        set codes [lreverse [dict get $result codes]]
        set weights [lreverse [lmap w [dict get $result weights] {{meekap::exb::FracOf $w}}]]
        set frame [meekap::exb::Frame test {k}/8 $codes $weights]
        puts [dict get $frame changes]
        puts [lmap step [dict get $frame steps] {{lindex $codes $step}}]
    """)
    changes = [tuple(map(int, pair.split())) for pair in re.findall(r"\{([^}]*)\}", lines[0])]
    assert changes and all(achieved == most for achieved, most in changes), lines[0]
    played = re.findall(r"\{([^}]*)\}", lines[1])
    result = exb(3, k)
    for code, weight in zip(result["codes"], result["weights"]):
        assert played.count(" ".join(map(str, code))) == exact(weight) * 8


@pytest.mark.parametrize("rows, rhs", [("{{0 1} {1 0}}", "{2 3}"), ("{{1 0} {0 1}}", "{3 2}")])
def test_float_solve_pivots(tmp_path, rows, rhs):
    values = tcl_lines(tmp_path, f"puts [meekap::exb::SolveFloat test {rows} {rhs}]")[0].split()
    assert [float(value) for value in values] == [3.0, 2.0]


def test_float_solve_refuses_singular(tmp_path):
    message = refusal(tmp_path, "meekap::exb::SolveFloat test {{1 2} {2 4}} {1 2}")
    assert "no single loaded steady state" in message


@pytest.mark.parametrize("row, expected", [("{1 2}", ["1/5", "2/5"]), ("{2 1}", ["2/5", "1/5"]), ("{1 1}", ["1/2", "1/2"])])
def test_least_norm(tmp_path, row, expected):
    lines = tcl_lines(tmp_path, f"""
        namespace path ::meekap::exact
        lassign [SolveAll [Matrix {{{row}}}] [list [Frac 1]]] particular basis
        puts [lmap x [LeastNorm $particular $basis] {{Text $x}}]
    """)
    assert lines[0].split() == expected


def test_rank_refuses_inconsistent_codes(tmp_path):
    message = refusal(tmp_path, """
        set codes [concat [dict get [meekap::exb 3 3/8 -quiet] codes] {{0 1 0 1}}]
        lassign [meekap::exb::VoltageSystem $codes {1 2 3}] matrix rhs
        meekap::exb::SolveVoltages test 3/8 $matrix $rhs {1 2 3}
    """)
    assert "rank(A) = 4 but the augmented matrix has rank 5" in message


def test_rank_refuses_open_voltages(tmp_path):
    message = refusal(tmp_path, """
        set codes [lrange [dict get [meekap::exb 3 3/8 -quiet] codes] 0 2]
        lassign [meekap::exb::VoltageSystem $codes {1 2 3}] matrix rhs
        meekap::exb::SolveVoltages test 3/8 $matrix $rhs {1 2 3}
    """)
    assert "rank(A) = 3 with 4 unknowns" in message


# 3/8 has resolution 3 and needs four codes: dropping one of its five still
# passes the count, dropping two does not
@pytest.mark.parametrize("dropped, refused", [(1, False), (2, True)])
def test_code_count_limit(tmp_path, dropped, refused):
    result = tcl(tmp_path, f"""
        rename meekap::exb::Spawn meekap::exb::FullSpawn
        proc meekap::exb::Spawn {{binary}} {{
            return [lrange [meekap::exb::FullSpawn $binary] 0 end-{dropped}]
        }}
        if {{[catch {{meekap::exb 3 3/8 -quiet}} message]}} {{
            puts $message
            exit 1
        }}
    """)
    if refused:
        assert result.returncode == 1 and "spawned 3 codes, fewer than the 4" in result.stdout
    else:
        assert "fewer than" not in result.stdout


# a frame of eight steps is the longest that exb3 plays
@pytest.mark.parametrize("weights, refused", [("{{1 8} {7 8}}", False), ("{{1 16} {15 16}}", True)])
def test_frame_length_limit(tmp_path, weights, refused):
    result = tcl(tmp_path, f"""
        if {{[catch {{meekap::exb::Frame test x/8 {{{{0 1 0 0}} {{1 -1 0 0}}}} {weights}}} message]}} {{
            puts $message
            exit 1
        }}
        puts [llength [dict get $message steps]]
    """)
    if refused:
        assert result.returncode == 1 and "frame of 16 steps, more than 8" in result.stdout
    else:
        assert result.returncode == 0 and result.stdout.split() == ["8"], result.stdout + result.stderr
