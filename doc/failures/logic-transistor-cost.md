# The fine-word logic as kit transistors doubled every whole-circuit run

**Seen.** With the DEM pointer, the fine-word sum and DSUM in `rtl/sar_logic.sv`,
Yosys maps the logic to 390 sky130_fd_sc_hd cells (153 before): 4191 MOS of
the whole circuit's ~5200 (1844 of ~2900 before). One conversion run at tt
(`signoff sim signoff/melsense.toml conversion --corner tt --samples 0 --at
temp=27`, every block a schematic, the array extracted) took 20.5 minutes of
one core, against 10.35 minutes for the tree before DEM on the same loaded
machine (about 7.7 in the last CI run). At that cost the sign-off run
(seventeen whole-circuit runs) would pass its 180 CPU-minute budget.

**Cause.** The logic's transistors: 4191 of the circuit's ~5200 kit MOS,
against 1844 of ~2900 before, every one evaluated at every time step although
the fine-word sum toggles once a conversion. Cut runs of the same deck (6 µs)
run outside signoff, without its ngspice start-up file, spent most of their
time in ngspice's subcircuit expansion, which grows with the square of the
kit-MOS count (937 268 deck lines and 603 s with the new logic, 565 086 lines
and 201 s with the old; a scratch deck of plain nfet_01v8 took 24.7 s to
expand 1000 and 85 s for 2000); signoff's start-up file sets
`ng_nomodcheck`, with which the same expansion takes seconds, so in the
sign-off runs the cost is the transient's device evaluation. The same cut
runs with signoff's start-up file were stopped before they ended; the figures
of this note that judge the fix are the two whole runs through signoff.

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
