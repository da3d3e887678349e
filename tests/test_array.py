"""melsense.array and the array bench on arrays with known answers.

The simulated tests run the bench's own measurement on the schematic array
typed out by tools/gen_cdac_array.py, with the kit's MIM model at the typical
corner (one short ngspice run each).
"""

import importlib.util
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from melsense import array as A

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
UNIT_TT = 2e-15 * (2.5 + 0.15) ** 2            # the kit's cap_mim_m3_1, 2.5 um, typical: 14.045 fF


def bench():
    spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches/array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    """A typical-corner header with the kit's capacitor models, the schematic array, ngspice's start-up file."""
    folder = tmp_path_factory.mktemp("array")
    header = folder / "header.spice"
    header.write_text("\n".join([
        "* typical corner: the kit's model section as signoff writes it",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
        ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
        *(f".include {KIT}/{name}.spice" for name in (
            "continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
            "continuous/models_global", "continuous/models_fet", "continuous/models_bjt",
            "continuous/models_diodes", "continuous/models_resistors", "continuous/models_capacitors",
            "corners/tt", "corners/tt/specialized_cells",
            "rescap/res_typical__cap_typical", "rescap/res_typical__cap_typical__lin")),
        ".temp 27", ""]))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    schematic = folder / "cdac_array.spice"
    subprocess.run([sys.executable, str(ROOT / "tools/gen_cdac_array.py"), "--out", str(schematic)],
                   check=True, capture_output=True)
    return {"folder": folder, "header": header, "schematic": schematic}


@pytest.fixture
def ngspice_env(kit, monkeypatch):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(kit["folder"]))


def planted(kit, tmp_path, lines):
    """A copy of the schematic array with capacitors added before .ends."""
    text = kit["schematic"].read_text().replace(".ends cdac_array", "\n".join(lines) + "\n.ends cdac_array")
    path = tmp_path / "planted.spice"
    path.write_text(text)
    return path


# ---- Arithmetic ----------------------------------------------------------------

def test_ideal_weights_give_no_dnl_and_alpha_16():
    wh, wv = A.ideal()
    assert A.alpha(wh, wv) == 16.0
    dnl = A.dnl(wh, wv)
    assert max(abs(d) for d in dnl.values()) < 1e-9
    # the codes of mu(-20 C) = 0.4249 .. mu(110 C) = 0.6238, ends excluded
    assert min(dnl) == 435 and max(dnl) == 637


def test_exact_transfer_agrees_with_the_sar_on_a_fine_sweep():
    rng = random.Random(7)
    wh = [2 ** i * (1 + rng.gauss(0, 0.01)) for i in range(10)]
    wv = [2 ** i / 16 * (1 + rng.gauss(0, 0.01)) for i in range(10)]
    steps = A.transfer(wh, wv)
    for k in range(2001):
        mu = A.MU_LO + (A.MU_HI - A.MU_LO) * (k + 0.5) / 2001
        (code,) = [c for lo, hi, c in steps if lo <= mu < hi]
        assert A.sar_code(wh, wv, mu) == code


def test_bit9_coupling_by_hand():
    # 0.5 fF more on BV9 (32 units of 14 fF): bit 9 gains 0.0356 u * r against
    # an LSB of (1 + r/16) u; at code 511/512 (mu = 1/2, r = 16) that is 0.28 LSB
    wh, wv = A.ideal()
    wv[9] += 0.5e-15 / UNIT_TT
    code, worst = A.worst(A.dnl(wh, wv))
    assert code == 511 and worst == pytest.approx(0.283, abs=0.005)


def test_heavy_and_light_bit4():
    heavy, light = A.ideal(), A.ideal()
    for bank in heavy:
        bank[4] *= 1.05                 # bit 4 0.8 u heavy: the code below each carry into it widens
    for bank in light:
        bank[4] *= 0.9                  # 1.6 u light: codes go missing
    assert A.step(A.dnl(*heavy), 4) == pytest.approx(0.8, abs=0.01)
    assert min(A.dnl(*light).values()) == pytest.approx(-1.0)


def test_netlist_reading():
    assert A.value("1.5f") == pytest.approx(1.5e-15)
    assert A.value("0.3fF") == pytest.approx(0.3e-15)
    assert A.value("2e-15") == pytest.approx(2e-15)
    assert A.value("1meg") == 1e6
    with pytest.raises(A.ArrayError):
        A.value("abc")
    ports = " ".join(A.PORTS)
    good = f".subckt cdac_array {ports}\nX0 TP BH0 sky130_fd_pr__cap_mim_m3_1 w=2.5\n+ l=2.5\nC1 BV9 TP 0.5f\n.ends\n"
    net = A.read(good)
    assert len(net.mims) == 1 and net.parasitic_f == pytest.approx(0.5e-15)
    tied = A.read(good.replace(" BD\n", " BD VSUBS\n").replace("C1 BV9 TP 0.5f", "C1 BV9 VSUBS 0.5f\nR1 VSUBS 0 1m"))
    assert "C1 BV9 0 " in tied.subckt("x") and "R1 VSUBS 0 1m" in tied.subckt("x")
    assert "R1" not in tied.subckt("x", parasitics=False) and "C1" not in tied.subckt("x", parasitics=False)
    for bad in (good.replace("C1 BV9 TP 0.5f", "D1 BV9 TP dnw"),          # a diode: not an array part
                good.replace(" BD", ""),                                  # a port missing
                good.replace("C1 BV9 TP 0.5f", "C1 BV9 TP"),              # a capacitor without value
                good.replace(".ends", ""),                                # never ends
                "garbage\n"):
        with pytest.raises(A.ArrayError):
            A.read(bad)


