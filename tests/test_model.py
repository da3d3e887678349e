"""melsense.model: cubic fits, the charge equation's capacitors, the parameter
file, the sweep bench's output and the two-point trim of codes."""

import math

import pytest

from melsense import model, trim


def test_cubic_recovers_known_coefficients():
    temps = [-20.0 + 10 * k for k in range(14)]
    p = [0.7439, -1.92e-3, 1.5e-7, -2.0e-10]
    values = [p[0] + p[1] * t + p[2] * t * t + p[3] * t ** 3 for t in temps]
    got, residual = model.cubic(temps, values)
    assert got == pytest.approx(p, rel=1e-6, abs=1e-12)
    assert residual < 1e-12


def test_cubic_refuses_too_few_or_bad_points():
    with pytest.raises(model.ModelError):
        model.cubic([0, 1, 2], [0.1, 0.2, 0.3])
    with pytest.raises(model.ModelError):
        model.cubic([0, 10, 20, 30, 40, 50], [0.1, 0.2, float("nan"), 0.3, 0.4, 0.5])


def runs(c_b=12e-15):
    """Short-circuit capacitances of an ideal array (unit 10 fF) with known extras."""
    u = 10e-15
    tp = {f"BH{i}": u * 2 ** i for i in range(10)}
    tp |= {f"BV{i}": (u * 2 ** (i - 4) if i >= 4 else 0.01e-15) for i in range(10)}
    tp |= {"S": c_b, "TN": 1e-15}
    tp["self"] = sum(tp.values()) + 30e-15                   # 30 fF to BD
    s = {f"BV{i}": u * 2 ** i for i in range(4)} | {"TP": c_b, "BH0": 0.1e-15}
    s["self"] = sum(s.values()) + 4e-15                      # 4 fF to BD
    return tp, s


def test_capacitors_from_known_runs():
    tp, s = runs()
    c = model.capacitors(tp, s, extra_tg=100e-15)
    assert c["c_h_9"] == pytest.approx(5120e-15)
    assert c["c_v_9"] == pytest.approx(320e-15)
    assert c["c_v_0"] == pytest.approx(0.01e-15)
    assert c["c_s_3"] == pytest.approx(80e-15)
    assert c["c_b"] == pytest.approx(12e-15)
    assert c["c_sg"] == pytest.approx(4.1e-15)               # BD, and the BH0 line S barely sees
    assert c["c_tg"] == pytest.approx(131e-15)               # 30 to BD, 1 to TN, 100 outside


def test_capacitors_tn_adds_the_outside():
    tp, s = runs()
    c = model.capacitors(tp, s, extra_tg=100e-15, tn={"self": 15e-12, "TP": 1e-15})
    assert c["c_tn"] == pytest.approx(15.1e-12)
    assert "c_tn" not in model.capacitors(tp, s, 0.0)
    with pytest.raises(model.ModelError, match="TN"):
        model.capacitors(tp, s, 0.0, tn={"TP": 1e-15})


def test_capacitors_refuse_disagreeing_or_missing_runs():
    tp, s = runs()
    s["TP"] = 2 * s["TP"]
    with pytest.raises(model.ModelError, match="disagree"):
        model.capacitors(tp, s, 0.0)
    tp, s = runs()
    del tp["BH3"]
    with pytest.raises(model.ModelError, match="BH3"):
        model.capacitors(tp, s, 0.0)


def params():
    tp, s = runs()
    p = model.capacitors(tp, s, 0.0)
    p |= {f"{n}_{k}": 0.1 * (k + 1) for n in ("vbe", "dvbe", "vproc") for k in range(4)}
    p |= {"vos": 1e-6, "vn_rms": 43e-6, "c_tn": 16e-12}
    p |= {f"eps_{k}": 0.01 * (k - 2.5) for k in range(6)} | {"eps_m": 0.55, "n_h": 1.09}
    return p


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.txt"
    model.write_params(path, params(), ["a header"])
    assert model.read_params(path) == pytest.approx(params(), rel=1e-9)
    assert path.read_text().startswith("# a header\n")


