# DEM swap run: VCP's settling figure counted the sampling clock's own step

**What failed.** With the front end drawn and extracted, the swap run at
ss_cold (conversion_dem) printed vcp_settle_ns = 849 ns against 87 ns on the
schematic, while its rows (code and sample error) did not move. The figure
read the last time V(VCP) lay more than 1 mV from its value at the sample
instant, over clocks 11 and 0.

**Cause.** VCP was back within 1 mV of its settled value 136 ns after the
swap; at the start of the sampling clock the bottom plates switch, and on the
drawn block that stepped VCP by 1.05 mV, just past the 1 mV band, so the
figure measured the plates' step, not the swap's recovery (the sample error,
0.00019 LSB, shows that step's effect on the ratio).

**Fix.** melsense.swap measures the swap's own recovery from the swap to 2 ns
before the sampling clock begins, against VCP's value there, and prints the
sampling clock's step apart (vcp_sample_mv); tests/test_swap.py plants a
2 mV step at the sampling clock and a slower recovery, each with its known
answer. CI run of f1b97e5: 120 ns at ss_cold.
