# melsense — on-die temperature and process monitor, SKY130

Reference manual of the hard macro. Every figure names the run that made it
and says whether it comes from the **schematic** (blocks simulated as
transistors from their hand-written netlists), **extracted** blocks (a block as
drawn by its script under `layout/` and extracted, capacitance only; the
**extracted array** is the capacitor array so drawn) or the **model** (the real-number SystemVerilog model in
`model/` with the real SAR logic). Unless a row says otherwise, the figures
come from one whole `make signoff` run (both configurations, every bench,
corner and mismatch sample, every planted fault) on the tree of commit
08486e7, in which every block but the array is a schematic and the array is
the extracted one (RUN below). Plots are made from that run's folders by
`tools/plot_datasheet.py` (`make datasheet`).

Since that run the front end has gained dynamic element matching (six
rotating mirror units, eight pnp a side), the logic the fine word, and the
whole-circuit runs take the logic as its RTL co-simulated in ngspice inside
kit buffers on its pins; the front end, the preamp and the StrongARM latch are
drawn (section 9), and the sign-off runs simulate the array, the front end
and the latch from their extractions (capacitance only) and the preamp from
its schematic (its extraction recovers from a full-scale trial too slowly:
signoff/pending); the preamp was reworked to its budgets (30 µA with its
bias, 35 µV of noise at tt) before it was drawn.
Sections 4 to 8 still give the figures of the run of 08486e7, before these
changes, unless a row names a later run; section 9 gives the drawn blocks and
section 10 the fine word, the trim and their figures from the runs that they
name. The sign-off table of the present tree is the README's.

## 1. What it is

melsense converts the die temperature, or a process-sensitive voltage, to a
10-bit code at 100 kS/s. It sits beside the cell rows of an analog array
processor whose row currents drift with die temperature and global process.

- Temperature mode: a pnp pair at 10 µA (E_L = VBE) and 50 µA (E_H − E_L =
  ΔVBE) is switched straight onto the bottom plates of a charge-redistribution
  SAR, which finds µ = α·ΔVBE / (VBE + α·ΔVBE), α = 16 by unit counts;
  D = ⌊1023·µ⌋. Codes run from about 432 at −20 °C to 621 at 110 °C,
  about 0.69 °C a code. A two-point trim T = A·D/1023 + B gives the
  temperature.
- Process mode: a near-minimum nfet diode on a copy of the bias current
  (VPROC) is converted against the same reference:
  D = ⌊1023·(63/63.9375)·VPROC / (VBE + α·ΔVBE)⌋. A slow die reads higher,
  a fast die lower.

## 2. Block diagram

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

| block | file | what it is |
|---|---|---|
| frontend | spice/frontend.spice | cascoded PMOS mirror from IBIAS: six 10 µA DEM units (one on E_L, five on E_H, chosen by SEL through level shifters and break-before-make cascode gates), `pnp_05v5_W3p40L3p40` eight a side, process sense diode (64 near-minimum nfets), preamp bias |
| cdac_switches | spice/cdac_switches.spice | a transmission gate and break-before-make generator a bottom plate, ordered release (resets, then auto-zero, then plates), TP/TN/S resets, PD header |
| cdac_array | build from layout/draw_cdac_array.py | 1023-unit ΔVBE bank and 63 + 15/16-unit VBE bank on one top plate TP, square 2.5 µm `cap_mim_m3_1` units, common centroid, TN dummy |
| preamp | spice/preamp.spice | two stages with cascaded output offset storage (auto-zero while sampling) |
| strongarm | spice/strongarm.spice | StrongARM latch with an SR latch that holds CMP |
| sar_logic | rtl/sar_logic.sv | sequencer, SAR register, per-bit decoder, PD synchroniser, output register, DEM pointer, fine-word sum (sky130_fd_sc_hd cells through the flow; co-simulated RTL with kit pin buffers in the whole-circuit runs) |

