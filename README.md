# melsense

melsense is a SKY130 hard macro: an on-die temperature and process monitor
that converts at 100 kS/s to 10 bits, made to sit beside the cell rows of an
analog array processor whose row currents drift with die temperature and
global process. Supply 1.62–1.98 V, −20 to 110 °C, a 1.2 MHz clock and a
10 µA bias current from outside, twelve clocks a conversion, a PD pin.

A pnp pair at 10 and 50 µA gives VBE (E_L) and ΔVBE (E_H − E_L); a
charge-balance SAR finds µ = α·ΔVBE / (VBE + α·ΔVBE), α = 16, on one floating
top plate, with the pnp nodes switched straight onto the bottom plates of an
array of square `cap_mim_m3_1` units (no buffer). In process mode a
near-minimum nfet diode (VPROC) is converted against the same reference.

## Block diagram

```
            IBIAS 10 uA                          VDDA   VDDD
               |                                   |      |
        +------v-------+  E_L (10 uA pnp)   +------------------+          +-----------+
 PD --->|   frontend   |------------------->|  cdac_switches   |  BH0..9  |           |
        | mirror x1/x5 |  E_H (50 uA pnp)   |  TGs, BBM a bit, |--------->| cdac_array|
        | pnp pair     |------------------->|  ordered release,|  BV0..9  | 1023 u dVBE|
        | sense diode  |  VPROC             |  TP/TN/S resets, |--------->| 63+15/16 u |
        |              |------------------->|  PD header       |          |  VBE, TN  |
        +------+-------+                    +--^-------^-------+          +--+-----+--+
               | IBP (preamp bias)             |       | AZ                  TP|     |TN
               |                      H,VL,VP  |       +---------------+       |     |
               |                      SAMP     |                       v       v     v
               |                    +----------+---+  CLKC    +----------+  +---------+
               +------------------->|   sar_logic  |--------->| strongarm|<-|  preamp  |
   CLK, PD, MODE ------------------>|  (sc_hd cells)|<---------|  + SR    |  | 2 stages,|
   DOUT0..9, DVALID, DMODE <--------|              |   CMP    +----------+  | OOS      |
                                    +--------------+                        +---------+
```

## Results

Every figure below comes from the whole `signoff run` of both
configurations that CI (`.ci/run`, through `make test`) ran on a clean clone
of commit f4cfbb3 (the run on commit 8e83707, which differs only in
documents, gave the same table), except where the text says otherwise. The blocks are
simulated as transistors from their schematics (the SAR logic as the kit's
sc_hd cell transistors), with the capacitor array **as drawn and extracted**
(capacitance only, `tools/draw_cdac_array.py`); no other block is drawn yet.
Conversions run at 27 °C at each corner (tt 1.8 V; ss_cold ss 1.62 V;
ff_hot ff 1.98 V) and once more hot (ff_hot at 110 °C); wake-up runs at
ss_cold at −20 °C; mismatch rows use the kit's fixed-seed local mismatch.

| figure | limit | tt | ss_cold | ff_hot | mismatch | status |
|---|---|---|---|---|---|---|
| conversion.code_err_lsb, each code against its own sampled ratio | ≤ 3 LSB | 1 | 0 | 1 (1 at 110 °C) | 0 – 1 in 5 samples (tt) | met |
| conversion.power_uw, active power at 100 kS/s | ≤ 400 µW | 234.7 | (207.2) | (263.5) | 231.6 – 238.6 | met at tt |
| temperature.err_trim_c, after two-point trim, −20 to 110 °C | ≤ 2 °C (stretch 1) | | | | 0.43 – 0.54, 10 samples a corner | met, stretch met |
| temperature.err_raw_c, before trim | printed | | | | 0.63 – 3.70 | printed |
| wakeup.wake_us, PD release to first valid code | ≤ 20 µs (stretch 13) | | 10.25 | | | met, stretch met |
| powerdown.ivdda_ua, VDDA with PD high | ≤ 1 µA | | | 0.0051 (0.0053 with VDDD at 1.62 V, own row) | | met |
| process.gap_codes, smallest gap slow/typical/fast at 27 °C | ≥ 20 codes | 43 | | | 29 – 60 in 10 samples | met |
| array.dnl_lsb, DNL from the extracted array | ≤ 0.5 LSB | 0.119 | 0.100 | 0.142 | | met |
| cdac_array.area_um2 | printed | 35 324 µm² (227.1 × 155.6 µm) | | | | printed |
| temperature.el_leak_na, E_L lost into the switches at 110 °C (own row) | ≤ 10 nA | | | 0.146 | | met |
| release gaps RST→AZ / AZ→first plate (own rows) | ≥ 1 / ≥ 3 ns | 2.66 / 5.66 | 3.14 / 6.30 | 2.55 / 5.59 | 10 samples a corner: ≥ 2.54 / ≥ 5.49 (doc/mismatch.md) | met |
| comparator.noise_uvrms, a .noise estimate | printed (budget 35 µV) | 42.9 | 40.3 | 49.4 | | printed; over the budget |
| model.code_diff_lsb | ≤ 2 LSB | | | | | not built: no model yet |
| logic.failures, logic.reset_unknowns | 0; 0 | | | | | not built |
| flow slack (slow, fast), DRC, antenna | ≥ 0 ns; 0; 0 | | | | | not built |

