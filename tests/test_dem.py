"""melsense.dem and the DEM bench's deck on synthetic state sweeps with known answers."""

import importlib.util
import math
from pathlib import Path

import pytest

from melsense import dem, ratio, trim

ROOT = Path(__file__).resolve().parent.parent
VBE = 0.7                                  # V, any forward-biased VBE: mu sets dVBE
TEMPS = trim.SWEEP
T45 = TEMPS[3]


def bench():
    spec = importlib.util.spec_from_file_location("melsense_dem_bench", ROOT / "benches" / "dem.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def point(mu, vbe=VBE):
    """(VBE, dVBE) that give ratio mu: dVBE = mu*VBE / (alpha*(1 - mu))."""
    return vbe, mu * vbe / (ratio.ALPHA * (1 - mu))


def on_curve(temp, curve=None):
    """The mu that a curved reading maps to `temp` (bisection on the monotonic reading)."""
    curve = curve or trim.tt_curve()
    lo, hi = 0.3, 0.7
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if curve(mid) < temp else (lo, mid)
    return 0.5 * (lo + hi)


def states_from(mu_of, vbe_of=lambda k, t: VBE):
    """{k: {T: (VBE, dVBE)}} with state k's ratio mu_of(k, T)."""
    return {k: {t: point(mu_of(k, t), vbe_of(k, t)) for t in TEMPS} for k in range(dem.STATES)}


DELTA = (0.002, -0.001, 0.0005, -0.0015, 0.0, 0.0)      # sums to zero: the mean is undisturbed


def test_mean_of_states_on_the_curve_trims_to_zero_and_state_errors_cancel():
    base = {t: on_curve(t) for t in TEMPS}
    # each state carries a constant offset in mu (a unit error moves mu by a near-constant amount);
    # a constant offset is not a straight-line change of T, so each state's own trim leaves a residue
    figs = dem.figures(states_from(lambda k, t: base[t] + DELTA[k]))
    assert figs["err_trim_mean_c"] == pytest.approx(0, abs=1e-6)
    assert figs["err_1pt_mean_c"] == pytest.approx(0, abs=1e-6)
    for t in TEMPS:
        assert figs[f"mu_mean_{trim.tag(t)}"] == pytest.approx(base[t], abs=1e-12)
        assert figs[f"mu_s0_{trim.tag(t)}"] == pytest.approx(base[t] + DELTA[0], abs=1e-12)


def test_spread_and_state_0_offset_have_known_size_and_sign():
    base = {t: on_curve(t) for t in TEMPS}
    figs = dem.figures(states_from(lambda k, t: base[t] + DELTA[k]))
    curve = trim.curved(base)
    slope = (curve(base[T45] + 1e-6) - curve(base[T45] - 1e-6)) / 2e-6          # ~700 C per unit of mu
    assert 600 < slope < 800
    assert figs["state_spread_codes"] == pytest.approx(1023 * (0.002 + 0.0015), rel=1e-9)
    assert figs["state_spread_c"] == pytest.approx(slope * 0.0035, rel=0.01)
    assert figs["s0_offset_c"] == pytest.approx(slope * 0.002, rel=0.01)            # +1.4 C
    # state 0 below the mean reads low: the sign follows
    flipped = dem.figures(states_from(lambda k, t: base[t] - DELTA[k]))
    assert flipped["s0_offset_c"] == pytest.approx(-slope * 0.002, rel=0.01)


def test_one_state_bent_at_one_temperature_is_the_worst_of_its_own_state_only():
    base = {t: on_curve(t) for t in TEMPS}
    for bent in (2, 4):                  # unequal errors in both orders of the states
        bump = lambda k, t: 0.001 if (k == bent and t == TEMPS[3]) else 0.0   # noqa: E731
        figs = dem.figures(states_from(lambda k, t: base[t] + bump(k, t)))
        errs = [figs[f"err_trim_s{k}_c"] for k in range(dem.STATES)]
        assert max(range(dem.STATES), key=errs.__getitem__) == bent
        assert errs[bent] == pytest.approx(0.7, rel=0.15)                  # ~700 C/mu * 0.001
        for k in range(dem.STATES):
            if k != bent:
                assert errs[k] == pytest.approx(0, abs=1e-6)
        # the mean carries a sixth of the bump
        assert figs["err_trim_mean_c"] == pytest.approx(errs[bent] / 6, rel=0.05)


def test_straight_line_mean_gives_the_curvature_term_as_its_error():
    # mu exactly linear in T: the curved trim adds C*(mu - mu1)*(mu - mu2), largest at an end
    mu = {t: 0.45 + 0.0014 * (t - TEMPS[1]) for t in TEMPS}
    figs = dem.figures(states_from(lambda k, t: mu[t]))
    m1, m2 = mu[TEMPS[1]], mu[TEMPS[5]]
    expected = max(abs(trim.C_CURV * (mu[t] - m1) * (mu[t] - m2)) for t in TEMPS)
    assert figs["err_trim_mean_c"] == pytest.approx(expected, rel=1e-6)
    assert figs["state_spread_c"] == 0 and figs["s0_offset_c"] == 0


def test_unit_errors_from_vbe_recover_known_currents():
    eps = (0.01, -0.008, 0.004, 0.0, -0.003, -0.003)            # mean zero
    vt = dem.K_Q * (T45 + trim.KELVIN)
    base = {t: on_curve(t) for t in TEMPS}
    states = states_from(lambda k, t: base[t], lambda k, t: VBE + vt * math.log(1 + eps[k]))
    found = dem.unit_errors(states)
    for k in range(dem.STATES):
        assert found[k] == pytest.approx(eps[k], abs=1e-9)
    figs = dem.figures(states)
    assert figs["unit_eps_pct_0"] == pytest.approx(1.0, abs=1e-6)            # percent, not a fraction
    assert figs["unit_eps_pct_1"] == pytest.approx(-0.8, abs=1e-6)           # a larger VBE is a larger current


@pytest.mark.parametrize("spoil", ["no_state_5", "extra_state", "no_45", "nan", "negative_dvbe"])
def test_missing_or_garbled_states_fail(spoil):
    base = {t: on_curve(t) for t in TEMPS}
    states = states_from(lambda k, t: base[t])
    if spoil == "no_state_5":
        del states[5]
    elif spoil == "extra_state":
        states[6] = dict(states[0])
    elif spoil == "no_45":
        del states[3][T45]
    elif spoil == "nan":
        states[1][TEMPS[0]] = (float("nan"), 0.04)
    else:
        states[2][TEMPS[6]] = (0.6, -0.05)
    with pytest.raises((dem.DemError, ratio.RatioError)):
        dem.figures(states)


def test_deck_alters_the_sel_sources_to_each_state_and_reads_sel(tmp_path):
    b = bench()
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.98\n.param vddd=1.62\n")
    text = b.deck("* t", str(header), "net.spice", TEMPS)
    control = text.split(".control", 1)[1]
    blocks = control.split("alter @vsel0[dc]")[1:]
    assert len(blocks) == dem.STATES
    for k, block in enumerate(blocks):
        head = ("alter @vsel0[dc]" + block).splitlines()[:dem.STATES]
        on = [n for n, line in enumerate(head) if line.endswith("= 1.62")]
        off = [n for n, line in enumerate(head) if line.endswith("= 0")]
        assert on == [k] and len(off) == dem.STATES - 1
        assert block.count("\ndc temp -20 110") == 1                       # one sweep a state
        assert block.count('"temp-sweep"[') == len(TEMPS)
    assert control.count("v(sel5)[") == dem.STATES * len(TEMPS)
    # the deck's own SEL sources start in state 0 at the logic supply
    assert "VSEL0 SEL0_s 0 {vddd}" in text and "VSEL1 SEL1_s 0 0" in text
    assert "Xfe VDDA VDDD 0 IBIAS PD SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 E_L E_H VPROC IBP frontend" in text


@pytest.mark.parametrize("text", ["", ".param vdd=1.8\n", ".param vddd=1.8\n.param vddd=1.62\n"])
def test_deck_refuses_a_header_without_one_logic_supply(tmp_path, text):
    b = bench()
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(b.BenchError):
        b.deck("* t", str(header), "net.spice", TEMPS)


def test_temperature_sweep_marks_every_point_with_its_index_and_refuses_unequal_steps():
    b = bench()
    text = b.sweep(14, TEMPS, ("v(e_l)", "i(vsel)"))
    lines = text.splitlines()
    assert lines[0].startswith("dc temp -20 110.0000") and lines[0].endswith(f"{130 / 6:.10g}")
    marks = [line for line in lines if line.startswith('echo "@@ point')]
    assert marks == [f'echo "@@ point {14 + j}"' for j in range(len(TEMPS))]
    assert f'print sweep_temp v(e_l)[6] i(vsel)[6]' in lines
    with pytest.raises(b.BenchError):
        b.sweep(0, (-20.0, 0.0, 45.0))                    # unequal steps
    with pytest.raises(b.BenchError):
        b.sweep(0, tuple(reversed(TEMPS)))                # falling