## 3. Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 1.62–1.98 V | analog supply: front end, switch drivers, preamp, latch |
| VDDD | supply | 1.62–1.98 V, ≤ VDDA | logic supply (sar_logic) |
| VSS | ground | 0 V | common ground, array shield (BD) |
| IBIAS | input, current | 10 µA into the pin | bias current from outside; sets E_L, E_H, VPROC and the preamp |
| CLK | input | VDDD CMOS | 1.2 MHz clock, 50 % duty |
| PD | input | VDDD CMOS | 1 = power-down, asynchronous; high while the supplies come up |
| MODE | input | VDDD CMOS | 0 = temperature, 1 = process; taken at the start of each conversion |
| DOUT0..9 | output | VDDD CMOS | code, valid while DVALID is high |
| DVALID | output | VDDD CMOS | one clock high when a new code stands on DOUT |
| DMODE | output | VDDD CMOS | the mode of the code on DOUT |
| FINE | input | VDDD CMOS | 1 = fine words (DEM on, 24 conversions summed); taken at the start of each word |
| DSUM0..14 | output | VDDD CMOS | sum of a fine word's 24 codes, valid from DSVALID until the next word ends; 0 after plain words |
| DSVALID | output | VDDD CMOS | one clock high, with the 24th DVALID of a fine word |

## 4. Timing

One conversion is 12 clocks (10 µs at 1.2 MHz); conversions run back to back.

| clock | what happens |
|---|---|
| 0 | sampling: TP, TN, S reset to VSS, preamp auto-zero, bottom plates in the sampling state of the mode taken at this clock's start |
| at the end of clock 0 | ordered release: TP/TN/S resets open, auto-zero opens ≥ 1 ns later, the plates move ≥ 3 ns after that (release bench, own rows) |
| 1 … 10 | bit trials 9 … 0: plates move at the rising CLK edge; the latch decides at the falling edge (CLKC = ¬CLK while a trial runs); the logic reads CMP at the next rising edge |
| 11 | DOUT, DMODE change and DVALID is high for this one clock; clock 0 of the next conversion follows |

- **PD** (1 = down) resets the sequencer, the SAR register and every control
  to the analog blocks at once (asynchronously), and turns the bias, the
  preamp and the switch-driver rails off. DOUT, DMODE and DVALID clear at the
  next rising CLK edge through the two-flop synchroniser, so DVALID is either
  a whole clock or absent, also when PD rises inside the DVALID clock. After
  PD falls, the synchroniser holds the sampling state for two more clocks;
  then conversions run. Keep CLK running while PD is high, so that the outputs
  clear. The logic has no power-on reset. PD must be high while VDDA and VDDD
  come up and released once both are within their range. Before the first PD
  release, DOUT, DVALID and SEL are undefined, and wrong codes with DVALID
  high can follow.
- **Wake-up**: the first valid code comes 10.25 µs after PD falls at
  ss_cold, −20 °C, 1.62 V (limit 20 µs, stretch 13 µs): the second DVALID
  after release. "Valid" means within 3 LSB of the settled code (the mean of
  the third to fifth conversions) and of the code of its own sampled ratio
  (design review R10). The first code after release is already valid at every
  corner simulated. Figure 3 shows the run.
- **MODE** is taken at the start of each conversion; DMODE tells the mode of
  the code on DOUT.
- Logic timing (stock OpenROAD flow, sky130hd, SDC with a 5 % derate, the
  comparator's input window and the control outputs constrained; `flow`
  bench): worst slack +0.424 ns at the slow corner (ss, 1.60 V,
  −40 °C Liberty) and +0.145 ns at the fast corner (ff, 1.95 V, 100 °C);
  0 routing DRC and 0 antenna violations; 235 cells.

## 5. Operating conditions

| parameter | min | typ | max | note |
|---|---|---|---|---|
| VDDA | 1.62 | 1.8 | 1.98 V | |
| VDDD | 1.62 | 1.8 | 1.98 V | VDDD ≤ VDDA; 1.62 V with VDDA at 1.98 V is a row (powerdown_split), with PD driven to VDDA's level; with PD at VDDD's level the power-down current is higher (section 6) |
| die temperature | −20 | | 110 °C | |
| CLK | | 1.2 | | MHz (12 clocks a conversion, 100 kS/s) |
| IBIAS | | 10 | | µA, from a source of ≥ 100 MΩ output resistance (benches) |

