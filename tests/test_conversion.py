"""melsense.conversion on synthetic records with known answers."""

import pytest

from melsense import ratio as R
from melsense.conversion import conversions, figures, main
from melsense.waves import WaveError, read
from synthetic import make_record, write_record

NODES = [dict(e_l=0.742, e_h=0.7866, vproc=0.655),
         dict(e_l=0.741, e_h=0.7856, vproc=0.655),
         dict(e_l=0.742, e_h=0.7866, vproc=0.655)]
MODES = [0, 0, 1]


def ideal(n, mode):
    vbe, dvbe = n["e_l"], n["e_h"] - n["e_l"]
    return R.code(R.mu(vbe, dvbe)) if mode == 0 else R.process_code(n["vproc"], vbe, dvbe)


IDEAL = [ideal(n, m) for n, m in zip(NODES, MODES)]


def record(tmp_path, codes, modes=MODES, **options):
    time, cols = make_record(codes, modes, NODES, **options)
    path = tmp_path / "conversion.txt"
    write_record(path, time, cols)
    return read(path)


def test_exact_codes_give_zero_error(tmp_path):
    found = conversions(record(tmp_path, IDEAL), 1.8)
    assert [c.code for c in found] == IDEAL
    values = figures(found, "001")
    assert values["code_err_lsb"] == 0
    assert values["sample_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_known_offsets_and_worst_in_both_orders(tmp_path):
    # +2 on the first, -5 on the last: the worst is 5 whichever comes first
    for offsets in ([2, 0, -5], [-5, 0, 2]):
        codes = [c + o for c, o in zip(IDEAL, offsets)]
        values = figures(conversions(record(tmp_path, codes), 1.8), "001")
        assert values["code_err_lsb"] == 5


def test_reversed_bit_order_fails(tmp_path):
    # DOUT read MSB-first by mistake: the codes land far from their ratios
    flipped = [int(f"{c:010b}"[::-1], 2) for c in IDEAL]
    values = figures(conversions(record(tmp_path, flipped), 1.8), "001")
    assert values["code_err_lsb"] > 3


def test_reversed_conversion_order_fails(tmp_path):
    # the codes of the last conversion first: modes no longer match the deck's
    with pytest.raises(WaveError, match="modes"):
        figures(conversions(record(tmp_path, IDEAL[::-1], modes=MODES[::-1]), 1.8), "001")


def test_truncated_record_fails(tmp_path):
    cut = (14.5 + 24) / 1.2e6 - 300e-9          # inside the last DVALID pulse
    with pytest.raises(WaveError, match="cut short"):
        conversions(record(tmp_path, IDEAL, cut=cut), 1.8)


def test_swapped_pnp_pair_fails(tmp_path):
    swapped = [dict(e_l=n["e_h"], e_h=n["e_l"], vproc=n["vproc"]) for n in NODES]
    time, cols = make_record(IDEAL, MODES, swapped)
    path = tmp_path / "conversion.txt"
    write_record(path, time, cols)
    with pytest.raises(R.RatioError, match="swapped"):
        figures(conversions(read(path), 1.8), "001")


def test_dip_at_the_sample_instant(tmp_path):
    # design review R8: E_H dips 170 uV at the sampling instant; the code follows
    # the dipped ratio, so code_err is 0. The charge error is 1023 u * 170 uV, about
    # 1.9 codes at TP; in mu the reference moves too: dmu/ddVBE = 16 VBE / VREF^2
    # = 16 (1 - mu) / VREF, so sample_err = 1023 * 16 * 0.51 * 170 uV / 1.456 V = 0.97 LSB
    n0 = NODES[0]
    dipped = dict(n0, e_h=n0["e_h"] - 170e-6)
    codes = [ideal(dipped, 0), *IDEAL[1:]]
    found = conversions(record(tmp_path, codes, dip=(0, "e_h", 170e-6)), 1.8)
    values = figures(found, "001")
    assert values["code_err_lsb"] == 0
    expected = R.FULL * (R.mu(n0["e_l"], n0["e_h"] - n0["e_l"]) - R.mu(dipped["e_l"], dipped["e_h"] - dipped["e_l"]))
    assert values["sample_err_lsb"] == pytest.approx(expected, rel=1e-6)
    assert 0.9 < values["sample_err_lsb"] < 1.05


def test_half_level_bit_fails(tmp_path):
    time, cols = make_record(IDEAL, MODES, NODES)
    cols["dout4"] = cols["dout4"] * 0 + 0.9
    path = tmp_path / "conversion.txt"
    write_record(path, time, cols)
    with pytest.raises(WaveError, match="DOUT4"):
        conversions(read(path), 1.8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError, match="does not exist"):
        read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(clk)\n0 0\n1e-9 abc\n2e-9 1.8\n")
    with pytest.raises(WaveError, match="not a number"):
        read(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0 7\n1e-9 1\n2e-9 1.8\n")
    with pytest.raises(WaveError, match="fields"):
        read(short)


def test_main_prints_figures_and_fails_without_a_file(tmp_path, monkeypatch, capsys):
    record(tmp_path, IDEAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--modes", "001", "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    assert "code_err_lsb = 0" in out
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "nowhere"))
    assert main(["--modes", "001", "--vdd", "1.8"]) == 1
