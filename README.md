# melsense

melsense is a SKY130 hard macro: an on-die temperature and process monitor
that converts at 100 kS/s to 10 bits, made to sit beside the cell rows of an
analog array processor whose row currents drift with die temperature and
global process. Supply 1.62–1.98 V, −20 to 110 °C, a 1.2 MHz clock and a
10 µA bias current from outside, twelve clocks a conversion, a PD pin.

A pnp pair (eight `pnp_05v5` a side) at 10 and 50 µA gives VBE (E_L) and
ΔVBE (E_H − E_L); a charge-balance SAR finds µ = α·ΔVBE / (VBE + α·ΔVBE),
α = 16, on one floating top plate, with the pnp nodes switched straight onto
the bottom plates of an array of square `cap_mim_m3_1` units (no buffer). In
process mode a near-minimum nfet diode (VPROC) is converted against the same
reference. The six 10 µA mirror units that feed the pair rotate (dynamic
element matching): with FINE high the macro sums fine words of 24 conversions,
four cycles of the six states, on DSUM[14:0] with DSVALID, which averages the
units' mismatch, the comparator's noise and the quantisation. The reading is
trimmed with a fixed curvature term, T = A·µ + B + C·(µ − µ1)(µ − µ2).

## Block diagram

```
            IBIAS 10 uA                          VDDA   VDDD
               |                                   |      |
        +------v-------+  E_L (10 uA pnp)   +------------------+          +-----------+
 PD --->|   frontend   |------------------->|  cdac_switches   |  BH0..9  |           |
        | 6 DEM units  |  E_H (50 uA pnp)   |  TGs, BBM a bit, |--------->| cdac_array|
        | pnp 8 + 8    |------------------->|  ordered release,|  BV0..9  | 1023 u dVBE|
        | sense diode  |  VPROC             |  TP/TN/S resets, |--------->| 63+15/16 u |
        |              |------------------->|  PD header       |          |  VBE, TN  |
        +--^---+-------+                    +--^-------^-------+          +--+-----+--+
   SEL0..5 |   | IBP (preamp bias)             |       | AZ                  TP|     |TN
           |   |                      H,VL,VP  |       +---------------+       |     |
           |   |                      SAMP     |                       v       v     v
           |   |                    +----------+---+  CLKC    +----------+  +---------+
           |   +------------------->|   sar_logic  |--------->| strongarm|<-|  preamp  |
           +------------------------|  DEM pointer,|<---------|  + SR    |  | 2 stages,|
   CLK, PD, MODE, FINE ------------>|  fine word   |   CMP    +----------+  | OOS      |
   DOUT0..9, DVALID, DMODE <--------|              |                        +---------+
   DSUM0..14, DSVALID <-------------|              |
                                    +--------------+
```

## Results

The reference manual, with pins, timing, operating conditions, the
electrical characteristics at min / typ / max and the main curves, is
[doc/datasheet.md](doc/datasheet.md).

