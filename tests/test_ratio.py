"""melsense.ratio and melsense.waves on inputs with known answers."""

import math

import numpy as np
import pytest

from melsense import ratio as R
from melsense.waves import WaveError, Waves


def test_alpha_from_unit_counts():
    assert R.ALPHA == 16.0
    assert R.VBE_UNITS == 63.9375


def test_mu_known_values():
    # VBE 0.74 V, dVBE 44.6 mV (27 C): mu = 0.7136 / 1.4536
    assert R.mu(0.74, 0.0446) == pytest.approx(0.7136 / 1.4536, rel=1e-12)
    assert R.code(R.mu(0.74, 0.0446)) == 502
    # a factor of 2 in dVBE moves mu far more than a code
    assert R.code(R.mu(0.74, 2 * 0.0446)) - 502 > 100


def test_mu_from_nodes_and_swapped_pair():
    assert R.mu_from_nodes(0.74, 0.7846) == pytest.approx(R.mu(0.74, 0.0446))
    with pytest.raises(R.RatioError, match="swapped"):
        R.mu_from_nodes(0.7846, 0.74)


def test_code_rounds_down_and_refuses_out_of_range():
    assert R.code(0.5) == 511          # 1023 * 0.5 = 511.5
    assert R.code(511 / 1023) == 511
    assert R.code(0.0) == 0
    for bad in (-0.001, 1.0, math.nan, None):
        with pytest.raises(R.RatioError):
            R.code(bad)


def test_process_code_known_value():
    # 1023 * (63 / 63.9375) * 0.655 / 1.4536 = 454.2
    assert R.process_code(0.655, 0.74, 0.0446) == 454
    with pytest.raises(R.RatioError):
        R.process_code(math.nan, 0.74, 0.0446)


def test_refuses_impossible_nodes():
    for vbe, dvbe in ((0.1, 0.04), (0.74, 0.2), (math.inf, 0.04)):
        with pytest.raises(R.RatioError):
            R.mu(vbe, dvbe)


def test_crossings_of_a_ramp():
    t = np.linspace(0, 10e-9, 11)
    w = Waves(t, {"v(a)": np.linspace(0, 1.8, 11), "v(b)": np.linspace(1.8, 0, 11)})
    assert w.crossings("a", 0.9, "rise") == [pytest.approx(5e-9)]
    assert w.crossings("a", 0.9, "fall") == []
    assert w.crossings("b", 0.45, "fall") == [pytest.approx(7.5e-9)]
    assert w.at("a", 2.5e-9) == pytest.approx(0.45)
    with pytest.raises(WaveError):
        w.at("a", 11e-9)
    with pytest.raises(WaveError, match="no column"):
        w["c"]


def test_waves_refuse_nan_and_unsorted_time():
    with pytest.raises(WaveError):
        Waves([0, 1, 2], {"a": [0, math.nan, 1]})
    with pytest.raises(WaveError):
        Waves([0, 2, 1], {"a": [0, 1, 1]})
