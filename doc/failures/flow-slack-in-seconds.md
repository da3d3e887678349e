# flow: the first timing script read every slack as zero

**Seen.** The first per-corner timing of the routed SAR logic printed
`setup_ns = 0.0000` and `hold_ns = 0.0000` at both corners, while the same
session's path reports showed 8.10 ns of setup slack (CLKC) and 0.46 ns of
hold slack (MODE into the H registers) at the slow corner. Zero would have met
the rows `min = 0` with no margin and hidden any real figure.

**Cause.** The script formatted OpenSTA's `sta::worst_slack_cmd max` with
`%.4f`. That internal call answers in seconds (8.1e-9), not in the session's
units of ns, so every slack printed as 0.0000.

**Fix.** The timing script now prints OpenSTA's own `report_worst_slack -max`
and `-min` lines (in ns, 4 digits), and the bench reads exactly one of each,
refusing a missing, doubled or non-numeric line (tests: worst slack, garbled
cases). It also refuses a timing log with any warning or error, so that an SDC
line matching nothing can't pass unseen. Run again (bench `flow`, `signoff sim`
at tt; routed layout with the flow's RCX extraction): setup 8.09 / hold
0.42 ns at the slow corner, 9.23 / 0.15 ns at the fast corner.