Every figure below comes from one whole `make signoff` run (both
configurations, every bench, corner, mismatch sample and planted fault) on
the tree of commit 08486e7; it ended SIGNOFF PASS for `cdac_array` and
SIGNOFF PASS for `melsense`. The blocks are simulated as transistors from
their schematics (the SAR logic as the kit's sc_hd cell transistors), with
the capacitor array **as drawn and extracted** (capacitance only,
`tools/draw_cdac_array.py`); no other block is drawn yet. Figures marked
*model* come from the real-number model (`model/`, with `rtl/sar_logic.sv` in
Icarus), whose parameters the `model` bench takes from block runs at the same
corner. Conversions run at 27 °C at each corner (tt 1.8 V; ss_cold ss 1.62 V;
ff_hot ff 1.98 V) and once more hot (ff_hot at 110 °C); wake-up runs at
ss_cold at −20 °C; mismatch rows use the kit's fixed-seed local mismatch.

| figure | limit | tt | ss_cold | ff_hot | mismatch | status |
|---|---|---|---|---|---|---|
| conversion.code_err_lsb, each code against its own sampled ratio | ≤ 3 LSB | 1 | 0 | 1 (1 at 110 °C) | 0 – 1 in 5 samples (tt) | met |
| conversion.power_uw, active power at 100 kS/s | ≤ 400 µW | 234.7 | (207.2) | (263.5) | | met at tt |
| temperature.err_trim_c, after two-point trim, −20 to 110 °C | ≤ 2 °C (stretch 1) | | | | 0.43 – 0.54, 10 samples a corner | met, stretch met |
| temperature.err_raw_c, before trim | printed | | | | 0.63 – 3.70 | printed |
| wakeup.wake_us, PD release to first valid code | ≤ 20 µs (stretch 13) | | 10.25 | | | met, stretch met |
| powerdown.ivdda_ua, VDDA with PD high | ≤ 1 µA | | | 0.0051 (0.0053 with VDDD at 1.62 V, own row) | | met |
| process.gap_codes, smallest gap slow/typical/fast at 27 °C | ≥ 20 codes | 43 | | | 29 – 60 in 10 samples | met |
| array.dnl_lsb, DNL from the extracted array | ≤ 0.5 LSB | 0.119 | 0.100 | 0.142 | | met |
| cdac_array.area_um2 | printed | 35 324 µm² (227.1 × 155.6 µm) | | | | printed |
| model.code_diff_lsb, model against whole-circuit transistor codes at −20 / 45 / 110 °C | ≤ 2 LSB | 0 (codes 432 / 528 / 621 on both) | | | | met |
| model: error after two-point trim of its codes, −20 to 110 °C in 1 °C steps, quantisation included (*model*) | printed | 0.76 °C (1.43 °C with the comparator noise estimate drawn) | | | | printed |
| logic.failures, logic.reset_unknowns (Icarus, around the model) | 0; 0 | 0; 0 | | | | met |
| flow: slack at the slow / fast corner (5 % derate), routing DRC, antenna | ≥ 0 ns; 0; 0 | +0.424 / +0.145 ns; 0; 0 | | | | met |
| temperature.el_leak_na, E_L lost into the switches at 110 °C (own row) | ≤ 10 nA | | | 0.146 | | met |
| release gaps RST→AZ / AZ→first plate (own rows) | ≥ 1 / ≥ 3 ns | 2.66 / 5.66 | 3.14 / 6.30 | 2.55 / 5.59 | 10 samples a corner: ≥ 2.54 / ≥ 5.49 (doc/mismatch.md) | met |
| comparator.noise_uvrms, a .noise estimate | printed (budget 35 µV) | 42.9 | 40.3 | 49.4 | | printed; over the budget |

Power at ss_cold and ff_hot is shown for reference only; its row is set at
tt. The drawn array (`doc/cdac_array.png`) passes the kit's KLayout DRC,
Magic's full rules and LVS (1293 devices, 24 ports); from its extraction the
`array` bench gives α = 16.0018 (+0.011 %) at tt. The SAR logic goes through
the kit's stock OpenROAD flow (sky130hd; `flow/`, run by `benches/flow.py`):
235 cells, slow and fast corners, an SDC with a 5 % derate that holds the
comparator input to its window after the strobe and the controls to the
analog blocks. Planted faults, each caught: the preamp's stage-1 tail drawn
with two units instead of fourteen (row `model`: the transistor codes leave
the model's by 4 LSB, as the model takes only the comparator's slow-ramp
offset, design review R15); the ordered-release delay removed (row
`release_az_plate`); the logic's output register cleared at once by PD (the
RTL bench); BV9's line routed down the gaps under TP (row `array_dnl`, in
`cdac_array.toml`); and a planted slow-settling wake-up record (E_H
behind a 1.8 µs RC, one run at ss_cold) moves `wake_us` by one conversion,
10.25 to 20.25 µs, where a code's own ratio alone would call the first code
valid (`tests/test_wakeup_case.py`, design review R10). The crossings and the mismatch runs of the block benches
are in `doc/crossings.md` and `doc/mismatch.md`. Every open item, with its
reason, is in `signoff/pending`.

CPU count. The whole of `.ci/run` on a clean clone of commit 20197c3 (which
holds the code of 08486e7; its sign-off table equals the one above, both
configurations SIGNOFF PASS) used 125.9 CPU-minutes (user and system time of
the command: pip, synthesis, unit tests and both `signoff run`s, every planted
fault included) and took 30.1 minutes on this 8-core machine with nothing else
running; the architecture's budget is 180 CPU-minutes with no run over 30
minutes. Every ngspice run is one thread. By bench, from the run folders of
that CI run (the time of each run; the model bench's three transistor runs go
side by side, and its CPU time and the flow's were measured alone by
`/usr/bin/time` on `signoff sim`):

| bench | runs | minutes, all runs | each run |
|---|---|---|---|
| conversion (tt, ss_cold, ff_hot at 27 °C, ff_hot at 110 °C, 5 samples at tt) | 9 | 69.8 | 7.4 – 8.2 |
| wakeup (ss_cold, 53 µs of transient) | 1 | 17.8 | 17.8 |
| model (three 12.3 µs whole-circuit runs side by side, block runs, the model in Icarus) | 1 | 5.4 wall; 13.1 CPU-minutes | 5.4 |
| faults (preamp_tail_starved reruns the model bench; release_delay reruns release at 3 corners; output_clear_async) | | 4.3 wall; about 14 CPU-minutes | |
| powerdown (ff_hot; ff_hot with VDDD 1.62 V) | 2 | 5.4 | ≤ 2.9 |
| flow (ORFS on one thread, and the timing at both corners) | 1 | 2.3 wall; 1.6 CPU-minutes | 2.3 |
| release (3 corners) | 3 | 2.3 | ≤ 0.8 |
| temperature (31 command runs) | 31 | 2.2 | ≤ 0.1 |
| process (11 command runs) | 11 | 2.0 | ≤ 0.2 |
| comparator, array (3 corners each), logic | 7 | 0.1 | |
| `signoff run signoff/cdac_array.toml` (DRC, LVS, extraction, array, its fault) | | 0.2 | |

