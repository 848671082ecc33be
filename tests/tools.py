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


def number(text):
    if not NUMBER.fullmatch(text):
        raise ValueError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value
