# strongarm: a NAND SR latch straight on the latch outputs gave a state-dependent offset

**What failed.** comparator_offset, tt, no mismatch: Q read 1 at every
strobe of a -113 .. +100 uV ramp (preamp output -4.4 .. +3.8 mV), so the
latch's own offset exceeded 4 mV.

**Cause (the likely one; the fix removed the symptom).** The NAND SR latch sat directly on the StrongARM outputs OA/OB. A
gate's input capacitance depends on the state of its output (Miller), so
OA and OB carried different loads depending on the last decision: an offset
that follows the previous Q.

**Fix.** An inverter on each of OA and OB (equal loads whatever Q holds),
then a NOR SR latch on their outputs. The same bench then read 0.9 uV
without mismatch.