Corners of the sign-off: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −20 °C,
R and C high), ff_hot (ff, 1.98 V, 110 °C, R and C low), each with the
kit's models; mismatch samples use the kit's fixed-seed local mismatch.

## 6. Electrical characteristics

RUN = `make signoff` on the tree of commit 08486e7 (both configurations,
whole: SIGNOFF PASS for each). Min / typ / max are over the three corners
(typ = tt) and, where a row has them, the mismatch samples; "samples" gives
the spread of the fixed-seed mismatch runs.

| parameter | conditions | min | typ | max | limit | bench (RUN) | source |
|---|---|---|---|---|---|---|---|
| resolution | | | 10 | | | | |
| conversion rate | CLK 1.2 MHz, 12 clocks | | 100 | | kS/s | | |
| code error, each code against the code of its own sampled ratio | 27 °C, three corners | 0 | 1 | 1 | ≤ 3 LSB | conversion | schematic + extracted array |
| the same, mismatch | tt, 27 °C, 5 samples | 0 | | 1 | ≤ 3 LSB | conversion | schematic + extracted array |
| the same, hot | ff_hot at 110 °C | | 1 | | ≤ 3 LSB | conversion (row conversion_hot) | schematic + extracted array |
| temperature codes | tt, −20 / 45 / 110 °C | 432 | 528 | 621 | | model (transistor runs) | schematic + extracted array |
| temperature error after two-point trim (front-end ratio, 7 temperatures) | 10 samples at each corner | 0.43 | 0.49 | 0.54 | ≤ 2 °C (stretch 1) | temperature | schematic |
| temperature error before trim (one fixed line for every die) | 10 samples at each corner | 0.63 | | 3.70 | printed | temperature | schematic |
| error after two-point trim of the codes, −20 to 110 °C in 1 °C steps, quantisation included | tt | | 0.76 | | | model | model |
| the same, with the comparator noise estimate drawn (seed 1, one conversion a temperature) | tt | | 1.43 | | | model | model |
| model code against transistor code | tt, −20 / 45 / 110 °C | | 0 | 0 | ≤ 2 LSB | model | model against schematic + extracted array |
| trim line of the nominal die | tt | | T = 703.65·D/1023 − 317.49 °C | | | model | model |
| process codes at 27 °C | slow / typical / fast die, each at its supply | 596 (fast) | 639 | 698 (slow) | | process | schematic |
| process gap, smallest between neighbours | 27 °C | 29 (samples) | 43 | 60 (samples) | ≥ 20 codes | process | schematic |
| active power (VDDA + VDDD) | tt, 27 °C, converting | | 234.7 | | ≤ 400 µW | conversion | schematic + extracted array |
| the same at the other corners, for reference | ss_cold / ff_hot, 27 °C | 207.2 | | 263.5 | | conversion | schematic + extracted array |
| power by block over a conversion: front end / preamp / switches / latch / logic | tt, 45 °C | | 147.4 / 84.7 / 1.0 / 0.3 / 1.9 | | µW | model (transistor runs) | schematic + extracted array |
| bias source (10 µA at 1.8 V) | tt | | 18.0 | | µW | model (transistor runs) | schematic |
| analog supply current, PD high, clock running | ff_hot, 110 °C | | 0.0051 | | ≤ 1 µA | powerdown | schematic + extracted array |
| the same with VDDD at 1.62 V and PD driven to VDDA's level; with PD at VDDD's level, as the pin table gives it, PD's first inverter in the switch block conducts and the current is higher | ff_hot, VDDA 1.98 V | | 0.0053 | | ≤ 1 µA | powerdown (row powerdown_split) | schematic + extracted array |
| wake-up, PD release to the first valid code | ss_cold, −20 °C, 1.62 V | | 10.25 | | ≤ 20 µs (stretch 13) | wakeup | schematic + extracted array |
| E_L current lost into the switches | ff_hot, 110 °C | | 0.146 | | ≤ 10 nA | temperature (row el_leakage) | schematic |
| release: resets off to auto-zero off | three corners | 2.55 | 2.66 | 3.14 | ≥ 1 ns | release | schematic |
| release: auto-zero off to the first plate switch | three corners | 5.59 | 5.66 | 6.30 | ≥ 3 ns | release | schematic |
| comparator noise, input-referred (**estimate**, .noise) | three corners | 40.3 | 42.9 | 49.4 | printed | comparator | schematic |
| comparator trip point after auto-zero | tt, nominal | | 0.36 | | µV | model (block run) | schematic |
| DNL from the extracted array over the temperature codes (µ at −20 to 110 °C) | three corners | 0.100 | 0.119 | 0.142 | ≤ 0.5 LSB | array | extracted array |
| α, ΔVBE bank over VBE bank | three corners | 16.0015 | 16.0018 | 16.0021 | | array | extracted array |
| array area | | | 35 324 µm² (227.1 × 155.6 µm) | | printed | array_area | drawn layout |
| SAR logic: worst slack, slow / fast corner | 5 % derate | | 0.424 / 0.145 | | ≥ 0 ns | flow | routed by the stock flow |
| SAR logic: routing DRC / antenna violations | | | 0 / 0 | | 0 | flow | routed by the stock flow |
| SAR logic: cells, cell area, die of the flow's own floorplan | | | 235, 2606 µm², 86.5 × 86.5 µm | | | flow | routed by the stock flow |
| logic bench failures / reset unknowns | Icarus, around the model | | 0 / 0 | | 0 | logic | RTL with the model |

