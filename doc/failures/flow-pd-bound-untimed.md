# flow: PD's 20 ns bound to the controls was never timed

**Seen.** The SDC said that PD puts the controls in the sampling state within
20 ns, as a `set_max_delay 20 -from PD`. With OpenSTA's clear and preset arcs
turned on in the timing script (`sta_preset_clear_arcs_enabled`), the first
run of the `flow` bench on the fine-word logic (`make flow`, routed layout
with the flow's RCX extraction, ss -40 C 1.60 V Liberty) printed
`setup_slow_ns = -796.4`: the path PD -> reset buffer -> H[0] flop's SET_B -> Q
-> output buffer -> H[0], 3.07 ns long, against a required time of -793.3 ns.

**Cause.** Two things. OpenSTA leaves clear and preset arcs untimed by
default, so in every earlier run the bound reached only the recovery checks
of the flops' reset pins, never the controls behind them: the claim in the
SDC had no path under it. Once the arcs are timed, a max delay to an output
port also subtracts that port's output delay (period - 20 ns for the
controls), so 20 ns became -793 ns.

**Fix.** The timing script sets `sta_preset_clear_arcs_enabled`, and the SDC
bounds PD to the controls and SEL at 20 ns plus their output delay, and to
CLKC at 20 ns plus its own; its PD comment says what is timed and that the
flow's own repair does not see these arcs. Same bench after the fix, on the
logic with both sums kept apart (`signoff sim signoff/melsense.toml flow`,
ss -40 C): the slowest control from PD is H[7], 3.16 ns against 20 (slack
16.8 ns); the worst path from PD is through the SAR register's clear into the
sum's adder to acc[9], 7.88 ns against 19.65 (slack 11.8 ns).
