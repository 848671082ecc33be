#!/usr/bin/env python3
import sys

# step 4 of benches/deadtime.sp, from code 0010000 to 1100000 (A0 L1 H1 ...):
# A0 and L1 go to 1 and H1 to 0, so these gates go off and these go on
OFF_GOING = ["gn_a0_low", "gn_l1_b", "gp_l1_b", "gn_h1_t", "gp_h1_t"]
ON_GOING = ["gp_a0_high", "gn_l1_t", "gp_l1_t", "gn_h1_b", "gp_h1_b"]
STEP = 4


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


# first time after start at which wave passes level going the given way
def first_crossing(time, wave, level, upward, start):
    for i in range(1, len(time)):
        if time[i] <= start:
            continue
        below_before, below_after = wave[i - 1] < level, wave[i] < level
        if (upward and below_before and not below_after) or (not upward and not below_before and below_after):
            at = time[i - 1] + (level - wave[i - 1]) * (time[i] - time[i - 1]) / (wave[i] - wave[i - 1])
            if at > start:
                return at
    raise ValueError(f"no crossing of {level} after {start}")


def gap(waves):
    time = waves["time"]
    vin = waves["v(vin)"][0]
    half_vddl = waves["v(vddl)"][0] / 2
    edge = time[0]
    for _ in range(STEP):
        edge = first_crossing(time, waves["v(in0)"], half_vddl, True, edge)
    # an nmos gate is off at 0 V and a pmos gate at VIN; 10% of VIN from there
    off_times = []
    for name in OFF_GOING:
        wave = waves[f"v({name})"]
        if name.startswith("gn"):
            off_times.append(first_crossing(time, wave, 0.1 * vin, False, edge))
        else:
            off_times.append(first_crossing(time, wave, 0.9 * vin, True, edge))
    on_times = []
    for name in ON_GOING:
        wave = waves[f"v({name})"]
        if name.startswith("gn"):
            on_times.append(first_crossing(time, wave, 0.1 * vin, True, edge))
        else:
            on_times.append(first_crossing(time, wave, 0.9 * vin, False, edge))
    return min(on_times) - max(off_times)


if __name__ == "__main__":
    print(f"gap_step{STEP}_ns = {gap(read_wave(sys.argv[1])) * 1e9:.4f}")
