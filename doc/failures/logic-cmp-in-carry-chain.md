# sar_logic: synthesis put CMP into the fine-word adder's carry chain

**Seen.** The fine-word sum was written with the adder's inputs from flops
only: `sum_clr = acc + {code[9:1], 0}`, `sum_set = sum_clr + 1`, and CMP (bit
0's decision at step 10) selecting between the two. On the routed logic of
the first `make flow` run with the sum (ss -40 C 1.60 V Liberty, the flow's RCX
extraction) the path CMP -> DSUM[14] ran through an inverter and thirteen
half adders of the carry chain, 9.3 ns; the design review had asked for the
adder to stay off the CMP and MODE paths.

**Cause.** Yosys merged `CMP ? s : s + 1` into `s + !CMP`: CMP became the
carry-in of the incrementer, and ABC saw one cone from CMP to every sum bit.

**Fix.** Both sums are written as full adds from flops, `acc + {code[9:1], 0}`
and `acc + {code[9:1], 1}`, on nets marked `keep`, so each adder is its own
cone and CMP drives only the selecting gates. In the project's own synthesis
(tools/synth_sar.ys, tt Liberty, OpenSTA on build/synth/sar_logic.v) the
longest path from CMP is now a mux2 and an a22o into a flop, 0.49 ns; MODE's is
three gates, 0.55 ns. `make rtl-test` (180 checks) and the logic bench (4950
checks) pass on it. The stock flow's own synthesis does not keep the bare
mux: on its routed netlist (`signoff sim signoff/melsense.toml flow`, ss
-40 C) the longest path from CMP is a mux2 and four gates (a221oi, o221ai,
xnor2, o21ai) into DSUM[9], 4.2 ns, against thirteen half adders (9.3 ns)
before; no carry chain follows CMP there.
