# Design review of the plan: findings and the runs that cover them

The plan of melsense (architecture and budgets) was reviewed once by reading,
before any circuit existed; the eleven findings R1–R11 below are taken from
that review ("melsense — design review of the plan", 2026-12-25). Each row names
the test or run that covers it and its status now. "Open" means the run that
would show it fixed has not been made yet; each open row also stands in
signoff/pending where the specification holds a row for it.

A second review of the plan and the specification raised two more cases;
they are in doc/design_review.rst.

| id | finding (short) | test or run that covers it | status |
|---|---|---|---|
| R1 | a standard-Vt TG is off at ss, −20 °C, 1.62 V near 0.9 V | bench `switch_ron` (R_on against node voltage, MSB settling) at ss_cold, with mismatch; `conversion` and `wakeup` at ss_cold | partly shown. `switch_ron` (schematic, nominal) tt / ss_cold / ff_hot: MSB switch R_on at 0.9 V 0.43 / 1.35 / 0.27 kΩ (budget 4 kΩ), MSB settling 112 / 190 / 118 ns (budget 400 ns). `conversion` converts at ss_cold with code error 1 LSB or less, and `wakeup` at ss_cold gives 10.25 µs (the whole `signoff run` of CI at commit bf05755, schematic). Open: `switch_ron` with mismatch not run. |
| R2 | an undriven VCM; S swinging over its reset | TP, TN, S reset to VSS in `cdac_switches`; PMOS-input preamp at 0 V common mode; V(S), V(TP), V(TN) probed in `conversion` | built: TP, TN and S reset to VSS in `cdac_switches`, PMOS-input preamp at 0 V; `conversion` converts at all three corners and in five mismatch samples with code error 1 LSB or less (the whole `signoff run` of CI at commit bf05755, schematic). Open: the run saves V(TP) and V(TN) but prints no figure of S's swing yet. |
| R3 | latch offset behind the auto-zeroed preamp | bench `comparator_offset` over 20 seeds; row `conversion_mismatch` | shown at tt: `comparator_offset`, 20 fixed seeds at tt (schematic), residual offset after auto-zero −20.7 to +12.7 µV (σ 9.4 µV, about 0.12 of the ≈80 µV code step); `conversion_mismatch`, five samples at tt, code error 1 LSB in each (the whole `signoff run` of CI at commit bf05755, schematic). Not run: the offset bench with mismatch at ss_cold and ff_hot. |
| R4 | couplings to TP and S in the drawn array | `array` bench on the extracted array (not built yet); its planted 0.5 fF case | open: the array is not drawn yet |
| R5 | leakage in power-down; IBIAS with nowhere to go | bench `powerdown` at ff_hot with a sense per block, IBIAS from its own source, `ibias_v` | fixed: `powerdown` at ff_hot (the whole `signoff run` of CI at commit bf05755, schematic): 0.0051 µA from VDDA against 1 µA; by block frontend 0.5 nA, cdac_switches 3.6 nA, preamp 0.4 nA, strongarm 0.6 nA; IBIAS held at 12.7 mV; the logic supply draws 1.4 µA (not in the row). |
| R6 | reset, auto-zero and plates released on one edge | bench `release` (gaps printed) at three corners; a planted circuit fault that removes the delay | partly shown: `release` (schematic, nominal) tt / ss_cold / ff_hot: RST→AZ 2.66 / 3.14 / 2.54 ns, AZ→first plate 5.66 / 6.30 / 5.58 ns; break-before-make gaps of bit 9 0.45 / 0.84 / 0.25 ns (BH9), 0.52 / 0.90 / 0.34 ns (BV9). Open: the planted fault that removes the delay (in signoff/pending), gaps of the lower bits, mismatch. |
| R7 | VPROC both sampled input and mirror reference | separate sense diode in `frontend`; `process` bench; E_L at the reset release in process mode in `conversion` | fixed: separate sense diode (64 near-minimum devices) in `frontend`; `process` gap 43 codes nominal, 29 to 60 codes over 10 mismatch samples (row `process_mismatch`); the process-mode conversion at tt gives 638 against 639 from its own sampled ratio (the whole `signoff run` of CI at commit bf05755, schematic). |
| R8 | a node disturbed at the sampling instant is invisible to "own ratio" | `melsense.conversion` takes the ratio at the end of clock 0 and prints `sample_err_lsb`; unit test `test_dip_at_the_sample_instant` | fixed: the ratio is taken at the end of clock 0; unit test `test_dip_at_the_sample_instant` passes; `conversion` at tt prints sample_err_lsb 0.00014 LSB (the whole `signoff run` of CI at commit bf05755, schematic). |
| R9 | PD inside the DVALID clock cut DVALID short | output register cleared through the synchroniser in `rtl/sar_logic.sv`; the Icarus PD-phase test of the logic bench (not built yet) | fixed in the logic: the RTL bench raises PD at five phases of the DVALID clock, and each DVALID pulse stays a whole clock (`make rtl-test`); the planted fault `output_clear_async` (clear at once on PD) is caught by it. The logic bench around the model is not built yet (signoff/pending). |
| R10 | a wake-up figure blind to settling | `melsense.wakeup`: valid = within 3 LSB of the settled code and of its own ratio; the planted slow-settling case (not built yet) | partly: `melsense.wakeup` applies both conditions, with unit tests on synthetic records (tests/test_wakeup.py); `wakeup` at ss_cold gives 10.25 µs, first code valid (the whole `signoff run` of CI at commit bf05755, schematic). Open: the planted slow-settling case (signoff/pending). |
| R11 | ideal ΔVBE in the model | `temperature` prints ΔVBE/((kT/q)·ln 5) at seven temperatures; the model (not built yet) takes VBE(T), ΔVBE(T) from front-end runs | partly: `temperature` prints ΔVBE/((kT/q)·ln 5), 1.066 at −20 °C to 1.081 at 110 °C at tt (schematic, nominal). Open: the model is not built yet (signoff/pending). |
