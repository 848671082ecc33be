#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

PAIRS = ["a0", "l1", "h1", "l2", "h2", "l3", "h3"]
ON_AT_ZERO = {"low", "b"}
ON_AT_ONE = {"high", "t"}
NEAR = 10e-9
GATE = re.compile(r"^v\(g([np])_(a0|[lh][123])_(low|high|b|t)\)$")


class WaveError(Exception):
    pass


def read_waves(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise WaveError(f"{path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or len(set(names)) != len(names):
        raise WaveError(f"{path}: the first line is no header of unique names that starts with time")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: a field is not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: a value is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise WaveError(f"{path}:{number}: time does not increase")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveError(f"{path} holds fewer than two time points")
    return dict(zip(names, columns))


def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise WaveError(f"time {at:.4g} s lies outside the waveform")
    lo, hi = 0, len(time) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if time[mid] <= at:
            lo = mid
        else:
            hi = mid
    span = time[hi] - time[lo]
    return wave[lo] + (wave[hi] - wave[lo]) * (at - time[lo]) / span


# times at which wave crosses level in the given sense, between start and end
def crossings(time, wave, level, rising, start, end):
    found = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] >= end:
            continue
        a, b = wave[i - 1] - level, wave[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            at = time[i - 1] + (time[i] - time[i - 1]) * a / (a - b)
            if start <= at < end:
                found.append(at)
    return found


def gates(waves):
    found = {}
    for name in waves:
        match = GATE.match(name)
        if match:
            kind, pair, side = match.groups()
            if (pair == "a0") != (side in {"low", "high"}):
                raise WaveError(f"{name} names no switch")
            found[name] = (kind, PAIRS.index(pair), side in ON_AT_ONE)
    return found


def measure(waves, steps, after):
    for name in ["time", "v(vin)", "v(vddl)", "v(in0)"] + [f"v(in{bit + 1})" for bit in range(7)]:
        if name not in waves:
            raise WaveError(f"no waveform {name}")
    time = waves["time"]
    switch_gates = gates(waves)
    if len(switch_gates) != 26:
        raise WaveError(f"{len(switch_gates)} switch gate waveforms, not 26")

    vin = waves["v(vin)"][0]
    vddl = waves["v(vddl)"][0]
    band = 0.1 * vin
    edges = crossings(time, waves["v(in0)"], vddl / 2, True, time[0], time[-1])
    if len(edges) != steps:
        raise WaveError(f"{len(edges)} rising edges of STEP, not {steps}")
    if time[-1] < edges[-1] + after:
        raise WaveError(f"the waveform ends less than {after:.4g} s after the last edge")

    results = []
    codes_right = True
    # selects that change within NEAR of an edge were moved at the setup
    # or hold limit, and each such step must load the code of the edge
    limits = {"setup": {"rise": False, "fall": False, "right": True},
              "hold": {"rise": False, "fall": False, "right": True}}
    for k, edge in enumerate(edges):
        step_right = True
        end = edges[k + 1] if k + 1 < len(edges) else time[-1]
        code = [value_at(time, waves[f"v(in{bit + 1})"], edge) > vddl / 2 for bit in range(7)]
        latest_off, earliest_on = None, None
        for name, (kind, bit, on_at_one) in switch_gates.items():
            wave = waves[name]
            off_level = 0.0 if kind == "n" else vin
            on_level = vin - off_level
            threshold = off_level + band if kind == "n" else off_level - band
            before = value_at(time, wave, edge)
            after = value_at(time, wave, end)
            for level in (before, after):
                if min(abs(level - off_level), abs(level - on_level)) > band:
                    raise WaveError(f"{name} is between its levels at {edge:.4g} or {end:.4g} s")
            was_on = abs(before - on_level) < band
            is_on = abs(after - on_level) < band
            if is_on != (code[bit] == on_at_one):
                step_right = False
            # toward off is falling for an nmos gate and rising for a pmos gate
            leaving = crossings(time, wave, threshold, kind == "n", edge, end)
            reaching = crossings(time, wave, threshold, kind != "n", edge, end)
            if was_on and not is_on:
                if reaching:
                    latest_off = max(reaching[-1], latest_off if latest_off is not None else -math.inf)
            elif not was_on and leaving:
                earliest_on = min(leaving[0], earliest_on if earliest_on is not None else math.inf)
        codes_right = codes_right and step_right
        for bit in range(7):
            select = waves[f"v(in{bit + 1})"]
            for name, before_edge, after_edge in (("setup", edge - NEAR, edge), ("hold", edge, edge + NEAR)):
                for sense, rising in (("rise", True), ("fall", False)):
                    if crossings(time, select, vddl / 2, rising, before_edge, after_edge):
                        limits[name][sense] = True
                        limits[name]["right"] = limits[name]["right"] and step_right
        gap = None
        if latest_off is not None and earliest_on is not None:
            gap = earliest_on - latest_off
        results.append((k + 1, gap))
    limits_right = {name: found["rise"] and found["fall"] and found["right"] for name, found in limits.items()}
    return results, codes_right, limits_right


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waves", nargs="?")
    parser.add_argument("--steps", type=int, required=True)
    parser.add_argument("--after", type=float, required=True)
    options = parser.parse_args()
    path = options.waves or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "deadtime.txt")
    try:
        results, codes_right, limits_right = measure(read_waves(path), options.steps, options.after)
    except WaveError as error:
        print(f"deadtime: {error}", file=sys.stderr)
        return 1
    measured = [(step, gap) for step, gap in results if gap is not None]
    if not measured:
        print("deadtime: no step has both an off-going and an on-going gate", file=sys.stderr)
        return 1
    for step, gap in measured:
        print(f"gap_step{step}_ns = {gap * 1e9:.4f}")
    step, least = min(measured, key=lambda item: item[1])
    print(f"dead_step = {step}")
    print(f"dead_min_ns = {least * 1e9:.4f}")
    print(f"code_ok = {1 if codes_right else 0}")
    print(f"select_setup_ok = {1 if limits_right['setup'] else 0}")
    print(f"select_hold_ok = {1 if limits_right['hold'] else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
