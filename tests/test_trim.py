"""melsense.trim on sweeps with known answers."""

import math

import pytest

from melsense import ratio
from melsense import trim as T

A, B = 700.0, -300.0            # a known line T = A*mu + B
T1, T2 = T.TRIM_AT


def line_sweep(a=A, b=B, curve=0.0):
    """mu(T) on the line T = a*mu + b plus curve*(T - T1)*(T - T2), zero at the trim points."""
    return {t: (t - b) / a + curve * (t - T1) * (t - T2) for t in T.SWEEP}


def test_sweep_is_the_specification_seven_temperatures():
    assert len(T.SWEEP) == 7
    assert T.SWEEP[0] == -20.0 and T.SWEEP[-1] == 110.0
    steps = [b - a for a, b in zip(T.SWEEP, T.SWEEP[1:])]
    assert steps == pytest.approx([130 / 6] * 6)
    assert T.TRIM_AT == pytest.approx((1.6667, 88.3333), abs=1e-4)
    assert [T.tag(t) for t in T.SWEEP] == ["m20", "1p67", "23p33", "45", "66p67", "88p33", "110"]


def test_straight_line_is_recovered_with_zero_error():
    line = T.two_point(line_sweep())
    assert line.a == pytest.approx(A, rel=1e-12)
    assert line.b == pytest.approx(B, rel=1e-12)
    assert T.err_trim(line_sweep()) == pytest.approx(0, abs=1e-9)
    # a code reads back as a temperature through the printed coefficients
    assert line(0.5) == pytest.approx(50.0)


def test_known_curvature_gives_known_errors_with_sign():
    # error at T is A*c*(T - T1)*(T - T2): at -20 C, 700 * 2e-6 * (-21.667) * (-108.333) = +3.286 C
    c = 2e-6
    errs = T.errors(line_sweep(curve=c), T.two_point(line_sweep(curve=c)))
    assert errs[-20.0] == pytest.approx(A * c * (-20 - T1) * (-20 - T2), rel=1e-9)
    assert errs[-20.0] == pytest.approx(3.2861, abs=1e-3)
    assert errs[110.0] == pytest.approx(A * c * (110 - T1) * (110 - T2), rel=1e-9)
    assert errs[45.0] < 0                                 # the middle bows the other way
    assert errs[45.0] == pytest.approx(-A * c * (43.333**2), rel=1e-4)
    assert T.err_trim(line_sweep(curve=c)) == pytest.approx(3.2861, abs=1e-3)
    # a factor of 2 in the curvature is a factor of 2 in the error
    assert T.err_trim(line_sweep(curve=2 * c)) == pytest.approx(6.5722, abs=2e-3)


def test_trim_points_are_the_second_and_sixth_temperatures():
    # a sweep bent only at 1.67 C: trimming there leaves every other point off
    sweep = line_sweep()
    sweep[T.SWEEP[1]] += 0.001                            # 0.7 C of mu at A = 700
    errs = T.errors(sweep, T.two_point(sweep))
    assert errs[T.SWEEP[1]] == pytest.approx(0, abs=1e-9)
    assert errs[T.SWEEP[5]] == pytest.approx(0, abs=1e-9)
    assert abs(errs[-20.0]) > 0.1


def test_swapped_trim_points_give_the_same_line():
    sweep = line_sweep(curve=2e-7)
    ahead, swapped = T.two_point(sweep), T.two_point(sweep, (T2, T1))
    assert swapped.a == pytest.approx(ahead.a, rel=1e-12)
    assert swapped.b == pytest.approx(ahead.b, rel=1e-12)
    assert T.err_trim(sweep) > 0.1                        # the bow is really there


def test_worst_end_of_an_asymmetric_bow():
    # a cubic bow: the worst end is the hot one; mirrored, the cold one
    hot = {t: (t - B) / A + 1e-9 * (t - T1) * (t - T2) * t for t in T.SWEEP}
    cold = {t: (t - B) / A - 1e-9 * (t - T1) * (t - T2) * (90 - t) for t in T.SWEEP}
    e_hot, e_cold = T.errors(hot, T.two_point(hot)), T.errors(cold, T.two_point(cold))
    assert abs(e_hot[110.0]) > abs(e_hot[-20.0]) and T.err_trim(hot) == pytest.approx(abs(e_hot[110.0]))
    assert abs(e_cold[-20.0]) > abs(e_cold[110.0]) and T.err_trim(cold) == pytest.approx(abs(e_cold[-20.0]))


def test_untrimmed_line_through_the_hand_model():
    lo, hi = ratio.mu(0.82, 0.0375), ratio.mu(0.59, 0.0575)
    assert lo == pytest.approx(0.6 / 1.42) and hi == pytest.approx(0.92 / 1.51)
    hand = T.hand_line()
    assert hand(lo) == pytest.approx(-20.0) and hand(hi) == pytest.approx(110.0)
    # a die that reads 1 C warm everywhere on the hand line: err_raw 1 C, err_trim 0
    warm = {t: (t + 1 - hand.b) / hand.a for t in T.SWEEP}
    assert T.err_raw(warm) == pytest.approx(1.0, rel=1e-9)
    assert all(e == pytest.approx(1.0) for e in T.errors(warm, hand).values())
    assert T.err_trim(warm) == pytest.approx(0, abs=1e-9)


def test_reversed_sweep_is_caught_by_the_untrimmed_error():
    # mu falling with T (a swapped pnp pair or a reversed order) trims to a line, but not the hand one
    rev = {t: mu for t, mu in zip(T.SWEEP, reversed(list(line_sweep().values())))}
    assert T.two_point(rev).a < 0
    assert T.err_raw(rev) > 100


