# strongarm: the low-Vt input pair matched three times worse than standard Vt

**What failed.** The first latch used an nfet_01v8_lvt input pair of
10/2.5 um (25 um^2, the size the plan gives for sigma <= 1 mV). Run alone
(inputs from ideal sources at 1.2 V common mode, a 20 mV ramp over 100
strobes, 10 fixed seeds, tt, outside the benches) it read sigma = 2.6 mV.

**Cause.** The kit's mismatch for nfet_01v8_lvt is far larger than for
nfet_01v8 at the same area. Larger cross-coupled pairs did not help
(NMOS 4/2 um: 4.2 mV; PMOS 4/2 um: 2.7 mV); a 20/5 um low-Vt pair gave 1.5 mV.

**Fix.** Standard-Vt input pair: 10/2.5 um read 1.0 mV, two 10/2.5 um a side
(50 um^2) read 0.7 mV. The inputs sit at 0.9-1.3 V, enough for a
standard-Vt pair. (The larger pair makes more kickback: see the open note on
latch kickback.)
