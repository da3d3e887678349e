# preamp: the second AZ switches leaked C2's charge after an overload at ff, 110 C

**What failed.** preamp_gain at ff_hot (schematic, no mismatch): trial 2
(+100 uV, after the -50 mV of trial 1) reached the latch with 134 mV where
stage 2's output carried 27.5 mV; referred to the input, +348 uV of error
(ovl2_err_uv). The decision came out right only because the error had the
signal's sign: after a large negative trial, any input down to about
-0.35 mV would have read positive. At tt and ss_cold the same figure was
-12 and -25 uV (slow recovery alone).

**Cause.** When stage 2 clips, one of C2's top plates (OUTN here) rests
where VR plus the full swing puts it, about VDDA: 1.87-1.91 V against 1.98 V.
Its AZ switch, a low-Vt PMOS of 0.42/0.35 um with its gate at VDDA, is then
barely off: 30-80 nA at 110 C, and 0.9 uA for a few ns when the latch hands
back its gate charge at the end of the strobe and lifts OUTN to 2.10 V.
The device current read from the same transient carried 28.5 fC off OUTN
between the two trials (~0.1 V on 0.29 pF); the other switch, whose plate
sat low, carried 0.002 fC.

**Fix.** Both C2 switches low-Vt PMOS 1/2 um: at 1.9 V (ff, 110 C) the kit
gives ~0.5 nA (~0.2 nA per 0.42 um at L = 2 against 63 nA at L = 0.35); on,
at ss, -20 C with VSG = 0.8 V, ~1.3 MOhm, tau ~0.37 us on C2. Sizes compared
with the preamp_gain deck (ovl2_err_uv, ff_hot): 0.84/1 um +37 uV, 1.5/1 um
+57 uV, 1.5/2 um +30 uV, 1/2 um +12 uV. A standard-Vt switch is not an option:
with its body on VDDA it is off at VR = 0.80 V (ss, -20 C). The slower switch
still settles the stored offset: the same deck at ss_cold with mismatch (seed
1, from power-down, one clock of AZ) left az_res_uv = 1.8 uV (-0.9 uV with
the old switch).

**Result.** preamp_gain (schematic, no mismatch), ovl2_err_uv /
ovl4_err_uv (the -100 uV trial after +50 mV): ff_hot +12.0 / +13.2 uV, tt
-17.6 / +20.0 uV, ss_cold -25.2 / +27.6 uV; the decisions right at all three.
At tt the old switch's leak had the opposite sign to the slow recovery and
hid part of it (-11.6 uV then). comparator_offset (slow ramps, no overload)
did not move: 0.36 uV at tt before and after.
What stays: the top plate still reaches ~VDDA in an overload and ~0.1 V
above it at the strobe's end; a clamp on stage 2's swing would remove the
cause rather than the path.
