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

RESULTS_TABLE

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
