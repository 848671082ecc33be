import functools
import json
import os
import re
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

import tools
from tools import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "chain.sp"
DRIVER = ROOT / "tests" / "cases" / "exb_json.tcl"
INCLUDE = "exb3_frames.inc"
TIMEOUT = 120

SELECTS = ["A0", "L1", "H1", "L2", "H2", "L3", "H3"]
RATIOS = range(1, 8)
PERIOD = 8
FSTEP = 10e6
VHIGH = 1.2
VIN = 3.3
RSW = 200
CODES = [1, 3, 4, 7]
LOADS = ["200u", "20u"]
LOAD = {"-fstep": "10meg", "-cfly": "100p", "-cout": "200p", "-vin": "3.3"}
DECK_VALUES = {"fstep": "10meg", "rsw": str(RSW), "cfly": "100p", "cout": "200p", "vin": "3.3", "vhigh": str(VHIGH)}

# every select crosses vhigh/2 halfway through its edge, so each switch
# changes tedge/2 after its step starts and every step still lasts 1/fstep.
# the deck reads the state at m*8/fstep + tedge/2, the instant the frame
# starts. only the first tedge/2 of a run still plays the last step of the
# frame from the .ic state, which moves it by i*tedge/2/cfly with i the loop
# current at the end of the frame, under 0.1 mV in these cases
TEDGE = 1e-10

PERIODIC_FRAMES = 3
PERIODIC_LIMIT = 1e-3
SETTLE_FRAMES = 12
SETTLED = 0.5e-3
SETTLE_LIMIT = 5e-3

PLAYER = """exb3 frames of every ratio, for the test to sample
.include {include}
{instances}
.tran {tmax} {stop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
wrdata frames.txt {vectors}
.endc
.end
"""


def run(command, **options):
    return tools.run(command, TIMEOUT, **options)


@functools.cache
def exb(k, *options):
    result = run(["tclsh", str(DRIVER), "3", f"{k}/8", "-quiet", *options], cwd=ROOT)
    assert result.returncode == 0, f"exb 3 {k}/8 failed: {result.stdout}{result.stderr}"
    found = json.loads(result.stdout)
    found["frame"] = [int(index) for index in found["frame"]]
    found["selects"] = [[int(bit) for bit in bits] for bits in found["selects"]]
    return found


def steady(k, iload, rloop=7 * RSW):
    options = dict(LOAD, **{"-iload": iload, "-rloop": str(rloop)})
    return exb(k, *(word for pair in options.items() for word in pair))


def generate(path):
    script = path.parent / "generate.tcl"
    script.write_text(f"lappend auto_path {{{ROOT / 'tcl'}}}\npackage require meekap\nmeekap::exb_spice {{{path}}}\n")
    result = run(["tclsh", str(script)], cwd=path.parent)
    assert result.returncode == 0, f"meekap::exb_spice failed: {result.stdout}{result.stderr}"
    assert path.is_file(), "meekap::exb_spice wrote no include"
    return path.read_text()


@pytest.fixture(scope="module")
def include(tmp_path_factory):
    return generate(tmp_path_factory.mktemp("include") / INCLUDE)


def ngspice(folder, deck):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = run(["ngspice", "-b", deck], cwd=folder, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice ended with code {result.returncode}\n{log[-3000:]}")
    return log


# frames played by the include

def play(folder, text, steps=2 * PERIOD):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / INCLUDE).write_text(text)
    instances = []
    vectors = []
    for k in RATIOS:
        nodes = [f"step_{k}"] + [f"{name.lower()}_{k}" for name in SELECTS]
        instances.append(f"x{k} {' '.join(nodes)} exb3_frames code={k} fstep={FSTEP!r} vhigh={VHIGH} tedge={TEDGE!r}")
        vectors += [f"v({node})" for node in nodes]
    deck = PLAYER.format(include=INCLUDE, instances="\n".join(instances), tmax=0.01 / FSTEP,
                         stop=steps / FSTEP, vectors=" ".join(vectors))
    (folder / "frames.sp").write_text(deck)
    ngspice(folder, "frames.sp")
    names = (folder / "frames.txt").read_text().split("\n", 1)[0].split()
    data = np.loadtxt(folder / "frames.txt", skiprows=1)
    assert names[1:] == vectors and data.shape[1] == len(names), f"frames.txt has columns {names}"
    time = data[:, 0]
    return {name: (time, data[:, column]) for column, name in enumerate(names) if column > 0}


def level(waves, node, at):
    time, values = waves[f"v({node})"]
    return float(np.interp(at, time, values))