Planted faults, each caught in RUN: `preamp_tail_starved` (the preamp's
stage-1 tail at 4 µA: model row 4 LSB, limit 2), `release_delay` (the
ordered-release delay removed: release_az_plate −2.5 to −4.1 ns),
`output_clear_async` (the output register cleared at once by PD: the RTL
bench sees a short DVALID) in `signoff/melsense.toml`, and `bv9_line_in_gap`
(BV9's line routed under TP's gaps: array DNL 0.60 to 0.85 LSB) in
`signoff/cdac_array.toml`. The wake-up rule is held by a planted record
(`tests/cases/wakeup_slow_settling.txt`, from one wake-up run at ss_cold with
`tests/faults/wakeup_slow_settling.patch`, E_H behind a 1.8 µs RC): its first
code sits 2 LSB from its own ratio's code but 6 LSB below the settled code,
and the wake-up figure moves from 10.25 to 20.25 µs (`tests/test_wakeup_case.py`).

## 7. Curves

**Figure 1 — transfer.** Code against temperature: the model's sweep at tt
(1 °C steps, both modes) with the three whole-circuit transistor codes of the
model bench (RUN, model bench at tt; transistors: schematic blocks with the
extracted array).

![transfer](transfer.png)

**Figure 2 — error after trim.** The front end's ratio on transistors at each
corner, nominal and 10 mismatch samples, trimmed at 1.67 and 88.33 °C
(temperature bench, schematic; seven temperatures), and the model's codes at
tt over the full sweep in 1 °C steps trimmed the same way, quantisation
included (model bench).

![error after trim](trim_error.png)

**Figure 3 — wake-up.** PD release at ss_cold: E_L and E_H, and each code
with the code of its own sampled ratio and the settled code (wakeup bench,
schematic blocks, extracted array). The short dips of E_L at the plates' clock
edges come while the ΔVBE bank's plates stand between their two switches
(break-before-make) and a VBE-bank plate charges from E_L alone; E_L is back
within about 2 ns, hundreds of ns before the next decision.

![wake-up](wakeup.png)

**Figure 4 — process codes.** The slow, typical and fast dies at 27 °C, each
at its own supply, nominal and 10 mismatch samples (process bench, schematic).

![process codes](process.png)

**Figure 5 — power by block.** Over one conversion at tt at three
temperatures (model bench's transistor runs: each block's supply on its own
source; schematic blocks, extracted array).

![power by block](power.png)

## 8. Noise

