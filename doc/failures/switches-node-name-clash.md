# cdac_switches: an inner node named like a port shorted every delay input

**What failed.** First release run (benches/release.sp, tt): at SAMP's fall the
RST gate never fell and no bottom-plate gate moved. A raw run showed the
node sgb stuck at 0.22 V and every H input inverter's output at 0.46 V, with
the driver rail pulled down to 1.74 V.

**Cause.** csw_dly had a port `A` and an inner node `a` (output of the first
restoring inverter). SPICE names are case-blind, so the restoring inverter
drove the delay pair's own input: each line's input inverter fought it.

**Fix.** Inner nodes of csw_dly renamed r1..r3. Rule kept for the file: inner
nodes never reuse a port's letters. The second cut keeps the rule (its delay
pairs csw_dlp and csw_dla have the inner node `mid`, the NAND gates `mid`,
`m1`, `m2`).
