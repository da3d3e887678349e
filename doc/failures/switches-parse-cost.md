# cdac_switches: the first cut made the whole-circuit run unaffordable

**What failed.** The first cut of cdac_switches had 1,980 MOS in nested
subcircuits whose sizes were subcircuit parameters with brace expressions
(`w={wn}`, `ad={wn*0.29}`, ...). ngspice spent 76 s expanding and parsing this
block alone in the whole-circuit conversion deck, and the macro's transient
ran at ~18 s per simulated us (the conversion bench needs ~32 us). A parse of
the block alone (ngspice -b, a deck holding the tt model section, the block
and one instance, no analysis) took 83.6 s on this machine.

**Cause.** Two things. Every delay line was three delay pairs of 12 MOS each,
and every break-before-make path had four feedback inverters: 936 MOS went
to delay lines and ~370 to feedback. And every brace expression in a
parameterised subcircuit is evaluated per instance at expansion, on top of
the kit's own per-device expansion.

**Fix.** A lean second cut with the same port list and function: one
subcircuit per size class with literal sizes (no parameters, no
expressions); one delay pair per control line (two directly cascaded low-Vt
long-L inverters, 4 MOS, restored by the break-before-make gate); the
break-before-make as NAND gates with one low-threshold feedback inverter a
path. 684 MOS; the same parse deck takes 8.1 s (schematic, tt). The release
bench still shows every gap positive at tt, ss_cold and ff_hot (the block's
report figures).
