"""melsense.swap (the DEM swap run's post) on synthetic records with known answers."""

import numpy as np
import pytest

from melsense import ratio as R
from melsense import swap
from melsense.waves import WaveError, read
from synthetic import T, _ramp_train, make_record, write_record

VDD = 1.62
NODES = [dict(e_l=0.8200, e_h=0.8575, vproc=1.0)] * 3
CODE = R.code(R.mu(0.8200, 0.0375))
T_SWAP = 25.5 * T + 0.4e-9
T_SAMPLE3 = 27.5 * T
T_PRE3 = T_SAMPLE3 - T - 2e-9       # 2 ns before the third conversion's sampling clock begins


def recovery_ns(kick, tau):
    """When kick * exp(-t / tau) last lies 1 mV off its value at T_PRE3 (it only falls)."""
    rest = kick * np.exp(-(T_PRE3 - T_SWAP) / tau)
    return 1e9 * tau * np.log(kick / (1e-3 + rest))


def record(tmp_path, codes=(CODE, CODE, CODE), kick=0.2, tau=100e-9, late=None, sel=True, settle_shift=0.0,
           clock0_step=0.0):
    """Three conversions; SEL moves at clock 11 of the second; VCP kicked by `kick` V, recovering with tau.

    clock0_step: (volts) VCP steps by this at the start of the third conversion's sampling clock and stays.

    late: (volts) E_H lowered by this from the swap to 100 ns after the third conversion samples and
    back afterwards, so the sampled ratio differs from the settled one.
    """
    time, cols = make_record(list(codes), [0, 0, 0], NODES, vdd=VDD)
    cols["sel0"] = _ramp_train(time, [0.0] if sel else [0.0], [T_SWAP] if sel else [], VDD)
    cols["sel1"] = _ramp_train(time, [T_SWAP] if sel else [], [], VDD)
    dt = np.clip(time - T_SWAP, 0, None)
    cols["vcp"] = 0.6 + np.where(time >= T_SWAP, kick * np.exp(-dt / tau), 0.0)
    cols["vcp"] = cols["vcp"] + np.where(time >= T_SAMPLE3 - T, clock0_step, 0.0)
    for k in range(6):
        cols[f"vsd{k}"] = 0.32 - np.where(time >= T_SWAP, 0.5 * kick * np.exp(-dt / tau), 0.0) + 0.001 * k
    if late is not None:
        cols["e_h"] = np.where((time > T_SWAP) & (time < T_SAMPLE3 + 100e-9), cols["e_h"] - late, cols["e_h"])
    path = tmp_path / "conversion_dem.txt"
    write_record(path, time, cols)
    return read(path)


def test_settled_swap_gives_zero_errors_and_known_kick(tmp_path):
    values = swap.figures(record(tmp_path), VDD)
    assert values["code_err_lsb"] == 0
    assert values["sample_err_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["vcp_kick_mv"] == pytest.approx(200, rel=1e-2)
    # 0.2 V * exp(-t / 100 ns) comes within 1 mV of its value 2 ns before the sampling clock after
    # ~525 ns (the synthetic record's grid: 2 ns)
    assert values["vcp_settle_ns"] == pytest.approx(recovery_ns(0.2, 100e-9), abs=3)
    assert values["vsd_min_v"] == pytest.approx(0.32 - 0.1, abs=1e-3)
    assert values["vsd_before_v"] == pytest.approx(0.32, abs=1e-6)
    assert values["swap_us"] == pytest.approx(T_SWAP * 1e6, abs=1e-3)


def test_the_sampling_clocks_own_kick_is_not_the_swaps_recovery(tmp_path):
    # 2 mV left on VCP by the sampling clock: vcp_settle_ns keeps the swap's ~525 ns, vcp_sample_mv reads 2
    values = swap.figures(record(tmp_path, clock0_step=2e-3), VDD)
    assert values["vcp_settle_ns"] == pytest.approx(recovery_ns(0.2, 100e-9), abs=3)
    # less what of the swap's kick is still left 2 ns before the sampling clock (~0.05 mV)
    assert values["vcp_sample_mv"] == pytest.approx(2.0 - 200 * np.exp(-(T_PRE3 - T_SWAP) / 100e-9), abs=0.005)
    # a slower recovery (tau 150 ns) reads longer, by the same rule
    slow = swap.figures(record(tmp_path, tau=150e-9), VDD)
    assert slow["vcp_settle_ns"] == pytest.approx(recovery_ns(0.2, 150e-9), abs=3)
    assert slow["vcp_settle_ns"] > values["vcp_settle_ns"] + 150


def test_slow_recovery_shows_in_sample_error_with_sign_free_size(tmp_path):
    # E_H 170 uV low at the sample instant, settled later: 1023 * d(mu) ~ 1.1 LSB at these nodes
    values = swap.figures(record(tmp_path, late=170e-6), VDD)
    mu_s = R.mu(0.8200, 0.0375 - 170e-6)
    mu_0 = R.mu(0.8200, 0.0375)
    assert values["sample_err_lsb"] == pytest.approx(1023 * abs(mu_s - mu_0), rel=1e-3)
    assert values["sample_err_lsb"] > 1.0
    # the record's own pre-sample error does not see it: E_H was already low before clock 0
    assert values["presample_err_lsb"] == pytest.approx(0, abs=1e-6)


def test_code_error_is_that_of_the_conversion_after_the_swap(tmp_path):
    assert swap.figures(record(tmp_path, codes=(CODE, CODE, CODE - 4)), VDD)["code_err_lsb"] == 4
    # an error before the swap is printed in code_k but does not count
    values = swap.figures(record(tmp_path, codes=(CODE + 5, CODE, CODE + 1)), VDD)
    assert values["code_err_lsb"] == 1 and values["code_0"] == CODE + 5


def test_a_record_without_a_swap_or_cut_short_fails(tmp_path):
    with pytest.raises(WaveError):
        swap.figures(record(tmp_path, sel=False), VDD)
    time, cols = make_record([CODE] * 2, [0, 0], NODES[:2], vdd=VDD)
    for name in ("sel0", "sel1", "vcp", *(f"vsd{k}" for k in range(6))):
        cols[name] = np.zeros_like(time)
    path = tmp_path / "short.txt"
    write_record(path, time, cols)
    with pytest.raises(WaveError):
        swap.figures(read(path), VDD)


def test_main_prints_figures_and_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swap.main(["--vdd", str(VDD)]) == 0
    assert "code_err_lsb = 0" in capsys.readouterr().out
    assert swap.main(["--vdd", str(VDD), "--file", "none.txt"]) == 1
