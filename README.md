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

All figures below are from the schematic (every block as transistors, the
SAR logic as the kit's sc_hd cell transistors; no layout is drawn yet), made
by the whole `signoff run signoff/melsense.toml` that CI (`.ci/run`, through
`make test`) ran on a clean clone of commit bf05755, except where the text
says otherwise. Conversions run at 27 °C at each corner
(tt 1.8 V; ss_cold ss 1.62 V; ff_hot ff 1.98 V); mismatch rows use the kit's
fixed-seed local mismatch.

| figure | limit | tt | ss_cold | ff_hot | mismatch | status |
|---|---|---|---|---|---|---|
| conversion.code_err_lsb, each code against its own sampled ratio | ≤ 3 LSB | 1 | 1 | 0 | 1 in each of 5 samples (tt) | met |
| conversion.power_uw, active power at 100 kS/s | ≤ 400 µW | 234.8 | (207.3) | (263.8) | 232.8 – 237.7 | met at tt |
| conversion.sample_err_lsb, node movement at the sample instant | printed | 0.00014 | 0.00019 | 0.00012 | ≤ 0.00017 | printed |
| temperature.err_trim_c, after two-point trim, −20 to 110 °C | ≤ 2 °C (stretch 1) | 0.46 – 0.51 | 0.49 – 0.54 | 0.43 – 0.48 | 10 samples a corner | met, stretch met |
| temperature.err_raw_c, before trim | printed | 0.63 – 2.66 | 1.16 – 3.70 | 0.86 – 3.67 | 10 samples a corner | printed |
| wakeup.wake_us, PD release to first valid code | ≤ 20 µs (stretch 13) | | 10.25 | | | met, stretch met |
| powerdown.ivdda_ua, VDDA with PD high | ≤ 1 µA | | | 0.0051 | | met |
| process.gap_codes, smallest gap slow/typical/fast at 27 °C | ≥ 20 codes | 43 (698 / 639 / 596) | | | 29 – 60 in 10 samples | met |
| temperature.el_leak_na, E_L lost into the switches at 110 °C (own row) | ≤ 10 nA | | | 0.146 | | met |
| comparator.noise_uvrms, a .noise estimate | printed (budget 35 µV) | 42.9 | 40.3 | 49.4 | | printed; over the budget |
| array.dnl_lsb, cdac_array.area_um2 | ≤ 0.5 LSB; printed | | | | | not built: the array is not drawn |
| model.code_diff_lsb | ≤ 2 LSB | | | | | not built: no model yet |
| logic.failures, logic.reset_unknowns | 0; 0 | | | | | not built |
| flow slack (slow, fast), DRC, antenna | ≥ 0 ns; 0; 0 | | | | | not built |

Power at ss_cold and ff_hot is shown for reference only; its row is set at tt.
The codes of the conversion runs sit 0 or 1 LSB below the code of their own
sampled ratio in every run. One whole-circuit conversion run (three
conversions, 32 µs of transient) took 16.4 minutes at tt on one core here
(`signoff sim signoff/melsense.toml conversion --corner tt`, 5 ns print step;
12.9 minutes with the 20 ns print step the decks now use, same figures); the
whole CI run took 33 minutes on an 8-core machine.
Every open item, with its reason, is in `signoff/pending`.

Only `SIGNOFF PASS` from `signoff run` is signed off; the run ends
`SIGNOFF OPEN` while any row stands in `signoff/pending`, and each open row is
listed there with its reason and, where measured, its figure.

## Set-up and use

The project needs, on the machine: ngspice, Yosys (with read_slang), Icarus
Verilog, Python 3 with pip, the SKY130 kit under `$PDK_ROOT` (sky130A), and
`signoff`, the project's sign-off tool (installed separately; it judges the
benches' figures against the specification's limits, see `signoff help`).
Python packages are in `requirements.txt`.

The main job, one whole-circuit conversion run at the typical corner (three
conversions: temperature, temperature, process), printing each code, its
sampled µ and the estimated temperature:

    python3 -m pip install -r requirements.txt && make convert

The tests (unit tests of the measurement code, the RTL bench, and
`signoff run` on `signoff/melsense.toml`, whole); CI runs this command through
`.ci/run`:

    python3 -m pip install -r requirements.txt && make test

Other targets: `make build` (the generated netlists: the capacitor array
from `tools/gen_cdac_array.py`, the SAR logic through Yosys and
`tools/sar_netlist.py`), `make tables` (gm/ID and delay tables from ngspice
sweeps). One bench at one corner, while designing:
`signoff sim signoff/melsense.toml BENCH --corner tt --out build/sim/BENCH`.

## Layout of the repository

| path | what |
|---|---|
| spice/ | hand-written blocks, one a file, and the top level `melsense.spice` |
| rtl/, tb/ | SAR logic in SystemVerilog and its self-checking Icarus bench |
| benches/ | ngspice decks and command benches named in `signoff/melsense.toml` |
| melsense/ | measurement code (ratio, codes from waveforms, trim, wake-up) |
| tests/ | pytest tests of the measurement code, on records synthesised by `tests/synthetic.py` |
| tools/ | generators (array netlist, logic netlist), sizing tables, summaries |
| signoff/ | sign-off configuration, the locked limits (copy), the pending list |
| docs/ | review table (`review.md`), design failures (`failures/`) |
| doc/ | the second design review's cases (`design_review.rst`) |