def test_parameter_file_missing_or_garbled(tmp_path):
    p = params()
    del p["c_b"]
    with pytest.raises(model.ModelError, match="c_b"):
        model.write_params(tmp_path / "x.txt", p, [])
    path = tmp_path / "p.txt"
    model.write_params(path, params(), [])
    text = path.read_text()
    (tmp_path / "g.txt").write_text(text.replace("c_tg", "c_tg oops", 1))
    with pytest.raises(model.ModelError):
        model.read_params(tmp_path / "g.txt")
    (tmp_path / "m.txt").write_text("\n".join(line for line in text.splitlines() if not line.startswith("vos")))
    with pytest.raises(model.ModelError, match="vos"):
        model.read_params(tmp_path / "m.txt")


SWEEP_TEXT = """VCD info: whatever
point t_c=-20 mode=0 code=430 ideal=430
point t_c=-20 mode=1 code=441 ideal=441
point t_c=110 mode=0 code=621 ideal=620
point t_c=110 mode=1 code=377 ideal=377
sweep done points=4
"""


def test_points_read_known_record():
    found = model.points(SWEEP_TEXT)
    assert [p.code for p in found] == [430, 441, 621, 377]
    assert model.codes(found, 0) == {-20.0: 430, 110.0: 621}
    assert model.codes(found, 1) == {-20.0: 441, 110.0: 377}
    assert sum(p.code != p.ideal for p in found) == 1


@pytest.mark.parametrize("text", [
    SWEEP_TEXT.replace("sweep done points=4\n", ""),                 # cut short
    SWEEP_TEXT.replace("points=4", "points=5"),                      # count disagrees
    SWEEP_TEXT.replace("code=621", "code=6x1"),                      # garbled
    SWEEP_TEXT.replace("code=621", "code=1024"),                     # out of range
    "",
])
def test_points_refuse_bad_records(text):
    with pytest.raises(model.ModelError):
        model.points(text)


def test_trim_of_codes_known_line():
    # codes on an exact line T = 0.5*D - 200 (D = 2T + 400), trimmed at the two points
    t1, t2 = trim.TRIM_AT
    at = {t1: round(2 * t1 + 400), t2: round(2 * t2 + 400)}
    sweep = {float(t): 2 * t + 400 for t in range(-20, 111)}
    line, errs = model.trimmed_errors(sweep, at)
    # quantised trim codes: the line is the one through (code/1023, T) at the trim points
    a = (t2 - t1) / ((at[t2] - at[t1]) / 1023)
    assert line.a == pytest.approx(a)
    assert max(abs(e) for e in errs.values()) < 1.0
    assert len(errs) == 131


def test_trim_of_codes_finds_a_kink():
    t1, t2 = trim.TRIM_AT
    at = {t1: 403, t2: 577}
    sweep = {float(t): round(2 * t + 400) for t in range(-20, 111)}
    sweep[60.0] += 10                                               # 10 codes off at 60 C
    _, errs = model.trimmed_errors(sweep, at)
    worst = max(errs, key=lambda t: abs(errs[t]))
    assert worst == 60.0 and errs[60.0] > 4.0


# ---- the six DEM units from the front end's six states ---------------------------------

TEMPS = (-20.0, 1.67, 23.33, 45.0, 66.67, 88.33, 110.0)


def states(eps, vbe=lambda t: 0.7439 - 1.9e-3 * t, dvbe=lambda t: 0.0446 + 1.55e-4 * (t - 27), eps_m=0.0,
           n_h=1.0):
    """Six states' VBE and dVBE made by the model's own equation from known eps and base curves."""
    el, dv = [], []
    for e in eps:
        nodes = [model.unit_nodes(e, vbe(t), dvbe(t), t, eps_m, n_h) for t in TEMPS]
        el.append([a for a, _ in nodes])
        dv.append([b - a for a, b in nodes])
    return el, dv