def test_worst_is_the_largest_magnitude_in_either_order():
    assert T.worst({1.0: 0.3, 2.0: -0.9, 3.0: 0.5}) == 0.9
    assert T.worst({3.0: 0.5, 2.0: -0.9, 1.0: 0.3}) == 0.9
    assert T.worst({1.0: -0.2, 2.0: 0.7}) == 0.7
    assert T.worst({2.0: 0.7, 1.0: -0.2}) == 0.7


@pytest.mark.parametrize("spoil", ["missing", "nan", "nan_temp", "none", "duplicate", "flat"])
def test_garbled_sweeps_are_refused(spoil):
    sweep = line_sweep()
    if spoil == "missing":
        del sweep[45.0]
    elif spoil == "nan":
        sweep[66.66666666666667] = math.nan
    elif spoil == "nan_temp":
        sweep[math.nan] = 0.5
    elif spoil == "none":
        sweep[T1] = None
    elif spoil == "duplicate":
        sweep[45.001] = sweep[45.0]
    elif spoil == "flat":
        sweep[T2] = sweep[T1]
    with pytest.raises(T.TrimError):
        T.err_trim(sweep)


def test_no_errors_to_judge():
    with pytest.raises(T.TrimError):
        T.worst({})


# ---- Curved trim and one-point trim ----------------------------------------------

def bent_sweep(c, a=A, b=B):
    """mu at each temperature of the sweep on T = a*mu + b + c*(mu - mu1)*(mu - mu2), mu1, mu2 at the trim points."""
    mu1, mu2 = (T1 - b) / a, (T2 - b) / a
    out = {}
    for t in T.SWEEP:
        # c*mu^2 + (a - c*(mu1 + mu2))*mu + (b + c*mu1*mu2 - t) = 0, the root near the line's
        qa, qb, qc = c, a - c * (mu1 + mu2), b + c * mu1 * mu2 - t
        out[t] = (-qc / qb) if qa == 0 else (-qb + math.sqrt(qb * qb - 4 * qa * qc)) / (2 * qa)
    return out


def test_curved_trim_recovers_its_own_curvature():
    sweep = bent_sweep(90.0)
    assert T.fit_curvature(sweep) == pytest.approx(90.0, rel=1e-9)
    assert T.worst(T.errors(sweep, T.curved(sweep, c=90.0))) == pytest.approx(0, abs=1e-9)
    # the straight line leaves the curvature: at -20 C, C*(mu - mu1)*(mu - mu2) > 0 reads low
    errs = T.errors(sweep, T.two_point(sweep))
    assert errs[-20.0] < -0.2 and errs[45.0] > 0.2
    # the wrong sign of C doubles the error, no C leaves it, half of it halves it
    plain = T.worst(errs)
    assert T.worst(T.errors(sweep, T.curved(sweep, c=-90.0))) == pytest.approx(2 * plain, rel=2e-3)
    assert T.worst(T.errors(sweep, T.curved(sweep, c=0.0))) == pytest.approx(plain, rel=1e-12)
    assert T.worst(T.errors(sweep, T.curved(sweep, c=45.0))) == pytest.approx(plain / 2, rel=2e-3)
    # zero at the trim points whatever C is
    curve = T.curved(sweep, c=500.0)
    assert curve(sweep[T1]) == pytest.approx(T1) and curve(sweep[T2]) == pytest.approx(T2)


def test_curved_trim_constant_is_the_one_written_down():
    assert T.C_CURV == pytest.approx(92.85)
    assert T.curved(bent_sweep(0.0)).c == T.C_CURV


def tt_sweep(gain=1.0):
    """mu of a die whose kelvin temperature reads `gain` times the tt reading's."""
    f = T.tt_curve()
    out = {}
    for t in T.SWEEP:
        want = (t + T.KELVIN) / gain - T.KELVIN          # the tt reading this die gives at t
        lo, hi = 0.2, 0.9
        for _ in range(200):                               # bisection: f rises with mu here
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if f(mid) < want else (lo, mid)
        out[t] = (lo + hi) / 2
    return out


def test_one_point_trim_takes_out_a_kelvin_gain():
    nominal = tt_sweep()
    assert T.worst(T.errors(nominal, T.one_point(nominal))) == pytest.approx(0, abs=1e-6)
    die = tt_sweep(gain=1.01)                              # reads 1 % of kelvin low
    assert T.one_point(die).g == pytest.approx(1.01, rel=1e-6)
    assert T.worst(T.errors(die, T.one_point(die))) == pytest.approx(0, abs=1e-6)
    # untrimmed, the same die is off by 1 % of its kelvin temperature: 3.83 C at 110 C
    assert T.worst(T.errors(die, T.tt_curve())) == pytest.approx(383.15 * (1 - 1 / 1.01), rel=1e-4)
    # the point is the die's own at 45 C: one taken elsewhere leaves 45 C off
    other = T.one_point(die, at=T.SWEEP[5])
    assert T.errors(die, other)[T.SWEEP[5]] == pytest.approx(0, abs=1e-6)


def test_one_point_and_curved_trim_need_their_points():
    sweep = bent_sweep(90.0)
    del sweep[T.SWEEP[3]]                                   # 45 C
    with pytest.raises(T.TrimError):
        T.one_point(sweep)
    sweep = bent_sweep(90.0)
    sweep[T1] = float("nan")
    with pytest.raises(T.TrimError):
        T.curved(sweep)
    flat = {t: 0.5 for t in T.SWEEP}
    with pytest.raises(T.TrimError):
        T.fit_curvature(flat)