ngspice has no periodic noise analysis and its devices are silent in
transient: the comparator's noise is an **estimate** from `.noise` on the
preamp in its trial state (comparator bench): 33.0 µV rms at tt, 31.4 µV at
ss_cold, 37.7 µV at ff_hot (the preamp's schematic, the latch extracted; CI
run of f1b97e5), within the architecture's 35 µV budget at tt and over it at
ff_hot (signoff/pending); 42.9 / 40.3 / 49.4 µV before the preamp's rework.
The latch's own noise, divided by the preamp's gain, is left out. One code at
TP is about 80–87 µV. The model draws the comparator noise as a seeded normal
variable of the estimate at its corner; its trimmed error with the noise on is
printed beside the noise-free one (section 6). kT/C on TP is ≈ 0.36 LSB rms
at ff_hot (hand estimate, design review).

## 9. Layout of the drawn blocks

Four blocks are drawn, each by one script under `layout/` that places the
kit's own devices (the array's square MIM units with gdstk; the others with
Magic's sky130 device generators from a batch Tcl script) and wires them by
hand-placed shapes. Each is judged alone in a configuration of kind analog
(`signoff/NAME.toml`, with the locked corners): the kit's KLayout DRC and
Magic's full rules, LVS by Magic and netgen against its schematic, extraction
of capacitance, one row on the block alone that its extraction can miss, and
one planted layout fault that the row catches. Every figure in this section
comes from those configurations' runs in the CI run of f1b97e5 (a clean clone, 2026-12-26) (extracted, no mismatch) unless
it names another run. Pictures by `tools/plot_layout.py` (`make layout-png`).

| block | size | area | its own row (limit) | tt / ss_cold / ff_hot | planted layout fault |
|---|---|---|---|---|---|
| cdac_array | 227.1 × 155.6 µm | 35 324 µm² | array_dnl: DNL from the extracted array over the temperature codes (µ at −20 to 110 °C) (≤ 0.5 LSB) | 0.119 / 0.100 / 0.142 LSB | BV9's line in the gaps under TP |
| frontend | 150.0 × 121.2 µm | 18 180 µm² | vcp_load: VCP's charge over its wake-up swing (≤ 1 pF, design review R19) | 0.270 / 0.264 / 0.268 pF | the IBIAS MIM's top plate drawn to VCP |
| preamp | 82.6 × 61.0 µm | 5 037 µm² | preamp_layout_offset: offset at the first strobe after auto-zero, no mismatch (within ±18 µV, design review R3's 50 µV less the schematic's worst seed) | +2.3 / +1.1 / +5.5 µV | AZB's trunk beside G2N |
| strongarm | 22.5 × 12.3 µm | 277 µm² | strongarm_offset: the latch's trip point, no mismatch (within ±1 mV, the latch's budget behind the preamp) | +0.19 / +0.16 / +0.21 mV | OB's cross line drawn past its gate link |

### Capacitor array

![cdac_array](cdac_array.png)

Drawn by `layout/draw_cdac_array.py` (gdstk), pictured by
`tools/plot_cdac_array.py`: 227.1 × 155.6 µm, a 31 × 37 matrix of 2.5 µm
square `cap_mim_m3_1` units: 1086 on TP, 15 on S and the bridge, 8 large TN
squares, 183 dummies, common centroid; the S cluster at the top edge of the
matrix. KLayout and Magic DRC clean, LVS matched (1293 devices, 24 ports;
`signoff run signoff/cdac_array.toml`, RUN). From its extraction (array bench,
tt): one unit 14.47 fF as extracted, each BV line's coupling to TP ≤ 0.058 fF,
each BH line's ≤ 0.22 fF, S to TP besides the bridge 0.013 fF, S to ground
3.73 fF; crossings of bit lines under TP: none.

### Front end

![frontend](layout_frontend.png)