Only `SIGNOFF PASS` from `signoff run` is signed off; the run ends
`SIGNOFF OPEN` while any row stands in `signoff/pending`, and each open row is
listed there with its reason and, where measured, its figure.

DEM and the fine word on the model (single-bench runs of 2026-12-26, not
part of the whole sign-off run above; blocks from their schematics, the array
extracted; figures from the real-number model with each run's own
parameters). `signoff sim signoff/melsense.toml fine -j 2`: fine words (24
conversions over the six DEM states, noise on: the comparator's .noise
estimate and kT/C, both estimates), two-point trim with the curvature term on
the die's own fine words at the seven temperatures — `fine.err_trim_c`
0.08–0.27 / 0.08–0.22 / 0.12–0.35 °C over 10 samples at tt / ss_cold /
ff_hot (row `fine_error`, ≤ 0.5 °C); over −20…110 °C in 1 °C steps on each
corner's nominal die 0.34 / 0.30 / 0.32 °C (row `fine_sweep`, ≤ 0.5 °C); a
fine word's noise at 27 °C 0.070 / 0.071 / 0.087 °C rms. Plain words (one
conversion, unit 0 on E_L), each trimmed on its own words: 0.34–1.47 /
0.35–1.47 / 0.62–2.59 °C at the seven temperatures (samples), 1.09 / 1.98 /
2.05 °C over the 1 °C sweep of the nominal dies — one conversion's noise
(≈ 0.6 LSB rms) over 131 draws. The kit's `pnp_05v5` has no local mismatch
model, so the samples' spread comes from the MOS alone (unit errors σ ≈
0.8–1.2 %). `signoff sim signoff/melsense.toml model --corner tt --samples 0`:
`code_diff_lsb` = 1 over three temperature conversions (432 / 528 / 621 on
both) and one process conversion at 27 °C (transistors 638 against its own
sampled ratio's 639, model 639); `sweep_ideal_misses` = 0.

## Set-up and use

The project needs, on the machine: ngspice, Yosys (with read_slang), Icarus
Verilog, Magic, Netgen, KLayout, OpenROAD with the OpenROAD flow scripts
(ORFS, sky130hd platform) at `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3
with pip, the SKY130 kit under `$PDK_ROOT` (sky130A), and `signoff`, the
project's sign-off tool (installed separately; it judges the benches' figures
against the specification's limits, see `signoff help`). Python packages are
in `requirements.txt`.

The main job, one whole-circuit conversion run at the typical corner on the
extracted array (two conversions: temperature, then process), printing each
code, its sampled µ and the estimated temperature; while ngspice runs it
prints the run's CPU time against the recorded run's every 20 s:

    python3 -m pip install -r requirements.txt && make convert

The tests (unit tests of the measurement code, the model's tools and the
flow's report reading, the RTL bench, and `signoff run` on
`signoff/cdac_array.toml` and `signoff/melsense.toml`, whole); CI runs this
command through `.ci/run`:

    python3 -m pip install -r requirements.txt && make test

A full temperature sweep of the whole conversion on the model (−20 to 110 °C
in 1 °C steps, both modes, a two-point trim and its error; seconds):

    make model-sweep

Other targets: `make build` (the generated netlists and layout: the
capacitor array's schematic from `tools/gen_cdac_array.py` and its GDS from
`tools/draw_cdac_array.py`, the SAR logic through Yosys and
`tools/sar_netlist.py`), `make model-params` (regenerates
`model/params_tt.txt` from the model bench's run at tt), `make flow` (the SAR
logic through the stock flow alone, in build/flow), `make datasheet` (the
datasheet's plots from the run folders of the last `make signoff`),
`make tables` (gm/ID and delay tables from ngspice sweeps), `make layout-png`
(the array's picture), `make crossings` (the crossing corners, outside CI,
59 simulations, about 60 CPU-minutes; writes `doc/crossings.md`). One bench
at one corner, while designing:
`signoff sim signoff/melsense.toml BENCH --corner tt --out build/sim/BENCH`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | hand-written blocks, one a file, and the top level `melsense.spice` |
| rtl/, tb/ | SAR logic in SystemVerilog and its self-checking Icarus bench |
| model/ | the real-number model (SystemVerilog, with rtl/sar_logic.sv), its sweep and logic benches, the typical corner's parameters |
| flow/ | the SAR logic's stock OpenROAD flow: configuration, SDC, timing script |
| benches/ | ngspice decks and command benches named in the configurations |
| melsense/ | measurement code (ratio, codes from waveforms, trim, wake-up, the array's weights and DNL) |
| tests/ | pytest tests of the measurement code; planted faults (`tests/faults/`) |
| tools/ | generators (array netlist and layout, logic netlist), sizing tables, summaries, the crossings runner |
| signoff/ | sign-off configurations (`melsense.toml`, `cdac_array.toml`), the locked limits (copies), the pending list |
| doc/ | the datasheet and its plots, design review table (`design_review.rst`), crossings and mismatch runs, the array's picture, design failures (`failures/`) |