def frame_mismatches(waves, steps=2 * PERIOD):
    step = 1 / FSTEP
    wrong = []
    for k in RATIOS:
        result = exb(k)
        frame = result["frame"]
        if len(frame) not in (2, 4, 8):
            wrong.append(f"{k}/8: frame of {len(frame)} steps")
            continue
        for s in range(steps):
            start = s * step
            bits = result["selects"][frame[s % len(frame)]]
            expected = [(f"step_{k}", start + step / 4, 0), (f"step_{k}", start + 3 * step / 4, VHIGH),
                        (f"step_{k}", start + step / 2 + TEDGE / 2, VHIGH / 2)]
            if s > 0:
                expected.append((f"step_{k}", start + TEDGE / 2, VHIGH / 2))
            for name, bit in zip(SELECTS, bits):
                node = f"{name.lower()}_{k}"
                expected.append((node, start + step / 2, bit * VHIGH))
                before = result["selects"][frame[(s - 1) % len(frame)]][SELECTS.index(name)]
                if s > 0 and before != bit:
                    expected.append((node, start + TEDGE / 2, VHIGH / 2))
            for node, at, value in expected:
                found = level(waves, node, at)
                if abs(found - value) > 0.01 * VHIGH:
                    wrong.append(f"{k}/8 step {s}: {node} = {found:.3f} V at {at * 1e9:.2f} ns, not {value:.2f} V")
    return wrong


def flip(text, name, step, k):
    lines = text.split("\n")
    first = next(index for index, line in enumerate(lines) if line.startswith(f"v{name.lower()} {name} 0 pwl("))
    places = [(first + 1 + step, [2, 4])]
    if step == PERIOD - 1:
        places.append((first, [-1]))
    for index, fields in places:
        words = lines[index].split(" ")
        for field in fields:
            word = words[field]
            tail = ")" if word.endswith(")") else ""
            word = word[: len(word) - len(tail)]
            codes = set() if word == "0" else {int(code) for code in re.findall(r"code==(\d+)", word)}
            assert word == "0" or word == "{vhigh*(" + "||".join(f"code=={c}" for c in sorted(codes)) + ")}", word
            codes ^= {k}
            words[field] = ("{vhigh*(" + "||".join(f"code=={c}" for c in sorted(codes)) + ")}" if codes else "0") + tail
        lines[index] = " ".join(words)
    return "\n".join(lines)


def test_include_is_generated_alike(tmp_path, include):
    first = tmp_path / "first" / INCLUDE
    second = tmp_path / "second" / INCLUDE
    for path in (first, second):
        path.parent.mkdir()
        generate(path)
    assert first.read_bytes() == second.read_bytes()
    lines = include.splitlines()
    assert lines[0] == "* generated by tcl/generate.tcl from meekap::exb; edit the generator, not this file"
    assert lines[1] == ".subckt exb3_frames STEP A0 L1 H1 L2 H2 L3 H3 params: code=4 fstep=10meg vhigh=1.2 tedge=1n"
    assert lines[-1] == ".ends exb3_frames"
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1


# meekap::exb is wrapped so that 5/8 comes back garbled
@pytest.mark.parametrize("garble, message", [
    ("dict set exb frame {0 1 2}", "frame of 5/8 has 3 steps"),
    ("lset selects 0 {0 1 2 0 1 0 1}; dict set exb selects $selects", "has select bits \"0 1 2 0 1 0 1\""),
    ("lset selects 0 {0 1 0 1 0 1}; dict set exb selects $selects", "has select bits \"0 1 0 1 0 1\""),
], ids=["frame", "bit", "bits"])
def test_garbled_frame_is_refused(tmp_path, garble, message):
    path = tmp_path / INCLUDE
    script = tmp_path / "garbled.tcl"
    script.write_text(f"""lappend auto_path {{{ROOT / 'tcl'}}}
package require meekap
rename meekap::exb meekap::exb_original
proc meekap::exb {{args}} {{
    set exb [meekap::exb_original {{*}}$args]
    set selects [dict get $exb selects]
    if {{[lindex $args 1] eq "5/8"}} {{
        {garble}
    }}
    return $exb
}}
if {{[catch {{meekap::exb_spice {{{path}}}}} message]}} {{
    puts "ERROR: $message"
    exit 1
}}
""")
    result = run(["tclsh", str(script)], cwd=tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("ERROR: meekap::exb_spice: ") and message in result.stdout, result.stdout
    assert not path.exists()


def test_include_plays_frames(tmp_path, include):
    waves = play(tmp_path, include)
    assert frame_mismatches(waves) == []


# one case flips 0 to 1, another 1 to 0, one the last step, which also
# starts the waveform
@pytest.mark.parametrize("k, name, step", [(1, "A0", 0), (3, "H2", 5), (7, "L3", 7)])
def test_flipped_select_is_found(tmp_path, include, k, name, step):
    frame = exb(k)["frame"]
    bit = exb(k)["selects"][frame[step % len(frame)]][SELECTS.index(name)]
    broken = flip(include, name, step, k)
    assert broken != include
    wrong = frame_mismatches(play(tmp_path, broken))
    flipped = [f"{k}/8 step {s}: {name.lower()}_{k} = " for s in (step, step + PERIOD)]
    assert wrong, "the flipped select passed"
    for prefix in flipped:
        assert any(line.startswith(prefix) and line.endswith(f"not {bit * VHIGH:.2f} V") for line in wrong), prefix
    assert all(f": {name.lower()}_{k} = " in line for line in wrong), wrong


# loaded steady state against the switch-resistor model

def chain(folder, include, **values):
    deck = DECK.read_text()
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*\s){name}=\S+", re.MULTILINE)
        deck, count = pattern.subn(rf"\g<1>{name}={value}", deck)
        assert count == 1, f"chain.sp has {count} parameters {name}"
    (folder / "chain.sp").write_text(deck)
    if include is not None:
        (folder / INCLUDE).write_text(include)
    log = ngspice(folder, "chain.sp")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    frames = int(values["frames"])
    names = [f"{name}_{m}" for m in range(frames + 1) for name in ("c1", "c2", "c3", "vout")] + ["mean_vout"]
    missing = [name for name in names if name not in printed]
    assert not missing, f"chain.sp printed no {missing}\n{log[-3000:]}"
    return {name: float(printed[name]) for name in names}