`layout/frontend.tcl`. The eight 16/2 mirror devices (the six DEM units, the
sense unit and the reference) are each drawn as two 8/2 halves in one
common-centroid row pair with a dummy half at each end of each row; the
cascodes sit under the six gate drivers, each unit's pair under its own
driver; the sixteen pnp form a 4 × 4 checkerboard (E_L and E_H interleaved)
inside a ring of twenty dummy pnp; the 64-device sense array is one block of
its eight strings. Ports: E_L, E_H, VPROC at the left part of the top edge,
IBP at its right part, SEL0..5, VDDD and PD on the left edge, IBIAS on the
bottom edge, VDDA and VSS straps at the right and bottom edges. VCP's wiring
adds about 0.1 pF to the 0.16 pF of its devices; a DEM swap at ss_cold kicks
VCP by 178 mV, back within 1 mV in 141 ns (vcp_load bench on the extracted front end, crossings run of 2026-12-26; the swap figures
are printed, not judged). The block is 121.2 µm tall against the floor
plan's band of about 100 µm (signoff/pending). `doc/frontend-layout.md`
compares the drawn block with its schematic.

### Preamp

![preamp](layout_preamp.png)

`layout/preamp.tcl`. Each stage's input pair is a common-centroid quad
(ABBA/BAAB), loads, tails and clamps mirrored about the same axis; the
storage capacitors stand in a column to the right of the devices, each pair
the same cell side by side, under a met5 plate on VSS drawn in the preamp's
own cell (design review R24). The drawn block passes its configuration, but
its wiring adds about a third to the capacitance of the six signal nodes
between the stages, and extracted it recovers from a full-scale trial too
slowly (preamp_gain: −284 / −399 / −152 µV left in the next trial at tt /
ss_cold / ff_hot against a 40 µV target; the schematic −22 / −22 / −20 µV).
Three floor plans with the capacitors beside their stages are recorded in
doc/failures/preamp-extracted-recovery.md; the third met the recovery, but
with its changes to stage 2 the whole converter read every code 3–5 LSB high
at ss, 1.62 V, −20 °C. So the first floor plan stands and the macro's
configuration simulates the preamp's schematic (signoff/pending).

### StrongARM latch

![strongarm](layout_strongarm.png)

`layout/strongarm.tcl`. The tail, input pair, both cross-coupled pairs,
precharge devices and output inverters are mirrored about one axis, wires
included, with VSS walls beside the core; the SR latch and the clock buffer
sit to its right; a met5 VSS plate covers the block. Where OA and OB (and
INP and INN) cross the axis one must step over the other; the ~0.14 fF left
to ground by that step is balanced by a met1 stub on OB sized on the
extraction (doc/failures/strongarm-wiring-offset.md).

## 10. Fine word and trim

**Fine word.** With FINE high at the start of a word, the logic rotates the
six 10 µA units that feed the pnp pair: in state k unit k feeds E_L and the
other five E_H. A word is 24 conversions, conversion j in state j mod 6, four
cycles; SEL moves at the edge that starts clock 11, so the emitters settle
through clocks 11 and 0 (1.67 µs) before the next sample. MODE and FINE hold
through a word. Every conversion still gives its code on DOUT with DVALID and
DMODE; with the 24th, DSUM holds the sum S of the word's codes and DSVALID is
high for that clock; read D = S/24 (µ = D/1023). The first word after PD
release runs 25 conversions and does not sum the first (design review R21):
its DSVALID comes 301 rising CLK edges after PD falls (250.5 µs; logic bench).
PD inside a word drops it. FINE low keeps unit 0 on E_L (plain words, as
before) and DSUM, DSVALID at 0. Wake-up is specified with FINE low.

**Trim.** Each kind of word is trimmed on its own words (design review R17):
plain words carry unit 0's error, fine words the six-state mean, up to
1.73 °C apart on a die (dem bench, `s0_offset_c`, 30 samples, schematic).

**Swap.** At ss_cold (−20 °C, 1.62 V), where a swap kicks VCP hardest (two
cascode gates join it from VDDA), VCP jumps by 169 mV and is back within 1 mV
of its sampled value 87 ns later (record printed every 20 ns); the swapping
unit's mirror VSD dips to 0.019 V in the break-before-make gap and sits at
0.321 V before it; the conversion after the swap reads its own sampled ratio's
code (0 LSB off) and its sampled ratio lies 0.00018 LSB from the settled one
(`conversion_dem`, CI run of fb9cd31, schematic).

