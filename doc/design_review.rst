Design review: failing cases and what covers them
=================================================

One table for every case raised against the plan: R1-R11 (first review of
the plan), R12-R16 (review of the drawn array, the model and the CI cost),
R17-R21 (review of dynamic element matching, the fine word and the drawn
blocks) and the two cases of a second reading (S1, S2), each in the
project's own words.
Severity: *high* breaks a binding row, *medium* eats most of a budget,
*low* a margin or a figure's meaning. A figure names its run; "CI run" is the
whole ``signoff run`` of both configurations that ``.ci/run`` made on a clean
clone of the commit named in the README's results. Open items stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 30 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - A standard-Vt TG is off at ss, -20 C, 1.62 V near 0.9 V: the ΔVBE MSB
       cannot settle.
     - high
     - Low-Vt TGs sized for R_on <= 4 kOhm at 0.9 V; small VBE-bank and VPROC
       switches.
     - ``switch_ron`` at the three corners, and with mismatch at ss_cold
       (doc/mismatch.md: MSB 1.30-1.40 kOhm at 0.9 V, settling <= 194 ns);
       ``conversion`` and ``wakeup`` at ss_cold (CI run).
   * - R2
     - An undriven VCM; S swinging over its reset turned that reset on.
     - high
     - TP, TN, S reset to VSS; PMOS-input preamp at 0 V; the VBE sub-bank
       samples VSS in process mode.
     - ``conversion`` in both modes at every corner and five mismatch samples
       (CI run). No figure of S's swing is printed.
   * - R3
     - Latch offset left behind the auto-zeroed preamp.
     - high
     - Two preamp stages with cascaded output offset storage (~330 V/V) ahead
       of a small latch.
     - ``comparator_offset`` over 20 seeds: ss_cold sigma 10.0 uV, ff_hot
       sigma 15.8 uV, worst -40.0 uV (doc/mismatch.md); tt -20.7 to +12.7 uV,
       sigma 9.4 uV (an earlier 20-seed run, commit bf05755, schematic);
       ``conversion_mismatch`` (CI run).
   * - R4
     - Couplings of the bit lines and of S to TP in the drawn array.
     - high
     - Budgets per line and summed; straps and bit lines at right angles;
       bit lines on met1 under BD met2 sheets.
     - ``array`` bench on the extracted array (couplings, α, DNL) in both
       configurations, its planted 0.5 fF test (tests/test_array.py).
   * - R5
     - Leakage in power-down; IBIAS with nowhere to go.
     - high
     - One break-before-make generator a bit, driver rail behind a PD header,
       latch clock low in PD, IBIAS sunk in PD.
     - ``powerdown`` at ff_hot, a sense per block (CI run); ff 110 C 1.62 V
       crossing (doc/crossings.md).
   * - R6
     - Reset, auto-zero and plates released on one edge.
     - high
     - Ordered release: resets, then AZ (short delay pair), then the plates
       (long delay pair).
     - Rows ``release_rst_az`` and ``release_az_plate`` at the three corners;
       planted fault ``release_delay`` (CI run); ``release`` with mismatch
       (doc/mismatch.md).
   * - R7
     - VPROC both sampled input and mirror reference.
     - high
     - A separate sense diode on a mirrored copy of the bias.
     - ``process`` and ``process_mismatch`` (CI run).
   * - R8
     - A node disturbed at the sampling instant is invisible to "own ratio".
     - medium
     - The ratio is read at the end of clock 0; ``sample_err_lsb`` printed.
     - ``tests/test_conversion.py::test_dip_at_the_sample_instant``;
       ``conversion`` (CI run).
   * - R9
     - PD inside the DVALID clock cut DVALID short.
     - high
     - Outputs clear through the synchroniser at clock edges.
     - ``make rtl-test`` (PD at five phases); planted fault
       ``output_clear_async`` (CI run).
   * - R10
     - A wake-up figure blind to settling.
     - medium
     - Valid = within 3 LSB of the settled code and of its own ratio.
     - ``tests/test_wakeup.py``; ``wakeup`` at ss_cold (CI run); the planted
       slow-settling record ``tests/cases/wakeup_slow_settling.txt`` (a
       wake-up run at ss_cold with ``tests/faults/wakeup_slow_settling.patch``:
       E_H behind a 1.8 µs RC) moves wake_us from 10.25 to 20.25 µs, where
       the own-ratio rule alone would say 10.25 (``tests/test_wakeup_case.py``).
   * - R11
     - A model on the ideal ΔVBE sits 17-19 codes low.
     - medium
     - The model takes VBE(T), ΔVBE(T) from front-end runs at its corner.
     - ``temperature`` prints ΔVBE/((kT/q) ln 5); the ``model`` bench fits
       VBE(T), ΔVBE(T) and VPROC(T) from front-end operating points at its
       own corner, and row ``model`` holds its codes within 2 LSB of three
       transistor conversions (CI run).
   * - R12
     - Bit lines under gaps couple to TP: DNL ~1.1 LSB, α off by ~1 %.
     - high
     - TP straps over capm rows only; bit lines under their column's plates,
       or on met1 under a BD sheet; a crossing count per line.
     - ``array`` bench (each BV/BH→TP, α, DNL) at three corners; the planted
       layout fault.
   * - R13
     - S's met4 beside TP's: S→TP 4-6 fF, or 5 fF to ground through a fence;
       the bridge over BV lines.
     - high
     - S cluster ringed by dummies at the top edge of the matrix, so S leaves
       by the shortest way (from the centre its route alone put 4.75 fF on S);
       its point mirror holds dummies; bridge at the cluster's edge with
       nothing beneath or above it (doc/failures, S to ground).
     - ``array`` bench (S→TP, S to ground, bit-3 step).
   * - R14
     - CI over 180 CPU-minutes.
     - high
     - Two conversions a conversion run; short benches for faults; the
       model's three transistor runs are short (PD release and one
       conversion, 12.3 µs) and run side by side.
     - CPU count by bench in the README (CI run).
   * - R15
     - No static slip can move the model's figure.
     - medium
     - The model's fault is a dynamic one.
     - Planted fault ``preamp_tail_starved`` (stage 1's tail at 4 µA instead
       of 28 µA: the slow-ramp offset that the model takes hardly moves, the
       transistor codes leave the model's) fails row ``model`` (CI run).
   * - R16
     - Dummies on an unlabelled VSS float or fail LVS.
     - high
     - Dummies, shields and fences on BD; the schematic lists the dummies.
     - LVS of ``cdac_array``; every bench on the extracted array (CI run).
   * - S1
     - Local mismatch of one near-minimum sense diode hides the process shift.
     - high
     - 64 near-minimum devices (eight strings of eight).
     - Row ``process_mismatch``, 10 samples (CI run).
   * - S2
     - Hot leakage of the DAC switches draws current from E_L.
     - medium
     - Standard-Vt nfets, off at Vgs = 0, face E_L; low-Vt only in the
       ΔVBE bank.
     - Row ``el_leakage`` at ff_hot; ``temperature`` loads the front end with
       the switch block (CI run).
   * - R17
     - Plain words carry unit 0's error, fine words the six-state mean: a die
       trimmed on one kind and read with the other is off by ~1 C per sigma.
     - high
     - Each kind of word is trimmed on its own words (the temperature bench
       trims plain words, the fine bench fine words; A is shared, B is kept
       for each kind); the datasheet's trim section says so.
     - ``dem`` prints ``s0_offset_c``, state 0 against the six-state mean, per
       sample (up to 1.73 C at 45 C over 30 samples, schematic); rows
       ``fine_error`` and ``temperature_curvature`` trim each kind on its own.
   * - R18
     - With equal units at every corner no transistor row sees a DEM slip
       (pointer stuck, a state twice, reversed order).
     - high
     - The logic bench checks SEL one-hot at every clock, 000001 outside fine
       words and in PD, four of each state a word in cycle order; the
       fine-word rows run with mismatch samples.
     - Planted fault ``dem_pointer_held`` fails row ``logic_bench`` (218
       failures); rows ``dem_trim``, ``dem_one_point``, ``fine_error`` with 10
       samples at each corner (CI run of fb9cd31).
   * - R19
     - A swap kicks VCP by ~0.2 V at ss_cold, past the mirror's margin.
     - medium
     - VCP kept under 1 pF (counted 0.57 pF); gates switched break-before-make;
       the swap at the start of clock 11 leaves clocks 11 and 0 to settle.
     - ``conversion_dem`` at ss_cold (rows ``conversion_dem`` and
       ``conversion_dem_settled``): 0 LSB and 0.00018 LSB; VCP kicked by
       169 mV and back within 1 mV in 87 ns; the swapping unit's VSD dips to
       0.019 V in the break-before-make gap, 0.321 V before it (CI run of
       fb9cd31).
   * - R20
     - CI past 180 CPU-minutes with the DEM transient, six DC runs and the
       fine sweeps.
     - high
     - DEM transient at ss_cold only; six states in one DC run; the fine
       bench's 1 C sweep on the nominal dies only; the SAR logic co-simulated
       (d_cosim) in the whole-circuit runs, where its 4191 kit transistors
       had doubled every run (doc/failures/logic-transistor-cost.md).
     - CPU count by bench in the README (CI run).
   * - R21
     - The first fine word after PD release would sum the first conversion,
       which may sit 3 LSB off.
     - medium
     - The first word after release runs 25 conversions and drops the first.
     - The logic bench checks the dropped conversion and the clock of the
       first DSVALID after release (301 rising edges, 250.5 µs).
