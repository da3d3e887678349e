"""The logic bench's output parsing, and the model's temperature sweep.

Parsing: known answers; a missing, repeated or garbled figure raises (a count
that can't be read is never a zero); a bench that made fewer checks or reset
counts than its floor raises. Sweep: model/sweep_tb.sv on
model/params_tt.txt with the noise off gives the model's own ideal code
at every point, and the temperature-mode code rises with temperature.
"""

import re
import subprocess
from pathlib import Path

import pytest

from benches.logic import CHECKS_FLOOR, COUNTS_FLOOR, BenchError, parse, tally

ROOT = Path(__file__).resolve().parent.parent

GOOD = """FAIL DVALID high 208.3 ns from 916250.7 ns, not one clock
logic bench: 323 checks, 64 reset counts
failures = 7
reset_unknowns = 0
"""


def test_parse_known_answer():
    assert parse(GOOD) == {"failures": 7, "reset_unknowns": 0}
    assert parse("reset_unknowns = 12\nfailures = 0\n") == {"failures": 0, "reset_unknowns": 12}


@pytest.mark.parametrize("text", [
    "failures = 0\n",                                   # reset_unknowns missing
    "reset_unknowns = 0\n",                             # failures missing
    "",
    "failures = x\nreset_unknowns = 0\n",
    "failures = -1\nreset_unknowns = 0\n",
    "failures = 1.5\nreset_unknowns = 0\n",
    "failures = \nreset_unknowns = 0\n",
    "failures = 0\nfailures = 0\nreset_unknowns = 0\n",  # printed twice
])
def test_parse_refuses(text):
    with pytest.raises(BenchError):
        parse(text)


def test_sweep_codes_equal_ideal_and_rise(tmp_path):
    image = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sweep_tb", "-o", str(image),
                    "model/melsense_model.sv", "model/sweep_tb.sv", "rtl/sar_logic.sv"],
                   cwd=ROOT, check=True)
    out = subprocess.run(["vvp", "-n", str(image), "+params=model/params_tt.txt", "+noise=0",
                          "+tmin=-20", "+tmax=110", "+tstep=1", "+modes=01"],
                         cwd=ROOT, check=True, capture_output=True, text=True).stdout
    points = [tuple(float(x) for x in m.groups()) for m in
              re.finditer(r"^point t_c=(\S+) mode=(\d) code=(\d+) ideal=(\d+)$", out, re.M)]
    assert len(points) == 262
    assert re.search(r"^sweep done points=262$", out, re.M)
    assert all(code == ideal for _, _, code, ideal in points)
    temperature = [code for _, mode, code, _ in points if mode == 0]
    assert all(b >= a for a, b in zip(temperature, temperature[1:]))
    assert temperature[-1] - temperature[0] > 150        # about 190 codes from -20 to 110 C


def test_tally_known_answer():
    assert tally("failures = 0\nlogic bench: 4950 checks, 64 reset counts\n") == (4950, 64)
    assert tally(f"logic bench: {CHECKS_FLOOR} checks, {COUNTS_FLOOR} reset counts\n") == (CHECKS_FLOOR, COUNTS_FLOOR)


@pytest.mark.parametrize("text", [
    GOOD,                                                            # 323 checks: below the floor
    f"logic bench: {CHECKS_FLOOR - 1} checks, 64 reset counts\n",
    f"logic bench: 4950 checks, {COUNTS_FLOOR - 1} reset counts\n",
    "failures = 0\nreset_unknowns = 0\n",                          # no tally line
    "logic bench: 4950 checks, 64 reset counts\n" * 2,              # two tally lines
    "logic bench: many checks, 64 reset counts\n",
    "logic bench: 4950.5 checks, 64 reset counts\n",
])
def test_tally_refuses(text):
    with pytest.raises(BenchError):
        tally(text)
