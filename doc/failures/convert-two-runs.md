# make convert: the hot row gave the main job a second conversion run

**What failed.** After the row `conversion_hot` (ff_hot, `at = {temp = 110}`)
joined the configuration, `make convert` stopped at its summary:
"build/convert/conversion: 2 runs of bench conversion, not one". `signoff sim
... conversion --corner tt` runs every `at` value that a row of the bench
names at that corner, so it made tt at 27 C and tt at 110 C. CI does not run
`make convert`, so only a run of the main job showed it.

**Cause.** The convert target named the corner but not the temperature.

**Fix.** The target passes `--at temp=27`: one run, the main job's
conversion at the typical corner. `make convert` in the work tree then gave
codes 501 (ideal 501) and 638 (ideal 639), 234.7 uW (blocks from their
schematics, the capacitor array extracted).
