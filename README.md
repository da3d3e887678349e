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

Every figure below comes from the CI run (`.ci/run`, a clean clone, both
configurations whole: every bench, corner, mismatch sample and planted fault)
of commit fb9cd31; it ended SIGNOFF PASS for `cdac_array` and SIGNOFF PASS for
`melsense`. The analog blocks are simulated as transistors from their
schematics, with the capacitor array **as drawn and extracted** (capacitance
only, `layout/draw_cdac_array.py`); no other block is drawn yet. In the
whole-circuit runs the SAR logic is its RTL co-simulated in ngspice (XSPICE
`d_cosim` with Icarus) inside a kit `sky130_fd_sc_hd__buf_1` on each of its
pins, so the analog blocks see kit cells' drive and load; its timing is the
flow's STA (doc/failures/logic-transistor-cost.md says why: as 4191 kit
transistors it doubled every run). Figures marked *model* come from the
real-number model (`model/`, with `rtl/sar_logic.sv` in Icarus), whose
parameters its bench takes from block runs at the same corner and sample.
Conversions run at 27 °C at each corner (tt 1.8 V; ss_cold ss 1.62 V;
ff_hot ff 1.98 V) and once more hot (ff_hot at 110 °C); wake-up runs at
ss_cold at −20 °C; mismatch rows use the kit's fixed-seed local mismatch,
which draws the MOS and each pnp (the kit's pnp card carries its own local
mismatch).

| figure | limit | tt | ss_cold | ff_hot | mismatch | status |
|---|---|---|---|---|---|---|
| conversion.code_err_lsb, each code against its own sampled ratio | ≤ 3 LSB | 0 | 1 | 0 (1 at 110 °C) | 0 – 1 in 5 samples (tt) | met |
| conversion.power_uw, active power at 100 kS/s (analog supplies, the logic's pin buffers and the receivers) | ≤ 400 µW | 233.4 | (206.2) | (261.2) | | met at tt |
| temperature.err_trim_c, front-end ratio after two-point trim, −20 to 110 °C | ≤ 2 °C (stretch 1) | | | | 0.15 – 0.19 / 0.17 – 0.21 / 0.13 – 0.17, 10 samples a corner | met, stretch met |
| temperature.err_trim_curv_c, the same with the curvature term (own row) | ≤ 0.2 °C | | | | 0.047 – 0.073 / 0.059 – 0.093 / 0.049 – 0.075 | met |
| temperature.err_raw_c, before trim | printed | | | | 0.40 – 3.31 | printed |
| dem.err_trim_mean_c, six-state mean, two-point with curvature (own row) | ≤ 0.2 °C | | | | 0.046 – 0.063 / 0.062 – 0.084 / 0.049 – 0.076 | met |
| dem.err_1pt_mean_c, six-state mean, one-point at 45 °C (own row) | ≤ 0.5 °C | | | | 0.033 – 0.359 / 0.036 – 0.333 / 0.034 – 0.382 | met |
| conversion_dem: code after a DEM swap against its own sampled ratio; sampled against settled ratio (own rows) | ≤ 3 LSB; ≤ 0.5 LSB | | 0; 0.00018 | | | met |
| fine.err_trim_c, fine words (*model*), two-point with curvature (own row) | ≤ 0.5 °C | | | | 0.075 – 0.282 / 0.080 – 0.251 / 0.120 – 0.275 | met |
| fine.sweep_err_trim_c, fine words (*model*), −20 to 110 °C in 1 °C steps (own row) | ≤ 0.5 °C | 0.273 | 0.241 | 0.351 | | met |
| wakeup.wake_us, PD release to first valid code (FINE low) | ≤ 20 µs (stretch 13) | | 10.25 | | | met, stretch met |
| powerdown.ivdda_ua, VDDA with PD high | ≤ 1 µA | | | 0.0061 (0.0063 with VDDD at 1.62 V, own row) | | met |
| process.gap_codes, smallest gap slow/typical/fast at 27 °C | ≥ 20 codes | 45 | | | 35 – 54 in 10 samples (own row) | met |
| array.dnl_lsb, DNL from the extracted array | ≤ 0.5 LSB | 0.119 | 0.100 | 0.142 | | met |
| cdac_array.area_um2 | printed | 35 324 µm² (227.1 × 155.6 µm) | | | | printed |
| model.code_diff_lsb, model against whole-circuit transistor codes at −20 / 45 / 110 °C and in process mode at 27 °C | ≤ 2 LSB | 0 (434 / 536 / 638 and 681 on both) | | | | met |
| model.sweep_ideal_misses, model codes off the model's own ideal code over the 1 °C sweep (own row) | 0 | 0 | | | | met |
| logic.failures, logic.reset_unknowns (Icarus, around the model) | 0; 0 | 0; 0 | | | | met |
| flow: slack slow / fast / hold at ff −40 °C (5 % derate); routing DRC, antenna, GDS DRC, slew / cap / fanout violators | ≥ 0 ns; 0 | +0.499 / +0.183 / +0.169 ns; 0, 0, 0, 0 / 0 / 0 | | | | met |
| temperature.el_leak_na, E_L lost into the switches at 110 °C (own row) | ≤ 10 nA | | | 0.131 | | met |
| release gaps RST→AZ / AZ→first plate (own rows) | ≥ 1 / ≥ 3 ns | 2.66 / 5.66 | 3.14 / 6.31 | 2.55 / 5.59 | | met |
| comparator.noise_uvrms, a .noise estimate | printed (budget 35 µV) | 42.9 | 40.3 | 49.4 | | printed; over the budget |

Mismatch ranges with three parts are tt / ss_cold / ff_hot. Power at ss_cold
and ff_hot is shown for reference only; its row is set at tt. The logic's own
core is not simulated in these runs: as kit transistors it drew 1.35 µA more
from VDDD at tt (2.4 µW; the failure note), which the active power above
leaves out. The drawn array (`doc/cdac_array.png`) passes the kit's KLayout
DRC, Magic's full rules and LVS (1293 devices, 24 ports). The SAR logic goes
through the kit's stock OpenROAD flow (sky130hd; `flow/`, run by
`benches/flow.py`): 540 cells and 5619 µm² of cells, slow, fast and fast-cold
corners, an SDC with a 5 % derate.

