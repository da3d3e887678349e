"""melsense.trim on sweeps with known answers."""

import math

import pytest

from melsense import ratio
from melsense import trim as T

M0, M1 = 0.5, 0.0015          # mu = M0 + M1*T: a straight front end, 1/M1 = 667 C per unit mu


def line_sweep(bow=0.0, cube=0.0):
    """mu(T) = M0 + M1*T + bow*(T - 1.67)*(T - 88.33) + cube*(T - 1.67)*(T - 88.33)*T."""
    return {t: M0 + M1 * t + (bow + cube * t) * (t - 1.67) * (t - 88.33) for t in T.SWEEP}


def test_straight_line_trims_to_zero():
    sweep = line_sweep()
    line = T.two_point(sweep)
    assert line.a == pytest.approx(1 / M1, rel=1e-12)
    assert line.b == pytest.approx(-M0 / M1, rel=1e-12)
    assert T.err_trim(sweep) < 1e-9


def test_quadratic_bow_leaves_its_known_residual():
    # The bow is zero at both trim points, so the trim line is the straight part and the
    # error is bow*(T - 1.67)*(T - 88.33)/M1; its largest size, at -20 and at 110 C, is
    # 21.67*108.33 = 2347.5 C^2 times bow/M1: 1e-7/0.0015*2347.5 = 0.1565 C.
    sweep = line_sweep(bow=-1e-7)
    assert T.err_trim(sweep) == pytest.approx(0.15650, abs=2e-4)
    errs = T.errors(sweep, T.two_point(sweep))
    assert errs[-20.0] == pytest.approx(-0.15650, abs=2e-4)    # sign: below the line at the ends
    assert errs[45.0] == pytest.approx(+0.12517, abs=2e-4)     # 43.33^2*1e-7/0.0015
    assert abs(errs[1.67]) < 1e-9 and abs(errs[88.33]) < 1e-9


def test_swapped_trim_points_give_the_same_line():
    sweep = line_sweep(bow=2e-7)
    ahead, swapped = T.two_point(sweep), T.two_point(sweep, (88.33, 1.67))
    assert swapped.a == pytest.approx(ahead.a, rel=1e-12)
    assert swapped.b == pytest.approx(ahead.b, rel=1e-12)
    assert T.err_trim(sweep) > 0.1   # the bow is really there


def test_worst_picks_the_largest_in_both_orders():
    assert T.worst({1.0: 0.3, 2.0: -0.5}) == 0.5
    assert T.worst({1.0: -0.5, 2.0: 0.3}) == 0.5
    # an asymmetric (cubic) bow: the worst end is the hot one, then mirrored, the cold one
    hot = line_sweep(cube=1e-9)
    cold = {t: M0 + M1 * t - 1e-9 * (t - 1.67) * (t - 88.33) * (90 - t) for t in T.SWEEP}
    e_hot, e_cold = T.errors(hot, T.two_point(hot)), T.errors(cold, T.two_point(cold))
    assert abs(e_hot[110.0]) > abs(e_hot[-20.0]) and T.err_trim(hot) == pytest.approx(abs(e_hot[110.0]))
    assert abs(e_cold[-20.0]) > abs(e_cold[110.0]) and T.err_trim(cold) == pytest.approx(abs(e_cold[-20.0]))


def test_raw_error_against_the_hand_line():
    hand = T.hand_line()
    # the hand line reads the hand model's ends exactly
    assert hand(ratio.mu(0.82, 0.0375)) == pytest.approx(-20.0, abs=1e-9)
    assert hand(ratio.mu(0.59, 0.0575)) == pytest.approx(110.0, abs=1e-9)
    # mu ~0.42 at -20 C to ~0.61 at 110 C: about 0.69 C a code, ~700 C per unit mu
    assert 600 < hand.a < 800
    # a die on the hand line, shifted by 0.001 in mu, reads a*0.001 off everywhere
    sweep = {t: (t - hand.b) / hand.a + 0.001 for t in T.SWEEP}
    assert T.err_raw(sweep) == pytest.approx(hand.a * 0.001, rel=1e-9)
    assert T.err_trim(sweep) < 1e-9


@pytest.mark.parametrize("bad", ["missing", "nan_mu", "nan_temp", "twice", "flat", "none"])
def test_bad_sweeps_raise(bad):
    sweep = line_sweep()
    if bad == "missing":
        del sweep[45.0]
    elif bad == "nan_mu":
        sweep[66.67] = math.nan
    elif bad == "nan_temp":
        sweep[math.nan] = 0.5
    elif bad == "twice":
        sweep[45.001] = sweep[45.0]
    elif bad == "flat":
        sweep[88.33] = sweep[1.67]
    elif bad == "none":
        sweep[1.67] = None
    with pytest.raises(T.TrimError):
        T.err_trim(sweep)


def test_no_errors_raise():
    with pytest.raises(T.TrimError):
        T.worst({})
