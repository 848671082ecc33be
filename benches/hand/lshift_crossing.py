#!/usr/bin/env python3
import math
import sys

COLUMNS = ["time", "v(in)", "v(out)", "v(outb)", "v(vddl)", "v(vin)"]

# name: output column, output direction, input direction
DELAYS = {
    "t_rise_ns": ("v(out)", "rise", "rise"),
    "t_fall_ns": ("v(out)", "fall", "fall"),
    "t_outb_rise_ns": ("v(outb)", "rise", "fall"),
    "t_outb_fall_ns": ("v(outb)", "fall", "rise"),
}


def read_wave(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")

    wave = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number} holds {field} for {name}")
            wave[name].append(value)

    time = wave["time"]
    if len(time) < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path} has time points that do not rise")
    return wave


# the first time after `after` at which values pass level in direction, interpolated
def crossing(time, values, level, direction, after):
    for k in range(len(time) - 1):
        if time[k + 1] <= after:
            continue
        low, high = values[k], values[k + 1]
        if direction == "rise":
            passed = low < level <= high
        elif direction == "fall":
            passed = low > level >= high
        else:
            raise ValueError(f"unknown direction {direction!r}")
        if passed:
            moment = time[k] + (level - low) / (high - low) * (time[k + 1] - time[k])
            if moment > after:
                return moment
    raise ValueError(f"no {direction} through {level:.4g} V after {after:.4g} s")


def delays(wave):
    time = wave["time"]
    half_vddl = wave["v(vddl)"][0] / 2
    half_vin = wave["v(vin)"][0] / 2
    start = {direction: crossing(time, wave["v(in)"], half_vddl, direction, 0.0) for direction in ("rise", "fall")}
    result = {}
    for name, (column, direction, cause) in DELAYS.items():
        result[name] = (crossing(time, wave[column], half_vin, direction, start[cause]) - start[cause]) * 1e9
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: lshift_crossing.py WAVE", file=sys.stderr)
        return 2
    try:
        result = delays(read_wave(arguments[0]))
    except (OSError, ValueError) as error:
        print(f"lshift_crossing: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
