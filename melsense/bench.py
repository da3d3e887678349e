"""What the project's command benches share: their error, the environment
signoff gives them, the lines of an ngspice log that mean a failed run, and the
`name = number` lines a deck prints.

A bench run by signoff gets $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR;
one started by hand without them stops with BenchError. A log holding any line
that ERROR matches, or an exit code other than 0, is a failed simulation.
"""

from __future__ import annotations

import math
import os
import re

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|singular matrix|no such command|"
                   r"Unable to open|^Undefined parameter|failed!|is not a valid .* line|"
                   r"could not find|unknown subckt|unknown device", re.M | re.I)
VALUE = re.compile(r"^\s*([\w()]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class BenchError(RuntimeError):
    """A bench that can't run or can't read what it ran."""


def env(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff")
    return value


def failures(log: str) -> list[str]:
    """The lines of an ngspice log that mean the run failed."""
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def check(log: str, code: int, what: str) -> None:
    bad = failures(log)
    if code != 0 or bad:
        raise BenchError(f"{what} failed: {bad[0] if bad else f'exit {code}'}")


def values(text: str) -> dict[str, float]:
    """{name: number} of the `name = number` lines, names in lower case; the first of each counts."""
    out: dict[str, float] = {}
    for key, value in VALUE.findall(text):
        out.setdefault(key.lower(), float(value))
    return out


def need(found: dict[str, float], key: str, where: str) -> float:
    if key not in found or not math.isfinite(found[key]):
        raise BenchError(f"{key} missing from {where}")
    return found[key]


def emit(rows) -> None:
    """Print (name, number, format) rows as `name = number`; a number that is not finite is an error."""
    for name, number, form in rows:
        if not math.isfinite(number):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {number:{form}}")