def test_units_recover_known_errors_and_base():
    eps = [0.012, -0.008, 0.003, -0.015, 0.010, -0.002]               # sum 0
    el, dv = states(eps)
    u = model.units(TEMPS, el, dv)
    assert u.eps == pytest.approx(eps, abs=1e-7)
    assert u.vbe[3] == pytest.approx(0.7439 - 1.9e-3 * 45, abs=1e-9)
    assert u.dvbe[0] == pytest.approx(0.0446 + 1.55e-4 * (-47), abs=1e-9)
    assert u.residual < 1e-9
    # a unit 1 % high on E_L raises E_L by V_T*ln(1.01) ~ 0.26 mV at 27 C and lowers E_H by V_T/500
    e_l, e_h = model.unit_nodes(0.01, 0.74, 0.045, 27.0)
    assert e_l - 0.74 == pytest.approx(0.0257 * math.log(1.01), rel=1e-2)
    assert e_h - 0.785 == pytest.approx(0.0257 * math.log(1 - 0.002), rel=1e-2)


def test_units_recover_temperature_exponent_and_ideality():
    # as the six-state runs at tt show them: errors falling as T^-0.55, E_H 9 % more sensitive
    eps = [-0.013, 0.009, -0.002, -0.017, 0.014, 0.009]
    el, dv = states(eps, eps_m=0.55, n_h=1.09)
    u = model.units(TEMPS, el, dv)
    assert u.eps == pytest.approx(eps, abs=1e-7)
    assert u.eps_m == pytest.approx(0.55, abs=1e-4)
    assert u.n_h == pytest.approx(1.09, abs=1e-4)
    assert u.residual < 1e-9
    # the error at 110 C against 27 C: (300.15/383.15)^0.55 = 0.874
    assert model.unit_eps(0.01, 0.55, 110.0) == pytest.approx(0.00874, rel=1e-3)
    assert model.unit_eps(0.01, 0.55, 27.0) == pytest.approx(0.01)
    # the plain equation (exponent 0, n_h 1) leaves tens of uV on such a die
    plain = model.units(TEMPS, *states(eps, eps_m=0.55, n_h=1.09), rounds=0)
    assert plain.residual > 20e-6


def test_units_centre_a_common_error_into_the_base():
    # all six 2 % high but one: only the differences are the units' errors
    el, dv = states([0.02, 0.02, 0.02, 0.02, 0.02, -0.01])
    u = model.units(TEMPS, el, dv)
    assert sum(u.eps) == pytest.approx(0.0, abs=1e-12)
    assert u.eps[5] - u.eps[0] == pytest.approx(-0.03, rel=0.05)
    assert u.eps[5] < 0 < u.eps[0]                                     # sign: unit 5 is the low one


def test_base_from_state_undoes_the_unit():
    eps = [0.012, -0.008, 0.003, -0.015, 0.010, -0.002]
    el, dv = states(eps)
    el, dv = states(eps, eps_m=0.55, n_h=1.09)
    vbe, dvbe = model.base_from_state(TEMPS, el[3], dv[3], eps[3], 0.55, 1.09)
    assert vbe[0] == pytest.approx(0.7439 + 1.9e-3 * 20, abs=1e-10)
    assert dvbe[6] == pytest.approx(0.0446 + 1.55e-4 * 83, abs=1e-10)
    wrong, _ = model.base_from_state(TEMPS, el[3], dv[3], -eps[3], 0.55, 1.09)   # the sign of eps matters
    assert abs(wrong[0] - vbe[0]) > 2e-4


def test_units_nominal_die_gives_zero():
    el, dv = states([0.0] * 6)
    u = model.units(TEMPS, el, dv)
    assert max(abs(e) for e in u.eps) < 1e-12
    assert (u.eps_m, u.n_h) == (0.0, 1.0)                            # not seen: left at the plain equation


def test_units_refuse_bad_input():
    el, dv = states([0.0] * 6)
    with pytest.raises(model.ModelError):
        model.units(TEMPS, el[:5], dv[:5])                            # five states
    bad = [row[:] for row in dv]
    bad[2][3] = float("nan")
    with pytest.raises(model.ModelError):
        model.units(TEMPS, el, bad)
    bad = [row[:] for row in dv]
    bad[1][0] = -0.01
    with pytest.raises(model.ModelError, match="dVBE"):
        model.units(TEMPS, el, bad)
    with pytest.raises(model.ModelError):
        model.units(TEMPS, [row[:6] for row in el], dv)              # a temperature short


