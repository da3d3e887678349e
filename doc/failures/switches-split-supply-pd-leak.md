# cdac_switches: delay pairs on VDDA leaked in power-down with VDDD below VDDA

**What failed.** The crossings run (`make crossings`, schematic blocks with the
extracted array) put power-down at ff, 110 C with VDDA 1.98 V and VDDD
1.62 V: 1.369 uA from VDDA against the specification's 1 uA, 1.367 uA of it
in cdac_switches. The specification's ff_hot corner ties VDDD to VDDA
(1.98 V) and read 0.028 uA, so sign-off did not see it.

**Cause.** The fix for the release kick (failure note on the release kick)
had moved the plate-control delay pairs (csw_dlp) from the gated driver rail
VR to the always-on VDDA. Their inputs come from the logic on VDDD. In
power-down the logic holds H9..H0 high, at 1.62 V: each input stage's
low-Vt PMOS, sourced at 1.98 V, then sees 0.36 V of gate drive while its
NMOS is on, and hot it conducts. A copy of the block with the delay pairs
back on VR read 0.0053 uA at the same corner.

**Fix.** The delay pairs have their own rail VD behind a second hvt header
switched by PD (20/0.5 um, with a 20 x 20 um MIM for the pairs' input kick at
each clock edge). In power-down VD falls with VR, so no input stage has a
supply; in operation VD stays apart from VR, so the kick no longer reaches
the switch gates. The case is kept as the project's row `powerdown_split`
(ff_hot, VDDD 1.62 V).
