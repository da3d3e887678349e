"""melsense.wakeup on synthetic records with known answers (design review R10).

A code is valid when it lies within 3 LSB of the settled code (the code of
the settled ratio, which the bench takes from the powered-up macro's operating
point) and within 3 LSB of the code of its own sampled ratio; wake_us runs
from PD's fall to the rising DVALID of the first code from which every later
code is valid.
"""

import numpy as np
import pytest

from melsense import ratio as R
from melsense.waves import WaveError, read
from melsense.wakeup import wake
from synthetic import T, make_record, write_record

NODE = dict(e_l=0.742, e_h=0.7866, vproc=0.655)
MU = R.mu(NODE["e_l"], NODE["e_h"] - NODE["e_l"])
IDEAL = R.code(MU)
PD_FALL = 1.2 * T + 2.5e-9          # the midpoint of a 5 ns fall that starts at 1.2 T


def record(tmp_path, codes, nodes=None, pd=True):
    nodes = nodes or [NODE] * len(codes)
    time, cols = make_record(codes, [0] * len(codes), nodes)
    if pd:
        cols["v(pd)"] = 1.8 * np.clip(1 - (time - 1.2 * T) / 5e-9, 0, 1)
    path = tmp_path / "wakeup.txt"
    write_record(path, time, cols)
    return read(path)


def wake_us(first):
    """The expected figure when the first valid code is conversion `first` (1-based)."""
    return ((13.5 + 12 * (first - 1)) * T + 0.4e-9 - PD_FALL) * 1e6


def test_every_code_valid_wakes_at_the_first_code(tmp_path):
    values = wake(record(tmp_path, [IDEAL] * 6), 1.8, MU)
    assert values["first_valid"] == 1
    assert values["wake_us"] == pytest.approx(wake_us(1), abs=2e-3)
    assert values["settled_code"] == IDEAL


@pytest.mark.parametrize("early", [+5, -5])
def test_a_first_code_off_the_settled_one_waits_a_conversion(tmp_path, early):
    values = wake(record(tmp_path, [IDEAL + early] + [IDEAL] * 5), 1.8, MU)
    assert values["first_valid"] == 2
    assert values["wake_us"] == pytest.approx(wake_us(2), abs=2e-3)


def test_three_lsb_is_still_valid_and_four_is_not(tmp_path):
    assert wake(record(tmp_path, [IDEAL + 3] + [IDEAL] * 5), 1.8, MU)["first_valid"] == 1
    assert wake(record(tmp_path, [IDEAL - 4] + [IDEAL] * 5), 1.8, MU)["first_valid"] == 2


def test_a_late_outlier_moves_the_figure_past_it(tmp_path):
    # valid, valid, invalid, then valid: every later code must hold
    codes = [IDEAL, IDEAL, IDEAL + 6, IDEAL, IDEAL, IDEAL, IDEAL]
    values = wake(record(tmp_path, codes), 1.8, MU)
    assert values["first_valid"] == 4
    assert values["wake_us"] == pytest.approx(wake_us(4), abs=2e-3)


def test_a_code_at_the_settled_value_but_off_its_own_ratio_is_invalid(tmp_path):
    # the first sample was taken on a node still moving: its own ratio gives a
    # code about 8 LSB higher, so the code (equal to the settled one) is as far off it
    moved = dict(NODE, e_h=NODE["e_h"] + 0.0016)
    assert R.code(R.mu(moved["e_l"], moved["e_h"] - moved["e_l"])) - IDEAL >= 4
    values = wake(record(tmp_path, [IDEAL] * 6, nodes=[moved] + [NODE] * 5), 1.8, MU)
    assert values["first_valid"] == 2


def test_the_settled_code_comes_from_the_settled_ratio(tmp_path):
    # settled ratios whose codes sit 3 LSB either side of every converted code, then 4
    for offset in (3, -3):
        values = wake(record(tmp_path, [IDEAL] * 2), 1.8, (IDEAL + offset + 0.5) / R.FULL)
        assert values["settled_code"] == IDEAL + offset
        assert values["first_valid"] == 1
    with pytest.raises(WaveError):
        wake(record(tmp_path, [IDEAL] * 2), 1.8, (IDEAL + 4.5) / R.FULL)
    with pytest.raises(WaveError):
        wake(record(tmp_path, [IDEAL] * 2), 1.8, (IDEAL - 3.5) / R.FULL)


def test_two_codes_are_enough_and_one_is_not(tmp_path):
    assert wake(record(tmp_path, [IDEAL + 5, IDEAL]), 1.8, MU)["first_valid"] == 2
    with pytest.raises(WaveError):
        wake(record(tmp_path, [IDEAL]), 1.8, MU)


def test_no_pd_fails(tmp_path):
    with pytest.raises(WaveError):
        wake(record(tmp_path, [IDEAL] * 6, pd=False), 1.8, MU)


def test_no_valid_code_fails(tmp_path):
    with pytest.raises(WaveError):
        wake(record(tmp_path, [IDEAL] * 5 + [IDEAL + 9]), 1.8, MU)