# ---- The bench's measurement, simulated ----------------------------------------

def test_schematic_array_measures_ideal(kit, ngspice_env, tmp_path):
    b = bench()
    m = b.measure(str(kit["schematic"]), str(kit["header"]), tmp_path, allow_unextracted=True)
    figures = {name: value for name, value, _ in b.figures(m)}
    assert figures["dnl_lsb"] < 1e-3
    assert figures["alpha"] == pytest.approx(16.0, abs=1e-5)
    assert figures["unit_ff"] == pytest.approx(UNIT_TT * 1e15, rel=1e-6)
    for name, value in figures.items():
        if name.endswith("_tp_ff") or name in ("s_tp_ff", "s_gnd_ff"):
            assert abs(value) < 1e-4, name


def test_schematic_array_refused_without_the_argument(kit, tmp_path):
    b = bench()
    with pytest.raises(b.BenchError, match="no parasitic capacitance"):
        b.measure(str(kit["schematic"]), str(kit["header"]), tmp_path)


def test_planted_bv9_to_tp_reads_about_0p3_lsb(kit, ngspice_env, tmp_path):
    b = bench()
    m = b.measure(str(planted(kit, tmp_path, ["Cplant BV9 TP 0.5f"])), str(kit["header"]), tmp_path)
    figures = {name: value for name, value, _ in b.figures(m)}
    assert figures["dnl_lsb"] == pytest.approx(0.29, abs=0.02)
    assert figures["dnl_code"] == 511
    assert figures["bv9_tp_ff"] == pytest.approx(0.5, abs=1e-3)
    assert figures["alpha_err_pct"] == pytest.approx(-100 * 0.5e-15 / (63.9375 * UNIT_TT), rel=0.01)


def test_planted_couplings_of_s(kit, ngspice_env, tmp_path):
    b = bench()
    lines = ["Cp1 S TP 0.2f", "Cp2 S VSUBS 3f", "Cp3 S BD 2f", "Cp4 BV3 TP 0.1f"]
    m = b.measure(str(planted(kit, tmp_path, lines)), str(kit["header"]), tmp_path)
    figures = {name: value for name, value, _ in b.figures(m)}
    assert figures["s_tp_ff"] == pytest.approx(0.2, abs=1e-3)
    assert figures["s_gnd_ff"] == pytest.approx(5.0, abs=1e-3)
    assert figures["bv3_tp_direct_ff"] == pytest.approx(0.1, abs=1e-3)
    # BV0's one unit behind a bridge that gained 0.2 fF, on an S that gained 5.2 fF in all
    u = UNIT_TT
    assert figures["bv0_tp_ff"] * 1e-15 == pytest.approx(u * (u + 0.2e-15) / (16 * u + 5.2e-15) - u / 16, rel=1e-3)


def test_fringe_alike_in_every_unit_moves_nothing(kit, ngspice_env, tmp_path):
    # Magic puts each unit's own plate fringe between its nets (0.75 fF a 2.5 um unit
    # in a trial extraction), and ties its untied substrate to ground through 1 mOhm
    f = 0.75e-15
    lines = [f"Cf{i} BH{i} TP {2 ** i * f:.6e}" for i in range(10)]
    lines += [f"Cg{i} BV{i} TP {2 ** (i - 4) * f:.6e}" for i in range(4, 10)]
    lines += [f"Cs{i} BV{i} S {2 ** i * f:.6e}" for i in range(4)]
    lines += [f"Cb S TP {f:.6e}", "Csub TP untied_substrate 20f", "Rsubstrate untied_substrate 0 1m"]
    b = bench()
    m = b.measure(str(planted(kit, tmp_path, lines)), str(kit["header"]), tmp_path)
    figures = {name: value for name, value, _ in b.figures(m)}
    assert figures["dnl_lsb"] < 1e-3
    assert figures["alpha"] == pytest.approx(16.0, abs=1e-5)
    assert figures["unit_extracted_ff"] == pytest.approx((UNIT_TT + f) * 1e15, rel=1e-6)
    for name, value in figures.items():
        if name.endswith("_tp_ff") or name in ("s_tp_ff", "s_gnd_ff"):
            assert abs(value) < 1e-3, name


def run_bench(kit, netlist, tmp_path):
    environ = dict(os.environ, SIGNOFF_HEADER=str(kit["header"]), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_DIR=str(tmp_path), SPICE_USERINIT_DIR=str(kit["folder"]))
    return subprocess.run([sys.executable, str(ROOT / "benches/array.py")], cwd=ROOT, env=environ,
                          capture_output=True, text=True, timeout=120)


def test_bench_fails_on_missing_garbled_and_schematic_netlists(kit, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(kit["schematic"].read_text()[:5000])       # cut off mid-array: no .ends
    for netlist, says in ((tmp_path / "missing.spice", "no netlist"), (garbled, "can't be read"),
                          (kit["schematic"], "no parasitic capacitance")):
        done = run_bench(kit, netlist, tmp_path)
        assert done.returncode != 0 and says in done.stderr, (netlist, done.stderr)
        assert "dnl_lsb" not in done.stdout


def test_bench_prints_every_figure(kit, tmp_path):
    done = run_bench(kit, planted(kit, tmp_path, ["Cplant BV9 TP 0.5f"]), tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    for name in ["dnl_lsb", "alpha", "alpha_err_pct", "s_tp_ff", "s_gnd_ff", "bit3_step_lsb"]:
        assert name in names
    assert all(f"bh{i}_tp_ff" in names and f"bv{i}_tp_ff" in names for i in range(10))