def state(result, m):
    return {name: result[f"{name}_{m}"] for name in ("c1", "c2", "c3", "vout")}


def steady_start(k, iload, rloop=7 * RSW):
    result = steady(k, iload, rloop)
    start = {f"c{j}": float(Fraction(result["voltages"][f"C{j}"])) * VIN for j in (1, 2, 3)}
    start.update({name.lower(): float(value) for name, value in result["steady"]["start"].items()})
    return start, [f"c{j}" for j in result["used"]] + ["vout"]


def run_chain(folder, include, k, iload, frames, start):
    values = dict(DECK_VALUES, code=k, iload=iload, tedge=f"{TEDGE!r}", frames=frames)
    values.update({f"ic_{name}": f"{value!r}" for name, value in start.items()})
    return chain(folder, include, **values)


def distance(found, expected, names):
    return max(abs(found[name] - expected[name]) for name in names)


def periodic_mismatches(result, start, mean):
    wrong = []
    for m in range(PERIODIC_FRAMES + 1):
        for name, value in state(result, m).items():
            if abs(value - start[name]) > PERIODIC_LIMIT:
                wrong.append(f"frame {m}: {name} = {value:.6f} V, steady start {start[name]:.6f} V")
    if abs(result["mean_vout"] - mean) > PERIODIC_LIMIT:
        wrong.append(f"mean of VOUT {result['mean_vout']:.6f} V, steady {mean:.6f} V")
    return wrong


@pytest.mark.parametrize("iload", LOADS)
@pytest.mark.parametrize("k", CODES)
def test_steady_state_is_periodic(tmp_path, include, k, iload):
    start, _ = steady_start(k, iload)
    result = run_chain(tmp_path, include, k, iload, PERIODIC_FRAMES, start)
    mean = float(steady(k, iload)["steady"]["mean_vout"])
    wrong = periodic_mismatches(result, start, mean)
    assert not wrong, "\n".join(wrong)


# expectations moved just past the limit, up for c1 and the mean, down for vout
def test_periodic_check_finds_offset(tmp_path, include):
    start, _ = steady_start(4, "200u")
    result = run_chain(tmp_path, include, 4, "200u", PERIODIC_FRAMES, start)
    mean = float(steady(4, "200u")["steady"]["mean_vout"])
    moved = dict(start, c1=start["c1"] + 1.1e-3, vout=start["vout"] - 1.1e-3)
    wrong = periodic_mismatches(result, moved, mean + 1.1e-3)
    labels = [line.split(" = ")[0] if line.startswith("frame") else "mean" for line in wrong]
    assert labels == [f"frame {m}: {name}" for m in range(PERIODIC_FRAMES + 1) for name in ("c1", "vout")] + ["mean"]


# from all capacitors at 0 V the model finds its own steady state, which a
# doubled loop resistance or a swapped sign in meekap::exb would miss by far
# more than the limit
@pytest.mark.parametrize("iload", LOADS)
@pytest.mark.parametrize("k", CODES)
def test_model_settles_to_steady_state(tmp_path, include, k, iload):
    start, used = steady_start(k, iload)
    result = run_chain(tmp_path, include, k, iload, SETTLE_FRAMES, {name: 0 for name in start})
    final = state(result, SETTLE_FRAMES)
    assert distance(final, state(result, SETTLE_FRAMES - 1), used) < SETTLED, "model still moving"
    assert distance(final, start, used) <= SETTLE_LIMIT, f"settled at {final}, steady start {start}"
    if iload == "200u":
        doubled, _ = steady_start(k, iload, rloop=14 * RSW)
        assert distance(final, doubled, used) > SETTLE_LIMIT, "the check misses a doubled loop resistance"


def test_missing_include_fails(tmp_path):
    with pytest.raises(SimulationError, match=INCLUDE):
        run_chain(tmp_path, None, 4, "200u", 1, {"c1": 1.65, "c2": 0.825, "c3": 0.4125, "vout": 1.65})


@pytest.mark.parametrize("code", ["0", "8", "3.5"])
def test_code_outside_ratios_fails(tmp_path, include, code):
    with pytest.raises(SimulationError):
        run_chain(tmp_path, include, code, "200u", 1, {"c1": 1.65, "c2": 0.825, "c3": 0.4125, "vout": 1.65})