Power at ss_cold and ff_hot is shown for reference only; its row is set at
tt. The drawn array (`doc/cdac_array.png`, drawn by `tools/draw_cdac_array.py`,
picture by `tools/plot_cdac_array.py`) passes the kit's KLayout DRC, Magic's
full rules and LVS (1293 devices, 24 ports); from its extraction the `array`
bench gives α = 16.0018 (+0.011 %) at tt, each BV line's coupling to TP
≤ 0.058 fF (BV0–BV3 directly ≤ 0.040 fF; sum −0.10 fF), each BH line's
≤ 0.22 fF, S→TP besides the bridge 0.013 fF and S to ground 3.73 fF.
A code differs from the code of its own ratio only where that ratio sits near
a step: at tt the codes one low sat 0.07 to 0.19 LSB above their step, at
ff_hot the two one high sat 0.58 and 0.80 into theirs, a residual comparator
offset of about −0.1 to −0.2 LSB at tt and +0.2 to +0.4 LSB at ff_hot. The
codes of earlier runs sat 0 to 2 LSB low in every run; the cause was a kick
on the sampled nodes at the sampling edge, now mended (doc/failures, the
release kick). The planted faults (the logic's output
cleared at once by PD; the ordered-release delay removed; BV9's line routed
down the gaps under TP) are each caught. The crossings and the mismatch runs
of the block benches are in `doc/crossings.md` and `doc/mismatch.md`.
Every open item, with its reason, is in `signoff/pending`.

CPU count. The whole of `.ci/run` on a clean clone of commit f4cfbb3 used
97.3 CPU-minutes (user and system time of the command: pip, synthesis, unit
tests and both `signoff run`s) and took 26.8 minutes on this 8-core machine,
with nothing else running. Every ngspice run is one thread; the time of each
run, by bench, from its run folder in that CI run:

| bench | runs | CPU-minutes, all runs | each run |
|---|---|---|---|
| conversion (tt, ss_cold, ff_hot at 27 °C, ff_hot at 110 °C, 5 samples at tt) | 9 | 68.8 | 7.4 – 8.1 |
| wakeup (ss_cold, 53 µs of transient) | 1 | 18.5 | 18.5 |
| powerdown (ff_hot; ff_hot with VDDD 1.62 V) | 2 | 4.4 | 2.2 |
| temperature (31 command runs) | 31 | 2.3 | ≤ 0.1 |
| release (3 corners) | 3 | 1.3 | ≤ 0.5 |
| process (11 command runs) | 11 | 1.0 | ≤ 0.1 |
| comparator, array (3 corners each) | 6 | 0.1 | |
| faults (release_delay reruns release at 3 corners; output_clear_async) | | 0.4 (wall) | |
| `signoff run signoff/cdac_array.toml` (DRC, LVS, extraction, array, its fault) | | 0.2 | |
| all runs of `signoff run signoff/melsense.toml` | 66 | 96.4 | longest 18.5 |

Only `SIGNOFF PASS` from `signoff run` is signed off; the run ends
`SIGNOFF OPEN` while any row stands in `signoff/pending`, and each open row is
listed there with its reason and, where measured, its figure.

## Set-up and use

The project needs, on the machine: ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, Netgen, KLayout, Python 3 with pip, the SKY130 kit under
`$PDK_ROOT` (sky130A), and
`signoff`, the project's sign-off tool (installed separately; it judges the
benches' figures against the specification's limits, see `signoff help`).
Python packages are in `requirements.txt`.

The main job, one whole-circuit conversion run at the typical corner on the
extracted array (two conversions: temperature, then process), printing each
code, its sampled µ and the estimated temperature:

    python3 -m pip install -r requirements.txt && make convert

The tests (unit tests of the measurement code and of the array bench's
arithmetic, the RTL bench, and `signoff run` on `signoff/cdac_array.toml` and
`signoff/melsense.toml`, whole); CI runs this command through `.ci/run`:

    python3 -m pip install -r requirements.txt && make test

Other targets: `make build` (the generated netlists and layout: the
capacitor array's schematic from `tools/gen_cdac_array.py` and its GDS from
`tools/draw_cdac_array.py`, the SAR logic through Yosys and
`tools/sar_netlist.py`), `make tables` (gm/ID and delay tables from ngspice
sweeps), `make layout-png` (the array's picture), `make crossings` (the
crossing corners, outside CI, 59 simulations, about 60 CPU-minutes; writes
`doc/crossings.md`). One bench at one corner, while designing:
`signoff sim signoff/melsense.toml BENCH --corner tt --out build/sim/BENCH`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | hand-written blocks, one a file, and the top level `melsense.spice` |
| rtl/, tb/ | SAR logic in SystemVerilog and its self-checking Icarus bench |
| benches/ | ngspice decks and command benches named in the configurations |
| melsense/ | measurement code (ratio, codes from waveforms, trim, wake-up, the array's weights and DNL) |
| tests/ | pytest tests of the measurement code; planted faults (`tests/faults/`) |
| tools/ | generators (array netlist and layout, logic netlist), sizing tables, summaries, the crossings runner |
| signoff/ | sign-off configurations (`melsense.toml`, `cdac_array.toml`), the locked limits (copies), the pending list |
| doc/ | design review table (`design_review.rst`), crossings and mismatch runs, the array's picture, design failures (`failures/`) |