- Two-point, with the curvature term: measure µ1 and µ2 at 1.67 and 88.33 °C
  (average words there), then T = A·µ + B + C·(µ − µ1)(µ − µ2), A and B the
  line through (µ1, 1.67 °C) and (µ2, 88.33 °C), C = 20.81 °C for every die
  (fitted once on the nominal tt front end, `melsense/trim.py`).
- One-point, at 45 °C: the nominal tt reading f(µ) (µ1 = 0.4582959,
  µ2 = 0.5909481, C as above) applied to µ' with 1/µ' = 1/µ − r, r chosen so
  that the die's µ at 45 °C reads 45 °C: an offset of VBE against α·ΔVBE, the
  way a spread of the pnp's saturation current moves the reading.

**Accuracy.** Front-end ratio at the seven temperatures, fixed-seed mismatch,
10 samples at each of tt, ss_cold, ff_hot (schematic; the kit's pnp card
carries local mismatch, which the samples include):

| figure | bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| plain words' ratio, two-point with curvature (row `temperature_curvature`, ≤ 0.2 °C) | temperature | 0.047 – 0.073 | 0.059 – 0.093 | 0.049 – 0.075 |
| plain words' ratio, straight two-point (row `temperature`, ≤ 2 °C) | temperature | 0.152 – 0.189 | 0.174 – 0.208 | 0.128 – 0.166 |
| plain words' ratio before trim (printed) | temperature | 0.52 – 1.85 | 0.40 – 2.56 | 1.07 – 3.31 |
| six-state mean, two-point with curvature (row `dem_trim`, ≤ 0.2 °C) | dem | 0.046 – 0.063 | 0.062 – 0.084 | 0.049 – 0.076 |
| six-state mean, one-point at 45 °C (row `dem_one_point`, ≤ 0.5 °C) | dem | 0.033 – 0.359 | 0.036 – 0.333 | 0.034 – 0.382 |
| six-state mean, one-point as a kelvin gain instead (printed) | dem | | | 0.042 – 0.543 over the 30 |
| fine words on the model, two-point with curvature (row `fine_error`, ≤ 0.5 °C) | fine | 0.075 – 0.282 | 0.080 – 0.251 | 0.120 – 0.275 |
| fine words, −20…110 °C in 1 °C steps, nominal die (row `fine_sweep`, ≤ 0.5 °C) | fine | 0.273 | 0.241 | 0.351 |
| a fine word's noise at 27 °C, nominal die | fine | 0.066 °C rms | 0.085 | 0.075 |
| plain words, −20…110 °C in 1 °C steps, nominal die (printed) | fine | 1.57 | 1.62 | 1.56 |

Runs: the CI run of commit fb9cd31 (`.ci/run`, the whole sign-off run; the
same figures as the single-bench runs that preceded it); the fine bench's words
come from the model (`model/`, the real RTL in Icarus) with each run's own
parameters from block runs (front end in its six states, the extracted
array, the comparator; the comparator's .noise and kT/C on TP and TN are
estimates). A plain word is one conversion: its ±0.6 LSB rms of comparator
noise and kT/C is what the plain sweep's error shows; average plain words for
a reading as good as a fine word's.

## 11. What is not covered

- The switch block is not drawn (its schematic carries estimated wire
  loads), and the macro is not assembled: its area, the wiring between the
  blocks (estimated loads in spice/melsense.spice) and the routed SAR logic's
  place in it are open (signoff/pending).
- The drawn front end is 121.2 µm tall against the floor plan's band of about
  100 µm (signoff/pending).
- The preamp's extraction recovers from a full-scale trial too slowly, so the
  macro's configuration simulates its schematic (signoff/pending).
- The comparator's noise is an estimate from .noise; it meets the
  architecture's 35 µV budget at tt and stands over it at ff_hot
  (signoff/pending); the specification's row prints it and gates nothing.
