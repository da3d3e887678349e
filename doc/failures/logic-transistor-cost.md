# The fine-word logic as kit transistors doubled every whole-circuit run

**Seen.** With the DEM pointer, the fine-word sum and DSUM in `rtl/sar_logic.sv`,
Yosys maps the logic to 390 sky130_fd_sc_hd cells (153 before): 4191 MOS of
the whole circuit's ~5200 (1844 of ~2900 before). One conversion run at tt
(`signoff sim signoff/melsense.toml conversion --corner tt --samples 0 --at
temp=27`, every block a schematic, the array extracted) took 20.5 minutes of
one core, against 10.35 minutes for the tree before DEM on the same loaded
machine (about 7.7 in the last CI run). At that cost the sign-off run
(seventeen whole-circuit runs) would pass its 180 CPU-minute budget.

**Cause.** Not the transient: ngspice's subcircuit expansion. Each kit MOS is a
subcircuit that carries its own copy of its binned model cards (the kit's
mismatch parameters make them instance-dependent), and the expansion time
grows with the square of the instance count. In a 6 µs cut of the same deck
(`rusage all`): 937 268 deck lines, 603 s of "Subckt and Param expansion" and
153 s of parsing with the new logic; 565 086 lines, 201 s and 49 s with the
old one; the transient itself 175 s against 127 s. A scratch deck of plain
nfet_01v8 instances took 24.7 s to expand for 1000 and 85 s for 2000.

**Fix.** In the whole-circuit runs the logic is the RTL itself, co-simulated in
ngspice through XSPICE `d_cosim` with Icarus Verilog (`tools/sar_cosim.py`),
with a kit `sky130_fd_sc_hd__buf_1` on each of its 67 pins: the analog blocks
see a kit cell's drive, edges and input load, and the bridges stand inside the
logic block. The logic's timing is the flow's (STA at the slow and fast
corners of the routed netlist), as before. The same conversion run then took
7.25 minutes with the same codes (501 and 638 against 501 and 639) and
233.3 µW (235.7 µW with the logic as transistors: the logic core's own
1.35 µA from VDDD is no longer simulated; the pin buffers and the receivers
draw 0.32 µA). The kit-cell netlist of the logic is still typed out
(`build/spice/sar_logic_cells.spice`) beside the flow's.
