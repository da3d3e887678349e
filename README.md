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
Four of its analog blocks are drawn with the kit's own devices by short
scripts under `layout/` (the capacitor array, the front end, the preamp and
the StrongARM latch); the switch block and the macro's assembly are not
drawn yet.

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
electrical characteristics and the main curves, is
[doc/datasheet.md](doc/datasheet.md); its section on the fine word and the
trim gives their procedure and accuracy.

Every figure below comes from the CI run (`.ci/run`, a clean clone, every
configuration whole: every bench, corner, mismatch sample and planted fault)
of commit f1b97e5; it ended SIGNOFF PASS for `cdac_array`, `frontend`,
`preamp`, `strongarm` and `melsense`. The analog blocks are simulated as
transistors; the capacitor array, the front end and the StrongARM latch
**as drawn and extracted** (capacitance only, `layout/`), the preamp and the
switch block from their schematics (the preamp is drawn and passes its own
configuration, but its extraction recovers from a full-scale trial too
slowly: `signoff/pending`; the switch block is not drawn). In the
whole-circuit runs the SAR logic is its RTL co-simulated in ngspice (XSPICE
`d_cosim` with Icarus) inside a kit `sky130_fd_sc_hd__buf_1` on each of its
pins, so the analog blocks see kit cells' drive and load; its timing is the
flow's STA (doc/failures/logic-transistor-cost.md says why: as 4191 kit
transistors it doubled every run). Figures marked *model* come from the
real-number model (`model/`, with `rtl/sar_logic.sv` in Icarus), whose
parameters its bench takes from block runs at the same corner and sample.
Conversions run at 27 °C at each corner (tt 1.8 V; ss_cold ss 1.62 V;
ff_hot ff 1.98 V) and once more hot (ff_hot at 110 °C); wake-up and the DEM
swap run at ss_cold at −20 °C; mismatch rows use the kit's fixed-seed local
mismatch, which draws the MOS and each pnp (the kit's pnp card carries its
own local mismatch).

