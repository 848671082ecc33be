import math
import re
import subprocess

import pytest

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SimulationError(Exception):
    pass


def run(command, timeout, **options):
    try:
        return subprocess.run(
            command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=timeout, **options
        )
    except FileNotFoundError:
        pytest.fail(f"{command[0]} is not installed")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{command[0]} did not finish within {timeout} s")


# stand-in cells that change state only at analog time points need a finer
# largest step than a deck's own
def fine_steps(body, step="0.1n"):
    stepped = re.sub(r"^(\s*tran \S+ \S+ 0) \S+$", rf"\1 {step}", body, flags=re.M)
    assert stepped != body, "the deck has no tran line with a largest step"
    return stepped


# the stand-in cells of tests/cases with their data and clock delays set
def with_delays(cells, data_delay, clock_delay):
    cells = re.sub(r"\.param data_delay = \S+", f".param data_delay = {data_delay}n", cells)
    return re.sub(r"\.param clock_delay = \S+", f".param clock_delay = {clock_delay}n", cells)


# the figures that ngspice printed as "name = value", for names that match
def printed(output, names):
    found = {}
    for line in output.splitlines():
        match = re.match(rf"^({names}) = (\S+)$", line.strip())
        if match:
            found[match[1]] = number(match[2])
    return found


def number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value