DEM and the fine word (the same CI run; schematic, the fine words on the
*model*): the six-state spread at 45 °C is 2.6 – 7.2 °C (4 – 7 codes) and
state 0 sits up to 1.73 °C from the six-state mean (`dem.s0_offset_c`), which
is why each kind of word is trimmed on its own words (design review R17). In
the swap run at ss_cold VCP kicks by 169 mV and is back within 1 mV of its
sampled value 87 ns later (20 ns print step); the swapping unit's mirror VSD
dips to 0.019 V during the break-before-make gap and sits at 0.321 V before
it. A fine word's noise at 27 °C is 0.066 / 0.085 / 0.075 °C rms (nominal
dies); plain words, one conversion each, trimmed on their own words, read
0.27 – 1.68 °C off at the seven temperatures (samples) and 1.57 / 1.62 /
1.56 °C over the 1 °C sweep of the nominal dies: one conversion's noise
(≈ 0.6 LSB rms, estimates) over 131 draws.

Planted faults, each caught in that run: the preamp's stage-1 tail drawn
with two units instead of fourteen (row `model`, design review R15); the
ordered-release delay removed (row `release_az_plate`); the logic's output
register cleared at once by PD (the RTL bench); the DEM pointer held at state
0 (row `logic_bench`, R18); VP left out of the logic's reset branch (row
`logic_reset`); unit 3's E_L cascode gate wired to VCP (row `dem_trim`:
1.08 – 1.2 °C); BV9's line routed down the gaps under TP (row `array_dnl`, in
`cdac_array.toml`). A planted slow-settling wake-up record (E_H behind a
1.8 µs RC, one run at ss_cold on the front end of that time) moves `wake_us`
by one conversion, 10.25 to 20.25 µs (`tests/test_wakeup_case.py`, design
review R10). The model's known codes fail on two planted model slips
(`tests/test_model.py`). The crossings and the mismatch runs of the block
benches are in `doc/crossings.md` and `doc/mismatch.md` (both from the front
end before DEM). Only `SIGNOFF PASS` from `signoff run` is signed off; a
run whose only failures are rows listed in `signoff/pending` ends `SIGNOFF
OPEN`. `signoff/pending` holds the project's open items (here the preamp's two
architecture budgets, which gate no row), each with its reason.

CPU count. The whole of `.ci/run` on a clean clone of commit 4bd9355 (the
code of fb9cd31 with `signoff run` taking five cores at once on this 8-core
machine; the same sign-off table, both configurations SIGNOFF PASS) used
169.1 CPU-minutes (user and system time of the command: pip, synthesis, unit
tests, the RTL bench and both `signoff run`s, every planted fault included)
and took 36.2 minutes with nothing else running; the budget is 180
CPU-minutes with no run over 30 minutes. Every ngspice run is one thread. By
bench, from the run folders of that CI run (the time of each run; the model
bench's four whole-circuit runs go side by side inside it, so its CPU time is
about four times its minutes):

| bench | runs | minutes, all runs | each run |
|---|---|---|---|
| conversion (tt, ss_cold, ff_hot at 27 °C, ff_hot at 110 °C, 5 samples at tt) | 9 | 69.0 | 7.2 – 9.0 |
| wakeup (ss_cold, 53 µs of transient) | 1 | 18.1 | 18.1 |
| conversion_dem (ss_cold, 32 µs, a DEM swap) | 1 | 10.5 | 10.5 |
| fine (3 corners, nominal die and 10 samples) | 33 | 9.6 | ≤ 1.6 |
| model (four 12.3 µs whole-circuit runs side by side, block runs, the model) | 1 | 5.8 wall; ≈ 20 CPU | 5.8 |
| flow (ORFS, timing at three corners) | 1 | 5.9 | 5.9 |
| temperature | 31 | 5.1 | ≤ 0.2 |
| powerdown (ff_hot; ff_hot with VDDD 1.62 V) | 2 | 2.9 | ≤ 1.5 |
| dem (3 corners × 10 samples) | 30 | 2.5 | ≤ 0.1 |
| process | 11 | 2.0 | ≤ 0.2 |
| release (3 corners) | 3 | 1.4 | ≤ 0.5 |
| comparator, array (3 corners each), logic | 7 | 0.1 | |
| faults: preamp_tail_starved (reruns the model bench), dem_el_gate_on_vcp (dem_trim, 30 runs), release_delay (3 corners), dem_pointer_held, vp_reset_missing, output_clear_async | | 10.1 wall (≈ 20 CPU), 8.0, 2.6, 0.2, 0.3, 0.0 | |
| `signoff run signoff/cdac_array.toml` (DRC, LVS, extraction, array, its fault) | | 0.2 | |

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
