# Model bench: 0 V supply senses in series with VDDA stopped the cold run

**What failed.** To print power by block, the model bench's whole-circuit
conversions first fed melsense_core's four analog supply ports (front end,
switch drivers, preamp, latch) from VDDA through 0 V sources, one a block.
The run at -20 C then stopped at its first time point: "TRAN: Timestep too
small; initial timepoint: trouble with node vssa#branch" (the latch's
sense). The runs at 45 and 110 C went through.

**Cause.** Four 0 V sources hanging off one supply source add four branch
equations that the operating point's continuation at -20 C could not settle
from the transient's initial solution (the same circuit joined on one VDDA
node had converged at every temperature).

**Fix.** Each port gets its own source at VDDA's level, as the power-down
bench already does; a source's own current is the block's. The three runs
then gave the same codes as the joined circuit (432, 528, 621 at -20, 45,
110 C; `signoff sim signoff/melsense.toml model --corner tt`, schematic
blocks, extracted array) and power by block.
