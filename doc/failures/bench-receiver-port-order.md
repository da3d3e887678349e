# benches: the output receivers were wired in the wrong port order

**What failed.** powerdown at tt (schematic, first run) printed
i_vddd_ua = 12682 uA on the logic supply with PD high, where the logic alone
(sar_logic in PD, operating point) draws 1.8 nA.

**Cause.** The receiver on each output (one sky130_fd_sc_hd__inv_1, the
next stage's load) was written as `X d0 r0 0 0 vddd vddd inv_1`, as if its
ports were A Y VGND VNB VPB VPWR. The kit's order is A VGND VNB VPB VPWR Y:
the inverter's output sat on VDDD and its n-well (VPB) on 0 V, so the
pfet's well junction conducted from the supply. The same lines were in the
conversion and wake-up decks.

**Fix.** `X d0 0 0 vddd vddd r0 sky130_fd_sc_hd__inv_1` in all three decks.
The logic netlist itself is typed out by tools/sar_netlist.py from the kit's
own port lists and was not affected.