| figure | limit | tt | ss_cold | ff_hot | mismatch | status |
|---|---|---|---|---|---|---|
| conversion.code_err_lsb, each code against its own sampled ratio | ≤ 3 LSB | 0 | 1 | 0 (1 at 110 °C) | 0 in 5 samples (tt) | met |
| conversion.power_uw, active power at 100 kS/s (analog supplies, the logic's pin buffers and the receivers) | ≤ 400 µW | 200.6 | (177.3) | (224.6) | 197.0 – 207.2 | met at tt |
| temperature.err_trim_c, front-end ratio after two-point trim, −20 to 110 °C | ≤ 2 °C (stretch 1) | | | | 0.14 – 0.20 / 0.16 – 0.21 / 0.12 – 0.17, 10 samples a corner | met, stretch met |
| temperature.err_trim_curv_c, the same with the curvature term (own row) | ≤ 0.2 °C | | | | 0.046 – 0.080 / 0.046 – 0.101 / 0.048 – 0.089 | met |
| temperature.err_raw_c, before trim | printed | | | | 0.36 – 3.62 | printed |
| dem.err_trim_mean_c, six-state mean, two-point with curvature (own row) | ≤ 0.2 °C | | | | 0.047 – 0.059 / 0.058 – 0.080 / 0.051 – 0.084 | met |
| dem.err_1pt_mean_c, six-state mean, one-point at 45 °C (own row) | ≤ 0.5 °C | | | | 0.061 – 0.410 / 0.055 – 0.389 / 0.066 – 0.426 | met |
| conversion_dem: code after a DEM swap against its own sampled ratio; sampled against settled ratio (own rows) | ≤ 3 LSB; ≤ 0.5 LSB | | 0; 0.00019 | | | met |
| fine.err_trim_c, fine words (*model*), two-point with curvature (own row) | ≤ 0.5 °C | | | | 0.088 – 0.418 / 0.040 – 0.198 / 0.156 – 0.293 | met |
| fine.sweep_err_trim_c, fine words (*model*), −20 to 110 °C in 1 °C steps (own row) | ≤ 0.5 °C | 0.242 | 0.198 | 0.225 | | met |
| wakeup.wake_us, PD release to first valid code (FINE low) | ≤ 20 µs (stretch 13) | | 10.25 | | | met, stretch met |
| powerdown.ivdda_ua, VDDA with PD high | ≤ 1 µA | | | 0.0059 (with VDDD at 1.62 V and PD driven to VDDA's level: 0.0061, own row; with PD at VDDD's level, as the pin table gives it, PD's first inverter in the switch block conducts and the current is higher) | | met |
| process.gap_codes, smallest gap slow/typical/fast at 27 °C | ≥ 20 codes | 45 | | | 32 – 58 in 10 samples (own row) | met |
| array.dnl_lsb, DNL from the extracted array over the temperature codes (µ at −20 to 110 °C) | ≤ 0.5 LSB | 0.119 | 0.100 | 0.142 | | met |
| frontend: vcp_load.c_pf, VCP's load over its wake-up swing, extracted (own row, `frontend.toml`) | ≤ 1 pF | 0.270 | 0.264 | 0.268 | | met |
| preamp: preamp_kick.off_dec_uv, offset at the first strobe after auto-zero, extracted, no mismatch (own row, `preamp.toml`) | within ±18 µV | 2.3 | 1.1 | 5.5 | | met |
| strongarm: strongarm_offset.offset_mv, the latch's trip point, extracted, no mismatch (own row, `strongarm.toml`) | within ±1 mV | 0.19 | 0.16 | 0.21 | | met |
| areas as drawn (printed) | | cdac_array 35 324 µm² (227.1 × 155.6), frontend 18 180 µm² (150.0 × 121.2), preamp 5 037 µm² (82.6 × 61.0), strongarm 277 µm² (22.5 × 12.3) | | | | printed |
| model.code_diff_lsb, model against whole-circuit transistor codes at −20 / 45 / 110 °C and in process mode at 27 °C | ≤ 2 LSB | 0 | | | | met |
| model.sweep_ideal_misses, model codes off the model's own ideal code over the 1 °C sweep (own row) | 0 | 0 | | | | met |
| logic.failures, logic.reset_unknowns (Icarus, around the model) | 0; 0 | 0; 0 | | | | met |
| flow: slack slow / fast / hold at ff −40 °C (5 % derate); routing DRC, antenna, GDS DRC, slew / cap / fanout violators | ≥ 0 ns; 0 | +0.499 / +0.183 / +0.169 ns; 0, 0, 0, 0 / 0 / 0 | | | | met |
| temperature.el_leak_na, E_L lost into the switches at 110 °C (own row) | ≤ 10 nA | | | 0.131 | | met |
| release gaps RST→AZ / AZ→first plate (own rows) | ≥ 1 / ≥ 3 ns | 2.66 / 5.66 | 3.14 / 6.31 | 2.55 / 5.59 | | met |
| comparator.noise_uvrms, a .noise estimate (preamp's schematic, latch extracted) | printed (budget 35 µV) | 33.0 | 31.4 | 37.7 | | printed; over the budget at ff_hot |

Mismatch ranges with three parts are tt / ss_cold / ff_hot. Power at ss_cold
and ff_hot is shown for reference only; its row is set at tt (233.4 µW before
the preamp's rework to its 30 µA budget). The logic's own core is not
simulated in these runs: as kit transistors it drew 1.35 µA more from VDDD at
tt (2.4 µW; the failure note), which the active power above leaves out. Each
drawn block passes the kit's KLayout DRC, Magic's full rules and LVS in its
own configuration; their pictures and arrangement are in the datasheet
(section 9). The SAR logic goes through the kit's stock OpenROAD flow
(sky130hd; `flow/`, run by `benches/flow.py`): 540 cells and 5619 µm² of
cells, slow, fast and fast-cold corners, an SDC with a 5 % derate.

DEM and the fine word (the same CI run; the front end extracted, the fine
words on the *model*): the six-state spread at 45 °C is 2.1 – 4.4 °C (3 – 7
codes) and state 0 sits up to 1.90 °C from the six-state mean
(`dem.s0_offset_c`), which is why each kind of word is trimmed on its own
words (design review R17). In the swap run at ss_cold VCP kicks by 180 mV and
is back within 1 mV 120 ns later (20 ns print step); the swapping unit's
mirror VSD dips to 0.037 V during the break-before-make gap and sits at
0.369 V before it.

Planted faults, each caught in that run: the preamp's stage-1 tail drawn
with one unit instead of seven (row `model`, design review R15); the
ordered-release delay removed (row `release_az_plate`); the logic's output
register cleared at once by PD (the RTL bench); the DEM pointer held at state
0 (row `logic_bench`, R18); VP left out of the logic's reset branch (row
`logic_reset`); in the front end's layout, unit 3's E_L cascode gate run to
the VCP line (row `dem_trim`); and one layout slip a drawn block, each caught
by that block's own row: BV9's line routed down the gaps under TP
(`array_dnl`), the IBIAS MIM's top plate drawn to VCP (`vcp_load`), AZB's
trunk beside G2N (`preamp_layout_offset`), OB's cross line drawn past its gate
link (`strongarm_offset`). A planted slow-settling wake-up record (E_H behind
a 1.8 µs RC, one run at ss_cold on the front end before DEM) moves `wake_us`
by one conversion, 10.25 to 20.25 µs (`tests/test_wakeup_case.py`, design
review R10). The model's known codes fail on two planted model slips
(`tests/test_model.py`). The crossings (`doc/crossings.md`, run on
2026-12-26 with the front end and latch extracted) meet every target but the
comparator's noise at ff_hot; the mismatch runs of the block benches
(`doc/mismatch.md`) are from the front end before DEM. Only `SIGNOFF PASS`,
the last line of `signoff run`, is signed off; a run whose only failures are
rows listed in `signoff/pending` ends `SIGNOFF OPEN`. `signoff/pending` holds
the project's open items, each with its reason: the preamp's extraction, the
comparator's noise at ff_hot, the front end's height, the switch block and
the macro's assembly, none of which gates a row.

CPU count. Every ngspice run is one thread. `.ci/run` on a clean clone of
commit 4bd9355 (before the drawn blocks) used 169.1 CPU-minutes and took
36.2 minutes on this 8-core machine. A profile of one conversion run showed
ngspice cutting its truncation-error tolerance from 7 to 1 for the
co-simulated logic's XSPICE devices (16 376 time points, 26 % rejected);
with `set xtrtol=7` a run takes 8 669 points and the same codes
(doc/failures/ci-xspice-trtol.md), and the wake-up run takes its settled code
from the powered-up macro's operating point and converts twice (23 µs)
instead of five times (53 µs). After that cut, still with every block but the
array as a schematic (clean clone of 389e7c6, with other simulations running
on the machine), `.ci/run` used 65.3 CPU-minutes and took 15.5 minutes. With
the three drawn blocks and their configurations (CI run of f1b97e5) it used
109.2 CPU-minutes and took 25.9 minutes; the budget is 180 CPU-minutes with
no run over 30 minutes. A tt conversion with the four drawn blocks extracted
took 4.05 CPU-minutes against 3.48 for the schematics run beside it (+16 %);
the front end alone added 9 – 16 %, the latch nothing measurable. By bench
(minutes of all runs, from each run's folder by `tools/run_minutes.py`; the
model bench's four whole-circuit runs go side by side, so its CPU time is
about four times its minutes):

| bench | before the cut (4bd9355) | after the cut (389e7c6) | with the drawn blocks (f1b97e5) |
|---|---|---|---|
| conversion (9 runs) | 69.0 | 29.7 | 36.7 |
| wakeup (1 run) | 18.1 | 3.3 | 3.5 |
| conversion_dem (1 run) | 10.5 | 3.7 | 5.3 |
| fine (33 runs) | 9.6 | 5.5 | 9.4 |
| model (wall; four runs side by side) | 5.8 | 3.1 | 3.3 |
| flow | 5.9 | 3.7 | 4.1 |
| temperature (31 runs) | 5.1 | 3.2 | 4.2 |
| powerdown (2 runs) | 2.9 | 1.9 | 3.0 |
| dem (30 runs) | 2.5 | 1.4 | 5.6 |
| process (11 runs) | 2.0 | 1.8 | 1.8 |
| release (3 runs) | 1.4 | 0.7 | 0.9 |
| faults of melsense.toml: preamp_tail_starved (model, wall), dem_el_gate_on_vcp, release_delay, logic | 10.1, 8.0, 2.6, 0.5 | 2.2, 3.0, 1.0, 0.2 | 2.9, 7.9, 1.0, 0.2 |
| cdac_array.toml (array and its fault) | 0.2 | 0.1 | 0.1 |
| frontend.toml, preamp.toml, strongarm.toml (rows and faults) | | | 1.0, 4.8, 2.9 (each with DRC, LVS and extraction: 0.7, 1.7, 1.9 wall minutes a whole run in the work tree) |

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
flow's report reading, the RTL bench, and `signoff run` on every
configuration in `signoff/`, whole: the four drawn blocks alone, then the
macro); CI runs this
command through `.ci/run`:

    python3 -m pip install -r requirements.txt && make test

A full temperature sweep of the whole conversion on the model (−20 to 110 °C
in 1 °C steps, both modes, a two-point trim and its error; seconds):

    make model-sweep

Other targets: `make build` (the generated netlists and layouts: the
capacitor array's schematic from `tools/gen_cdac_array.py` and its GDS from
`layout/draw_cdac_array.py`, the front end's, preamp's and latch's GDS from
their Magic scripts `layout/NAME.tcl`, the SAR logic through Yosys and
`tools/sar_netlist.py` as kit cells, and its co-simulation subcircuit for the
whole-circuit runs from `tools/sar_cosim.py`), `make model-params` (regenerates
`model/params_tt.txt` from the model bench's run at tt), `make flow` (the SAR
logic through the stock flow alone, in build/flow), `make datasheet` (the
datasheet's plots from the run folders of the last `make signoff`),
`make tables` (gm/ID and delay tables from ngspice sweeps), `make layout-png`
(the drawn blocks' pictures), `make crossings` (the crossing corners, outside
CI, 68 simulations, about 44 CPU-minutes; writes `doc/crossings.md`; last run
on 2026-12-26 with the front end and the latch drawn and extracted, the
preamp's schematic), `python3 tools/run_minutes.py build/signoff/NAME ...`
(minutes by bench from a run's folders). One bench
at one corner, while designing:
`signoff sim signoff/melsense.toml BENCH --corner tt --out build/sim/BENCH`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | hand-written blocks, one a file, and the top level `melsense.spice` |
| layout/ | the drawn blocks' scripts: `draw_cdac_array.py` (gdstk) and `frontend.tcl`, `preamp.tcl`, `strongarm.tcl` (Magic batch scripts with the kit's device generators); their GDS is built, never committed |
| rtl/, tb/ | SAR logic in SystemVerilog and its self-checking Icarus bench |
| model/ | the real-number model (SystemVerilog, with rtl/sar_logic.sv), its sweep and logic benches, the typical corner's parameters |
| flow/ | the SAR logic's stock OpenROAD flow: configuration, SDC, timing script |
| benches/ | ngspice decks and command benches named in the configurations |
| melsense/ | measurement code (ratio, codes from waveforms, trim with the curvature term and the one-point trim, wake-up, the DEM states and the swap run, the array's weights and DNL, the model's parameters) |
| tests/ | pytest tests of the measurement code; planted faults (`tests/faults/`) |
| tools/ | generators (array netlist, logic netlist), layout pictures, sizing tables, summaries, the crossings runner, minutes by bench from a run's folders |
| signoff/ | sign-off configurations (`melsense.toml`, and one a drawn block: `cdac_array.toml`, `frontend.toml`, `preamp.toml`, `strongarm.toml`), the locked limits (copies), the pending list |
| doc/ | the datasheet and its plots, design review table (`design_review.rst`), crossings and mismatch runs, the drawn blocks' pictures, the front end's layout note, design failures (`failures/`) |
