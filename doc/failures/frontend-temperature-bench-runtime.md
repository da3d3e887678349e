# temperature: ten minutes a run where the rows ask for thirty runs

**What failed.** The temperature bench (frontend loaded by cdac_switches in the
sample state, seven temperatures, one ngspice run a temperature) took 9 min 37 s
at tt with --samples 0. The rows ask for 10 mismatch samples at 3 corners: about
five hours for one row.

**Cause.** Two costs, both measured on one deck at 110 C (tt, schematic):
- each run parsed the circuit anew, and the cdac_switches netlist of that day
  had parameterised subcircuits with brace expressions: 78 s of subcircuit and
  parameter expansion a run (5 s with the same netlist written out literally);
- the default sparse solver failed the direct operating point and the dynamic
  gmin stepping, and true gmin stepping then took ~20 s on the ~11,500
  equations of the switch cell's delay lines and break-before-make gates.

**Fix.** One ngspice run for the seven temperatures (`set temp`, `op`, seven
times on one parsed circuit: one mismatch draw, one die) and the KLU solver
(`.options klu`): the operating point converges in ~60 Newton iterations,
0.8 s. The bench now takes 6-8 s through signoff at tt, ss_cold and ff_hot
(--samples 0), ~3.5 s for each further mismatch sample.
