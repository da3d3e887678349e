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
| R1 | a standard-Vt TG is off at ss, −20 °C, 1.62 V near 0.9 V | bench `switch_ron` (R_on against node voltage, MSB settling) at ss_cold, with mismatch; `conversion` and `wakeup` at ss_cold | STATUS_R1 |
| R2 | an undriven VCM; S swinging over its reset | TP, TN, S reset to VSS in `cdac_switches`; PMOS-input preamp at 0 V common mode; V(S), V(TP), V(TN) probed in `conversion` | STATUS_R2 |
| R3 | latch offset behind the auto-zeroed preamp | bench `comparator_offset` over 20 seeds; row `conversion_mismatch` | STATUS_R3 |
| R4 | couplings to TP and S in the drawn array | `array` bench on the extracted array (not built yet); its planted 0.5 fF case | open: the array is not drawn yet |
| R5 | leakage in power-down; IBIAS with nowhere to go | bench `powerdown` at ff_hot with a sense per block, IBIAS from its own source, `ibias_v` | STATUS_R5 |
| R6 | reset, auto-zero and plates released on one edge | bench `release` (gaps printed) at three corners; a planted circuit fault that removes the delay | STATUS_R6 |
| R7 | VPROC both sampled input and mirror reference | separate sense diode in `frontend`; `process` bench; E_L at the reset release in process mode in `conversion` | STATUS_R7 |
| R8 | a node disturbed at the sampling instant is invisible to "own ratio" | `melsense.conversion` takes the ratio at the end of clock 0 and prints `sample_err_lsb`; unit test `test_dip_at_the_sample_instant` | STATUS_R8 |
| R9 | PD inside the DVALID clock cut DVALID short | output register cleared through the synchroniser in `rtl/sar_logic.sv`; the Icarus PD-phase test of the logic bench (not built yet) | STATUS_R9 |
| R10 | a wake-up figure blind to settling | `melsense.wakeup`: valid = within 3 LSB of the settled code and of its own ratio; the planted slow-settling case (not built yet) | STATUS_R10 |
| R11 | ideal ΔVBE in the model | `temperature` prints ΔVBE/((kT/q)·ln 5) at seven temperatures; the model (not built yet) takes VBE(T), ΔVBE(T) from front-end runs | STATUS_R11 |