# ---- fine words ------------------------------------------------------------------

WORDS_TEXT = """word t_c=-20 mode=0 dsum=10371 ideal=10368
word t_c=45 mode=0 dsum=12657 ideal=12672
word t_c=110 mode=0 dsum=14906 ideal=14904
sweep done points=3
"""


def test_words_read_known_record():
    found = model.words(WORDS_TEXT)
    assert [w.dsum for w in found] == [10371, 12657, 14906]
    assert found[1].d == pytest.approx(12657 / 24)                  # D = DSUM/24, not DSUM/23 or DSUM
    mus = model.word_mus(found)
    assert mus[45.0] == pytest.approx(527.375 / 1023)
    assert mus[-20.0] < mus[45.0] < mus[110.0]
    with pytest.raises(model.ModelError):
        model.word_mus(found, 1)                                       # no process word


@pytest.mark.parametrize("text", [
    WORDS_TEXT.replace("sweep done points=3\n", ""),                 # cut short
    WORDS_TEXT.replace("points=3", "points=2"),                       # count disagrees
    WORDS_TEXT.replace("dsum=12657", "dsum=12x57"),                   # garbled
    WORDS_TEXT.replace("dsum=12657", "dsum=24553"),                   # beyond 24 x 1023
    WORDS_TEXT.replace("word t_c=45", "point t_c=45"),                # a plain conversion among words
    WORDS_TEXT.replace("t_c=110", "t_c=45"),                          # read below: one temperature twice
    "",
])
def test_words_refuse_bad_records(text):
    with pytest.raises(model.ModelError):
        model.word_mus(model.words(text))


def test_worst_diff_both_orders():
    assert model.worst_diff({-20.0: (430, 431), 45.0: (500, 503), 110.0: (620, 620)}) == 3
    assert model.worst_diff({-20.0: (433, 430), 45.0: (500, 501)}) == 3
    with pytest.raises(model.ModelError):
        model.worst_diff({})


# ---- the model itself, pinned to known answers on model/params_tt.txt ------------
# Codes of the model at the typical corner with noise off, as the model bench's
# run that generated model/params_tt.txt printed them (code_lo, code_hi,
# proc_code_27) and the whole-circuit transistor runs at tt gave them (434 and
# 638 at -20 and 110 C, 681 in process mode at 27 C).  Planted slips on a copy
# of model/ (tests/faults): half the dVBE curve on E_H gives 275 and 463 (and 906
# in process mode); VP decoded as VL samples VBE in place of VPROC, a process
# code of 506 instead of 681.

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_tt.txt"
KNOWN = {(-20.0, 0): 434, (110.0, 0): 638, (27.0, 1): 681}
FAULTS = ROOT / "tests" / "faults"
MODEL_FAULTS = ("model_dvbe_halved", "model_vp_as_vl")


def known_codes(root: Path, folder: Path) -> dict[tuple[float, int], int]:
    """The model's codes at the KNOWN points, noise off, compiled from the tree at `root`."""
    vvp = model.compile_sweep(folder / "sweep.vvp", root)
    got = {}
    for temp, mode in KNOWN:
        found = model.run_sweep(vvp, PARAMS, folder / f"run_{temp:g}_{mode}.log", temp, temp, 1.0,
                                noise=0, modes=str(mode))
        got[temp, mode] = model.codes(found, mode)[temp]
    return got


def copy_tree(dest: Path) -> Path:
    for part in ("model", "rtl"):
        shutil.copytree(ROOT / part, dest / part)
    return dest


def test_model_known_codes(tmp_path):
    assert known_codes(ROOT, tmp_path) == KNOWN


@pytest.mark.parametrize("fault", MODEL_FAULTS)
def test_model_known_codes_catch_planted_slip(tmp_path, fault):
    tree = copy_tree(tmp_path / "tree")
    patch = FAULTS / f"{fault}.patch"
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tree, capture_output=True, text=True)
    assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    got = known_codes(tree, tmp_path)
    assert got != KNOWN, f"{fault}: the known answers did not move"
    assert max(abs(got[k] - KNOWN[k]) for k in KNOWN) > 20
